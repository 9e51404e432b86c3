#!/usr/bin/env tclsh
# Bead arithmetic on a linear tank: the drop must be 624 +- 5 ppm with the transformer as drawn,
# and far off with the coupling frozen by the planted patch.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set passed 0
set failed 0

proc check {name condition detail} {
    upvar passed passed failed failed
    if {$condition} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Run the linear deck against a copy of the cells, optionally patched, and read the figures
proc bead_figures {root patch} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        bead_linear_[pid]_[clock clicks]]
    file mkdir $folder/cells $folder/tests/cases
    file copy [file join $root cells transformer.spice] $folder/cells/
    file copy [file join $root tests cases bead_linear.sp] $folder/tests/cases/
    if {$patch ne ""} {
        exec patch -s -d $folder -p1 -i $patch
    }
    set deck $folder/tests/cases
    set saved [pwd]
    cd $deck
    set status [catch {exec ngspice -b bead_linear.sp >& run.log} message]
    cd $saved
    if {$status} {
        file delete -force $folder
        error "ngspice failed: $message"
    }
    set ::env(SIGNOFF_DIR) $deck
    set status [catch {exec tclsh [file join $root scripts bead_post.tcl] 10e-9 100e-9 10e-9 60e-9} output]
    file delete -force $folder
    if {$status} {
        error "bead_post failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

if {[catch {bead_figures $root ""} figures]} {
    check "linear tank runs" 0 $figures
} else {
    set drop [dict get $figures drop_ppm]
    check "drop is 624 +- 5 ppm" [expr {abs($drop - 624.0) <= 5.0}] "drop_ppm = $drop"
    set shift [dict get $figures shift_high_ppm]
    check "high mode stays within 5 ppm" [expr {abs($shift) <= 5.0}] "shift_high_ppm = $shift"
}

set patch [file join $root tests faults frozen_coupling.patch]
if {[catch {bead_figures $root $patch} figures]} {
    check "frozen coupling runs" 0 $figures
} else {
    set drop [dict get $figures drop_ppm]
    check "frozen coupling misses the bead row" [expr {$drop < 565.0 || $drop > 685.0}] "drop_ppm = $drop"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
