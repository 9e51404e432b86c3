#!/usr/bin/env tclsh
# Macro bench figures: frequencies, amplitudes, counts and their ratio, divide ratios and settling

source [file join [file dirname [file normalize [info script]]] wave.tcl]

if {[llength $argv] != 0} {
    puts stderr "usage: macro_post.tcl"
    exit 2
}
if {[catch {
    set folder [wave::run_dir]
    set windows [wave::read_sequencer_log [file join $folder sequencer.log] 3 "the dead one and one of each mode"]
    set data [wave::read_data [file join $folder macro.dat]]
    set times [wave::column $data time]
    set vd [wave::column $data vd]
    set fout [wave::column $data fout]
    set mode_line [wave::column $data mode]
    if {[dict get [lindex $windows end] end] > [lindex $times end]} {
        error [format "record ends at %.3f ns, before the last gate" [expr {1e9 * [lindex $times end]}]]
    }
    set fout_level [expr {0.5 * max(0.0, [tcl::mathfunc::max {*}$fout])}]
    if {$fout_level <= 0.0} {
        error "fout never rises above 0 V"
    }
    set edges [wave::crossings $times $fout -level $fout_level]
} message]} {
    puts stderr "macro_post: $message"
    exit 1
}

# The first window runs with en low and must report zero. Below two fout edges in a window the
# expected count is the number of edges.
set problems {}
set gates {}
foreach window $windows {
    lappend gates [list [dict get $window start] [dict get $window end] [dict get $window count]]
}
wave::figure count_error [wave::count_error $edges $gates] %.3f

# live windows, the last of each mode
foreach window [lrange $windows 1 end] {
    set live([dict get $window mode]) $window
}
foreach mode {low high} {
    if {![info exists live($mode)]} {
        lappend problems "no live $mode-mode window"
        continue
    }
    set start [dict get $live($mode) start]
    set end [dict get $live($mode) end]
    wave::figure count_$mode [dict get $live($mode) count] %d
    if {[catch {
        set measured [wave::frequency $times $vd -from $start -to $end]
        if {[wave::mode $measured] ne $mode} {
            error [format "runs at %.4f GHz, in the other mode" [expr {1e-9 * $measured}]]
        }
        set amplitude [wave::amplitude $times $vd -from $start -to $end]
        set ratio [wave::divide_ratio $times $vd $fout -output_level $fout_level -from $start -to $end]
    } message]} {
        lappend problems "$mode-mode window: $message"
        continue
    }
    set frequency($mode) $measured
    wave::figure f_${mode}_ghz [expr {1e-9 * $measured}] %.9f
    wave::figure amp_${mode}_mv [expr {1e3 * $amplitude}] %.2f
    wave::figure div_$mode $ratio %.5f
}
if {[info exists frequency(low)] && [info exists frequency(high)]} {
    wave::figure ratio [expr {$frequency(low) / $frequency(high)}] %.8f
}

# ratio from the counts of the last live window of each mode
if {[info exists live(low)] && [info exists live(high)]} {
    set counted [lmap mode {low high} {
        list [dict get $live($mode) start] [dict get $live($mode) end] [dict get $live($mode) count]
    }]
    if {[catch {wave::count_ratio {*}$counted} rebuilt]} {
        lappend problems $rebuilt
    } else {
        wave::figure ratio_counts $rebuilt %.6f
    }
} else {
    lappend problems "ratio_counts needs a live window of each mode"
}

# settling after the last mode edge before the last gate
# The period-by-period frequency carries the coil noise and the time step as a jitter of a few
# hundred ppm, so settling is read from its running mean over 32 periods. A mode that is still
# outside 100 ppm at the end is a result of the stretch row, not a failure of the run.
if {[catch {
    set last [lindex $windows end]
    set mode_level [expr {0.5 * [tcl::mathfunc::max {*}$mode_line]}]
    set changes [wave::crossings $times $mode_line -level $mode_level -edge both \
        -to [dict get $last start]]
    if {$mode_level <= 0.0 || [llength $changes] == 0} {
        error "no mode change before the last window"
    }
    set event [lindex $changes end]
    lassign [wave::cycle_frequencies $times $vd -from $event -to [dict get $last end]] middles frequencies
    lassign [wave::running_mean $middles $frequencies 32] middles frequencies
} message]} {
    lappend problems $message
} elseif {[catch {wave::settle_time $middles $frequencies $event} settle]} {
    puts stderr "macro_post: $settle, so settle_ns is not given"
} else {
    wave::figure settle_ns [expr {1e9 * $settle}] %.2f
}

foreach problem $problems {
    puts stderr "macro_post: $problem"
}
exit [expr {[llength $problems] > 0}]
