* furtwin push: the tank bench at 1.62, 1.80 and 1.98 V on both supplies
.include benches/tank_rig.inc

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames

* mode pin and run length of each mode, as in the tank bench
set modes = ( low high )
set selects = ( 0 1 )
set stops = ( 215n 155n )

foreach vdd 1.62 1.80 1.98
alterparam supply = $vdd
alterparam divsupply = $vdd
foreach k 1 2
set mode = $modes[$k]
alterparam modesel = $selects[$k]
reset
save v(pp) v(pn)
tran 4p $stops[$k] 0 4p
let vd = v(pp) - v(pn)
wrdata push_{$mode}_{$vdd}.dat vd
end
end

rusage totiter traniter trantime
.endc
.end
