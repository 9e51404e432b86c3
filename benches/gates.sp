* furtwin gates: on-resistance of each mode-gate set over the channel voltage
.include cells/core_regulator.spice
.include cells/core.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice
.param vch=0.8 modesel=1 pattern=0

* Each set is driven in the pattern of the mode that it damps, 0.5 mV above and below vch, so
* the other set sees no voltage. The nodes sum to 4 vch, so cm does not move, and the static
* current of the sense divider and the well bias, the same at all four nodes, cancels in the
* difference of the source currents.
* pattern 0 (high set): pp and sp up, pn and sn down; pattern 1 (low set): pp and sn up
vsup vdd 0 {vdd}

* the gates run from the regulated core supply
.include benches/core_supply.inc
vmode mode 0 {modesel*vdd}
vpp pp 0 {vch + 0.5m}
vpn pn 0 {vch - 0.5m}
vsp sp 0 {vch + 0.5m - 1m*pattern}
vsn sn 0 {vch - 0.5m + 1m*pattern}
xgates pp pn sp sn mode vreg 0 mode_gates

.control
set num_threads=1

* The divider's 20 kohm between two driven nodes, and for the high set the damping resistors
* on the same pairs, carry test current as well. Each point is therefore also run with the set
* off, and only the difference is taken as channel current.

* high set, pp to sn and pn to sp
let worst = 0
let worst_damped = 0
foreach v 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vch = $v
  alterparam pattern = 0
  alterparam modesel = 0
  reset
  op
  let ioff = (i(vsn) - i(vpp) + i(vpn) - i(vsp))/4
  set ioff = "$&ioff"
  alterparam modesel = 1
  reset
  op
  let ion = (i(vsn) - i(vpp) + i(vpn) - i(vsp))/4
  let ron = 1m/(ion - $ioff)
  let ron_damped = 1m/ion
  if ron > worst
    let worst = ron
  end
  if ron_damped > worst_damped
    let worst_damped = ron_damped
  end
end
echo "ron_high_max_ohm = $&worst"
echo "ron_high_damped_max_ohm = $&worst_damped"

* low set, pp to sp and pn to sn
let worst = 0
foreach v 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vch = $v
  alterparam pattern = 1
  alterparam modesel = 1
  reset
  op
  let ioff = (i(vsp) - i(vpp) + i(vpn) - i(vsn))/4
  set ioff = "$&ioff"
  alterparam modesel = 0
  reset
  op
  let ion = (i(vsp) - i(vpp) + i(vpn) - i(vsn))/4
  let ron = 1m/(ion - $ioff)
  if ron > worst
    let worst = ron
  end
end
echo "ron_low_max_ohm = $&worst"
.endc
.end
