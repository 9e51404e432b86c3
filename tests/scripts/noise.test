# Noise bench figures and the floor of a 1 s count on numbers worked by hand

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts wave.tcl]

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc figure {result name} {
    if {![dict exists $result figures $name]} {
        return "missing $name"
    }
    dict get $result figures $name
}

# run.log as the noise deck prints it, figures given as name value pairs
proc noise_log {folder figures} {
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: * run at tt, 1.8 v, 27 c"
    foreach {name value} $figures {
        puts $channel "$name = $value"
    }
    puts $channel "Note: Simulation executed from .control section"
    close $channel
}

proc run_noise {folder {temperature 27}} {
    set ::env(SIGNOFF_TEMP) $temperature
    set result [signals::run_post noise_post.tcl $folder]
    unset ::env(SIGNOFF_TEMP)
    return $result
}

set good {
    vcore_v 1.45 vcore_step_v 0.02 vcore_noise_v 1E-07
    f0_low_hz 1.2E+09 f0_low_up_hz 1.20024E+09 amp_low_v 0.6 cm_low_v 1.13 g_low_s 0.0075
    in2_low_cell 1.6E-20
    f0_high_hz 2.4E+09 f0_high_up_hz 2.39952E+09 amp_high_v 0.45 cm_high_v 1.10 g_high_s 0.009
    in2_high_cell 1.6E-20
}

# count floors

# 1.28 GHz over 32 is 40 MHz, one count in 4e7
test quantisation-1 {one count of f/32 over 1 s} -body {
    format %.4g [wave::count_quantisation 1.28e9 32 1.0]
} -result 2.5e-08

test quantisation-2 {a gate four times as long} -body {
    format %.4g [wave::count_quantisation 1.28e9 32 4.0]
} -result 6.25e-09

test quantisation-3 {zero gate} -body {
    wave::count_quantisation 1.28e9 32 0
} -returnCodes error -match glob -result {count quantisation: gate must be a positive number*}

# -100 dBc/Hz at 1 MHz on 1 GHz: S_y = 2e-16 /Hz, over 1 s sqrt(1e-16) = 1e-8
test white-fm-1 {number worked by hand} -body {
    format %.4g [wave::white_fm_deviation -100 1e6 1e9 1.0]
} -result 1e-08

test white-fm-2 {falls as the square root of the gate} -body {
    format %.4g [wave::white_fm_deviation -100 1e6 1e9 4.0]
} -result 5e-09

test white-fm-3 {same phase noise on twice the carrier is half the relative deviation} -body {
    format %.4g [wave::white_fm_deviation -100 1e6 2e9 1.0]
} -result 5e-09

test white-fm-4 {phase noise above the carrier} -body {
    wave::white_fm_deviation 3 1e6 1e9 1.0
} -returnCodes error -match glob -result {white FM deviation: phase noise must be a negative number*}

test white-fm-5 {garbled offset} -body {
    wave::white_fm_deviation -100 1e6x 1e9 1.0
} -returnCodes error -match glob -result {white FM deviation: offset must be a positive number*}

# supply FM: 1e7 Hz/V on 100 nV/sqrt(Hz) at 1 MHz is 1 Hz/sqrt(Hz) over sqrt(2) MHz, -123.01 dBc/Hz
test supply-fm-1 {number worked by hand} -body {
    format %.2f [wave::supply_fm 1e7 1e-7 1e6]
} -result -123.01

test supply-fm-2 {twice the noise is 6.02 dB more} -body {
    format %.2f [expr {[wave::supply_fm 1e7 2e-7 1e6] - [wave::supply_fm 1e7 1e-7 1e6]}]
} -result 6.02

test supply-fm-3 {a falling slope counts as much as a rising one} -body {
    format %.2f [wave::supply_fm -1e7 1e-7 1e6]
} -result -123.01

test supply-fm-4 {zero slope} -body {
    wave::supply_fm 0 1e-7 1e6
} -returnCodes error -match glob -result {supply FM: slope must be a non-zero number*}

test supply-fm-5 {garbled noise} -body {
    wave::supply_fm 1e7 1e-7x 1e6
} -returnCodes error -match glob -result {supply FM: noise must be a positive number*}

test add-dbc-1 {two equal figures are 3.01 dB more} -body {
    format %.2f [wave::add_dbc -100 -100]
} -result -96.99

test add-dbc-2 {unequal figures in both orders} -body {
    list [format %.2f [wave::add_dbc -100 -110]] [format %.2f [wave::add_dbc -110 -100]]
} -result {-99.59 -99.59}

test add-dbc-3 {garbled figure} -body {
    wave::add_dbc -100 abc
} -returnCodes error -match glob -result {add dBc: "abc" is not a number}

# noise_post.tcl
# low: Rp 133.33 ohm, wL 36.19 ohm, Q 3.684, L = (1.6e-20 + 4kT 0.0075) (wL f0 / 2 MHz)^2 / 0.36,
# -106.75 dBc/Hz; vcore slope 1.2e7 Hz/V (10 ppm/mV) on 100 nV/sqrt(Hz) is -121.43 dBc/Hz, so
# -106.61 dBc/Hz in all; one count 26.67 ppb, white FM 3.894 ppb
# high: Rp 111.11 ohm, wL 18.10 ohm, Q 6.140, -104.25 dBc/Hz; slope -2.4e7 Hz/V (-10 ppm/mV) is
# -115.41 dBc/Hz, -103.93 dBc/Hz in all; 13.33 ppb and 2.651 ppb

test noise-1 {both modes} -setup {
    set folder [signals::temp_dir noise]
    noise_log $folder $good
} -body {
    set result [run_noise $folder]
    list [dict get $result status] \
        [figure $result rp_low_ohm] [figure $result q_low] [figure $result q_coil_low] \
        [figure $result pn_low_dbc] [figure $result count_quant_low_ppb] \
        [figure $result count_noise_low_ppb] [figure $result count_floor_low_ppb] \
        [figure $result rp_high_ohm] [figure $result q_high] [figure $result q_coil_high] \
        [figure $result pn_high_dbc] [figure $result count_quant_high_ppb] \
        [figure $result count_noise_high_ppb] [figure $result count_floor_high_ppb] \
        [figure $result pn_leeson_low_dbc] [figure $result vcore_slope_low_ppm_mv] \
        [figure $result pn_supply_low_dbc] [figure $result pn_leeson_high_dbc] \
        [figure $result vcore_slope_high_ppm_mv] [figure $result pn_supply_high_dbc]
} -cleanup {
    file delete -force $folder
} -result {0 133.33 3.684 12.925 -106.61 26.67 3.894 26.95 111.11 6.140 6.463 -103.93 13.33 2.651 13.59 -106.75 10.000 -121.43 -104.25 -10.000 -115.41}

test noise-2 {tank noise follows the temperature} -setup {
    set folder [signals::temp_dir noise]
    noise_log $folder [dict replace $good in2_low_cell 1E-30]
} -body {
    # tank alone: 4kT/Rp with T 343.15 K against 300.15 K is 0.58 dB more
    set cold [figure [run_noise $folder 27] pn_leeson_low_dbc]
    set hot [figure [run_noise $folder 70] pn_leeson_low_dbc]
    format %.2f [expr {$hot - $cold}]
} -cleanup {
    file delete -force $folder
} -result 0.58

test noise-3 {missing figure fails} -setup {
    set folder [signals::temp_dir noise]
    noise_log $folder [dict remove $good g_low_s]
} -body {
    set result [run_noise $folder]
    list [dict get $result status] [dict exists $result figures pn_high_dbc] \
        [string match "*no positive g_low_s*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test noise-4 {empty figure from a failed measure} -setup {
    set folder [signals::temp_dir noise]
    noise_log $folder [dict replace $good in2_high_cell ""]
} -body {
    set result [run_noise $folder]
    list [dict get $result status] [string match "*no positive in2_high_cell*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test noise-5 {low-mode run in the high mode fails} -setup {
    set folder [signals::temp_dir noise]
    noise_log $folder [dict replace $good f0_low_hz 2.4E+09]
} -body {
    set result [run_noise $folder]
    list [dict get $result status] [dict exists $result figures pn_low_dbc] \
        [string match "*low-mode run gives 2.4000 GHz, in the other mode*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test noise-5b {the second supply's measure failed and repeated the first frequency} -setup {
    set folder [signals::temp_dir noise]
    noise_log $folder [dict replace $good f0_high_up_hz 2.4E+09]
} -body {
    set result [run_noise $folder]
    list [dict get $result status] [dict exists $result figures pn_high_dbc] \
        [string match "*high mode gives the same frequency at both core supplies*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test noise-5c {missing regulator noise} -setup {
    set folder [signals::temp_dir noise]
    noise_log $folder [dict remove $good vcore_noise_v]
} -body {
    set result [run_noise $folder]
    list [dict get $result status] [string match "*no positive vcore_noise_v*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test noise-6 {no run.log} -setup {
    set folder [signals::temp_dir noise]
} -body {
    set result [run_noise $folder]
    list [dict get $result status] [string match "*run.log: no such file*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test noise-7 {no temperature} -setup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
    set folder [signals::temp_dir noise]
    noise_log $folder $good
} -body {
    set result [signals::run_post noise_post.tcl $folder]
    list [dict get $result status] [string match "*SIGNOFF_TEMP is not set*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
