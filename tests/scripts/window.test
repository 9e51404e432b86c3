# Window figures on signals with known answers: drift, mean, least value and the count ratio

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts wave.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Linear chirp f0 (1 + slope (t - t0)): times of the first count rising crossings after t0
proc chirp_edges {f0 slope t0 count} {
    lmap k [lsearch -all [lrepeat $count x] x] {
        if {$slope == 0.0} {
            expr {$t0 + $k / $f0}
        } else {
            expr {$t0 + (sqrt(1.0 + 2.0 * $slope * $k / $f0) - 1.0) / $slope}
        }
    }
}

# Drift that wave::drift must find on exact edges
proc chirp_drift {edges} {
    set periods [expr {[llength $edges] - 1}]
    set quarter [expr {$periods / 4}]
    set first [expr {$quarter / ([lindex $edges $quarter] - [lindex $edges 0])}]
    set last [expr {$quarter / ([lindex $edges end] - [lindex $edges end-$quarter])}]
    expr {$last / $first - 1.0}
}

proc chirp {times f0 slope t0 amplitude} {
    lmap t $times {
        set x [expr {$t - $t0}]
        expr {$amplitude * sin(2.0 * $signals::pi * $f0 * ($x + 0.5 * $slope * $x * $x))}
    }
}

# 2.4 GHz over 100 ns with +3e3 /s, about +225 ppm between the quarters' middles
set f0 2.4e9
set times [signals::times 0.0 120e-9 2e-12 71]
set rising [chirp $times $f0 3e3 10e-9 0.4]
set falling [chirp $times $f0 -3e3 10e-9 0.4]

# drift

test drift-1 {constant frequency has no drift} -body {
    near [wave::drift [chirp_edges $f0 0.0 10e-9 241]] 0.0 1e-12
} -result 1

test drift-2 {rising chirp, exact edges} -body {
    set edges [chirp_edges $f0 3e3 10e-9 241]
    list [near [expr {1e6 * [wave::drift $edges]}] [expr {1e6 * [chirp_drift $edges]}] 1e-6] \
        [near [expr {1e6 * [wave::drift $edges]}] 225.0 5.0]
} -result {1 1}

test drift-3 {rising chirp, edges from a sampled record} -body {
    # the crossings are edges 1 to 240 of the chirp
    set edges [wave::crossings $times $rising -from 10.2e-9 -to 110e-9]
    set drift [expr {1e6 * [wave::drift $edges]}]
    set expected [expr {1e6 * [chirp_drift [lrange [chirp_edges $f0 3e3 10e-9 241] 1 end]]}]
    list [llength $edges] [near $drift $expected 0.1]
} -result {240 1}

test drift-4 {falling chirp gives a negative drift} -body {
    set drift [expr {1e6 * [wave::drift [wave::crossings $times $falling -from 10.2e-9 -to 110e-9]]}]
    list [expr {$drift < 0.0}] [near $drift -225.0 5.0]
} -result {1 1}

test drift-5 {an odd period count leaves the middle periods out} -body {
    set edges [chirp_edges $f0 3e3 10e-9 244]
    near [wave::drift $edges] [chirp_drift $edges] 1e-12
} -result 1

test drift-6 {three periods are too few} -body {
    wave::drift {0.0 1e-9 2e-9 3e-9}
} -returnCodes error -result {drift: 3 periods, at least 4 needed}

test drift-7 {no edge} -body {
    wave::drift {}
} -returnCodes error -result {drift: 0 periods, at least 4 needed}

test drift-8 {edges out of order} -body {
    wave::drift {0.0 1e-9 3e-9 2e-9 4e-9 5e-9}
} -returnCodes error -match glob -result {drift: edge "2e-9" does not follow 3e-09}

test drift-9 {garbled edge} -body {
    wave::drift {0.0 1e-9 2e-9 x 4e-9 5e-9}
} -returnCodes error -match glob -result {drift: edge "x" does not follow*}

test drift-10 {settled window carries the drift of its own periods} -body {
    set result [wave::settled $times $rising -from 12e-9]
    set edges [wave::crossings $times $rising \
        -from [expr {[dict get $result start] - 0.1e-9}] -to [expr {[dict get $result end] + 0.1e-9}]]
    list [near [dict get $result drift] [wave::drift $edges] 1e-9] \
        [near [dict get $result end] [lindex $edges end] 1e-15] \
        [expr {[dict get $result cycles] == [llength $edges] - 1}]
} -result {1 1 1}

# window mean

set ramp_times [signals::times 0.0 100e-9 0.5e-9 72]
set ramp [lmap t $ramp_times {expr {2.0 * $t / 100e-9}}]

test mean-1 {ramp over a window between samples} -body {
    # 2 t / 100 ns from 13 to 71 ns averages 2 * 42 / 100
    near [wave::window_mean $ramp_times $ramp 13e-9 71e-9] 0.84 1e-12
} -result 1

test mean-2 {offset sine over part of a period and many periods} -body {
    set values [lmap t $times {expr {1.2 + 0.5 * sin(2.0 * $signals::pi * $f0 * $t)}}]
    set omega [expr {2.0 * $signals::pi * $f0}]
    set from 20.1e-9
    set to 20.3e-9
    set expected [expr {1.2 + 0.5 * (cos($omega * $from) - cos($omega * $to)) / ($omega * ($to - $from))}]
    list [near [wave::window_mean $times $values $from $to] $expected 1e-4] \
        [near [wave::window_mean $times $values 20e-9 [expr {20e-9 + 200 / $f0}]] 1.2 1e-5]
} -result {1 1}

test mean-3 {window ends before it starts} -body {
    wave::window_mean $ramp_times $ramp 50e-9 40e-9
} -returnCodes error -match glob -result {window from 50.000 ns ends at 40.000 ns, before it starts}

test mean-4 {window past the end of the record} -body {
    wave::window_mean $ramp_times $ramp 50e-9 120e-9
} -returnCodes error -result {record does not hold the window from 50.000 to 120.000 ns}

test mean-5 {values shorter than the times} -body {
    wave::window_mean $ramp_times [lrange $ramp 1 end] 10e-9 20e-9
} -returnCodes error -match glob -result {window mean: * times for * values}

test mean-6 {garbled window} -body {
    wave::window_mean $ramp_times $ramp 10e-9 twenty
} -returnCodes error -result {window "10e-9" to "twenty" is not a pair of times}

test mean-7 {garbled value} -body {
    wave::window_mean {0.0 1.0 2.0} {0.0 x 2.0} 0.0 2.0
} -returnCodes error -match glob -result *

# window minimum

set deep [lmap t $times {expr {1.1 + 0.3 * sin(2.0 * $signals::pi * $f0 * $t)}}]
set shallow [lmap t $times {expr {0.95 + 0.1 * sin(2.0 * $signals::pi * 1.2e9 * $t)}}]

test min-1 {least of two sines, both orders} -body {
    # 0.80 from the deep one against 0.85
    list [near [wave::window_min $times [list $deep $shallow] 20e-9 100e-9] 0.80 1e-4] \
        [near [wave::window_min $times [list $shallow $deep] 20e-9 100e-9] 0.80 1e-4]
} -result {1 1}

test min-2 {a dip early or late in the window} -body {
    set result {}
    foreach at {25e-9 95e-9} {
        set dipped [lmap t $times {expr {0.9 - 0.4 * exp(-pow(($t - $at) / 0.2e-9, 2))}}]
        lappend result [near [wave::window_min $times [list $deep $dipped] 20e-9 100e-9] 0.5 1e-3]
    }
    return $result
} -result {1 1}

test min-3 {a dip outside the window is left out} -body {
    set dipped [lmap t $times {expr {0.9 - 0.4 * exp(-pow(($t - 15e-9) / 0.2e-9, 2))}}]
    near [wave::window_min $times [list $dipped] 20e-9 100e-9] 0.9 1e-6
} -result 1

test min-4 {falling ramp reaches its least value at the window's end} -body {
    set falling_ramp [lmap value $ramp {expr {-$value}}]
    near [wave::window_min $ramp_times [list $falling_ramp] 13e-9 71e-9] -1.42 1e-12
} -result 1

test min-5 {no signal} -body {
    wave::window_min $times {} 20e-9 100e-9
} -returnCodes error -result {window minimum: no signal}

test min-6 {a signal shorter than the times} -body {
    wave::window_min $times [list $deep [lrange $shallow 1 end]] 20e-9 100e-9
} -returnCodes error -match glob -result {window minimum: * times for * values}

test min-7 {window before the record} -body {
    wave::window_min $times [list $deep] -1e-9 100e-9
} -returnCodes error -result {record does not hold the window from -1.000 to 100.000 ns}

# count ratio

test count-ratio-1 {low count over high count} -body {
    wave::count_ratio {140e-9 590e-9 17} {680e-9 1130e-9 34}
} -result 0.5

test count-ratio-2 {the other order} -body {
    wave::count_ratio {680e-9 1130e-9 34} {140e-9 590e-9 17}
} -result 2.0

test count-ratio-3 {zero high count} -body {
    wave::count_ratio {140e-9 590e-9 17} {680e-9 1130e-9 0}
} -returnCodes error -result {count ratio: high count is zero}

test count-ratio-4 {zero low count} -body {
    wave::count_ratio {140e-9 590e-9 0} {680e-9 1130e-9 34}
} -returnCodes error -result {count ratio: low count is zero}

test count-ratio-5 {gates one clk cycle apart} -body {
    wave::count_ratio {140e-9 590e-9 17} {680e-9 1110e-9 33}
} -returnCodes error -result {count ratio: gates of 450.000 ns low and 430.000 ns high differ}

test count-ratio-6 {garbled count} -body {
    wave::count_ratio {140e-9 590e-9 1x} {680e-9 1130e-9 34}
} -returnCodes error -result {count ratio: low count "1x" is not a whole number}

test count-ratio-7 {missing count} -body {
    wave::count_ratio {140e-9 590e-9 17} {680e-9 1130e-9}
} -returnCodes error -result {count ratio: high window "680e-9 1130e-9" is not {start end count}}

test count-ratio-8 {window that ends before it starts} -body {
    wave::count_ratio {590e-9 140e-9 17} {680e-9 1130e-9 34}
} -returnCodes error -result {count ratio: low window "590e-9 140e-9 17" has no gate}

cleanupTests
