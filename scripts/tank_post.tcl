#!/usr/bin/env tclsh
# Tank bench figures: start-up, frequency, amplitude, drift and pair margins of each mode, ratio

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Enable to the first peak above 300 mV whose period lies in the selected mode
proc startup {times vd en_time mode} {
    set rising [wave::crossings $times $vd -from $en_time]
    set zeros [wave::crossings $times $vd -from $en_time -edge both]
    set from $en_time
    for {set attempt 0} {$attempt <= [llength $zeros]} {incr attempt} {
        set peak [wave::first_peak $times $vd $from 0.3]
        set k [wave::index_at $rising $peak]
        if {$k > 0 && $k < [llength $rising]} {
            set period [expr {[lindex $rising $k] - [lindex $rising $k-1]}]
            if {[wave::mode [expr {1.0 / $period}]] eq $mode} {
                return [expr {$peak - $en_time}]
            }
        }

        # next half period
        set next [wave::index_at $zeros $peak]
        if {$next >= [llength $zeros]} {
            break
        }
        set from [lindex $zeros $next]
    }
    error "no peak above 300 mV in the $mode mode"
}

# Tank common mode, least pair Vds over the tails and least pair Vsd under vcore, over a window
proc pair_margins {data from to} {
    set times [wave::column $data time]
    foreach name {pp pn sp sn vcore tail_p tail_s} {
        set $name [wave::column $data $name]
    }
    set common [lmap a $pp b $pn c $sp d $sn {expr {($a + $b + $c + $d) / 4.0}}]
    set nmos [list \
        [lmap drain $pp tail $tail_p {expr {$drain - $tail}}] \
        [lmap drain $pn tail $tail_p {expr {$drain - $tail}}] \
        [lmap drain $sp tail $tail_s {expr {$drain - $tail}}] \
        [lmap drain $sn tail $tail_s {expr {$drain - $tail}}]]
    set pmos [lmap drain [list $pp $pn $sp $sn] {
        lmap value $drain supply $vcore {expr {$supply - $value}}
    }]
    dict create common [wave::window_mean $times $common $from $to] \
        vds [wave::window_min $times $nmos $from $to] \
        vsd [wave::window_min $times $pmos $from $to]
}

# The window delay after en is the bench's, since it depends on how long its bias takes to settle.
if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 0]]
        || ![string is double -strict [lindex $argv 1]] || [lindex $argv 1] < 0} {
    puts stderr "usage: tank_post.tcl EN_TIME_S WINDOW_DELAY_S"
    exit 2
}
lassign $argv en_time wave::window_delay
if {[catch {wave::run_dir} folder]} {
    puts stderr "tank_post: $folder"
    exit 1
}

# Every figure but the start-up comes from one window: the periods after the window delay
# once the peak envelope stays within 2 % of its final value, at least 100 of them. A run that
# settles in the other mode still prints them, so the ratio rows see it, but gives no t_*_ns
# and only a note on stderr.
set problems {}
foreach mode {low high} {
    if {[catch {
        set data [wave::read_data [file join $folder tank_$mode.dat]]
        set times [wave::column $data time]
        set vd [wave::column $data vd]
        set result [wave::settled $times $vd -from [expr {$en_time + $wave::window_delay}]]
    } message]} {
        lappend problems "$mode mode: $message"
        continue
    }
    set frequency($mode) [dict get $result frequency]
    wave::figure f_${mode}_ghz [expr {1e-9 * $frequency($mode)}] %.9f
    wave::figure amp_${mode}_mv [expr {1e3 * [dict get $result amplitude]}] %.2f
    wave::figure drift_${mode}_ppm [expr {1e6 * abs([dict get $result drift])}] %.2f

    if {[catch {pair_margins $data [dict get $result start] [dict get $result end]} margins]} {
        lappend problems "$mode mode: $margins"
    } else {
        wave::figure cm_${mode}_mv [expr {1e3 * [dict get $margins common]}] %.2f
        wave::figure vds_min_${mode}_mv [expr {1e3 * [dict get $margins vds]}] %.2f
        wave::figure vsd_min_${mode}_mv [expr {1e3 * [dict get $margins vsd]}] %.2f
    }

    if {[wave::mode $frequency($mode)] ne $mode} {
        puts stderr [format "tank_post: the %s-mode run settled at %.4f GHz, in the other mode, so t_%s_ns is not given" \
            $mode [expr {1e-9 * $frequency($mode)}] $mode]
        continue
    }
    if {[catch {startup $times $vd $en_time $mode} delay]} {
        # A tank that never reaches 300 mV is a result, and its row fails for want of a value.
        set peak [tcl::mathfunc::max {*}[lmap value [lrange $vd [wave::index_at $times $en_time] end] {expr {abs($value)}}]]
        if {$peak < 0.3} {
            puts stderr [format "tank_post: the %s mode peaks at %.1f mV, under 300 mV, so t_%s_ns is not given" \
                $mode [expr {1e3 * $peak}] $mode]
        } else {
            lappend problems "$mode mode: $delay"
        }
        continue
    }
    wave::figure t_${mode}_ns [expr {1e9 * $delay}] %.3f
}

if {[info exists frequency(low)] && [info exists frequency(high)]} {
    wave::figure ratio [expr {$frequency(low) / $frequency(high)}] %.8f
}

foreach problem $problems {
    puts stderr "tank_post: $problem"
}
exit [expr {[llength $problems] > 0}]
