* furtwin gates: on-resistance of each mode-gate set over the channel voltage
.include cells/mode_gates.spice
.param vch=0.8 modesel=1

vsup vdd 0 {vdd}
vmode mode 0 {modesel*vdd}
* all four tank nodes at the channel voltage, 1 mV more on pp
vpp pp 0 {vch + 1m}
vpn pn 0 {vch}
vsp sp 0 {vch}
vsn sn 0 {vch}
xgates pp pn sp sn mode vdd 0 mode_gates

.control
set num_threads=1
* high set, pp to sn, with the low-mode damping resistor in parallel
let worst = 0
foreach v 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vch = $v
  alterparam modesel = 1
  reset
  op
  let ron = 1m/abs(i(vsn))
  if ron > worst
    let worst = ron
  end
end
echo "ron_high_max_ohm = $&worst"

* low set, pp to sp, bodies on the rails
let worst = 0
foreach v 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vch = $v
  alterparam modesel = 0
  reset
  op
  let ron = 1m/abs(i(vsp))
  if ron > worst
    let worst = ron
  end
end
echo "ron_low_max_ohm = $&worst"
.endc
.end
