# Waveform measurements on signals with known answers

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts wave.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Largest distance between two equally long lists
proc worst_gap {list expected} {
    if {[llength $list] != [llength $expected]} {
        return "lengths [llength $list] and [llength $expected]"
    }
    set worst 0.0
    foreach a $list b $expected {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# 1.2345 GHz, 0.35 V, sampled unevenly near 2 ps
set f1 1.2345e9
set times1 [signals::times 0.0 100e-9 2e-12 11]
set sine1 [signals::sine $times1 $f1 0.35]

# crossings

test crossings-1 {rising crossings at n/f} -body {
    set edges [wave::crossings $times1 $sine1 -edge rise -from 1e-9 -to 10e-9]
    set first [expr {int(ceil(1e-9 * $f1))}]
    set expected {}
    for {set n $first} {$n / $f1 <= 10e-9} {incr n} {
        lappend expected [expr {$n / $f1}]
    }
    expr {[worst_gap $edges $expected] < 1e-15}
} -result 1

test crossings-2 {falling crossings at (n + 1/2)/f} -body {
    set edges [wave::crossings $times1 $sine1 -edge fall -from 1e-9 -to 10e-9]
    set expected {}
    for {set n 0} {($n + 0.5) / $f1 <= 10e-9} {incr n} {
        if {($n + 0.5) / $f1 >= 1e-9} {
            lappend expected [expr {($n + 0.5) / $f1}]
        }
    }
    expr {[worst_gap $edges $expected] < 1e-15}
} -result 1

test crossings-3 {both edges alternate} -body {
    set both [wave::crossings $times1 $sine1 -edge both -from 1e-9 -to 10e-9]
    set rise [wave::crossings $times1 $sine1 -edge rise -from 1e-9 -to 10e-9]
    set fall [wave::crossings $times1 $sine1 -edge fall -from 1e-9 -to 10e-9]
    list [expr {[llength $both] == [llength $rise] + [llength $fall]}] \
        [expr {[worst_gap [lsort -real [concat $rise $fall]] $both] == 0.0}]
} -result {1 1}

test crossings-4 {level other than zero} -body {
    # sin crosses 0.5 of its peak upward at (n + 1/12)/f
    set edges [wave::crossings $times1 $sine1 -level 0.175 -from 0.0 -to 5e-9]
    near [lindex $edges 0] [expr {1.0 / (12.0 * $f1)}] 1e-14
} -result 1

test crossings-5 {unknown edge} -body {
    wave::crossings $times1 $sine1 -edge up
} -returnCodes error -match glob -result {edge must be*}

# frequency

test frequency-1 {mean frequency within 0.01 ppm} -body {
    set f [wave::frequency $times1 $sine1 -from 5e-9]
    near [expr {$f / $f1 - 1.0}] 0.0 1e-8
} -result 1

test frequency-2 {fewer than 100 periods fails} -body {
    wave::frequency $times1 $sine1 -from 0.0 -to 50e-9
} -returnCodes error -match glob -result {*60 periods, at least 100 needed}

test frequency-3 {a shorter minimum can be asked for} -body {
    set f [wave::frequency $times1 $sine1 -to 50e-9 -cycles 50]
    near [expr {$f / $f1 - 1.0}] 0.0 1e-8
} -result 1

test frequency-4 {no signal fails} -body {
    wave::frequency $times1 [lrepeat [llength $times1] 0.0]
} -returnCodes error -match glob -result {*0 periods, at least 100 needed}

test frequency-5 {period-by-period values and mid times} -body {
    lassign [wave::cycle_frequencies $times1 $sine1 -from 0.5e-9 -to 5e-9] middles frequencies
    set expected_middles {}
    for {set n 1} {($n + 1) / $f1 <= 5e-9} {incr n} {
        lappend expected_middles [expr {($n + 0.5) / $f1}]
    }
    list [expr {[worst_gap $middles $expected_middles] < 1e-15}] \
        [expr {[worst_gap $frequencies [lrepeat [llength $frequencies] $f1]] < 1.0e3}]
} -result {1 1}

# amplitude

test amplitude-1 {mean peak equals the amplitude, not the swing} -body {
    set amplitude [wave::amplitude $times1 $sine1]
    near $amplitude 0.35 1e-6
} -result 1

test amplitude-2 {coarse sampling refined by the parabola} -body {
    # samples up to 0.18 rad from the crest, 1.6 % low unrefined
    set times [signals::times 0.0 100e-9 16e-12 5]
    set values [signals::sine $times 2.4e9 0.2]
    near [wave::amplitude $times $values] 0.2 2e-5
} -result 1

test amplitude-3 {too few periods} -body {
    wave::amplitude $times1 $sine1 -to 20e-9
} -returnCodes error -match glob -result {*periods, at least 100 needed}

# start-up

set f2 2.42e9
set times2 [signals::times 0.0 200e-9 8e-12 17]
set startup2 [signals::startup $times2 $f2 1e-3 0.45 3e-9 5e-9]

test first-peak-1 {first peak above 300 mV} -body {
    set expected [signals::startup_peak $f2 1e-3 0.45 3e-9 5e-9 0.3]
    set peak [wave::first_peak $times2 $startup2 5e-9 0.3]
    near $peak $expected 5e-12
} -result 1

test first-peak-2 {a negative peak counts as a differential peak} -body {
    set inverted [lmap value $startup2 {expr {-$value}}]
    set expected [signals::startup_peak $f2 1e-3 0.45 3e-9 5e-9 0.3]
    near [wave::first_peak $times2 $inverted 5e-9 0.3] $expected 5e-12
} -result 1

test first-peak-3 {no peak above the threshold} -body {
    wave::first_peak $times2 $startup2 5e-9 0.5
} -returnCodes error -match glob -result {no peak above 500.0 mV after 5.000 ns}

test settled-1 {frequency and amplitude after the envelope settles} -body {
    set result [wave::settled $times2 $startup2 -from 5e-9]
    # logistic envelope within 2 % from (ln(449) + ln(49)) tau after en
    set start [expr {5e-9 + 3e-9 * (log(449.0) + log(49.0))}]
    list [near [dict get $result frequency] $f2 10.0] \
        [near [dict get $result amplitude] 0.45 1e-5] \
        [near [dict get $result start] $start 0.5e-9]
} -result {1 1 1}

test settled-2 {record too short after settling} -body {
    wave::settled $times2 $startup2 -from 5e-9 -to 60e-9
} -returnCodes error -match glob -result {*periods within 2 % of the final peak of 450.0 mV, at least 100 needed}

# tone fit and spur

test tone-1 {tone amplitude beside offset and slope} -body {
    set times [signals::times 0.0 200e-9 1e-9 23]
    set values [lmap t $times {
        expr {1.2e9 + 3e14 * $t + 2.5e5 * cos(2.0 * $signals::pi * 20e6 * $t + 0.7)}
    }]
    near [wave::tone $times $values 20e6] 2.5e5 1.0
} -result 1

test tone-2 {record shorter than one period} -body {
    wave::tone {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9} {0 1 0 1 0 1 0 1} 20e6
} -returnCodes error -match glob -result {*shorter than one period*}

test spur-1 {400 kHz at 20 MHz is -40 dBc} -body {
    format %.6f [wave::spur_dbc 400e3 20e6]
} -result -40.000000

test spur-2 {240 kHz deviation on a 1.21 GHz carrier} -body {
    set times [signals::times 0.0 220e-9 3e-12 29]
    set values [signals::fm_sine $times 1.21e9 240e3 20e6 0.5]
    lassign [wave::cycle_frequencies $times $values -from 10e-9 -to 210e-9] middles frequencies
    set spur [wave::spur_dbc [wave::tone $middles $frequencies 20e6] 20e6]
    near $spur [expr {20.0 * log10(240e3 / 40e6)}] 0.1
} -result 1

# divide ratio

proc divided {times f ratio} {
    # tanh of a sine of the input phase, rising when the phase is a multiple of ratio
    lmap t $times {
        expr {0.9 * (1.0 + tanh(6.0 * sin(2.0 * $signals::pi * ($f * $t - 0.25 * $ratio) / $ratio)))}
    }
}

set times3 [signals::times 0.0 450e-9 10e-12 31]
set input3 [signals::sine $times3 1.21e9 0.5]

test divide-1 {exact division by 32} -body {
    set output [divided $times3 1.21e9 32]
    set ratio [wave::divide_ratio $times3 $input3 $output -output_level 0.9 -from 5e-9]
    near $ratio 32.0 1e-4
} -result 1

test divide-2 {division by 31 reads 31} -body {
    set output [divided $times3 1.21e9 31]
    near [wave::divide_ratio $times3 $input3 $output -output_level 0.9] 31.0 1e-4
} -result 1

test divide-3 {fewer than 16 output periods} -body {
    set output [divided $times3 1.21e9 32]
    wave::divide_ratio $times3 $input3 $output -output_level 0.9 -to 300e-9
} -returnCodes error -match glob -result {*output periods, 16 needed}

# count error

set edges40 {}
for {set n 0} {$n < 200} {incr n} {
    lappend edges40 [expr {1e-6 + ($n + 0.3) / 40e6}]
}

test count-1 {worst window first} -body {
    # 40 MHz over 1 us expects 40 counts
    format %.6f [wave::count_error $edges40 {{1e-6 2e-6 43} {3e-6 4e-6 39}}]
} -result 3.000000

test count-2 {worst window last} -body {
    format %.6f [wave::count_error $edges40 {{1e-6 2e-6 41} {3e-6 4e-6 37}}]
} -result 3.000000

test count-3 {dead window expects zero} -body {
    format %.6f [wave::count_error $edges40 {{0.1e-6 0.9e-6 2} {1e-6 2e-6 40}}]
} -result 2.000000

test count-4 {a live fout in the dead window shows} -body {
    format %.3f [wave::count_error $edges40 {{1.5e-6 1.9e-6 0} {3e-6 4e-6 40}}]
} -result 16.000

test count-5 {window ending before it starts} -body {
    wave::count_error $edges40 {{2e-6 1e-6 0}}
} -returnCodes error -match glob -result {*ends before it starts}

# settling

proc glide {f0 step tau event end} {
    set middles {}
    set frequencies {}
    set t $event
    while {$t < $end} {
        set middle [expr {$t + 0.5 / $f0}]
        set f [expr {$f0 * (1.0 + $step * exp(-($middle - $event) / $tau))}]
        lappend middles $middle
        lappend frequencies $f
        set t [expr {$t + 1.0 / $f}]
    }
    list $middles $frequencies
}

test settle-1 {exponential glide, 2 % step, 10 ns} -body {
    lassign [glide 2.42e9 0.02 10e-9 100e-9 400e-9] middles frequencies
    set settle [wave::settle_time $middles $frequencies 100e-9]
    near $settle [expr {10e-9 * log(200.0) + 0.5 / 2.42e9}] [expr {0.5 / 2.42e9}]
} -result 1

test settle-2 {glide from below} -body {
    lassign [glide 1.21e9 -0.01 20e-9 50e-9 600e-9] middles frequencies
    set settle [wave::settle_time $middles $frequencies 50e-9]
    near $settle [expr {20e-9 * log(100.0) + 0.5 / 1.21e9}] [expr {0.5 / 1.21e9}]
} -result 1

test settle-3 {not settled at the end of the record} -body {
    lassign [glide 2.42e9 0.02 100e-9 0.0 200e-9] middles frequencies
    wave::settle_time $middles $frequencies 0.0
} -returnCodes error -match glob -result {settling: still outside 100 ppm*}

# running mean: a step from 1 to 3 over a span of 2, times 0 to 4
test mean-1 {running mean of a step} -body {
    wave::running_mean {0 1 2 3 4} {1 1 3 3 3} 2
} -result {{0.5 1.5 2.5 3.5} {1.0 2.0 3.0 3.0}}

test mean-2 {span of one returns the input} -body {
    lindex [wave::running_mean {0 1 2} {5 7 9} 1] 1
} -result {5.0 7.0 9.0}

test mean-3 {a jitter of +-300 ppm averages out over 32 periods} -body {
    set times {}
    set values {}
    for {set k 0} {$k < 64} {incr k} {
        lappend times [expr {$k * 0.4e-9}]
        lappend values [expr {2.4e9 * (1.0 + ($k % 2 ? 300e-6 : -300e-6))}]
    }
    set means [lindex [wave::running_mean $times $values 32] 1]
    expr {abs([lindex $means end] / 2.4e9 - 1.0) < 1e-9}
} -result 1

test mean-4 {fewer values than the span} -body {
    wave::running_mean {0 1} {1 2} 3
} -returnCodes error -result {running mean: 2 values, at least 3 needed}

test mean-5 {unequal lists} -body {
    wave::running_mean {0 1 2} {1 2} 1
} -returnCodes error -result {running mean: 3 times for 2 values}

cleanupTests
