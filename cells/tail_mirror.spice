* tail_mirror: binary-weighted NMOS tails of both gm cells, switched at their drains
.subckt tail_mirror iref en code0 code1 code2 tail_p tail_s nbias div_bias vdd vss

* reference, 50 uA
* every unit is 10 reference widths at L = 1 um, where Vds = 0.3 V still gives 95 % of the current
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* turn-around, 250 uA
xup pu iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpu pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xpc nbias pu vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* gate-line master, 250 uA
* The units' drains step by 0.5 V at en and push charge into the gate line through Cgd.
* A 250 uA diode brings it back in about 4 ns (its 1/gm on the line's 10 pF), where the
* 50 uA reference took 45 ns.
xmaster nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* divider leg, 50 uA on its own drain
xdiv div_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* keep-alive, 0.1 mA a cell while en is low
* It holds the tank common mode near its running value, so that en does not throw the
* MIM-coupled NMOS gates down and stall the start-up for the length of their bias RC.
xkp dkp nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xksp tail_p enb dkp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xks dks nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xkss tail_s enb dks vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate-line charge cancellation, 6.7 fF a unit from the inverted drive
* It cancels most of the Cgd charge that the switched drains push into the gate line at en.
xkcb nbias enb sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xkc0 nbias n0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xkc1 nbias n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xkc2 nbias n2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* binary-weighted tails, each group of 0.5 mA units drawn as one device
* One device per group carries the same mismatch as its units summed, in a quarter of the instances.
* Switches are 15 um per 0.5 mA: by hand about 35 ohm a unit, under 20 mV of drop.

* primary cell
xbp dbp nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xsbp tail_p gb dbp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x0p d0p nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xs0p tail_p g0 d0p vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
x1p d1p nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xs1p tail_p g1 d1p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x2p d2p nbias vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
xs2p tail_p g2 d2p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9

* secondary cell
xbs dbs nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xsbs tail_s gb dbs vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x0s d0s nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xs0s tail_s g0 d0s vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
x1s d1s nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xs1s tail_s g1 d1s vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
x2s d2s nbias vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
xs2s tail_s g2 d2s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
.ends tail_mirror
