* furtwin push: the tank bench at 1.62, 1.80 and 1.98 V on vdd and vdiv, the core on its regulator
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
set tag = `echo $vdd | tr -d .`
alterparam supply = $vdd
alterparam divsupply = $vdd
foreach k 1 2
set mode = $modes[$k]
alterparam modesel = $selects[$k]
reset
save v(pp) v(pn) v(vcore)
tran 4p $stops[$k] 0 4p
let vd = v(pp) - v(pn)
wrdata push_{$mode}_{$vdd}.dat vd

* core supply over the measurement window
let vcore_run = -1
meas tran vcore_run avg v(vcore) from=85n to=$stops[$k] > /dev/null
let vcore_mv = vcore_run*1e3
echo "vcore_{$mode}_{$tag}_mv = $&vcore_mv"
end
end

rusage totiter traniter trantime
.endc
.end
