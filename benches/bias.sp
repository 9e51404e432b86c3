* furtwin bias: tail mirror and well bias at 1.62, 1.80 and 1.98 V with the tails held at 0.35 V, and at 1.50 V with 0.22 V
.include cells/tail_mirror.spice
.include cells/well_bias.spice

.param supply={vdd} vtail=0.35

vsup vdd 0 {supply}

* 50 uA reference, a cascoded source with 10 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 10meg

* en at 5 ns, mid code 4
ven ens 0 pwl(0 0 5n 0 5.1n {supply})
ren ens en 200
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k

* tails held where the running cells hold them, divider leg into its PMOS diode
vtp tail_p 0 {vtail}
vts tail_s 0 {vtail}
vdb div_bias 0 1.0

xtail iref en code0 code1 code2 tail_p tail_s nbias vcn div_bias ireg vgn vdd 0 tail_mirror
rireg vdd ireg 10k
xwell nbias vcn vbp vgn vdd 0 well_bias

.control
set num_threads=1
option numdgt=10
let icells = vector(3)
let k = 0
foreach supply 1.62 1.80 1.98
  alterparam supply = $supply
  reset
  tran 50p 100n
  meas tran itail avg i(vtp) from=80n to=100n > /dev/null
  meas tran gate avg v(vgn) from=80n to=100n > /dev/null
  meas tran nwell avg v(vbp) from=80n to=100n > /dev/null
  meas tran line avg v(nbias) from=80n to=100n > /dev/null
  let icell = -itail*1e3
  let i90 = 0.9*itail
  meas tran t90 when i(vtp)=$&i90 fall=1 from=5n > /dev/null
  let t90_ns = (t90 - 5e-9)*1e9
  let icells[k] = icell
  let k = k + 1
  let vgn_mv = gate*1e3
  let vbp_mv = ($supply - nwell)*1e3
  let nbias_mv = line*1e3
  set tag = `echo $supply | tr -d .`
  echo "icell_ma_$tag = $&icell"
  echo "t90_ns_$tag = $&t90_ns"
  echo "vgn_mv_$tag = $&vgn_mv"
  echo "vbp_below_vdd_mv_$tag = $&vbp_mv"
  echo "nbias_mv_$tag = $&nbias_mv"
end
let change = vecmax(abs(icells/icells[1] - 1))*100
echo "icell_change_pct = $&change"

* at 1.50 V with the tails at 0.22 V, where the regulated core runs them at ss_cold
alterparam supply = 1.50
alterparam vtail = 0.22
reset
tran 50p 100n
meas tran itail avg i(vtp) from=80n to=100n > /dev/null
let icell_core = -itail*1e3
echo "icell_ma_core = $&icell_core"
let core_change = (icell_core/icells[0] - 1)*100
echo "icell_core_change_pct = $&core_change"
.endc
.end
