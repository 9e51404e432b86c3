# Model fit on synthetic sweeps with known blocks, written for each run by tests/cases/model_sweeps.tcl

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts model_fit.tcl]

set cases [file join $signals::root tests cases]
set sweeps_dir [signals::temp_dir model-sweeps]
exec [info nameofexecutable] [file join $cases model_sweeps.tcl] $sweeps_dir
set tau 2.5e-9

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# The sweeps as the bench lists them: name, pattern, frequency, amplitude
set listed {
    low_190 low 1.2e9 0.19
    low_400 low 1.2e9 0.40
    low_700 low 1.2e9 0.70
    high_330 high 2.4e9 0.33
    high_530 high 2.4e9 0.53
}

proc load_sweeps {folder listed {scale 1.0}} {
    set sweeps {}
    foreach {name pattern frequency amplitude} $listed {
        set sweep [fit::read_sweep [file join $folder model_$name.dat] $frequency $amplitude]
        dict set sweep damping [expr {$pattern eq "low" ? 1 : 0}]
        foreach column {ip is idv idm} {
            dict set sweep $column [lmap x [dict get $sweep $column] {expr {$scale * $x}}]
        }
        lappend sweeps $sweep
    }
    return $sweeps
}

set sweeps [load_sweeps $sweeps_dir $listed]

test model-1.1 {the cell fit recovers the known tanh} -body {
    set cell [fit::cell $sweeps p $tau]
    list [near [dict get $cell ipmos] 2.0e-3 0.01] [near [dict get $cell inmos] 1.5e-3 0.01] \
        [near [dict get $cell vsat] 0.25 0.01] [near [dict get $cell g] 1.0e-3 0.01] \
        [near [dict get $cell gdamp] 5.0e-3 0.01]
} -result {1 1 1 1 1}

test model-1.2 {the cell fit recovers the known charge} -body {
    set cell [fit::cell $sweeps s $tau]
    list [near [dict get $cell c1] 3.0e-12 0.001] [near [dict get $cell c3] -0.1e-12 0.01] \
        [near [dict get $cell c5] 0.02e-12 0.02]
} -result {1 1 1}

test model-1.3 {the divider fit recovers the known input charge} -body {
    set load [fit::divider $sweeps idm]
    list [near [dict get $load g] 10e-6 0.01] [near [dict get $load d1] 16e-15 0.001] \
        [near [dict get $load d3] -2e-15 0.01]
} -result {1 1 1}

test model-1.4 {the gate fit recovers the on-state conductance} -body {
    set own [fit::read_sweep [file join $sweeps_dir model_high_530.dat] 2.4e9 0.53]
    set on [fit::read_sweep [file join $sweeps_dir model_gates_low.dat] 2.4e9 0.53]
    near [fit::gate $own $on] 40e-3 0.001
} -result 1

test model-1.5 {the sweep order does not change the fit} -body {
    set forward [fit::cell $sweeps p $tau]
    set backward [fit::cell [lreverse $sweeps] p $tau]
    set worst 0.0
    foreach key {ipmos inmos vsat g c1 c3 c5 gdamp} {
        set worst [expr {max($worst, abs([dict get $backward $key] / [dict get $forward $key] - 1.0))}]
    }
    expr {$worst < 1e-6}
} -result 1

test model-1.6 {every parameter of the model card is declared in the Verilog-A tank} -body {
    set cell [fit::cell $sweeps p $tau]
    set load [fit::divider $sweeps idv]
    set card [fit::model_card tank $cell $cell {low 0.05 high 0.05} $load $load $tau]
    set channel [open [file join $signals::root model furtwin_tank.va] r]
    set source [read $channel]
    close $channel
    set declared {}
    foreach {match list} [regexp -all -inline {parameter real ([^;]+);} $source] {
        foreach item [split $list ,] {
            lappend declared [lindex [split [string trim $item] " ="] 0]
        }
    }
    set names [lmap {match name} [regexp -all -inline {(\w+)=} $card] {set name}]
    set missing {}
    foreach name $names {
        if {$name ni $declared} {
            lappend missing $name
        }
    }
    list [llength $names] $missing
} -result {24 {}}

test model-2.1 {currents twice as large give twice the charge and current} -body {
    set cell [fit::cell [load_sweeps $sweeps_dir $listed 2.0] p $tau]
    list [near [dict get $cell c1] 6.0e-12 0.001] [near [dict get $cell ipmos] 4.0e-3 0.01] \
        [near [dict get $cell vsat] 0.25 0.01]
} -result {1 1 1}

test model-2.2 {a drive half of its stated amplitude fails} -body {
    fit::read_sweep [file join $sweeps_dir model_low_400.dat] 1.2e9 0.80
} -returnCodes error -match glob -result {*swings 0.4000 V, not the stated 0.8000 V}

test model-2.3 {a drive twice its stated amplitude fails} -body {
    fit::read_sweep [file join $sweeps_dir model_low_400.dat] 1.2e9 0.20
} -returnCodes error -match glob -result {*not the stated 0.2000 V}

test model-2.4 {the gate fit refuses sweeps at different drives} -body {
    set own [fit::read_sweep [file join $sweeps_dir model_high_330.dat] 2.4e9 0.33]
    set on [fit::read_sweep [file join $sweeps_dir model_gates_low.dat] 2.4e9 0.53]
    fit::gate $own $on
} -returnCodes error -result {gate: the two sweeps differ in amplitude}

test model-2.5 {a gate set that conducts less when on fails} -body {
    set own [fit::read_sweep [file join $sweeps_dir model_high_530.dat] 2.4e9 0.53]
    set on [fit::read_sweep [file join $sweeps_dir model_gates_low.dat] 2.4e9 0.53]
    fit::gate $on $own
} -returnCodes error -match glob -result {gate: on-state conductance -0.04* S, not positive}

test model-2.6 {a cell that never saturates fails} -body {
    set linear {}
    foreach sweep $sweeps {
        dict set sweep ip [lmap v [dict get $sweep vp] {expr {-5e-3 * $v}}]
        lappend linear $sweep
    }
    fit::cell $linear p $tau
} -returnCodes error -match glob -result {cell p: *the cell does not limit}

test model-2.7 {too few sweeps for the cell fail} -body {
    fit::cell [lrange $sweeps 0 2] p $tau
} -returnCodes error -result {cell: 3 sweeps, at least 4 needed for 7 terms}

test model-3.1 {a missing sweep file fails} -body {
    fit::read_sweep [file join $sweeps_dir model_low_999.dat] 1.2e9 0.19
} -returnCodes error -match glob -result {*model_low_999.dat: no such file}

test model-3.2 {a garbled sweep file fails} -setup {
    set folder [signals::temp_dir model]
    set path [file join $folder garbled.dat]
    set channel [open [file join $sweeps_dir model_low_190.dat] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {e-03 e-0x3} $text]
    close $channel
} -body {
    fit::read_sweep $path 1.2e9 0.19
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*not a number near*}

test model-3.3 {a sweep file without a current column fails} -body {
    fit::read_sweep [file join $cases good.dat] 1.2e9 0.19
} -returnCodes error -match glob -result {*no column "vp"*}

test model-3.4 {a sweep file shorter than three periods fails} -setup {
    set folder [signals::temp_dir model]
    set path [file join $folder short.dat]
    set channel [open [file join $sweeps_dir model_low_190.dat] r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 100] \n]
    close $channel
} -body {
    fit::read_sweep $path 1.2e9 0.19
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*at least three periods needed}

file delete -force $sweeps_dir
cleanupTests
