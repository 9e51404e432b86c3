* furtwin push: the tank bench at 1.62, 1.80 and 1.98 V on both supplies
.include benches/tank_rig.inc

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames

* 1.62 V
alterparam supply=1.62
alterparam divsupply=1.62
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
alterparam divsupply=1.80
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
alterparam divsupply=1.98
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
