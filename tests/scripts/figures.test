# Push residual, Leeson estimate and mode split on numbers worked by hand

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts wave.tcl]

proc rounded {result} {
    dict map {name value} $result {format %.2f $value}
}

# r0 = 1.210 / 2.410. At 1.62 V, pushing is 6/1210 = 4958.68 ppm and the residual
# |1.204 - 2.400 r0| / 1.204 = 813.33 ppm, both worse than at 1.98 V (2479.34, 403.65).
set points1 {{1.62 1.204e9 2.400e9} {1.80 1.210e9 2.410e9} {1.98 1.213e9 2.415e9}}

# Worst pushing at 1.62 V (8264.46 ppm), worst residual at 1.98 V (811.43 ppm, 34.58 at 1.62).
set points2 {{1.62 1.200e9 2.390e9} {1.80 1.210e9 2.410e9} {1.98 1.2145e9 2.417e9}}

test push-1 {worst at the low supply} -body {
    rounded [wave::push_residual $points1]
} -result {pushing_ppm 4958.68 residual_ppm 813.33 residual_share 0.66}

test push-2 {same points in the other order} -body {
    rounded [wave::push_residual [lreverse $points1]]
} -result {pushing_ppm 4958.68 residual_ppm 813.33 residual_share 0.66}

test push-3 {residual share to four places} -body {
    format %.4f [dict get [wave::push_residual $points1] residual_share]
} -result 0.6561

test push-4 {worst pushing and worst residual at different supplies} -body {
    rounded [wave::push_residual $points2]
} -result {pushing_ppm 8264.46 residual_ppm 811.43 residual_share 0.39}

test push-5 {other order} -body {
    rounded [wave::push_residual [lreverse $points2]]
} -result {pushing_ppm 8264.46 residual_ppm 811.43 residual_share 0.39}

test push-6 {small pushing uses the 50 ppm floor} -body {
    # 8.26 ppm of pushing, residual 8.26 ppm at 1.62 V, share 8.26 / 50
    set points {{1.62 1.20999e9 2.41e9} {1.80 1.210e9 2.410e9} {1.98 1.21001e9 2.41003e9}}
    format %.4f [dict get [wave::push_residual $points] residual_share]
} -result 0.1653

# A case from the second review of the plan: f_low moves -200, 0 and +200 ppm and the rebuilt
# f_low -100, 0 and +100 ppm. Pushing is taken from the 1.80 V value, 200 ppm, so the share is
# 100 / 50 = 2, a miss; the span of 400 ppm would have read 1.0, a pass.
test push-review {pushing from the 1.80 V point, not the span} -body {
    set low 1.2e9
    set high 2.4e9
    set points [list \
        [list 1.62 [expr {$low * (1 - 200e-6)}] [expr {$high * (1 - 100e-6)}]] \
        [list 1.80 $low $high] \
        [list 1.98 [expr {$low * (1 + 200e-6)}] [expr {$high * (1 + 100e-6)}]]]
    set result [wave::push_residual $points]
    list [format %.1f [dict get $result pushing_ppm]] [format %.2f [dict get $result residual_share]]
} -result {200.0 2.00}

test push-7 {no point at 1.80 V} -body {
    wave::push_residual {{1.62 1.204e9 2.400e9} {1.98 1.213e9 2.415e9}}
} -returnCodes error -result {no push point at 1.80 V}

test push-8 {malformed point} -body {
    wave::push_residual {{1.62 1.204e9} {1.80 1.210e9 2.410e9}}
} -returnCodes error -match glob -result {*is not {vdd f_low f_high}}

# 1e-22 A^2/Hz into 100 ohm, f0 / (2 Q df) = 2.4 GHz / 12 MHz = 200, A = 0.3 V:
# 1e-18 * 4e4 / 0.09 = 4.444e-13, -123.52 dBc/Hz
test leeson-1 {number worked by hand} -body {
    format %.2f [wave::leeson 1e-22 100.0 2.4e9 6.0 1e6 0.3]
} -result -123.52

test leeson-2 {a resistor alone gives 2kT/Psig (w0 / 2 Q dw)^2} -body {
    set kt [expr {1.380649e-23 * 300.0}]
    set power [expr {0.3 * 0.3 / (2.0 * 100.0)}]
    set expected [expr {10.0 * log10(2.0 * $kt / $power * pow(2.4e9 / (2.0 * 6.0 * 1e6), 2))}]
    set found [wave::leeson [expr {4.0 * $kt / 100.0}] 100.0 2.4e9 6.0 1e6 0.3]
    list [format %.2f $expected] [expr {abs($found - $expected) < 1e-9}]
} -result {-121.33 1}

test leeson-3 {offset must be positive} -body {
    wave::leeson 1e-22 100.0 2.4e9 6.0 0 0.3
} -returnCodes error -match glob -result {leeson: offset must be a positive number*}

test mode-1 {split at 1.75 GHz} -body {
    lmap f {1.21e9 1.7499999e9 1.75e9 2.42e9} {wave::mode $f}
} -result {low low high high}

cleanupTests
