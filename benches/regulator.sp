* furtwin regulator: core_regulator with the core as its load at mid code
.include cells/core_regulator.spice
.include cells/core.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice

.param supply={vdd} enable=0 lbreak=1p cbreak=1e-18

* supply through 0.2 ohm, ramped from zero in 1 us
vsup vsupply 0 dc {supply} ac 0 pwl(0 0 1u {supply})
rsup vsupply vdd 0.2

* 50 uA reference, a cascoded source with 10 Mohm of output resistance
* Its current falls off below 0.2 V of headroom, as a real source's would. An ideal source drives
* the core's reference node far out of range while vcore is still near zero during the ramp.
biref vdd iref i=50u*tanh(max(v(vdd,iref), 0)/0.1)
rref vdd iref 10meg

* en at 25 us, once the core's bias has settled, mid code 4, and the low mode until the mode
* change at 25.3 us; the divider leg into 10 kohm
ven ens 0 dc {enable*supply} pwl(0 0 25u 0 25.0001u {supply})
ren ens en 200
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k
vmode modes 0 dc 0 pwl(0 0 25.3u 0 25.3001u {supply})
rmode modes mode 200
rdiv vdd div_bias 10k

* The coils' inductance is a short at DC, so each tank pair is held by 2.8 ohm and the leads.
rcp pp pn 2.9
rcs sp sn 2.9

* The loop subcircuit with its sense pin on vcore is the cell itself. The core hangs on the sense
* side, so that lbrk and cbrk break every path back to the amplifier at once, ireg included.
xreg ireg vcore sense vreg 0 core_regulator_loop
vregsup vdd vreg 0
lbrk vcore sense {lbreak}
cbrk sense inject {cbreak}
vinject inject 0 dc 0 ac 1
vload sense load 0
xcore pp pn sp sn iref en code0 code1 code2 mode div_bias ireg load 0 core

* Operating points by source stepping alone. Gmin stepping can land on a state with the core's
* xhigh_po filter resistor hundreds of volts out and its mirror dead.
.option gminsteps=0

.control
set num_threads=1
option numdgt=10

* start-up, en and a mode change
* Each droop is the largest departure from the level before the event, and each recovery the
* time until vcore stays within 0.5 mV of where it settles after it. The times come from vector
* sums rather than crossings, so that a supply that never moves reads zero instead of failing.
save v(vcore) i(vregsup) i(vload)
tran 0.1n 25.6u 0 5n uic
meas tran before_en avg v(vcore) from=24.9u to=25u > /dev/null
meas tran after_en avg v(vcore) from=25.2u to=25.3u > /dev/null
meas tran after_mode avg v(vcore) from=25.5u to=25.6u > /dev/null
let startup_off = (time lt 25u)*(abs(v(vcore) - before_en) gt 1m)
let startup_ns = vecmax(startup_off*time)*1e9

let en_window = (time gt 25u)*(time lt 25.3u)
let droop_en_mv = vecmax(en_window*abs(v(vcore) - before_en))*1e3
let en_off = en_window*(abs(v(vcore) - after_en) gt 0.5m)
let recover_en_ns = vecmax(en_off*(time - 25u))*1e9

let mode_window = (time gt 25.3u)
let droop_mode_mv = vecmax(mode_window*abs(v(vcore) - after_en))*1e3
let mode_off = mode_window*(abs(v(vcore) - after_mode) gt 0.5m)
let recover_mode_ns = vecmax(mode_off*(time - 25.3u))*1e9
let recover_ns = max(recover_en_ns, recover_mode_ns)

meas tran isupply avg i(vregsup) from=25.5u to=25.6u > /dev/null
meas tran iload avg i(vload) from=25.5u to=25.6u > /dev/null
let iq_ua = (isupply - iload)*1e6
let vcore_mv = after_mode*1e3

echo "vcore_mv = $&vcore_mv"
echo "startup_ns = $&startup_ns"
echo "droop_en_mv = $&droop_en_mv"
echo "droop_mode_mv = $&droop_mode_mv"
echo "recover_en_ns = $&recover_en_ns"
echo "recover_mode_ns = $&recover_mode_ns"
echo "recover_ns = $&recover_ns"
echo "iq_ua = $&iq_ua"
set running = "$&after_mode"
destroy all

* noise at 1 MHz, running, at the corner's supply
* Every operating point from here on is compared with the transient's running level, since a
* wrong state would give figures that mean nothing.
let offsets = vector(15)
alterparam enable=1
reset
op
let offsets[0] = abs(v(vcore) - $running)
noise v(vcore) vsup lin 1 1meg 1meg
let noise_nv = onoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
destroy all

* vcore over the supply range, running, one operating point a supply
let levels = vector(10)
let k = 0
foreach level 1.62 1.66 1.70 1.74 1.78 1.82 1.86 1.90 1.94 1.98
  alterparam supply=$level
  reset
  op
  let levels[k] = v(vcore)
  let k = k + 1
  let offsets[k] = abs(v(vcore) - $running)
  destroy all
end
let vcore_change_mv = (vecmax(levels) - vecmin(levels))*1e3
echo "vcore_change_mv = $&vcore_change_mv"

* loop gain at both supply ends, en low and running
alterparam lbreak=1e9
alterparam cbreak=1
let margins = vector(4)
let m = 0
foreach level 1.62 1.98
  set tag = `echo $level | tr -d .`
  foreach state 0 1
    alterparam supply=$level
    alterparam enable=$state
    reset
    op
    let k = k + 1
    let offsets[k] = abs(v(vcore) - $running)
    ac dec 20 1 1g
    let loop = -v(vcore)/v(sense)
    let loop_db = db(loop)
    let loop_deg = 180*cph(loop)/pi
    unlet ugf
    unlet phase
    meas ac ugf when loop_db=0 fall=1 > /dev/null
    meas ac phase find loop_deg at=ugf > /dev/null
    let margin = 180 + phase
    let gain_db = loop_db[0]
    let ugf_mhz = ugf*1e-6
    echo "pm_deg_{$tag}_{$state} = $&margin"
    echo "ugf_mhz_{$tag}_{$state} = $&ugf_mhz"
    echo "loop_db_{$tag}_{$state} = $&gain_db"
    let margins[m] = margin
    let m = m + 1
  end
end
let phase_margin_deg = vecmin(margins)
let op_offset_mv = vecmax(offsets)*1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "op_offset_mv = $&op_offset_mv"
.endc
.end
