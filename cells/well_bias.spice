* well_bias: n-well bias and NMOS gate bias of the gm cells, from the tail mirror's gate line
.subckt well_bias nbias vcn vbp vgn vdd vss

* sinks from the gate line, 400 uA and 180 uA, cascoded so that vdd does not reach them
xmp mps nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=19.72 pd=132.6 ps=140.9
xmpc vbp vcn mps vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=19.72 pd=132.6 ps=140.9
xmm mms nbias vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=1 nf=6 ad=8.352 as=11.14 pd=59.34 ps=79.12
xmmc pm vcn mms vss sky130_fd_pr__nfet_01v8 w=57.6 l=0.5 nf=6 ad=8.352 as=11.14 pd=59.34 ps=79.12

* vbp, 0.38 V below vdd
* A resistor, not a diode, so that the n-well forward bias follows vdd exactly. 400 uA into
* 950 ohm lets the well recover from the drains' step at en within about 40 ns.
xrp vdd vbp vss sky130_fd_pr__res_high_po_1p41 l=2.9
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS master and the vgn source, 180 uA and 360 uA
* The master's current is high so that the gate line recovers from the kick that vgn gives it
* through the copy's Cgd.
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.5 ps=424.1
xpg vgn pm vdd vdd sky130_fd_pr__pfet_01v8 w=1440 l=1 nf=48 ad=208.8 as=217.5 pd=1454 ps=1514

* vgn: replica of a pair NMOS with its well on its source, over 390 ohm
* 24 um at 360 uA is the pair's 15 uA/um, so the cell tails sit near the replica's source.
* The current is high because the gates' coupling caps push about 0.5 pC into vgn at en, and
* vgn must be back within 1 mV in a few tens of ns.
xrep vgn vgn xg xg sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrg xg vss vss sky130_fd_pr__res_high_po_2p85 l=2.2
xcg vgn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends well_bias
