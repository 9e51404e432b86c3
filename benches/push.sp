* furtwin push: the tank bench at 1.62, 1.80 and 1.98 V on both supplies
.include cells/core.spice
.include cells/transformer.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice
.include cells/cml_bias.spice
.include cells/cml_divider.spice

.param modesel=0 supply=1.8

* supplies through 0.2 ohm of package and grid, both swept by the bench itself
vsup vsupply 0 {supply}
rsup vsupply vdd 0.2
vdivsup vdivsupply 0 {supply}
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

* 1.62 V
alterparam supply=1.62
alterparam modesel=0
reset
save v(pp) v(pn)
tran 4p 115n 0 4p
let vd = v(pp) - v(pn)
wrdata push_low_1.62.dat vd
alterparam modesel=1
reset
save v(pp) v(pn)
tran 4p 90n 0 4p
let vd = v(pp) - v(pn)
wrdata push_high_1.62.dat vd

* 1.80 V
alterparam supply=1.80
alterparam modesel=0
reset
save v(pp) v(pn)
tran 4p 115n 0 4p
let vd = v(pp) - v(pn)
wrdata push_low_1.80.dat vd
alterparam modesel=1
reset
save v(pp) v(pn)
tran 4p 90n 0 4p
let vd = v(pp) - v(pn)
wrdata push_high_1.80.dat vd

* 1.98 V
alterparam supply=1.98
alterparam modesel=0
reset
save v(pp) v(pn)
tran 4p 115n 0 4p
let vd = v(pp) - v(pn)
wrdata push_low_1.98.dat vd
alterparam modesel=1
reset
save v(pp) v(pn)
tran 4p 90n 0 4p
let vd = v(pp) - v(pn)
wrdata push_high_1.98.dat vd
rusage totiter traniter trantime
.endc
.end
