* CML tail bias from the divider leg of the tail mirror

.subckt cml_bias ibias bias vdd vss

* PMOS mirror 1:1, wide so ibias stays at 0.44 V or more (ss_cold) for the sink
xpin ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpout bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* diode, one sixth of a CML tail so each tail runs 300 uA
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1 pF decoupling keeps clock kickback off the tail gates
xcdec bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends cml_bias
