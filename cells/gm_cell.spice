* gm_cell: complementary cross-coupled negative-gm cell of one coil
.subckt gm_cell p n tail vbp vgn vdd vss

* PMOS pair in its n-well at vbp
* 300 um keeps Vsg near 0.85 V at ss_cold with the well forward-biased
xp1 p n vdd vbp sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
xp2 n p vdd vbp sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328

* NMOS pair in its own isolated p-well, tied to the tail
* 100 um at 15 uA/um. The well sits on the tail, which is as stiff as the cell's current and
* needs no bias line of its own that would have to settle after en.
xn1 p gn1 tail tail sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xn2 n gn2 tail tail sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* NMOS gates coupled through MIM so that Vgs_n and Vsg_p do not stack
* 1 pF against about 0.17 pF of gate keeps 85 % of the swing
xcc1 gn1 n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 gn2 p sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias, 2.2 kohm: the gates recover in about 3 ns at en, and the tank sees 4.5 kohm, 2.6 % of
* its loss
xrb1 vgn gn1 vss sky130_fd_pr__res_high_po_0p35 l=2
xrb2 vgn gn2 vss sky130_fd_pr__res_high_po_0p35 l=2

* tank MIM, anti-parallel so that bottom-plate parasitics fall on both nodes
* 2 x 1.2 pF, sized on the extracted core, whose wiring adds about 0.4 pF a coil and whose
* mode gates add about 0.3 pF
xct1 p n sky130_fd_pr__cap_mim_m3_1 w=27 l=22
xct2 n p sky130_fd_pr__cap_mim_m3_1 w=27 l=22

* tail cap, a short for the second harmonic, so that less of it reaches the mirror's gate line
xctl tail vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends gm_cell
