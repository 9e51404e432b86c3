#!/usr/bin/env tclsh
# Writes the synthetic model sweeps (model_*.dat) into a folder from known blocks

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts model_fit.tcl]

# known blocks, the answers of tests/scripts/model.test
set tau 2.5e-9
set cell {ipmos 2.0e-3 inmos 1.5e-3 vsat 0.25 g 1.0e-3 c1 3.0e-12 c3 -0.1e-12 c5 0.02e-12 gdamp 5.0e-3}
set load {g 10e-6 d1 16e-15 d3 -2e-15}
set gate_on 40e-3

# Current of the cell and its load, with the charge's current from the exact slope of the drive
proc currents {times v slopes cell load tau damping} {
    set gate [fit::highpass $times $v $tau]
    set knee [dict get $cell vsat]
    set cell_current {}
    set load_current {}
    set count [llength $times]
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $v $k]
        set g [lindex $gate $k]
        set slope [lindex $slopes $k]
        lappend cell_current [expr {-[dict get $cell ipmos] * tanh($x / $knee) - [dict get $cell inmos] * tanh($g / $knee)
            + ([dict get $cell g] + $damping * [dict get $cell gdamp]) * $x
            + ([dict get $cell c1] + 3 * [dict get $cell c3] * $x ** 2 + 5 * [dict get $cell c5] * $x ** 4) * $slope}]
        lappend load_current [expr {[dict get $load g] * $x + ([dict get $load d1] + 3 * [dict get $load d3] * $x ** 2) * $slope}]
    }
    list $cell_current $load_current
}

# One sweep file: three periods at 64 samples a period
proc write_sweep {path pattern frequency amplitude cell load tau {extra 0.0}} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set steps 192
    set times {}
    set vp {}
    set slopes {}
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {$k * 3.0 / $frequency / $steps}]
        lappend times $t
        lappend vp [expr {$amplitude * sin($omega * $t)}]
        lappend slopes [expr {$amplitude * $omega * cos($omega * $t)}]
    }
    set sign [expr {$pattern eq "low" ? 1.0 : -1.0}]
    set vs [lmap x $vp {expr {$sign * $x}}]
    set slopes_s [lmap x $slopes {expr {$sign * $x}}]
    set damping [expr {$pattern eq "low" ? 1.0 : 0.0}]
    lassign [currents $times $vp $slopes $cell $load $tau $damping] ip idv
    lassign [currents $times $vs $slopes_s $cell $load $tau $damping] is idm
    set ip [lmap i $ip x $vp {expr {$i + $extra * $x}}]
    set is [lmap i $is x $vs {expr {$i + $extra * $x}}]

    set channel [open $path w]
    puts $channel [format "%-20s %-20s %-20s %-20s %-20s %-20s %-20s" time vp ip vs is idv idm]
    foreach t $times a $vp b $ip c $vs d $is e $idv f $idm {
        puts $channel [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e" $t $a $b $c $d $e $f]
    }
    close $channel
}

if {$argc != 1} {
    puts stderr "usage: model_sweeps.tcl FOLDER"
    exit 2
}
set here [lindex $argv 0]
file mkdir $here
foreach amplitude {0.19 0.40 0.70} {
    write_sweep [file join $here model_low_[format %.0f [expr {1e3 * $amplitude}]].dat] low 1.2e9 $amplitude $cell $load $tau
}
foreach amplitude {0.33 0.53} {
    write_sweep [file join $here model_high_[format %.0f [expr {1e3 * $amplitude}]].dat] high 2.4e9 $amplitude $cell $load $tau
}
write_sweep [file join $here model_gates_low.dat] high 2.4e9 0.53 $cell $load $tau $gate_on
