#!/usr/bin/env tclsh
# Push bench figures: both modes at three supplies, pushing and the rebuilt-f_low residual

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# The window delay after en is the bench's, since it depends on how long its bias takes to settle.
if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 0]]
        || ![string is double -strict [lindex $argv 1]] || [lindex $argv 1] < 0} {
    puts stderr "usage: push_post.tcl EN_TIME_S WINDOW_DELAY_S"
    exit 2
}
lassign $argv en_time wave::window_delay
if {[catch {wave::run_dir} folder]} {
    puts stderr "push_post: $folder"
    exit 1
}

# Each file holds one mode at one supply and is measured like the tank bench, over at least
# 100 periods from the window delay after en, once the peak envelope stays within 2 % of its
# final value.
set supplies {1.62 1.80 1.98}
set problems {}
foreach vdd $supplies {
    set tag [string map {. p} $vdd]
    foreach mode {low high} {
        if {[catch {
            set data [wave::read_data [file join $folder push_${mode}_$vdd.dat]]
            set result [wave::settled [wave::column $data time] [wave::column $data vd] \
                -from [expr {$en_time + $wave::window_delay}]]
        } message]} {
            lappend problems "$mode mode at $vdd V: $message"
            continue
        }
        set measured [dict get $result frequency]
        if {[wave::mode $measured] ne $mode} {
            lappend problems [format "%s mode at %s V: settled at %.4f GHz, in the other mode" \
                $mode $vdd [expr {1e-9 * $measured}]]
            continue
        }
        set frequency($mode,$vdd) $measured
        wave::figure f_${mode}_${tag}_ghz [expr {1e-9 * $measured}] %.9f
        wave::figure amp_${mode}_${tag}_mv [expr {1e3 * [dict get $result amplitude]}] %.2f
        wave::figure drift_${mode}_${tag}_ppm [expr {1e6 * abs([dict get $result drift])}] %.2f
    }
}

# residual
if {[llength $problems] == 0} {
    set points {}
    foreach vdd $supplies {
        lappend points [list $vdd $frequency(low,$vdd) $frequency(high,$vdd)]
    }
    set push [wave::push_residual $points]
    wave::figure pushing_ppm [dict get $push pushing_ppm] %.2f
    wave::figure residual_ppm [dict get $push residual_ppm] %.2f
    wave::figure residual_share [dict get $push residual_share] %.4f
} else {
    lappend problems "pushing_ppm, residual_ppm and residual_share need all six runs"
}

foreach problem $problems {
    puts stderr "push_post: $problem"
}
exit [expr {[llength $problems] > 0}]
