* CML divide-by-2, master-slave, AC-coupled clock

.subckt cml_divider clkp clkn outp outn bias vdd vss

* clock coupling, 206 fF against about 25 fF of gate
xccp clkp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn clkn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock bias string, 180 kohm, gp at 0.68 vdd
* The step holds gp 92 mV above gn at 1.62 V and 113 mV at 1.98 V. A dead
* input then parks the master in track and the slave in hold. The step
* scales with vdd, so the hold is weakest at 1.62 V and 70 C, where the pair
* splits only about 73/27. Do not raise it: with 0.25 V of input at 2.7 GHz
* the clock must still swing about 0.1 V past the step, and at ff_cold with
* high resistors a step 8 % longer lost cycles.
xrtop vdd bp vss sky130_fd_pr__res_high_po w=0.35 l=56.84
xroff bp bn vss sky130_fd_pr__res_high_po w=0.35 l=9.3
xrbot bn vss vss sky130_fd_pr__res_high_po w=0.35 l=111.83

* gate feed, 40 kohm, coupling corner near 20 MHz
xrgp gp bp vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xrgn gn bn vss sky130_fd_pr__res_high_po w=0.35 l=39.17

* loads, 1.8 kohm, 0.54 V swing at 300 uA
xrmp vdd mp vss sky130_fd_pr__res_high_po w=1.41 l=6.6
xrmn vdd mn vss sky130_fd_pr__res_high_po w=1.41 l=6.6
xrsp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=6.6
xrsn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=6.6

* tails, 6x the bias diode for 300 uA per latch
xtm tm bias vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xts ts bias vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* master clock pair, gm/Id near 13 so the offset splits the tail about 75/25
xckmt cmt gp tm vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xckmh cmh gn tm vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* master track, inverted feedback from the slave
* The track pairs are narrow and the hold pairs wide. With a dead input the
* stage otherwise settles into a small ring oscillation around its symmetric
* point (1.36 GHz at ff, 70 C, 1.62 V), since the track gain around the loop
* beats the hold gain. The full swing still steers a narrow track pair.
xmtp mp outp cmt vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn mn outn cmt vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* master hold
xmhp mp mn cmh vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmhn mn mp cmh vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* slave clock pair
xckst cst gn ts vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcksh csh gp ts vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* slave track
xstp outp mn cst vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstn outn mp cst vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* slave hold
xshp outp outn csh vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xshn outn outp csh vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* estimated wire loads
cwgp gp vss 3f
cwgn gn vss 3f
cwmp mp vss 2f
cwmn mn vss 2f
cwsp outp vss 3f
cwsn outn vss 3f

* Start from a latched state. The symmetric operating point is a valid but
* metastable solution, and a transient started on it may never leave it.
.nodeset v(outp)=1.6 v(outn)=1.1 v(mp)=1.1 v(mn)=1.6

.ends cml_divider
