* tail_mirror: binary-weighted NMOS tails of both gm cells, switched at their drains
.subckt tail_mirror iref en code0 code1 code2 tail_p tail_s nbias vcn div_bias ireg vgn vdd vss

* reference, 50 uA, cascoded
* The reference and its turn-around copy both have cascodes, with the reference's gate taken
* above its own cascode, so the copy sits at the reference's Vds whatever vdd does.
xref rs iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefc iref vcn rs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* turn-around, 261 uA
* The PMOS copy's Vsd follows vdd while its diode's does not; at L = 4 um that moves its
* current by 0.4 % over the supply range.
xup us iref vss vss sky130_fd_pr__nfet_01v8 w=41.8 l=1 nf=4 ad=6.061 as=9.092 pd=42.96 ps=64.44
xupc pu vcn us vss sky130_fd_pr__nfet_01v8 w=41.8 l=0.5 nf=4 ad=6.061 as=9.092 pd=42.96 ps=64.44
xpu pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=4 nf=40 ad=232 as=243.6 pd=1612 ps=1692
xpc nbias pu vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=4 nf=40 ad=232 as=243.6 pd=1612 ps=1692

* cascode gate, about 0.25 V above the cascodes' Vgs
* The weak diode takes 16 uA from the turn-around line, so vcn stays put when vdd moves. The
* resistor's 4 uA starts the loop, since with vcn at zero no current would reach the line.
xcp vcs pu vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=4 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcs vcs vcn vss sky130_fd_pr__res_high_po_0p35 l=2
xrcn vdd vcn vss sky130_fd_pr__res_high_po_0p35 l=100

* gate-line master, 261 uA
* The master holds the gate line against what the units' Cgd still couples into it, where the
* 50 uA reference took 45 ns to recover. It runs at the units' 3.1 uA/um, low enough that a unit
* at 0.3 V of Vds is well in saturation.
xmaster nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* divider leg, 50 uA on its own drain
xdiv div_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* regulator leg, 100 uA
xreg ireg nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=9.28 pd=33.16 ps=66.32

* switch drives
* en and the code bits only steer the drain switches, so the gate line never moves
xbn1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1 gb enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbp2 gb enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* bit 0
xa0p1 n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa0p2 n0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa0n1 n0 en a0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa0n2 a0 code0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi0p g0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi0n g0 n0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 1
xa1p1 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1p2 n1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1n1 n1 en a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1n2 a1 code1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1p g1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xi1n g1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* bit 2
xa2p1 n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2p2 n2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2n1 n2 en a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2n2 a2 code2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2p g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xi2n g2 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* steering drives: each group's current goes to the dummy while en is low
xhbp hb gb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xhbn hb gb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xm0p1 m0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0p2 m0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0n1 m0 enb b0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0n2 b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh0p h0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xh0n h0 m0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm1p1 m1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1p2 m1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1n1 m1 enb b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1n2 b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh1p h1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xh1n h1 m1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xm2p1 m2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2p2 m2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n1 m2 enb b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n2 b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2p h2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xh2n h2 m2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* dummy loads, one a cell
* A follower from vgn holds the dummy node near the tail voltage, so the units' drains hardly
* move when their current is steered, and the gate line takes no kick at en.
xfp dum_p vgn vdd vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xfs dum_s vgn vdd vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* keep-alive, 0.1 mA a cell while en is low
* It holds the tank common mode near its running value, so that en does not throw the
* MIM-coupled NMOS gates down and stall the start-up for the length of their bias RC.
xkp dkp nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=9.28 pd=33.16 ps=66.32
xksp tail_p enb dkp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xks dks nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=9.28 pd=33.16 ps=66.32
xkss tail_s enb dks vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* binary-weighted tails, each group of 0.5 mA units drawn as one device
* One device per group carries the same mismatch as its units summed, in a quarter of the instances.
* Switches are 15 um per 0.5 mA: by hand about 35 ohm a unit, under 20 mV of drop. Each group
* has a second switch to its cell's dummy, so vcore's load does not step at en.

* primary cell
xbp dbp nbias vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=52.2 pd=329.2 ps=370.4
xsbp tail_p gb dbp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xsbpd dum_p hb dbp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x0p d0p nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=29 pd=164.64 ps=205.8
xs0p tail_p g0 d0p vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xs0pd dum_p h0 d0p vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
x1p d1p nbias vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=52.2 pd=329.2 ps=370.4
xs1p tail_p g1 d1p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xs1pd dum_p h1 d1p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x2p d2p nbias vss vss sky130_fd_pr__nfet_01v8 w=640 l=1 nf=64 ad=92.8 as=98.6 pd=658.6 ps=699.8
xs2p tail_p g2 d2p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
xs2pd dum_p h2 d2p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9

* secondary cell
xbs dbs nbias vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=52.2 pd=329.2 ps=370.4
xsbs tail_s gb dbs vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xsbsd dum_s hb dbs vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x0s d0s nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=29 pd=164.64 ps=205.8
xs0s tail_s g0 d0s vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xs0sd dum_s h0 d0s vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
x1s d1s nbias vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=52.2 pd=329.2 ps=370.4
xs1s tail_s g1 d1s vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xs1sd dum_s h1 d1s vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x2s d2s nbias vss vss sky130_fd_pr__nfet_01v8 w=640 l=1 nf=64 ad=92.8 as=98.6 pd=658.6 ps=699.8
xs2s tail_s g2 d2s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
xs2sd dum_s h2 d2s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
.ends tail_mirror
