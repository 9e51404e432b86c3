* furtwin gm_ac: differential admittance of one gm cell at the two mode frequencies
.include cells/gm_cell.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice

vsup vdd 0 {vdd}
iref vdd iref 50u
rref vdd iref 10meg
ven en 0 {vdd}
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k
xtail iref en code0 code1 code2 tail_p tail_s nbias vcn div_bias ireg vgn vdd 0 tail_mirror
rireg vdd ireg 10k
xwell nbias vcn vbp vgn vdd 0 well_bias
rdiv div_bias vdd 10k

* cell under test, driven differentially, and the secondary cell as the load of tail_s
* 1 H across the load pair holds it symmetric at DC and is open at the test frequencies.
xcell p n tail_p vbp vgn vdd 0 gm_cell
xload sp sn tail_s vbp vgn vdd 0 gm_cell
lcms sp sn 1
vtest p pa dc 0 ac 0.5
vtest2 pa n dc 0 ac 0.5

* the cell's tank MIM pair on its own, to split off the device capacitance
* keep equal to xct1 and xct2 of gm_cell, which bench_copies.test checks
vmim q 0 dc 0 ac 1
xmim1 q 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=22
xmim2 q 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=22

.control
set num_threads=1
op
let vcm_mv = v(p)*1e3
let vtail_mv = v(tail_p)*1e3
echo "vcm_mv = $&vcm_mv"
echo "vtail_mv = $&vtail_mv"
ac lin 3 1.2g 2.4g
let y = -i(vtest)
let g = real(y)*1e3
let c = imag(y)/(2*pi*real(frequency))*1e12
let cmim = imag(-i(vmim))/(2*pi*real(frequency))*1e12
let g_low_ms = g[0]
let c_low_pf = c[0]
let g_high_ms = g[2]
let c_high_pf = c[2]
echo "g_low_ms = $&g_low_ms"
echo "c_low_pf = $&c_low_pf"
echo "g_high_ms = $&g_high_ms"
echo "c_high_pf = $&c_high_pf"
let cdev_low_pf = c[0] - cmim[0]
let cdev_high_pf = c[2] - cmim[2]
echo "cdev_low_pf = $&cdev_low_pf"
echo "cdev_high_pf = $&cdev_high_pf"
.endc
.end
