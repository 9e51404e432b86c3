#!/usr/bin/env tclsh
# Spur bench figures: ripple spur of each mode from the period-by-period frequency

source [file join [file dirname [file normalize [info script]]] wave.tcl]

set ripple 20e6

if {[llength $argv] != 2
        || ![string is double -strict [lindex $argv 0]]
        || ![string is double -strict [lindex $argv 1]]} {
    puts stderr "usage: spur_post.tcl START_S LENGTH_S"
    exit 2
}
lassign $argv start length
set end [expr {$start + $length}]
if {$length * $ripple < 4.0 * (1.0 - 1e-9)} {
    puts stderr [format "spur_post: window of %.3f ns is shorter than four ripple periods" [expr {1e9 * $length}]]
    exit 2
}
if {[catch {wave::run_dir} folder]} {
    puts stderr "spur_post: $folder"
    exit 1
}

set problems {}
foreach mode {low high} {
    if {[catch {
        set data [wave::read_data [file join $folder spur_$mode.dat]]
        set times [wave::column $data time]
        set vd [wave::column $data vd]
        if {[lindex $times 0] > $start || [lindex $times end] < $end} {
            error [format "record from %.3f to %.3f ns does not hold the window from %.3f to %.3f ns" \
                [expr {1e9 * [lindex $times 0]}] [expr {1e9 * [lindex $times end]}] \
                [expr {1e9 * $start}] [expr {1e9 * $end}]]
        }
        set carrier [wave::frequency $times $vd -from $start -to $end]
        if {[wave::mode $carrier] ne $mode} {
            error [format "runs at %.4f GHz, in the other mode" [expr {1e-9 * $carrier}]]
        }
        lassign [wave::cycle_frequencies $times $vd -from $start -to $end] middles frequencies
        set spur [wave::spur_dbc [wave::tone $middles $frequencies $ripple] $ripple]
    } message]} {
        lappend problems "$mode mode: $message"
        continue
    }
    wave::figure spur_${mode}_dbc $spur %.2f
}

foreach problem $problems {
    puts stderr "spur_post: $problem"
}
exit [expr {[llength $problems] > 0}]
