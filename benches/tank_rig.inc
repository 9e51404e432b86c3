* tank rig: core, transformer and the divider's first stages, en at 5.003 ns with a 1 mV kick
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

* 50 uA reference with 1 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 1meg

* en at 5.003 ns, 100 ps edge, 200 ohm
ven ens 0 pwl(0 0 5.003n 0 5.103n {supply})
ren ens en 200

* mid code 4 and the selected mode, static
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k
vmode modes 0 {modesel*vdd}
rmode modes mode 200

xcore pp pn sp sn iref en code0 code1 code2 mode div_bias vdd 0 core
xtr pp pn sp sn transformer b={bead}

* first stage, its dummy on the secondary and the second stage as their loads
xbias div_bias cmlb vdiv 0 cml_bias
xd1 pp pn d1p d1n cmlb vdiv 0 cml_divider
xd2 d1p d1n d2p d2n cmlb vdiv 0 cml_divider
xdd sp sn ddp ddn cmlb vdiv 0 cml_divider

* kick: 36 uA for 100 ps into about 3.6 pF is 1 mV on pp-pn
ikick pn pp pwl(0 0 5.003n 0 5.023n 36u 5.103n 36u 5.123n 0)
