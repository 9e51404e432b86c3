#!/usr/bin/env tclsh
# Bead bench figures: ratio drop and high-mode shift for 3 pH on L1, L2 and M

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Both beads are measured over the same window, so that a slow settling of the bias is common
# to the two runs and drops out of the difference.
if {[llength $argv] != 4 || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "usage: bead_post.tcl LOW_FROM_S LOW_TO_S HIGH_FROM_S HIGH_TO_S"
    exit 2
}
lassign $argv low_from low_to high_from high_to
foreach value $argv {
    if {![string is double -strict $value]} {
        puts stderr "bead_post: \"$value\" is not a time in seconds"
        exit 2
    }
}
if {[catch {wave::run_dir} folder]} {
    puts stderr "bead_post: $folder"
    exit 1
}

set window(low) [list $low_from $low_to]
set window(high) [list $high_from $high_to]
set problems {}
foreach bead {0 3p} {
    foreach mode {low high} {
        if {[catch {
            set data [wave::read_data [file join $folder bead_${mode}_$bead.dat]]
            lassign $window($mode) from to
            set frequency($mode,$bead) [wave::frequency [wave::column $data time] \
                [wave::column $data vd] -from $from -to $to]
        } message]} {
            lappend problems "$mode mode, bead $bead: $message"
            continue
        }
        if {[wave::mode $frequency($mode,$bead)] ne $mode} {
            lappend problems [format "%s mode, bead %s: runs at %.4f GHz, in the other mode" \
                $mode $bead [expr {1e-9 * $frequency($mode,$bead)}]]
        }
    }
}

if {[llength $problems] == 0} {
    set ratio0 [expr {$frequency(low,0) / $frequency(high,0)}]
    set ratio3 [expr {$frequency(low,3p) / $frequency(high,3p)}]
    wave::figure ratio_bead0 $ratio0 %.8f
    wave::figure ratio_bead3p $ratio3 %.8f
    wave::figure drop_ppm [expr {1e6 * ($ratio0 - $ratio3) / $ratio0}] %.2f
    wave::figure shift_high_ppm \
        [expr {1e6 * ($frequency(high,3p) - $frequency(high,0)) / $frequency(high,0)}] %.2f
}

foreach problem $problems {
    puts stderr "bead_post: $problem"
}
exit [expr {[llength $problems] > 0}]
