#!/usr/bin/env tclsh
# Model bench: block sweeps, fit, Verilog-A tank and a short transistor tank at one corner

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

set root [pwd]
set osdi [file join $root build model furtwin_tank.osdi]

# NMOS gate coupling of the gm cells: 2.2 kohm from vgn into 1 pF and the gate, about 2.5 ns.
# Only its ratio to the NMOS share of the tanh is fitted, so the value need not follow the corner.
set tau 2.5e-9

# transistor tank: en at 5.003 ns, frequencies over the last 20 ns
set tank_stop 55e-9
set tank_window 20e-9

# sweep length and step, and the model tank's run and window
set sweep_stop 15e-9
set sweep_step 4e-12
set model_stop 200e-9
set model_window 100e-9

# The running points count four times in the fits, since the ratio is read there.
set running_weight 4.0

# Solver tolerance of the transistor runs, in the netlist because reset drops options set in
# .control. The transistor tank moves by under 5 ppm between reltol 1e-3 and 1e-5.
set transistor_options ".options reltol=1e-5"
set model_options $fit::model_options

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# One deck in the run folder
proc run {name text} {
    if {[catch {wave::run_deck . $name $text} message]} {
        fail $message
    }
}

# Control lines of every deck, and a run of each mode in turn with the mode pin set
set control_head "set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12"

# Sine drive of both coils around floating centres, the secondary with sign other
proc coil_drive {half other frequency ground} {
    return "vpa pp cp sin(0 $half $frequency)
vpb cp pn sin(0 $half $frequency)
vsa sp cs sin(0 $other $frequency)
vsb cs sn sin(0 $other $frequency)
rcp cp 0 $ground
rcs cs 0 $ground"
}

proc both_modes {body} {
    return "set modes = ( low high )
set selects = ( 0 1 )
foreach k 1 2
set mode = \$modes\[\$k\]
alterparam modesel = \$selects\[\$k\]
reset
$body
end"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![file isfile $osdi]} {
    fail "$osdi is missing, run make model first"
}
set vdd $env(SIGNOFF_VDD)
cd $env(SIGNOFF_DIR)
write_file .spiceinit "set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

# Both rigs come from the tank bench's rig. The tank keeps it whole but for its 1 mV kick,
# which a 50 mV kick into the selected mode replaces, so that the run is short. Both modes drift
# together while the bias settles, so the ratio is within about 20 ppm of the tank bench's
# 20 ns after en. The sweeps keep its supplies, bias, code and mode pin, with en high from the
# start, and drive the ports in place of the transformer, the leads and the divider stages.
set channel [open [file join $root benches tank_rig.inc] r]
set lines [split [read $channel] \n]
close $channel
set tank_rig {}
set sweep_rig {}
foreach line $lines {
    if {[regexp {^\.include\s+cells/transformer\.spice} $line]} {
        lappend tank_rig ".include [file join $root cells transformer.spice]"
        continue
    }
    if {[regexp {^(\.include|ikick)\s} $line]} {
        continue
    }
    lappend tank_rig $line
    if {[regexp {^(xtr|rl[ps][pn]|xd1|xd2|xdd|xddl)\s} $line]} {
        continue
    }
    if {[regexp {^ven\s+(\S+)\s+0\s} $line -> node]} {
        set line "ven $node 0 {supply}"
    }
    lappend sweep_rig $line
}
foreach pattern {{^ven } {^xcore } {^xbias }} {
    if {[lsearch -regexp $sweep_rig $pattern] < 0} {
        fail "benches/tank_rig.inc has no line matching \"$pattern\""
    }
}

# transistor tank

run tank "* model bench: short transistor tank
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[join $tank_rig \n]
$transistor_options
ikickp pn pp pwl(0 0 5.003n 0 5.023n 1.8m 5.103n 1.8m 5.123n 0)
ikicks sn sp pwl(0 0 5.003n 0 5.023n {1.8m*(1-2*modesel)} 5.103n {1.8m*(1-2*modesel)} 5.123n 0)
.control
$control_head
[both_modes "save v(pp) v(pn)
tran 4p $tank_stop 0 4p
let vd = v(pp) - v(pn)
wrdata tank_{\$mode}.dat vd"]
.endc
.end"

# Frequency over the last window, and the fundamental's amplitude over its last 10 periods. The
# sweeps take the fundamental, not the peak, which is about 1 % higher in the low mode. A run
# that settled in the other mode fails.
proc tank_point {tank mode stop window} {
    if {[catch {
        set data [wave::read_data ${tank}_$mode.dat]
        set times [wave::column $data time]
        set vd [wave::column $data vd]
        set frequency [wave::frequency $times $vd -from [expr {$stop - $window}] -cycles 20]
        lassign [fit::fundamental $times $vd $frequency 10] inphase quadrature
    } message]} {
        fail "$tank run, $mode mode: $message"
    }
    if {[wave::mode $frequency] ne $mode} {
        fail [format "%s run: the %s-mode run settled at %.4f GHz" $tank $mode [expr {1e-9 * $frequency}]]
    }
    list $frequency [expr {hypot($inphase, $quadrature)}]
}

foreach mode {low high} {
    lassign [tank_point tank $mode $tank_stop $tank_window] frequency($mode) amplitude($mode)
}

# block sweeps

# Each coil is driven differentially around a floating centre, so that the core sets its own
# common mode as the coil does, and the divider and its dummy take the same drive from their
# own sources. Low pattern: sp follows pp; high pattern: sp follows pn.
set sweeps {}
foreach level [list 0.19 0.40 $amplitude(low) 0.70] {
    lappend sweeps [list low_[format %.0f [expr {1e3 * $level}]] low 0 $frequency(low) $level]
}
foreach scale {0.75 1.0 1.2} {
    set level [expr {$scale * $amplitude(high)}]
    lappend sweeps [list high_[format %.0f [expr {1e3 * $level}]] high 1 $frequency(high) $level]
}
lappend sweeps [list gates_high low 1 $frequency(low) $amplitude(low)]
lappend sweeps [list gates_low high 0 $frequency(high) $amplitude(high)]
set names [lmap sweep $sweeps {lindex $sweep 0}]
if {[llength [lsort -unique $names]] != [llength $names]} {
    fail "two sweeps share a name: $names"
}

foreach sweep $sweeps {
    lassign $sweep name pattern select frequency_hz amplitude_v
    set sign [expr {$pattern eq "low" ? 1 : -1}]
    set half [format %.9g [expr {$amplitude_v / 2.0}]]
    set other [format %.9g [expr {$sign * $amplitude_v / 2.0}]]
    set f [format %.9g $frequency_hz]
    run sweep_$name "* model bench: $pattern pattern, mode $select, $amplitude_v V at $f Hz
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[join $sweep_rig \n]
$transistor_options
xd1 dpp dpn d1p d1n cmlb vdiv 0 cml_divider
xd2 d1p d1n d2p d2n cmlb vdiv 0 cml_divider
xdd dsp dsn ddp ddn cmlb vdiv 0 cml_divider
xddl ddp ddn ddlp ddln cmlb vdiv 0 cml_divider
[coil_drive $half $other $f 1g]
vda dpp cp sin(0 $half $f)
vdb cp dpn sin(0 $half $f)
vma dsp cs sin(0 $other $f)
vmb cs dsn sin(0 $other $f)
.control
$control_head
alterparam modesel = $select
reset
save v(pp) v(pn) v(sp) v(sn) i(vpa) i(vpb) i(vsa) i(vsb) i(vda) i(vdb) i(vma) i(vmb)
tran $sweep_step $sweep_stop 0 $sweep_step
let vp = v(pp) - v(pn)
let vs = v(sp) - v(sn)
let ip = -(i(vpa) + i(vpb))/2
let is = -(i(vsa) + i(vsb))/2
let idv = -(i(vda) + i(vdb))/2
let idm = -(i(vma) + i(vmb))/2
wrdata sweep_$name.dat vp ip vs is idv idm
.endc
.end"
}

# fit

if {[catch {
    set own {}
    foreach sweep $sweeps {
        lassign $sweep name pattern select frequency_hz amplitude_v
        set data [fit::read_sweep sweep_$name.dat $frequency_hz $amplitude_v]
        dict set data damping [expr {$pattern eq "low" ? 1 : 0}]
        if {$amplitude_v == $amplitude($pattern)} {
            dict set data weight $running_weight
        }
        set loaded($name) $data
        if {![string match gates_* $name]} {
            lappend own $data
        }
    }
    set primary [fit::cell $own p $tau]
    set secondary [fit::cell $own s $tau]
    set gates [dict create \
        high [fit::gate $loaded(low_[format %.0f [expr {1e3 * $amplitude(low)}]]) $loaded(gates_high)] \
        low [fit::gate $loaded(high_[format %.0f [expr {1e3 * $amplitude(high)}]]) $loaded(gates_low)]]
    set divider [fit::divider $own idv]
    set dummy [fit::divider $own idm]
} message]} {
    fail "fit: $message"
}
# model card, and a copy with the coils opened for the drive checks
set card [fit::model_card tank $primary $secondary $gates $divider $dummy $tau]
write_file tank_model.spice "$card\n[fit::model_card blocks $primary $secondary $gates $divider $dummy $tau]\n+ l=1 m=0.6"

# Verilog-A tank from a kick in each mode

run model "* model bench: Verilog-A tank
.control
pre_osdi $osdi
.endc
.include tank_model.spice
$model_options
.param modesel=0
vmode mode 0 {modesel*$vdd}
ntank pp pn sp sn mode tank
rpp pp 0 1meg
rpn pn 0 1meg
rsp sp 0 1meg
rsn sn 0 1meg
ikickp pn pp pwl(0 0 1n 0 1.02n 1.8m 1.1n 1.8m 1.12n 0)
ikicks sn sp pwl(0 0 1n 0 1.02n {1.8m*(1-2*modesel)} 1.1n {1.8m*(1-2*modesel)} 1.12n 0)
.control
$control_head
[both_modes "tran 4p $model_stop 0 4p
let vd = v(pp) - v(pn)
wrdata model_{\$mode}.dat vd"]
.endc
.end"
foreach mode {low high} {
    lassign [tank_point model $mode $model_stop $model_window] model_frequency($mode) model_amplitude($mode)
}

# model primary under the sweep drive at 0.19 and 0.7 V, coils opened

foreach name {low_190 low_700} {
    set amplitude_v [dict get $loaded($name) amplitude]
    set half [format %.9g [expr {$amplitude_v / 2.0}]]
    set f [format %.9g $frequency(low)]
    run drive_$name "* model bench: Verilog-A blocks under the $name drive
.control
pre_osdi $osdi
.endc
.include tank_model.spice
$model_options
vmode mode 0 0
ntank pp pn sp sn mode blocks
[coil_drive $half $half $f 1meg]
.control
$control_head
tran $sweep_step $sweep_stop 0 $sweep_step
let vp = v(pp) - v(pn)
let ip = -(i(vpa) + i(vpb))/2
wrdata drive_$name.dat vp ip
.endc
.end"
    set data [wave::read_data drive_$name.dat]
    set model [fit::fundamental [wave::column $data time] [wave::column $data ip] $frequency(low)]
    set times [dict get $loaded($name) time]
    set cell [fit::fundamental $times [dict get $loaded($name) ip] $frequency(low)]
    set load [fit::fundamental $times [dict get $loaded($name) idv] $frequency(low)]
    set transistor [lmap a $cell b $load {expr {$a + $b}}]
    set error($name) [expr {100.0 * (hypot([lindex $model 0], [lindex $model 1])
        / hypot([lindex $transistor 0], [lindex $transistor 1]) - 1.0)}]
}

# figures

set ratio [expr {$frequency(low) / $frequency(high)}]
set model_ratio [expr {$model_frequency(low) / $model_frequency(high)}]
wave::figure f_low_ghz [expr {1e-9 * $frequency(low)}] %.6f
wave::figure f_high_ghz [expr {1e-9 * $frequency(high)}] %.6f
wave::figure ratio $ratio %.6f
wave::figure amp_low_mv [expr {1e3 * $amplitude(low)}] %.1f
wave::figure amp_high_mv [expr {1e3 * $amplitude(high)}] %.1f
wave::figure model_f_low_ghz [expr {1e-9 * $model_frequency(low)}] %.6f
wave::figure model_f_high_ghz [expr {1e-9 * $model_frequency(high)}] %.6f
wave::figure model_ratio $model_ratio %.6f
wave::figure model_amp_low_mv [expr {1e3 * $model_amplitude(low)}] %.1f
wave::figure model_amp_high_mv [expr {1e3 * $model_amplitude(high)}] %.1f
wave::figure ratio_error_pct [expr {100.0 * abs($model_ratio / $ratio - 1.0)}] %.4f
wave::figure current_error_190_pct $error(low_190) %.3f
wave::figure current_error_700_pct $error(low_700) %.3f
wave::figure fit_residual_cell_pct [expr {100.0 * max([dict get $primary residual], [dict get $secondary residual])}] %.3f
wave::figure fit_residual_divider_pct [expr {100.0 * max([dict get $divider residual], [dict get $dummy residual])}] %.3f
