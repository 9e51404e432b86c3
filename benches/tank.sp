* furtwin tank: core, transformer and the divider's first stages, start-up from en in each mode
.include benches/tank_rig.inc

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames

* mode pin and run length of each mode
* The post script's window opens 80 ns after en, and these lengths leave at least 150 periods
* after it at 1.15 GHz and 2.24 GHz.
set modes = ( low high )
set selects = ( 0 1 )
set stops = ( 215n 155n )

foreach k 1 2
set mode = $modes[$k]
alterparam modesel = $selects[$k]
reset
save v(pp) v(pn) v(sp) v(sn) i(vsup) v(vcore) v(xcore.tail_p) v(xcore.tail_s)
+ v(xcore.vgn) v(xcore.vbp) v(xcore.nbias)
+ v(xcore.xgate.bnl) v(xcore.xgate.bnh) v(xcore.xgate.bpl) v(xcore.xgate.bph)
tran 4p $stops[$k] 0 4p

* tank and pair nodes
let vd = v(pp) - v(pn)
let tail_p = v(xcore.tail_p)
let tail_s = v(xcore.tail_s)
wrdata tank_{$mode}.dat vd pp pn sp sn vcore tail_p tail_s

* anti-symmetric part of the kick 0.3 ns after en, where the tails are up (bias bench)
let vanti = abs((v(pp) - v(pn)) - (v(sp) - v(sn)))/2
meas tran kick max vanti from=5.203n to=5.403n > /dev/null
let kick_uv = kick*1e6
echo "kick_anti_{$mode}_uv = $&kick_uv"

* tail voltage while running
meas tran vtail avg v(xcore.tail_p) from=60n to=100n > /dev/null
let vtail_mv = vtail*1e3
echo "vtail_{$mode}_mv = $&vtail_mv"

* bias settling: end of the last 2 ns window whose mean is 1 mV off the end value, for vcore,
* vgn, vcore - vbp and the gate line; the means hide the tank's second harmonic on these nodes
let stop = $stops[$k]
let tail_start = stop - 10n
let worst = 5.003e-9
foreach node v(vcore) v(xcore.vgn) v(vcore)-v(xcore.vbp) v(xcore.nbias)
  let level = $node
  meas tran vend avg level from=$&tail_start to=$&stop > /dev/null
  let from = 5.003e-9
  while from < stop - 12n
    let to = from + 2n
    meas tran piece avg level from=$&from to=$&to > /dev/null
    if abs(piece - vend) > 1m
      if to > worst
        let worst = to
      end
    end
    let from = to
  end
end
let settle_ns = (worst - 5.003e-9)*1e9
echo "bias_settle_{$mode}_ns = $&settle_ns"

* forward bias of the mode-gate junctions after en: the wells of both sets and the rails
let lo1 = (v(pp) + v(pn) - abs(v(pp) - v(pn)))/2
let lo2 = (v(sp) + v(sn) - abs(v(sp) - v(sn)))/2
let lowest = (lo1 + lo2 - abs(lo1 - lo2))/2
let hi1 = (v(pp) + v(pn) + abs(v(pp) - v(pn)))/2
let hi2 = (v(sp) + v(sn) + abs(v(sp) - v(sn)))/2
let highest = (hi1 + hi2 + abs(hi1 - hi2))/2
let bn = (v(xcore.xgate.bnl) + v(xcore.xgate.bnh) + abs(v(xcore.xgate.bnl) - v(xcore.xgate.bnh)))/2
let bp = (v(xcore.xgate.bpl) + v(xcore.xgate.bph) - abs(v(xcore.xgate.bpl) - v(xcore.xgate.bph)))/2
let fwdn = bn - lowest
let fwdp = highest - bp
let fwdr = (highest - v(vcore) - lowest + abs(highest - v(vcore) + lowest))/2
meas tran fwd1 max fwdn from=10n > /dev/null
meas tran fwd2 max fwdp from=10n > /dev/null
meas tran fwd3 max fwdr from=10n > /dev/null
let fwd = (fwd1 + fwd2 + abs(fwd1 - fwd2))/2
let fwd = (fwd + fwd3 + abs(fwd - fwd3))/2
let fwd_mv = fwd*1e3
echo "gate_well_fwd_{$mode}_mv = $&fwd_mv"
end

rusage totiter traniter trantime
.endc
.end
