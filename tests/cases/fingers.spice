* two fingers of one device, the second drawn the other way round, and one finger of another
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.15
X2 a b g vss sky130_fd_pr__nfet_01v8 ad=1.5k pd=3 as=0.25
+ ps=2 w=3 l=0.15
C0 a vss 1.5e-15
.ends pair
