* core_regulator: vcore for the oscillator core, a PMOS pass device from vdd
.subckt core_regulator ireg vcore vdd vss
xloop ireg vcore vcore vdd vss core_regulator_loop
.ends core_regulator

* The feedback divider takes vcore from its own sense pin, so that the layout can take it at the
* load and the testbench can break the loop there.
.subckt core_regulator_loop ireg vcore sense vdd vss

* pass device
* 3000 um at L = 0.15 carries the core's 8.3 mA with 0.11 V across it at ss_cold and 1.62 V,
* with its gate near 0.6 V. It is then close enough to saturation that the loop keeps 36 to 39 dB
* there, where a narrower device in triode would leave under 20 dB.
xpass vcore gate vdd vdd sky130_fd_pr__pfet_01v8 w=3000 l=0.15 nf=150 ad=435 as=437.9 pd=3043.5 ps=3044.1

* bias from ireg
* ireg is 100 uA from the core's tail mirror. The PMOS diode and its copies hang on the sense
* line, not on vdd, so that no bias current here follows the supply.
xbd ireg ireg sense sense sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
xbr raw line sense sense sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
xbt nt line sense sense sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* gate-line filter, about 1 us
* ireg carries the noise of the core's whole mirror chain, which the reference diode would turn
* into about 60 nV/rtHz on vcore at 1 MHz. The filter sits on the gate line rather than on the
* reference, because a reference that starts low would pull vcore under the level at which the
* core's mirror, and with it ireg, still runs.
xrl ireg line vss sky130_fd_pr__res_high_po_0p35 l=96
xcl sense line sense sense sky130_fd_pr__pfet_01v8 w=150 l=8 nf=15 ad=21.75 as=23.2 pd=154.4 ps=159.3

* reference, an NMOS diode near its zero temperature coefficient
* About 2.6 uA/um, where ss gives the same Vgs at 0 C and 70 C with the copy's own drift
* included (0.837 V). It falls by 18 mV at tt and 35 mV at ff, less than the pair's Vsg does, so
* the tank common mode stays above its ss_cold value. L = 4 keeps its flicker noise low.
xref raw raw vss vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=2 ad=5.51 as=11.02 pd=38.58 ps=77.16

* tail bias, 25 uA at 2 uA/um
xtd nt nt vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 nf=1 ad=3.625 as=3.625 pd=26.08 ps=26.08

* error amplifier on vdd, NMOS pair into a PMOS mirror
* The pair runs in weak inversion at 75 uA a side, long for gain and low flicker noise. The
* loads stay at L = 0.5, since a longer pfet_01v8 needs over 1.2 V of Vsg here.
xtail tail nt vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=6 ad=10.88 as=13.05 pd=77.9 ps=93.48
xin1 mir fb tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xin2 gate raw tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xl1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
xl2 gate mir vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

* feedback divider, 4 over 5 equal units
* Equal units keep the ratio through the resistor corners and their end resistance.
xr1a sense d1 vss sky130_fd_pr__res_high_po_0p35 l=6
xr1b d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=6
xr1c d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=6
xr1d d3 fb vss sky130_fd_pr__res_high_po_0p35 l=6
xr2a fb d4 vss sky130_fd_pr__res_high_po_0p35 l=6
xr2b d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=6
xr2c d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=6
xr2d d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=6
xr2e d7 vss vss sky130_fd_pr__res_high_po_0p35 l=6

* Miller capacitor around the pass device
* 6.4 pF with the pass device's own Cgd puts the loop's crossing at 6 to 12 MHz, about a third of
* the pole that the decap makes at vcore.
xcc1 gate vcore sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc2 gate vcore sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* feed-forward across the divider's top, against the pole of fb's gate load
xcff sense fb sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* start-up
* With vcore at zero there is no ireg and no bias. The 500 kohm pull-up then holds su high and
* the pass gate low, so vcore follows vdd until the core's mirror runs and nt pulls su down. It
* is a resistor because the gate must be held low from the first few hundred mV of the ramp,
* against the pass device's Cgs to vdd, and a pfet_01v8 weak enough to cost only 4 uA starts
* conducting only above 1.1 V.
xrsu vdd su vss sky130_fd_pr__res_high_po_0p35 l=480
xsdn su nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xson gate su vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decap, about 270 pF of MOS capacitor under 26 pF of MIM
* L = 4 keeps the channel's own resistance near 0.25 ohm.
xdec vss vcore vss vss sky130_fd_pr__nfet_01v8 w=8000 l=4 nf=400 ad=1160 as=1162.9 pd=8116 ps=8116.6
xdm1 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdm2 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdm3 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdm4 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdm5 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdm6 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdm7 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdm8 vcore vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends core_regulator_loop
