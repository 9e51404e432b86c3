* TSPC divide-by-2

.subckt tspc_divider clk out vdd vss

* sampling stage, n1 = !q while clk is low
xm1 x1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 n1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 n1 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge and evaluate
xm4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output latch, q = !n2 while clk is high
xm7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 q clk x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 x3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter, sized for the next stage clock
xon out q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop out q vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* estimated wire loads
cwq q vss 1f
cwout out vss 2f

* Hold the dynamic nodes for the initial operating point. Otherwise Newton
* fails on them, and the gmin stepping that follows drops every nodeset in
* the circuit, so the CML latches start metastable. The values are the
* state for a high clock.
.ic v(n1)=0 v(n2)=1.6 v(q)=0

.ends tspc_divider
