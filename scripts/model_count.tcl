#!/usr/bin/env tclsh
# Long alternating count sequence: the Verilog-A tank, divided by 32, drives the mode sequencer

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

if {[llength $argv] != 5 || ![string is integer -strict [lindex $argv 3]] || [lindex $argv 3] < 4} {
    puts stderr "usage: model_count.tcl MODEL_CARD OSDI SEQUENCER_VVP WINDOWS FOLDER (at least 4 windows)"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] card osdi sequencer
set windows [lindex $argv 3]
set folder [file normalize [lindex $argv 4]]
foreach path [list $card $osdi $sequencer] {
    if {![file isfile $path]} {
        puts stderr "model_count: $path is missing, run make model and make all first"
        exit 1
    }
}

# A window is 27 clk cycles at 50 MHz (3 blank, 24 gate), and the first starts after reset.
set stop [expr {100e-9 + $windows * 27 * 20e-9}]

# Seeded noise across each coil starts the new mode after each change, since the model's halves
# are exact mirror images. 0.4 uA rms held 99.73 ps is near the coil's own thermal noise as a
# current across the tank.
# The digital events make ngspice take steps of a few attoseconds, so the data file carries 15
# digits, which keeps every time distinct.
set deck "* Verilog-A tank driving the mode sequencer
.control
pre_osdi $osdi
.endc
.include $card
$fit::model_options
ntank pp pn sp sn mode tank
rpp pp 0 1meg
rpn pn 0 1meg
rsp sp 0 1meg
rsn sn 0 1meg
inoisep pn pp dc 0 trrandom(2 99.73p 0 0.4u 0)
inoises sn sp dc 0 trrandom(2 99.73p 0 0.4u 0)
ikick pn pp pwl(0 0 1n 0 1.02n 1.8m 1.1n 1.8m 1.12n 0)

* f/32
evd vd 0 pp pn 1
atank \[vd\] \[tank_d\] tank_adc
.model tank_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
adivide tank_d fout_d divide
.model divide d_fdiv div_factor=32 high_cycles=16 rise_delay=1p fall_delay=1p

* bench clock, reset and the sequencer in Icarus
vclk clk_source 0 pulse(0 1.8 5n 100p 100p 9.9n 20n)
vrst rst_source 0 pwl(0 0 40n 0 40.1n 1.8)
ainputs \[clk_source rst_source\] \[clk_d rst_n_d\] input_adc
.model input_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
asequencer \[clk_d rst_n_d fout_d\] \[mode_d valid_d overflow_d
+ low13 low12 low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high13 high12 high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0\] sequencer
.model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"$sequencer\"\] delay=100p
amode \[mode_d\] \[mode\] mode_dac
.model mode_dac dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(pp) v(pn)
tran 10p $stop 0 10p
let vd = v(pp) - v(pn)
wrdata count.dat vd
.endc
.end"

file delete -force $folder
file mkdir $folder
if {[catch {wave::run_deck $folder count $deck} message]} {
    puts stderr "model_count: $message"
    exit 1
}

# complete windows of the sequencer log
if {[catch {wave::read_sequencer_log [file join $folder sequencer.log] [expr {$windows - 1}] \
        "[expr {$windows - 1}] of them"} gates]} {
    puts stderr "model_count: $gates"
    exit 1
}

# each count against the model's frequency over the same gate
set data [wave::read_data [file join $folder count.dat]]
set times [wave::column $data time]
set vd [wave::column $data vd]
set worst 0.0
foreach mode {low high} {
    set total($mode) 0
    set span($mode) 0.0
}
puts [format "%6s %5s %12s %8s %10s %8s" window mode f_ghz count expected error]
set index 0
foreach gate $gates {
    dict with gate {}
    incr index
    set frequency [wave::frequency $times $vd -from $start -to $end]
    set expected [expr {$frequency * ($end - $start) / 32.0}]
    set error [expr {$count - $expected}]
    set worst [expr {max($worst, abs($error))}]
    if {[wave::mode $frequency] ne $mode} {
        puts stderr [format "model_count: window %d runs at %.4f GHz, in the other mode" $index [expr {1e-9 * $frequency}]]
        exit 1
    }
    incr total($mode) $count
    set span($mode) [expr {$span($mode) + $end - $start}]
    lappend frequencies($mode) $frequency
    puts [format "%6d %5s %12.6f %8d %10.3f %8.3f" $index $mode [expr {1e-9 * $frequency}] $count $expected $error]
}
foreach mode {low high} {
    set sum 0.0
    foreach frequency $frequencies($mode) {
        set sum [expr {$sum + $frequency}]
    }
    set mean($mode) [expr {$sum / [llength $frequencies($mode)]}]
}
wave::figure count_error $worst %.3f
wave::figure ratio_counts [expr {($total(low) / $span(low)) / ($total(high) / $span(high))}] %.5f
wave::figure ratio_model [expr {$mean(low) / $mean(high)}] %.6f
