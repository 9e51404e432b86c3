# Suppression figures on tank records built from a growing and a decaying mode

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
set cases [file join $signals::root tests cases]

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc figure {result name} {
    if {![dict exists $result figures $name]} {
        return "missing $name"
    }
    dict get $result figures $name
}

# Damped sine from en at rate (1/s), a0 its start
proc ringing {times f a0 rate t_en} {
    lmap t $times {
        if {$t < $t_en} {
            expr {0.0}
        } else {
            set x [expr {$t - $t_en}]
            expr {$a0 * exp($rate * $x) * sin(2.0 * $signals::pi * $f * $x)}
        }
    }
}

# Tank record from its low and high projections, (pp - pn) +- (sp - sn)
proc write_record {path times low high {common 1.1}} {
    set columns [list $times]
    set primary [lmap a $low b $high {expr {($a + $b) / 2.0}}]
    set secondary [lmap a $low b $high {expr {($a - $b) / 2.0}}]
    lappend columns [lmap v $primary {expr {$common + $v / 2.0}}] \
        [lmap v $primary {expr {$common - $v / 2.0}}] \
        [lmap v $secondary {expr {$common + $v / 2.0}}] \
        [lmap v $secondary {expr {$common - $v / 2.0}}]
    signals::write $path {time pp pn sp sn} $columns
}

# en at 5 ns; the selected mode rises from 1 mV with 1/tau, the other rings down from 20 mV,
# which is 10 mV on each coil
set times [signals::times 0.0 50e-9 5e-12 17]
set low_rising [signals::startup $times 1.21e9 1e-3 1.2 1.25e-9 5e-9]
set high_falling [ringing $times 2.42e9 20e-3 -2.5e9 5e-9]
set high_rising [signals::startup $times 2.42e9 1e-3 0.9 2e-9 5e-9]
set low_falling [ringing $times 1.21e9 20e-3 -1.5e9 5e-9]

proc folder_with {name low_record high_record} {
    set folder [signals::temp_dir $name]
    lassign $low_record low high
    write_record [file join $folder supp_low_c4.dat] $::times $low $high
    lassign $high_record low high
    write_record [file join $folder supp_high_c4.dat] $::times $low $high
    return $folder
}

set good [folder_with suppression [list $low_rising $high_falling] [list $low_falling $high_rising]]

test suppression-1 {winners, rates and seeds of both runs} -body {
    set result [signals::run_post suppression_post.tcl $good 5e-9 1e-9 3e-9 4]
    list [dict get $result status] \
        [figure $result win_low_c4] [figure $result win_high_c4] \
        [near [figure $result f_low_c4_ghz] 1.21 0.002] \
        [near [figure $result f_high_c4_ghz] 2.42 0.002] \
        [near [figure $result growth_sel_low_c4_per_ns] 0.8 0.024] \
        [near [figure $result growth_unsel_low_c4_per_ns] -2.5 0.075] \
        [near [figure $result growth_sel_high_c4_per_ns] 0.5 0.015] \
        [near [figure $result growth_unsel_high_c4_per_ns] -1.5 0.045] \
        [near [figure $result seed_unsel_low_c4_mv] 10.0 0.3] \
        [near [figure $result seed_unsel_high_c4_mv] 10.0 0.3]
} -result {0 1 1 1 1 1 1 1 1 1 1}

test suppression-2 {half the rate is caught} -body {
    set folder [folder_with slow [list $low_rising [ringing $times 2.42e9 20e-3 -1.25e9 5e-9]] \
        [list $low_falling $high_rising]]
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    file delete -force $folder
    list [dict get $result status] \
        [near [figure $result growth_unsel_low_c4_per_ns] -2.5 0.075] \
        [near [figure $result growth_unsel_low_c4_per_ns] -1.25 0.04]
} -result {0 0 1}

# The low run's secondary is reversed, so its growing mode sits in the high pattern.
test suppression-3 {patterns swapped on one coil} -body {
    set folder [folder_with swapped [list $high_falling $low_rising] [list $low_falling $high_rising]]
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    file delete -force $folder
    list [dict get $result status] [figure $result win_low_c4] \
        [near [figure $result growth_sel_low_c4_per_ns] -2.5 0.075] \
        [near [figure $result growth_unsel_low_c4_per_ns] 0.8 0.024] \
        [near [figure $result growth_sel_high_c4_per_ns] 0.5 0.015]
} -result {0 1 1 1 1}

test suppression-4 {the other mode wins the high run} -body {
    set folder [folder_with wrong [list $low_rising $high_falling] \
        [list [signals::startup $times 1.21e9 20e-3 1.2 1.25e-9 5e-9] [ringing $times 2.42e9 1e-3 -0.5e9 5e-9]]]
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    file delete -force $folder
    list [dict get $result status] [figure $result win_low_c4] [figure $result win_high_c4] \
        [near [figure $result f_high_c4_ghz] 1.21 0.002] \
        [near [figure $result growth_sel_high_c4_per_ns] -0.5 0.015]
} -result {0 1 0 1 1}

test suppression-12 {a slow, heavily damped unselected mode with one crossing in the seed window} -body {
    set folder [folder_with slow [list $low_rising $high_falling] \
        [list [ringing $times 0.6e9 20e-3 -1.5e9 5e-9] $high_rising]]
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    file delete -force $folder
    list [dict get $result status] [figure $result win_high_c4] \
        [near [figure $result growth_unsel_high_c4_per_ns] -1.5 0.045] \
        [near [figure $result seed_unsel_high_c4_mv] 10.0 0.5]
} -result {0 1 1 1}

test suppression-13 {a DC offset on the unselected projection, below which it rings down} -body {
    set offset_falling [lmap v $high_falling {expr {$v + 2e-3}}]
    set folder [folder_with offset [list $low_rising $offset_falling] [list $low_falling $high_rising]]
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    file delete -force $folder
    list [dict get $result status] [figure $result win_low_c4] \
        [near [figure $result growth_unsel_low_c4_per_ns] -2.5 0.075] \
        [near [figure $result seed_unsel_low_c4_mv] 10.0 0.5]
} -result {0 1 1 1}

test suppression-14 {an overdamped unselected projection that never rings} -body {
    set decay [lmap t $times {expr {$t < 5e-9 ? 0.0 : 20e-3 * exp(-3e9 * ($t - 5e-9))}}]
    set folder [folder_with overdamped [list $low_rising $high_falling] [list $decay $high_rising]]
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    file delete -force $folder
    list [dict get $result status] [figure $result win_high_c4] \
        [near [figure $result growth_unsel_high_c4_per_ns] -3.0 0.09] \
        [near [figure $result seed_unsel_high_c4_mv] 10.0 0.5]
} -result {0 1 1 1}

test suppression-5 {a dead tank has no winner} -body {
    set folder [folder_with dead [list $low_rising $high_falling] \
        [list $low_falling [ringing $times 2.42e9 1e-3 -0.4e9 5e-9]]]
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    file delete -force $folder
    list [dict get $result status] [figure $result win_high_c4] [figure $result f_high_c4_ghz] \
        [near [figure $result growth_sel_high_c4_per_ns] -0.4 0.012] \
        [string match "*no mode wins*" [dict get $result stderr]]
} -result {0 0 {missing f_high_c4_ghz} 1 1}

test suppression-6 {missing record fails, the other run is still printed} -setup {
    set folder [folder_with missing [list $low_rising $high_falling] [list $low_falling $high_rising]]
    file delete [file join $folder supp_high_c4.dat]
} -body {
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    list [dict get $result status] [figure $result win_low_c4] [figure $result win_high_c4] \
        [string match "*supp_high_c4.dat*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1 {missing win_high_c4} 1}

test suppression-7 {a code without records fails} -body {
    set result [signals::run_post suppression_post.tcl $good 5e-9 1e-9 3e-9 4 7]
    list [dict get $result status] [figure $result win_low_c4] [figure $result win_low_c7]
} -result {1 1 {missing win_low_c7}}

test suppression-8 {garbled record} -setup {
    set folder [folder_with garbled [list $low_rising $high_falling] [list $low_falling $high_rising]]
    file copy -force [file join $cases garbled.dat] [file join $folder supp_low_c4.dat]
} -body {
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    list [dict get $result status] [figure $result win_low_c4]
} -cleanup {
    file delete -force $folder
} -result {1 {missing win_low_c4}}

test suppression-9 {record without a secondary node} -setup {
    set folder [signals::temp_dir nosecondary]
    signals::write [file join $folder supp_low_c4.dat] {time pp pn sp} \
        [list $times [lmap v $low_rising {expr {1.1 + $v / 2.0}}] \
            [lmap v $low_rising {expr {1.1 - $v / 2.0}}] [lrepeat [llength $times] 1.1]]
    file copy [file join $good supp_high_c4.dat] [file join $folder supp_high_c4.dat]
} -body {
    set result [signals::run_post suppression_post.tcl $folder 5e-9 1e-9 3e-9 4]
    list [dict get $result status] [figure $result win_low_c4] \
        [string match {*no column "sn"*} [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 {missing win_low_c4} 1}

test suppression-10 {window outside the record} -body {
    set result [signals::run_post suppression_post.tcl $good 5e-9 1e-9 60e-9 4]
    list [dict get $result status] [figure $result win_low_c4]
} -result {1 {missing win_low_c4}}

test suppression-11 {bad arguments} -body {
    list [dict get [signals::run_post suppression_post.tcl $good 5e-9 1e-9 3e-9] status] \
        [dict get [signals::run_post suppression_post.tcl $good 5e-9 1e-9 3e-9 four] status] \
        [dict get [signals::run_post suppression_post.tcl "" 5e-9 1e-9 3e-9 4] status]
} -result {2 2 1}

file delete -force $good
cleanupTests
