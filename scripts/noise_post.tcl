#!/usr/bin/env tclsh
# Noise bench figure: Leeson estimate of the high-mode phase noise at 1 MHz

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# coil of the high mode, L - M and its series resistance
set inductance 1.2e-9
set resistance 2.8
set offset 1e6
set boltzmann 1.380649e-23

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
foreach name {f0_hz amp_v in2_cell} {
    set pattern "\n$name = (\\S+)"
    if {![regexp $pattern $text -> value] || ![string is double -strict $value] || $value <= 0} {
        puts stderr "noise_post: run.log has no positive $name"
        exit 1
    }
    set figure($name) $value
}

# The tank's own loss adds 4kT/Rp to the cell's noise current.
set omega [expr {2.0 * acos(-1) * $figure(f0_hz)}]
set rp [expr {pow($omega * $inductance, 2) / $resistance}]
set q [expr {$omega * $inductance / $resistance}]
set noise [expr {$figure(in2_cell) + 4.0 * $boltzmann * $kelvin / $rp}]

wave::figure rp_high_ohm $rp %.2f
wave::figure q_high $q %.3f
wave::figure pn_high_dbc [wave::leeson $noise $rp $figure(f0_hz) $q $offset $figure(amp_v)] %.2f
