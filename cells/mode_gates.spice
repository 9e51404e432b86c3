* mode_gates: transmission gates at the tank's equal-potential points
* mode 0: pp-sp and pn-sn conduct (low mode); mode 1: pp-sn and pn-sp conduct (high mode)
.subckt mode_gates pp pn sp sn mode vdd vss

* mode drivers
xd1p mb mode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xd1n mb mode vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xd2n mf mb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xd3p mbb mf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xd3n mbb mf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* low-mode set, conducting while mode is 0
xln1 pp mbb sp bnl sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5
xlp1 pp mf sp bpl sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5
xln2 pn mbb sn bnl sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5
xlp2 pn mf sn bpl sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5

* high-mode set, conducting while mode is 1
* 300/300 um like the low set, so that each mode sees one set on and one off of equal size.
* At ss_cold the channel is near 70 ohm at this width, which keeps the unselected mode's loss
* at least twice the selected one's.
xhn1 pp mf sn bnh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5
xhp1 pp mbb sn bph sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5
xhn2 pn mf sp bnh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5
xhp2 pn mbb sp bph sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=24 ad=43.5 as=47.13 pd=307 ps=332.5

* low-mode damping, where the high set sits
* About 170 ohm each, in two halves. They carry no current in the high mode and set the low
* mode's swing from the tail current. They are n+ diffusion, whose smaller corner spread and
* steeper temperature coefficient than poly keep the swing above 300 mV at ff and 70 C with low
* resistors while the NMOS pair keeps its Vds at ss_cold.
xrx1a pp rx1 vss sky130_fd_pr__res_generic_nd w=4 l=2.83
xrx1b rx1 sn vss sky130_fd_pr__res_generic_nd w=4 l=2.83
xrx2a pn rx2 vss sky130_fd_pr__res_generic_nd w=4 l=2.83
xrx2b rx2 sp vss sky130_fd_pr__res_generic_nd w=4 l=2.83

* common-mode sense, 5 kohm a node: 10 kohm across a coil, 1.2 % of the high-mode loss
xr1 pp cm vss sky130_fd_pr__res_high_po_0p35 l=5.25
xr2 pn cm vss sky130_fd_pr__res_high_po_0p35 l=5.25
xr3 sp cm vss sky130_fd_pr__res_high_po_0p35 l=5.25
xr4 sn cm vss sky130_fd_pr__res_high_po_0p35 l=5.25

* well bias of both sets
* A set's wells sit at the channel voltage while it conducts and at vss and vdd while it is off,
* so that both modes see the same devices at the same bias. 10 kohm lets the conducting set's
* wells follow the common mode within a few ns of en.
xrbnl cm bnl vss sky130_fd_pr__res_high_po_0p35 l=10
xrbpl cm bpl vss sky130_fd_pr__res_high_po_0p35 l=10
xwnl bnl mf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwpl bpl mbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbnh cm bnh vss sky130_fd_pr__res_high_po_0p35 l=10
xrbph cm bph vss sky130_fd_pr__res_high_po_0p35 l=10
xwnh bnh mbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwph bph mf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mode_gates
