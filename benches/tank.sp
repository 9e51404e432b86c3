* furtwin tank: core, transformer and the divider's first stages, start-up from en in each mode
.include benches/tank_rig.inc

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames
* low mode
save v(pp) v(pn) v(sp) v(sn) i(vsup) v(xcore.tail_p) v(vdd) v(xcore.xgate.bn) v(xcore.xgate.bp)
+ @m.xcore.xtail.xsbp.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail.xs0p.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xtail.xs1p.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail.xs2p.msky130_fd_pr__nfet_01v8[id]
tran 4p 180n 0 4p
let vd = v(pp) - v(pn)
wrdata tank_low.dat vd

* primary tail current through the drain switches, 90 % time after en
let itail = @m.xcore.xtail.xsbp.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail.xs0p.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail.xs1p.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail.xs2p.msky130_fd_pr__nfet_01v8[id]
meas tran ion avg itail from=25n to=35n > /dev/null
let i90 = 0.9*ion
meas tran t90 when itail=$&i90 rise=1 from=5.003n > /dev/null
let t90_ns = (t90 - 5.003e-9)*1e9
let vanti = abs((v(pp) - v(pn)) - (v(sp) - v(sn)))/2
let twin = t90 + 0.2e-9
meas tran kick max vanti from=$&t90 to=$&twin > /dev/null
let kick_uv = kick*1e6
echo "t90_low_ns = $&t90_ns"
echo "kick_anti_low_uv = $&kick_uv"

* operating point while running: tail voltage and cell current
meas tran vtail avg v(xcore.tail_p) from=60n to=100n > /dev/null
meas tran irun avg itail from=60n to=100n > /dev/null
let vtail_mv = vtail*1e3
let icell_ma = irun*1e3
echo "vtail_low_mv = $&vtail_mv"
echo "icell_low_ma = $&icell_ma"

* forward bias of the mode-gate junctions after en: high-set wells and low-set rails
let lo1 = (v(pp) + v(pn) - abs(v(pp) - v(pn)))/2
let lo2 = (v(sp) + v(sn) - abs(v(sp) - v(sn)))/2
let lowest = (lo1 + lo2 - abs(lo1 - lo2))/2
let hi1 = (v(pp) + v(pn) + abs(v(pp) - v(pn)))/2
let hi2 = (v(sp) + v(sn) + abs(v(sp) - v(sn)))/2
let highest = (hi1 + hi2 + abs(hi1 - hi2))/2
let fwdn = v(xcore.xgate.bn) - lowest
let fwdp = highest - v(xcore.xgate.bp)
let fwdr = (highest - v(vdd) - lowest + abs(highest - v(vdd) + lowest))/2
meas tran fwd1 max fwdn from=10n > /dev/null
meas tran fwd2 max fwdp from=10n > /dev/null
meas tran fwd3 max fwdr from=10n > /dev/null
let fwd = (fwd1 + fwd2 + abs(fwd1 - fwd2))/2
let fwd = (fwd + fwd3 + abs(fwd - fwd3))/2
let fwd_mv = fwd*1e3
echo "gate_well_fwd_low_mv = $&fwd_mv"

* high mode
alterparam modesel=1
reset
save v(pp) v(pn) v(sp) v(sn) i(vsup) v(xcore.tail_p) v(vdd) v(xcore.xgate.bn) v(xcore.xgate.bp)
+ @m.xcore.xtail.xsbp.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail.xs0p.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xtail.xs1p.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail.xs2p.msky130_fd_pr__nfet_01v8[id]
tran 4p 120n 0 4p
let vd = v(pp) - v(pn)
wrdata tank_high.dat vd

* primary tail current through the drain switches, 90 % time after en
let itail = @m.xcore.xtail.xsbp.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail.xs0p.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail.xs1p.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail.xs2p.msky130_fd_pr__nfet_01v8[id]
meas tran ion avg itail from=25n to=35n > /dev/null
let i90 = 0.9*ion
meas tran t90 when itail=$&i90 rise=1 from=5.003n > /dev/null
let t90_ns = (t90 - 5.003e-9)*1e9
let vanti = abs((v(pp) - v(pn)) - (v(sp) - v(sn)))/2
let twin = t90 + 0.2e-9
meas tran kick max vanti from=$&t90 to=$&twin > /dev/null
let kick_uv = kick*1e6
echo "t90_high_ns = $&t90_ns"
echo "kick_anti_high_uv = $&kick_uv"

* operating point while running: tail voltage and cell current
meas tran vtail avg v(xcore.tail_p) from=60n to=100n > /dev/null
meas tran irun avg itail from=60n to=100n > /dev/null
let vtail_mv = vtail*1e3
let icell_ma = irun*1e3
echo "vtail_high_mv = $&vtail_mv"
echo "icell_high_ma = $&icell_ma"

* forward bias of the mode-gate junctions after en: high-set wells and low-set rails
let lo1 = (v(pp) + v(pn) - abs(v(pp) - v(pn)))/2
let lo2 = (v(sp) + v(sn) - abs(v(sp) - v(sn)))/2
let lowest = (lo1 + lo2 - abs(lo1 - lo2))/2
let hi1 = (v(pp) + v(pn) + abs(v(pp) - v(pn)))/2
let hi2 = (v(sp) + v(sn) + abs(v(sp) - v(sn)))/2
let highest = (hi1 + hi2 + abs(hi1 - hi2))/2
let fwdn = v(xcore.xgate.bn) - lowest
let fwdp = highest - v(xcore.xgate.bp)
let fwdr = (highest - v(vdd) - lowest + abs(highest - v(vdd) + lowest))/2
meas tran fwd1 max fwdn from=10n > /dev/null
meas tran fwd2 max fwdp from=10n > /dev/null
meas tran fwd3 max fwdr from=10n > /dev/null
let fwd = (fwd1 + fwd2 + abs(fwd1 - fwd2))/2
let fwd = (fwd + fwd3 + abs(fwd - fwd3))/2
let fwd_mv = fwd*1e3
echo "gate_well_fwd_high_mv = $&fwd_mv"

rusage totiter traniter trantime
.endc
.end
