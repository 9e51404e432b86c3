* furtwin core_dc: core alone at mid code, en high, each coil replaced by its 2.8 ohm and two leads
.include cells/core.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice

.param supply={vdd}

vsup vsupply 0 {supply}
rsup vsupply vdd 0.2

* 50 uA reference, a cascoded source with 10 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 10meg

* en at 5 ns, mid code 4, low mode; the divider leg into 10 kohm
ven ens 0 pwl(0 0 5n 0 5.1n {supply})
ren ens en 200
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k
rmode mode 0 200
rdiv vdd div_bias 10k

* The coils' inductance is a short at DC, so each tank pair is held by 2.8 ohm and the leads.
rcp pp pn 2.9
rcs sp sn 2.9

xcore pp pn sp sn iref en code0 code1 code2 mode div_bias ireg vdd 0 core
rireg vdd ireg 10k

.control
set num_threads=1
save v(pp) v(pn) v(sp) v(sn) i(vsup)
tran 50p 100n
meas tran cm_p avg v(pp) from=80n to=100n > /dev/null
meas tran cm_n avg v(pn) from=80n to=100n > /dev/null
meas tran cm_sp avg v(sp) from=80n to=100n > /dev/null
meas tran cm_sn avg v(sn) from=80n to=100n > /dev/null
meas tran isup avg i(vsup) from=80n to=100n > /dev/null
let tank_cm_mv = (cm_p + cm_n)*500
let tank_cm_s_mv = (cm_sp + cm_sn)*500
let supply_ma = -isup*1e3
echo "tank_cm_mv = $&tank_cm_mv"
echo "tank_cm_s_mv = $&tank_cm_s_mv"
echo "supply_ma = $&supply_ma"
.endc
.end
