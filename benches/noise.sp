* furtwin noise: high-mode phase noise at 1 MHz, Leeson estimate from .noise of the gm cell
.include cells/core.spice
.include cells/transformer.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice

* supplies through 0.2 ohm of package and grid
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2

* 50 uA references with 1 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 10meg
iref2 vdd iref2 50u
rref2 vdd iref2 10meg

* en at 5.003 ns, mid code, high mode
ven ens 0 pwl(0 0 5.003n 0 5.103n {vdd})
ren ens en 200
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k
rmode vdd mode 200

* oscillator in the high mode, for the amplitude and frequency
xcore pp pn sp sn iref en code0 code1 code2 mode div_bias vdd 0 core
xtr pp pn sp sn transformer
ikick pn pp pwl(0 0 5.003n 0 5.023n 36u 5.103n 36u 5.123n 0)
rdiv div_bias vdd 10k

* gm cell with its own bias, its tank shorted by 1 ohm, for the noise current
xtail2 iref2 vdd code0 code1 code2 tail2 tail2s nbias2 vcn2 div2 vdd 0 tail_mirror
xwell2 nbias2 vcn2 vbp2 vgn2 vdd 0 well_bias
xcell2 p2 n2 tail2 vbp2 vgn2 vdd 0 gm_cell
xload2 p2s n2s tail2s vbp2 vgn2 vdd 0 gm_cell
rshort p2 n2 1
rshorts p2s n2s 1
rdiv2 div2 vdd 10k
vin nin 0 dc 0 ac 1
rin nin 0 1

.control
set num_threads=1

* noise current density of the cell across 1 ohm; it is white near the high mode
noise v(p2,n2) vin lin 1 2.4g 2.4g
setplot noise1
let in2_cell = onoise_spectrum^2
echo "in2_cell = $&in2_cell"

* amplitude and frequency of the running high mode
save v(pp) v(pn)
tran 4p 80n 0 4p
let vd = v(pp) - v(pn)
meas tran t1 when vd=0 rise=20 from=40n > /dev/null
meas tran t2 when vd=0 rise=80 from=40n > /dev/null
let f0_hz = 60/(t2 - t1)
meas tran vmax max vd from=60n to=80n > /dev/null
meas tran vmin min vd from=60n to=80n > /dev/null
let amp_v = (vmax - vmin)/2
echo "f0_hz = $&f0_hz"
echo "amp_v = $&amp_v"
.endc
.end
