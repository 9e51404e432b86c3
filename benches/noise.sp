* furtwin noise: phase noise of both modes at 1 MHz, Leeson estimate from .noise of the gm cell
.include cells/core_regulator.spice
.include cells/core.spice
.include cells/transformer.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice

.param modesel=1 vcore_level=1.5 vcore_shift=0

* supplies through 0.2 ohm of package and grid
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2

* supply of the noise cell and the passive tanks, set to the regulator's output
vcs vcore 0 {vcore_level}

* 50 uA references with 10 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 10meg
iref2 vdd iref2 50u
rref2 vdd iref2 10meg

* en at 5.003 ns, mid code, selected mode
ven ens 0 pwl(0 0 5.003n 0 5.103n {vdd})
ren ens en 200
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k
vmode modes 0 {modesel*vdd}
rmode modes mode 200

* oscillator in the selected mode on the regulator, for the amplitude, frequency and common mode
* A bench source in series lifts the oscillator's supply above the regulator's output for the
* slope of frequency against vcore.
xreg ireg vreg vdd 0 core_regulator
vshift shift 0 {vcore_shift}
eshift vosc vreg shift 0 1
xcore pp pn sp sn iref en code0 code1 code2 mode div_bias ireg vosc 0 core
xtr pp pn sp sn transformer
ikick pn pp pwl(0 0 5.003n 0 5.023n 36u 5.103n 36u 5.123n 0)
rdiv div_bias vdd 10k

* gm cell with its own bias and its tank shorted, for the noise current
* The short is a 0 V source read through a 1 ohm CCVS, which makes no noise of its own. A 1 ohm
* resistor there adds 4kT/1 ohm, about 40 times the noise of the cell itself.
xtail2 iref2 vcore code0 code1 code2 tail2 tail2s nbias2 vcn2 div2 ireg2 vgn2 vcore 0 tail_mirror
rireg2 vdd ireg2 10k
xwell2 nbias2 vcn2 vbp2 vgn2 vcore 0 well_bias
xcell2 p2 n2 tail2 vbp2 vgn2 vcore 0 gm_cell
xload2 p2s n2s tail2s vbp2 vgn2 vcore 0 gm_cell
vshort p2 n2 0
hsense isense 0 vshort 1
rshorts p2s n2s 1
rdiv2 div2 vdd 10k
vin nin 0 dc 0 ac 1
rin nin 0 1

* passive tank of each mode: coils, mode gates and damping, driven by 1 A in the mode's pattern
* The gm cells are left out, so the real part of the port admittance is the loaded tank's loss.
* The tank nodes take the running common mode through 1 Mohm, set by alter before each .ac.
vcml cml 0 1.1
xtrl lpp lpn lsp lsn transformer
xgl lpp lpn lsp lsn 0 vcore 0 mode_gates
rcl1 lpp cml 1meg
rcl2 lpn cml 1meg
rcl3 lsp cml 1meg
rcl4 lsn cml 1meg
ilp lpn lpp dc 0 ac 1
ils lsn lsp dc 0 ac 1

vcmh cmh 0 1.1
xtrh hpp hpn hsp hsn transformer
xgh hpp hpn hsp hsn vcore vcore 0 mode_gates
rch1 hpp cmh 1meg
rch2 hpn cmh 1meg
rch3 hsp cmh 1meg
rch4 hsn cmh 1meg
ihp hpn hpp dc 0 ac 1
ihs hsp hsn dc 0 ac 1

* Operating points by source stepping alone. Gmin stepping can land on a state with the well
* bias's xhigh_po filter resistor hundreds of volts out and the core's mirror dead. Without it,
* the first source step finds the filter node singular, so every node gets 1 Tohm to ground.
.option gminsteps=0 rshunt=1e12

.control
set num_threads=1

* mode pin, run length and measurement window of each mode
* The low mode runs longer, so that 60 of its periods fit after 50 ns.
set modes = ( low high )
set selects = ( 0 1 )
set stops = ( 120n 80n )
set edges = ( 50n 40n )
set windows = ( 100n 60n )

* regulator output and its noise density at the offset, the oscillator's core as its load
op
let vcore_v = v(vreg)
echo "vcore_v = $&vcore_v"
set vcore_centre = "$&vcore_v"
echo "vcore_step_v = 0.02"
noise v(vreg) vin lin 1 1meg 1meg
let vn = onoise_spectrum
echo "vcore_noise_v = $&vn"
delete all

* amplitude, frequency and common mode of each running mode on the regulator, and the frequency
* again 20 mV above its output for the slope that turns the regulator's noise into FM
foreach k 1 2
set mode = $modes[$k]
alterparam modesel = $selects[$k]
foreach up 0 1
if $up = 0
  alterparam vcore_shift = 0
  set tag = ""
else
  alterparam vcore_shift = 0.02
  set tag = "_up"
end
reset
save v(pp) v(pn)
tran 4p $stops[$k] 0 4p
let vd = v(pp) - v(pn)
let vc = (v(pp) + v(pn))/2
meas tran t1 when vd=0 rise=20 from=$edges[$k] > /dev/null
meas tran t2 when vd=0 rise=80 from=$edges[$k] > /dev/null
let f0_hz = 60/(t2 - t1)
echo "f0_{$mode}{$tag}_hz = $&f0_hz"
if $up = 0
  meas tran vmax max vd from=$windows[$k] to=$stops[$k] > /dev/null
  meas tran vmin min vd from=$windows[$k] to=$stops[$k] > /dev/null
  meas tran vcm avg vc from=$windows[$k] to=$stops[$k] > /dev/null
  let amp_v = (vmax - vmin)/2
  echo "amp_{$mode}_v = $&amp_v"
  echo "cm_{$mode}_v = $&vcm"
  set f0_{$mode} = "$&f0_hz"
  set cm_{$mode} = "$&vcm"
end
end
end

* The transient's save list would leave the .ac and .noise plots empty, so it is dropped first.
delete all
alterparam vcore_level = $vcore_centre
alterparam vcore_shift = 0
reset

* loss of each passive tank at its running frequency and common mode
alter vcml dc = $cm_low
alter vcmh dc = $cm_high
ac lin 1 $f0_low $f0_low
let g_low = real(1/(v(lpp) - v(lpn)))
echo "g_low_s = $&g_low"
ac lin 1 $f0_high $f0_high
let g_high = real(1/(v(hpp) - v(hpn)))
echo "g_high_s = $&g_high"

* noise current density of the shorted cell at each frequency; it is white there
* A single-point .noise leaves its spectrum as the current plot.
noise v(isense) vin lin 1 $f0_low $f0_low
let in2_cell = onoise_spectrum^2
echo "in2_low_cell = $&in2_cell"
noise v(isense) vin lin 1 $f0_high $f0_high
let in2_cell = onoise_spectrum^2
echo "in2_high_cell = $&in2_cell"
.endc
.end
