* well_bias: well and gate bias of the gm cells, from the tail mirror's gate line
.subckt well_bias nbias vbn vbp vgn vdd vss

* sinks from the gate line, 100 uA and 20 uA
xmp vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmm pm nbias vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* vbp, 0.42 V below vdd
* a resistor, not a diode, so that the n-well forward bias follows vdd exactly
xrp vdd vbp vss sky130_fd_pr__res_high_po_0p35 l=2.9
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS master and its copies
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpn vbn pm vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xpg vgn pm vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9

* vbn, 0.45 V: 100 uA into 4.5 kohm
xrn vbn vss vss sky130_fd_pr__res_high_po_0p35 l=3.2
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vgn: replica of the pair NMOS over 0.38 V
* 6 um at 90 uA is the pair's 15 uA/um, so the cell tails sit near 0.38 V at mid code.
* The current is high so that vgn recovers within a few ns from the charge that the
* gates' coupling caps push into it at en.
xrep vgn vgn xg vbn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrg xg vss vss sky130_fd_pr__res_high_po_0p35 l=2.9
xcg vgn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends well_bias
