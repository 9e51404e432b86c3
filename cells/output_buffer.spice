* Output buffer into 1 pF

.subckt output_buffer in out vdd vss

* taper of about 3, last stage 0.4 ns edges or faster into 1 pF at every corner
xi1n a in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi1p a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xi2n b a vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
xi2p b a vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xi3n c b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xi3p c b vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 ad=3.63 as=3.63 pd=25.58 ps=25.58
xi4n out c vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xi4p out c vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends output_buffer
