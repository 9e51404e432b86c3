#!/usr/bin/env tclsh
# Noise bench figures: Leeson estimate at 1 MHz with the regulator's FM term, and the floor of a
# 1 s count, both modes

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# mode inductance, L + M and L - M of the 3 nH coils at k = 0.6, and their series resistance
array set inductance {low 4.8e-9 high 1.2e-9}
set resistance 2.8
set offset 1e6
set boltzmann 1.380649e-23

# counter: fout is the tank frequency over 32, counted over a 1 s gate
set divide 32
set gate 1.0

if {[llength $argv] != 0} {
    puts stderr "usage: noise_post.tcl"
    exit 2
}
if {[catch {wave::run_dir} folder]} {
    puts stderr "noise_post: $folder"
    exit 1
}
if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
    puts stderr "noise_post: SIGNOFF_TEMP is not set"
    exit 1
}
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]

# figures that the deck printed
set log [file join $folder run.log]
if {![file isfile $log]} {
    puts stderr "noise_post: $log: no such file"
    exit 1
}
set channel [open $log r]
set text [read $channel]
close $channel

set problems {}
foreach mode {low high} {
    foreach name [list f0_${mode}_hz f0_${mode}_up_hz amp_${mode}_v g_${mode}_s in2_${mode}_cell] {
        set pattern "\n$name = (\\S+)"
        if {![regexp $pattern $text -> value] || ![string is double -strict $value] || $value <= 0} {
            lappend problems "run.log has no positive $name"
            continue
        }
        set figure($name) $value
    }
}
foreach name {vcore_v vcore_step_v vcore_noise_v} {
    if {![regexp "\n$name = (\\S+)" $text -> value] || ![string is double -strict $value] || $value <= 0} {
        lappend problems "run.log has no positive $name"
        continue
    }
    set figure($name) $value
}
foreach problem $problems {
    puts stderr "noise_post: $problem"
}
if {[llength $problems] > 0} {
    exit 1
}

foreach mode {low high} {
    # A failed .meas in the deck keeps the other mode's edges, so the frequency must be this mode's.
    set frequency $figure(f0_${mode}_hz)
    if {[wave::mode $frequency] ne $mode} {
        puts stderr [format "noise_post: the %s-mode run gives %.4f GHz, in the other mode" \
            $mode [expr {1e-9 * $frequency}]]
        exit 1
    }

    # Loaded tank: the real part of the passive tank's port admittance at the running frequency
    # and common mode, with the mode gates and the low mode's damping. Its thermal noise adds
    # 4kT/Rp to the cell's noise current.
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set rp [expr {1.0 / $figure(g_${mode}_s)}]
    set q [expr {$rp / ($omega * $inductance($mode))}]
    set noise [expr {$figure(in2_${mode}_cell) + 4.0 * $boltzmann * $kelvin / $rp}]
    set leeson [wave::leeson $noise $rp $frequency $q $offset $figure(amp_${mode}_v)]

    # The regulator's output noise modulates the frequency through the slope of frequency
    # against vcore. A slope of exactly zero means the deck's second measure failed.
    set slope [expr {($figure(f0_${mode}_up_hz) - $frequency) / $figure(vcore_step_v)}]
    if {$slope == 0.0} {
        puts stderr "noise_post: the $mode mode gives the same frequency at both core supplies"
        exit 1
    }
    set supply [wave::supply_fm $slope $figure(vcore_noise_v) $offset]
    set phase_noise [wave::add_dbc $leeson $supply]

    # Floor of a 1 s count: one count of f/32 over the gate, and the spread of the mean frequency
    # over the gate from the white frequency noise behind the Leeson figure. The oscillator's
    # flicker noise is not in .noise at the carrier, so the second term is a lower bound.
    set quantisation [wave::count_quantisation $frequency $divide $gate]
    set deviation [wave::white_fm_deviation $phase_noise $offset $frequency $gate]

    wave::figure rp_${mode}_ohm $rp %.2f
    wave::figure q_${mode} $q %.3f
    wave::figure q_coil_${mode} [expr {$omega * $inductance($mode) / $resistance}] %.3f
    wave::figure pn_leeson_${mode}_dbc $leeson %.2f
    wave::figure vcore_slope_${mode}_ppm_mv [expr {1e3 * $slope / $frequency}] %.3f
    wave::figure pn_supply_${mode}_dbc $supply %.2f
    wave::figure pn_${mode}_dbc $phase_noise %.2f
    wave::figure count_quant_${mode}_ppb [expr {1e9 * $quantisation}] %.2f
    wave::figure count_noise_${mode}_ppb [expr {1e9 * $deviation}] %.3f
    wave::figure count_floor_${mode}_ppb [expr {1e9 * hypot($quantisation, $deviation)}] %.2f
}
