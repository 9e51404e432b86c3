* furtwin bead: the tank bench with 0 and 3 pH added to L1, L2 and M
.include benches/tank_rig.inc

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames
save v(pp) v(pn)

* no bead
tran 4p 140n 0 4p
let vd = v(pp) - v(pn)
wrdata bead_low_0.dat vd
alterparam modesel=1
reset
save v(pp) v(pn)
tran 4p 90n 0 4p
let vd = v(pp) - v(pn)
wrdata bead_high_0.dat vd

* 3 pH
alterparam modesel=0
alterparam bead=3p
reset
save v(pp) v(pn)
tran 4p 140n 0 4p
let vd = v(pp) - v(pn)
wrdata bead_low_3p.dat vd
alterparam modesel=1
reset
save v(pp) v(pn)
tran 4p 90n 0 4p
let vd = v(pp) - v(pn)
wrdata bead_high_3p.dat vd
rusage totiter traniter trantime
.endc
.end
