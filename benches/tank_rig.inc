* tank rig: core, transformer and the divider's first stages, en at 5.003 ns with a 1 mV kick
.include cells/core_regulator.spice
.include cells/core.spice
.include cells/transformer.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice
.include cells/cml_bias.spice
.include cells/cml_divider.spice

.param modesel=0 supply={vdd} divsupply={vdiv} bead=0 ripple=0

* supplies through 0.2 ohm of package and grid, and a ripple on vdiv from 60 ns
vsup vsupply 0 {supply}
rsup vsupply vdd 0.2
vdivsup vdivsupply 0 dc {divsupply} sin({divsupply} {ripple} 20meg 60n)
rdivsup vdivsupply vdiv 0.2

* 50 uA reference, a cascoded source with 10 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 10meg

* en at 5.003 ns, 100 ps edge, 200 ohm
ven ens 0 pwl(0 0 5.003n 0 5.103n {supply})
ren ens en 200

* tail code (mid code 4 unless a deck sets code) and the selected mode, static
* Each code pin has 1 kohm to vdd or to 0, and 1 Gohm to the other rail.
.param code=4
.param code2bit={floor(code/4)} code1bit={floor(code/2) - 2*floor(code/4)} code0bit={code - 2*floor(code/2)}
rc2 vdd code2 {code2bit > 0.5 ? 1k : 1g}
rc2l code2 0 {code2bit > 0.5 ? 1g : 1k}
rc1 vdd code1 {code1bit > 0.5 ? 1k : 1g}
rc1l code1 0 {code1bit > 0.5 ? 1g : 1k}
rc0 vdd code0 {code0bit > 0.5 ? 1k : 1g}
rc0l code0 0 {code0bit > 0.5 ? 1g : 1k}
vmode modes 0 {modesel*vdd}
rmode modes mode 200

xreg ireg vcore vdd 0 core_regulator
xcore pp pn sp sn iref en code0 code1 code2 mode div_bias ireg vcore 0 core
xtr tpp tpn tsp tsn transformer b={bead}

* tank leads, 0.05 ohm each: the budget for stacked met4 and met5 from the coil to the core
rlpp tpp pp 0.05
rlpn tpn pn 0.05
rlsp tsp sp 0.05
rlsn tsn sn 0.05

* first stage, its dummy on the secondary and the second stage as their loads
xbias div_bias cmlb vdiv 0 cml_bias
xd1 pp pn d1p d1n cmlb vdiv 0 cml_divider
xd2 d1p d1n d2p d2n cmlb vdiv 0 cml_divider
xdd sp sn ddp ddn cmlb vdiv 0 cml_divider
xddl ddp ddn ddlp ddln cmlb vdiv 0 cml_divider

* kick: 36 uA for 100 ps into about 3.6 pF is 1 mV on pp-pn
ikick pn pp pwl(0 0 5.003n 0 5.023n 36u 5.103n 36u 5.123n 0)

* Operating points by source stepping alone. Gmin stepping can land on a state with the well
* bias's xhigh_po filter resistor hundreds of volts out and the core's mirror dead. Without it,
* the first source step finds the filter node singular, so every node gets 1 Tohm to ground.
.option gminsteps=0 rshunt=1e12
