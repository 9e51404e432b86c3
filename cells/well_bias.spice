* well_bias: n-well bias and NMOS gate bias of the gm cells, from the tail mirror's gate line
.subckt well_bias nbias vcn vbp vgn vdd vss

* sinks from the filtered gate line, 800 uA and 180 uA, cascoded so that vdd does not reach them
xmp mps nbf vss vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=32 ad=37.12 as=39.44 pd=265.2 ps=281.8
xmpc vbp vcn mps vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.2 ps=281.8
xmm mms nbf vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=1 nf=6 ad=8.352 as=11.14 pd=59.34 ps=79.12
xmmc pm vcn mms vss sky130_fd_pr__nfet_01v8 w=57.6 l=0.5 nf=6 ad=8.352 as=11.14 pd=59.34 ps=79.12

* gate-line filter, about 3 us
* The tail units' Cgd kicks the gate line by about 10 mV as the tail rises during start-up, and
* the weak-inversion sinks would pass five times that on to vbp and vgn.
xrf nbias nbf vss sky130_fd_pr__res_xhigh_po_0p35 l=175
xcf nbf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vbp, 0.42 V below vdd
* A resistor, not a diode, so that the n-well forward bias follows vdd exactly. 800 uA into
* 530 ohm lets the well recover from the drains' step at en within about 20 ns.
xrp vdd vbp vss sky130_fd_pr__res_high_po_2p85 l=2.9
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS master and the vgn source, 180 uA and 360 uA
* The master's current is high so that the gate line recovers from the kick that vgn gives it
* through the copy's Cgd.
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.5 ps=424.1
xpg vgn pm vdd vdd sky130_fd_pr__pfet_01v8 w=1440 l=1 nf=48 ad=208.8 as=217.5 pd=1454 ps=1514

* vgn: replica of a pair NMOS with its well on its source, over about 230 ohm
* 24 um at 360 uA is the pair's 15 uA/um, so the cell tails sit near the replica's source. The
* tails then run at 0.2 to 0.3 V. Lower, the NMOS pair gains Vds under the 1.50 V core supply,
* but the tail units lose current and the high mode's swing at ss_hot falls under 300 mV.
* The current is high because the gates' coupling caps push about 0.5 pC into vgn at en, and
* vgn must be back within 1 mV in a few tens of ns.
xrep vgn vgn xg xg sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrg xg vss vss sky130_fd_pr__res_high_po_5p73 l=2.8
xcg vgn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends well_bias
