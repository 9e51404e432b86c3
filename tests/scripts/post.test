# Post scripts run on generated bench records, as signoff runs them

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts wave.tcl]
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

proc write_vd {folder name times values} {
    signals::write [file join $folder $name] {time vd} [list $times $values]
}

# Tank record: pp and pn swing vd about their common mode, sp and sn scale times vd about theirs
proc write_tank {folder name times vd args} {
    set options [dict merge {common_p 1.20 common_s 1.24 scale 1.2 tail_p 0.55 tail_s 0.45 vcore 1.8} $args]
    set common_p [dict get $options common_p]
    set common_s [dict get $options common_s]
    set scale [dict get $options scale]
    set columns [list $times $vd \
        [lmap v $vd {expr {$common_p + 0.5 * $v}}] \
        [lmap v $vd {expr {$common_p - 0.5 * $v}}] \
        [lmap v $vd {expr {$common_s + 0.5 * $scale * $v}}] \
        [lmap v $vd {expr {$common_s - 0.5 * $scale * $v}}]]
    foreach node {vcore tail_p tail_s} {
        lappend columns [lrepeat [llength $times] [dict get $options $node]]
    }
    signals::write [file join $folder $name] {time vd pp pn sp sn vcore tail_p tail_s} $columns
}

# Start-up as in signals::startup, on a linear chirp f (1 + slope (t - en))
proc chirped_startup {times f slope a0 a_final tau t_en} {
    lmap t $times {
        if {$t < $t_en} {
            expr {0.0}
        } else {
            set x [expr {$t - $t_en}]
            set envelope [expr {$a_final / (1.0 + ($a_final / $a0 - 1.0) * exp(-$x / $tau))}]
            expr {$envelope * sin(2.0 * $signals::pi * $f * ($x + 0.5 * $slope * $x * $x))}
        }
    }
}

# tank records: en at 5 ns, 1 mV start, logistic growth; the high mode's secondary in antiphase
set tank [signals::temp_dir tank]
set tank_times [signals::times 0.0 220e-9 8e-12 41]
set tank_low [signals::startup $tank_times 1.21e9 1e-3 0.6 4e-9 5e-9]
set tank_high [signals::startup $tank_times 2.42e9 1e-3 0.35 3e-9 5e-9]
write_tank $tank tank_low.dat $tank_times $tank_low
write_tank $tank tank_high.dat $tank_times $tank_high scale -1.2
set t_low [expr {[signals::startup_peak 1.21e9 1e-3 0.6 4e-9 5e-9 0.3] - 5e-9}]
set t_high [expr {[signals::startup_peak 2.42e9 1e-3 0.35 3e-9 5e-9 0.3] - 5e-9}]

test tank-1 {both modes} -body {
    set result [signals::run_post tank_post.tcl $tank 5e-9 40e-9]
    list [dict get $result status] \
        [near [figure $result f_low_ghz] 1.21 1e-6] \
        [near [figure $result f_high_ghz] 2.42 1e-6] \
        [near [figure $result ratio] 0.5 1e-6] \
        [near [figure $result amp_low_mv] 600.0 0.1] \
        [near [figure $result amp_high_mv] 350.0 0.1] \
        [near [figure $result t_low_ns] [expr {1e9 * $t_low}] 0.005] \
        [near [figure $result t_high_ns] [expr {1e9 * $t_high}] 0.005]
} -result {0 1 1 1 1 1 1 1}

# Low mode: Vds 1.20 - 0.30 - 0.55 on the primary against 1.24 - 0.36 - 0.45 on the secondary,
# Vsd under vcore, 1.8 - 1.50 against 1.8 - 1.60. High mode: 1.20 - 0.175 - 0.55 against 1.24 - 0.21 - 0.45,
# and 1.8 - 1.375 against 1.8 - 1.45.
test tank-1b {common mode, pair margins and drift} -body {
    set result [signals::run_post tank_post.tcl $tank 5e-9 40e-9]
    list [dict get $result status] \
        [near [figure $result cm_low_mv] 1220.0 0.5] \
        [near [figure $result cm_high_mv] 1220.0 0.5] \
        [near [figure $result vds_min_low_mv] 350.0 1.0] \
        [near [figure $result vsd_min_low_mv] 200.0 1.0] \
        [near [figure $result vds_min_high_mv] 475.0 1.0] \
        [near [figure $result vsd_min_high_mv] 350.0 1.0] \
        [near [figure $result drift_low_ppm] 0.0 1.0] \
        [near [figure $result drift_high_ppm] 0.0 1.0]
} -result {0 1 1 1 1 1 1 1 1}

test tank-1c {primary and secondary the other way round} -setup {
    set folder [signals::temp_dir swapped]
    set low [signals::startup $tank_times 1.21e9 1e-3 0.72 4e-9 5e-9]
    set high [signals::startup $tank_times 2.42e9 1e-3 0.42 3e-9 5e-9]
    set swap {common_p 1.24 common_s 1.20 tail_p 0.45 tail_s 0.55}
    write_tank $folder tank_low.dat $tank_times $low {*}$swap scale [expr {1.0 / 1.2}]
    write_tank $folder tank_high.dat $tank_times $high {*}$swap scale [expr {-1.0 / 1.2}]
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] \
        [near [figure $result cm_low_mv] 1220.0 0.5] \
        [near [figure $result vds_min_low_mv] 350.0 1.0] \
        [near [figure $result vsd_min_low_mv] 200.0 1.0] \
        [near [figure $result vds_min_high_mv] 475.0 1.0] \
        [near [figure $result vsd_min_high_mv] 350.0 1.0]
} -cleanup {
    file delete -force $folder
} -result {0 1 1 1 1 1}

test tank-1d {drift of a chirp over the window} -setup {
    set folder [signals::temp_dir chirp]
    write_tank $folder tank_low.dat $tank_times [chirped_startup $tank_times 1.21e9 1e3 1e-3 0.6 4e-9 5e-9]
    file copy [file join $tank tank_high.dat] $folder
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    # The window runs from about 46 ns, where the envelope is within 2 %, to 220 ns. Its
    # quarters' middles are 130 ns apart, so 1e3 /s gives 130 ppm.
    list [dict get $result status] [near [figure $result drift_low_ppm] 130.0 3.0] \
        [near [figure $result drift_high_ppm] 0.0 1.0]
} -cleanup {
    file delete -force $folder
} -result {0 1 1}

test tank-1f {a later window delay moves the window of the drift} -setup {
    set folder [signals::temp_dir chirp_late]
    write_tank $folder tank_low.dat $tank_times [chirped_startup $tank_times 1.21e9 1e3 1e-3 0.6 4e-9 5e-9]
    file copy [file join $tank tank_high.dat] $folder
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 80e-9]
    # The window runs from 85 to 220 ns, and its quarters' middles are 101 ns apart.
    list [dict get $result status] [near [figure $result drift_low_ppm] 101.25 3.0]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test tank-1e {record without the pair nodes} -setup {
    set folder [signals::temp_dir nodes]
    write_vd $folder tank_low.dat $tank_times $tank_low
    file copy [file join $tank tank_high.dat] $folder
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures f_low_ghz] \
        [dict exists $result figures cm_low_mv] [dict exists $result figures cm_high_mv] \
        [string match "*low mode: *no column \"pp\"*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0 1 1}

test tank-1f {garbled pair node} -setup {
    set folder [signals::temp_dir garbled]
    file copy [file join $tank tank_high.dat] $folder
    set channel [open [file join $tank tank_low.dat]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder tank_low.dat] w]
    puts -nonewline $channel [regsub {(\n\s*\S+\s+\S+\s+)\S+} $text {\1x.2}]
    close $channel
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures cm_low_mv] \
        [string match "*line 2: not a number*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test tank-2 {low run settled in the high mode gives no t_low_ns} -setup {
    set folder [signals::temp_dir wrong]
    file copy [file join $tank tank_high.dat] [file join $folder tank_low.dat]
    file copy [file join $tank tank_high.dat] [file join $folder tank_high.dat]
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures t_low_ns] \
        [near [figure $result t_high_ns] [expr {1e9 * $t_high}] 0.005] \
        [near [figure $result ratio] 1.0 1e-6] \
        [string match "*settled at 2.4200 GHz, in the other mode*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {0 0 1 1 1}

test tank-2b {a high mode that settles at 280 mV gives no t_high_ns and no error} -setup {
    set folder [signals::temp_dir weak]
    file copy [file join $tank tank_low.dat] [file join $folder tank_low.dat]
    write_tank $folder tank_high.dat $tank_times [signals::startup $tank_times 2.42e9 1e-3 0.28 3e-9 5e-9]
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures t_high_ns] \
        [near [figure $result amp_high_mv] 280.0 0.5] [dict exists $result figures ratio] \
        [string match "*high mode peaks at 2*under 300 mV*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {0 0 1 1 1}

test tank-3 {peaks of the other mode before start-up are passed over} -setup {
    set folder [signals::temp_dir passover]
    # a 400 mV high-mode burst near 20 ns, then the low mode from 10 uV
    set low [signals::startup $tank_times 1.21e9 1e-5 0.6 4e-9 5e-9]
    set values [lmap t $tank_times v $low {
        expr {$v + 0.4 * exp(-pow(($t - 20e-9) / 6e-9, 2)) * sin(2.0 * $signals::pi * 2.42e9 * $t)}
    }]
    write_tank $folder tank_low.dat $tank_times $values
    file copy [file join $tank tank_high.dat] [file join $folder tank_high.dat]
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    set expected [expr {[signals::startup_peak 1.21e9 1e-5 0.6 4e-9 5e-9 0.3] - 5e-9}]
    list [dict get $result status] [near [figure $result t_low_ns] [expr {1e9 * $expected}] 0.005]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test tank-4 {missing record fails, the other mode is still printed} -setup {
    set folder [signals::temp_dir missing]
    file copy [file join $tank tank_low.dat] [file join $folder tank_low.dat]
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures t_low_ns] \
        [dict exists $result figures ratio] \
        [string match "*high mode: *tank_high.dat: no such file*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0 1}

test tank-5 {record too short to settle} -setup {
    set folder [signals::temp_dir short]
    set times [signals::times 0.0 60e-9 8e-12 43]
    write_tank $folder tank_low.dat $times [signals::startup $times 1.21e9 1e-3 0.6 4e-9 5e-9]
    file copy [file join $tank tank_high.dat] [file join $folder tank_high.dat]
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures f_low_ghz] \
        [string match "*low mode: *at least 100 needed*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test tank-6 {empty record fails} -setup {
    set folder [signals::temp_dir empty]
    file copy [file join $cases empty.dat] [file join $folder tank_low.dat]
    file copy [file join $tank tank_high.dat] [file join $folder tank_high.dat]
} -body {
    set result [signals::run_post tank_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [string match "*empty file*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tank-7 {no en time} -body {
    dict get [signals::run_post tank_post.tcl $tank] status
} -result 2

test tank-7b {garbled or negative window delay} -body {
    list [dict get [signals::run_post tank_post.tcl $tank 5e-9 40ns] status] \
        [dict get [signals::run_post tank_post.tcl $tank 5e-9 -40e-9] status]
} -result {2 2}

test tank-8 {no SIGNOFF_DIR} -body {
    set result [signals::run_post tank_post.tcl "" 5e-9 40e-9]
    list [dict get $result status] [string match "*SIGNOFF_DIR is not set*" [dict get $result stderr]]
} -result {1 1}

file delete -force $tank

# push records: the hand-worked points of the push tests, 1.62 V the worst
set push [signals::temp_dir push]
set push_times [signals::times 0.0 160e-9 6e-12 47]
foreach {vdd low high} {1.62 1.204e9 2.400e9 1.80 1.210e9 2.410e9 1.98 1.213e9 2.415e9} {
    write_vd $push push_low_$vdd.dat $push_times [signals::sine $push_times $low 0.55]
    write_vd $push push_high_$vdd.dat $push_times [signals::sine $push_times $high 0.3]
}

test push-1 {figures at three supplies} -body {
    set result [signals::run_post push_post.tcl $push 5e-9 40e-9]
    list [dict get $result status] \
        [near [figure $result f_low_1p62_ghz] 1.204 1e-7] \
        [near [figure $result f_high_1p98_ghz] 2.415 1e-7] \
        [near [figure $result amp_low_1p80_mv] 550.0 0.05] \
        [near [figure $result amp_high_1p62_mv] 300.0 0.05] \
        [near [figure $result pushing_ppm] 4958.68 0.5] \
        [near [figure $result residual_ppm] 813.33 0.5] \
        [near [figure $result residual_share] 0.6561 0.0005] \
        [near [figure $result drift_low_1p62_ppm] 0.0 1.0] \
        [near [figure $result drift_high_1p98_ppm] 0.0 1.0]
} -result {0 1 1 1 1 1 1 1 1 1}

test push-1b {drift of a chirp at one supply} -setup {
    set folder [signals::temp_dir pushchirp]
    foreach path [glob -directory $push *.dat] {
        file copy $path $folder
    }
    write_vd $folder push_high_1.80.dat $push_times [chirped_startup $push_times 2.41e9 -2e3 0.3 0.3 1e-9 0.0]
} -body {
    set result [signals::run_post push_post.tcl $folder 5e-9 40e-9]
    # The window runs from 45 to 160 ns, and its quarters' middles are 86 ns apart.
    list [dict get $result status] [near [figure $result drift_high_1p80_ppm] 172.5 3.0] \
        [near [figure $result drift_low_1p80_ppm] 0.0 1.0] \
        [near [figure $result drift_high_1p62_ppm] 0.0 1.0]
} -cleanup {
    file delete -force $folder
} -result {0 1 1 1}

test push-2 {one record missing} -setup {
    set folder [signals::temp_dir pushmissing]
    foreach path [glob -directory $push *.dat] {
        file copy $path $folder
    }
    file delete [file join $folder push_high_1.98.dat]
} -body {
    set result [signals::run_post push_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures residual_share] \
        [dict exists $result figures f_low_1p98_ghz] \
        [string match "*push_high_1.98.dat: no such file*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1 1}

test push-3 {record in the wrong mode} -setup {
    set folder [signals::temp_dir pushwrong]
    foreach path [glob -directory $push *.dat] {
        file copy $path $folder
    }
    file copy -force [file join $push push_high_1.62.dat] [file join $folder push_low_1.62.dat]
} -body {
    set result [signals::run_post push_post.tcl $folder 5e-9 40e-9]
    list [dict get $result status] [dict exists $result figures residual_share] \
        [string match "*low mode at 1.62 V: settled at 2.4000 GHz, in the other mode*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test push-4 {no en time} -body {
    set result [signals::run_post push_post.tcl $push]
    list [dict get $result status] [string match "usage: *" [dict get $result stderr]]
} -result {2 1}

file delete -force $push

# spur records: 240 kHz and 600 kHz peak deviation at 20 MHz
set spur [signals::temp_dir spur]
set spur_times [signals::times 0.0 215e-9 3e-12 53]
write_vd $spur spur_low.dat $spur_times [signals::fm_sine $spur_times 1.21e9 240e3 20e6 0.5]
write_vd $spur spur_high.dat $spur_times [signals::fm_sine $spur_times 2.42e9 600e3 20e6 0.3]

test spur-1 {both modes} -body {
    set result [signals::run_post spur_post.tcl $spur 10e-9 200e-9]
    list [dict get $result status] \
        [near [figure $result spur_low_dbc] [expr {20.0 * log10(240e3 / 40e6)}] 0.1] \
        [near [figure $result spur_high_dbc] [expr {20.0 * log10(600e3 / 40e6)}] 0.1]
} -result {0 1 1}

test spur-2 {window shorter than four ripple periods} -body {
    dict get [signals::run_post spur_post.tcl $spur 10e-9 150e-9] status
} -result 2

test spur-3 {window past the end of the record} -body {
    set result [signals::run_post spur_post.tcl $spur 20e-9 200e-9]
    list [dict get $result status] [dict exists $result figures spur_low_dbc] \
        [string match "*does not hold the window*" [dict get $result stderr]]
} -result {1 0 1}

test spur-4 {garbled record} -setup {
    set folder [signals::temp_dir spurgarbled]
    file copy [file join $spur spur_low.dat] $folder
    file copy [file join $cases garbled.dat] [file join $folder spur_high.dat]
} -body {
    set result [signals::run_post spur_post.tcl $folder 10e-9 200e-9]
    list [dict get $result status] [dict exists $result figures spur_low_dbc] \
        [dict exists $result figures spur_high_dbc] [string match "*not a number*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0 1}

file delete -force $spur

# macro record: dead until 100 ns, low mode to 600 ns, then a 2 % glide into the high mode
# until 1150 ns
proc macro_record {path} {
    set pi $signals::pi
    set times [concat [lrange [signals::times 0.0 100e-9 20e-12 61] 0 end-1] \
        [lrange [signals::times 100e-9 600e-9 8e-12 62] 0 end-1] \
        [signals::times 600e-9 1150e-9 4e-12 63]]
    set rows {}
    foreach t $times {
        if {$t < 100e-9} {
            lappend rows [list $t 0.0 0.0 0.0]
            continue
        }
        if {$t < 600e-9} {
            set phase [expr {1.21e9 * ($t - 100e-9)}]
            set amplitude 0.6
        } else {
            set x [expr {$t - 600e-9}]
            set phase [expr {605.0 + 2.42e9 * ($x + 0.02 * 10e-9 * (1.0 - exp(-$x / 10e-9)))}]
            set amplitude [expr {0.25 + 0.35 * exp(-$x / 5e-9)}]
        }
        set vd [expr {$amplitude * sin(2.0 * $pi * $phase)}]
        set fout [expr {0.9 * (1.0 + tanh(6.0 * sin(2.0 * $pi * ($phase - 8.0) / 32.0)))}]
        set mode [expr {1.8 * min(1.0, max(0.0, ($t - 600e-9) / 100e-12))}]
        lappend rows [list $t $vd $fout $mode]
    }
    set channel [open $path w]
    puts $channel " [format %-20s%-20s%-20s%-20s time vd fout mode]"
    foreach row $rows {
        puts $channel [format " %.12e  %.12e  %.12e  %.12e " {*}$row]
    }
    close $channel
}

proc write_log {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set macro [signals::temp_dir macro]
macro_record [file join $macro macro.dat]
write_log [file join $macro sequencer.log] {
    {rst_n 0.000000 0} {rst_n 10.000000 1}
    {gate_start 20.000000 0} {gate_end 80.000000 0 0} {valid 120.000000 0}
    {gate_start 140.000000 0} {gate_end 590.000000 0 17} {valid 630.000000 0}
    {gate_start 680.000000 1} {gate_end 1130.000000 1 36} {valid 1170.000000 0}
    {gate_start 1220.000000 0}
}

test macro-1 {all figures} -body {
    set result [signals::run_post macro_post.tcl $macro]
    # Settling is read from a 32-period running mean, 13.2 ns at 2.42 GHz, which raises the 2 %
    # exponential glide of 10 ns by sinh(a) / a with a = 13.2 / 20.
    set half [expr {32.0 / 2.42e9 / 2.0 / 10e-9}]
    # 37.8125 MHz over 450 ns is 17.016 counts and 75.625 MHz over 450 ns is 34.031, so the
    # high count of 36 is 1.969 off, and the count ratio is 17 / 36.
    list [dict get $result status] \
        [near [figure $result f_low_ghz] 1.21 1e-6] \
        [near [figure $result f_high_ghz] 2.42 1e-6] \
        [near [figure $result ratio] 0.5 1e-6] \
        [near [figure $result amp_low_mv] 600.0 0.1] \
        [near [figure $result amp_high_mv] 250.0 0.1] \
        [figure $result count_low] [figure $result count_high] \
        [near [figure $result count_error] 1.969 0.002] \
        [near [figure $result ratio_counts] 0.472222 1e-6] \
        [near [figure $result div_low] 32.0 1e-3] \
        [near [figure $result div_high] 32.0 1e-3] \
        [near [figure $result settle_ns] [expr {10.0 * log(200.0 * sinh($half) / $half) - 0.05}] 0.5]
} -result {0 1 1 1 1 1 17 36 1 1 1 1 1}

test macro-1b {count ratio of the right counts} -setup {
    set folder [signals::temp_dir countratio]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    file copy [file join $cases counts_equal.log] [file join $folder sequencer.log]
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [figure $result ratio_counts] \
        [near [figure $result count_error] 0.031 0.002]
} -cleanup {
    file delete -force $folder
} -result {0 0.500000 1}

test macro-1c {zero high count gives no count ratio} -setup {
    set folder [signals::temp_dir zerocount]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    file copy [file join $cases counts_zero.log] [file join $folder sequencer.log]
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [dict exists $result figures ratio_counts] \
        [dict exists $result figures count_error] \
        [string match "*count ratio: high count is zero*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1 1}

test macro-1d {gates of different length give no count ratio} -setup {
    set folder [signals::temp_dir unequalgates]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    file copy [file join $cases counts_unequal_gates.log] [file join $folder sequencer.log]
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [dict exists $result figures ratio_counts] \
        [string match "*gates of 450.000 ns low and 270.000 ns high differ*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test macro-1e {no live high-mode window gives no count ratio} -setup {
    set folder [signals::temp_dir nohigh]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    file copy [file join $cases counts_low_only.log] [file join $folder sequencer.log]
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [dict exists $result figures ratio_counts] \
        [string match "*ratio_counts needs a live window of each mode*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test macro-2 {no sequencer log} -setup {
    set folder [signals::temp_dir nolog]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [dict size [dict get $result figures]] \
        [string match "*sequencer.log: no such file*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test macro-3 {garbled count in the log} -setup {
    set folder [signals::temp_dir badlog]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    file copy [file join $cases garbled.log] [file join $folder sequencer.log]
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [dict size [dict get $result figures]] \
        [string match "*line 4: count \"1x\" is not a whole number*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test macro-4 {log cut inside a window} -setup {
    set folder [signals::temp_dir openlog]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    file copy [file join $cases open_window.log] [file join $folder sequencer.log]
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] \
        [string match "*2 complete windows and one without gate_end*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test macro-5 {gate past the end of the record} -setup {
    set folder [signals::temp_dir lategate]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    write_log [file join $folder sequencer.log] {
        {gate_start 20.0 0} {gate_end 80.0 0 0}
        {gate_start 140.0 0} {gate_end 590.0 0 17}
        {gate_start 680.0 1} {gate_end 1160.0 1 36}
    }
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [string match "*before the last gate*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test macro-6 {count overflow} -setup {
    set folder [signals::temp_dir overflow]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    write_log [file join $folder sequencer.log] {
        {gate_start 20.0 0} {gate_end 80.0 0 0} {valid 120.0 0}
        {gate_start 140.0 0} {gate_end 590.0 0 17} {valid 630.0 1}
        {gate_start 680.0 1} {gate_end 1130.0 1 36} {valid 1170.0 0}
    }
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [string match "*line 6: count overflow*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test macro-7 {line of an unknown kind} -setup {
    set folder [signals::temp_dir unknownline]
    file link -symbolic [file join $folder macro.dat] [file join $macro macro.dat]
    write_log [file join $folder sequencer.log] {
        {gate_start 20.0 0} {gate_end 80.0 0 0}
        {VCD info: dumpfile opened}
        {gate_start 140.0 0} {gate_end 590.0 0 17}
        {gate_start 680.0 1} {gate_end 1130.0 1 36}
    }
} -body {
    set result [signals::run_post macro_post.tcl $folder]
    list [dict get $result status] [string match "*line 3: cannot read*" [dict get $result stderr]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

file delete -force $macro

cleanupTests
