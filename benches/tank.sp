* furtwin tank: core, transformer and the divider's first stages, start-up from en in each mode
.include cells/core.spice
.include cells/transformer.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice
.include cells/cml_bias.spice
.include cells/cml_divider.spice

.param modesel=0

* supplies through 0.2 ohm of package and grid
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2
vdivsup vdivsupply 0 {vdiv}
rdivsup vdivsupply vdiv 0.2

* 50 uA reference with 1 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 1meg

* en at 5.003 ns, 100 ps edge, 200 ohm
ven ens 0 pwl(0 0 5.003n 0 5.103n {vdd})
ren ens en 200

* mid code 4 and the selected mode, static
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k
vmode modes 0 {modesel*vdd}
rmode modes mode 200

xcore pp pn sp sn iref en code0 code1 code2 mode div_bias vdd 0 core
xtr pp pn sp sn transformer

* first stage, its dummy on the secondary and the second stage as their loads
xbias div_bias cmlb vdiv 0 cml_bias
xd1 pp pn d1p d1n cmlb vdiv 0 cml_divider
xd2 d1p d1n d2p d2n cmlb vdiv 0 cml_divider
xdd sp sn ddp ddn cmlb vdiv 0 cml_divider

* kick: 36 uA for 100 ps into about 3.6 pF is 1 mV on pp-pn
ikick pn pp pwl(0 0 5.003n 0 5.023n 36u 5.103n 36u 5.123n 0)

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
