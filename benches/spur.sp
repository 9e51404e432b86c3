* furtwin spur: the tank bench with 20 mV at 20 MHz on the divider supply
.include benches/tank_rig.inc

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames
alterparam ripple=20m
reset
save v(pp) v(pn)
tran 4p 265n 0 4p
let vd = v(pp) - v(pn)
wrdata spur_low.dat vd
alterparam modesel=1
reset
save v(pp) v(pn)
tran 4p 265n 0 4p
let vd = v(pp) - v(pn)
wrdata spur_high.dat vd
rusage totiter traniter trantime
.endc
.end
