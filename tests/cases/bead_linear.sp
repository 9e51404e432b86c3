* linear tank for the bead arithmetic: transformer, ideal 3.6 pF, linear negative conductance
.include ../../cells/transformer.spice
.param bead=0 gneg=-2.1m sign=1
xtr pp pn sp sn transformer b={bead}
c1 pp pn 3.6p
c2 sp sn 3.6p
* negative conductance on the selected mode alone, so that the other one cannot grow
g1a pp pn pp pn {gneg/2}
g1b pp pn sp sn {sign*gneg/2}
g2a sp sn sp sn {gneg/2}
g2b sp sn pp pn {sign*gneg/2}
* DC paths
r1 pp 0 1g
r2 pn 0 1g
r3 sp 0 1g
r4 sn 0 1g
.ic v(pp)=0.5m v(pn)=-0.5m v(sp)={0.5m*sign} v(sn)={-0.5m*sign}
.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames
tran 4p 110n 0 4p uic
let vd = v(pp) - v(pn)
wrdata bead_low_0.dat vd
alterparam gneg=-8.4m
alterparam sign=-1
reset
tran 4p 70n 0 4p uic
let vd = v(pp) - v(pn)
wrdata bead_high_0.dat vd
alterparam bead=3p
alterparam gneg=-2.1m
alterparam sign=1
reset
tran 4p 110n 0 4p uic
let vd = v(pp) - v(pn)
wrdata bead_low_3p.dat vd
alterparam gneg=-8.4m
alterparam sign=-1
reset
tran 4p 70n 0 4p uic
let vd = v(pp) - v(pn)
wrdata bead_high_3p.dat vd
.endc
.end
