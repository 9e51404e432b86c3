* TSPC divide-by-2 with keepers

.subckt tspc_divider clk out vdd vss

* sampling stage, n1 = !q while clk is low
xm1 x1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 n1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 n1 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n1 keeper, holds the low that floats while clk is high and q is low
* The pull-down is cut off while clk is low, so that it never fights the
* sampling pull-up. Left on, it cut the highest clock of a three-stage cell
* run at ss_cold from above 3.4 GHz to below 2.2 GHz.
xk1n n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1p n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1 n1 n1b x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1c x4 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge and evaluate
xm4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n2 keeper from q, pull-down through the evaluate foot
xk2p n2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2n n2 q x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output latch, q = !n2 while clk is high
xm7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 q clk x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 x3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* q keeper from out, holds q while clk is low
xkqp q out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkqn q out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, sized for the next stage clock
xon out q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop out q vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* estimated wire loads
cwq q vss 1f
cwout out vss 2f

* Start the latch nodes in the state for a high clock. Without these values
* the operating point leaves a latch near mid-rail (q at 0.66 V at ss_cold),
* and before the keepers Newton failed on these nodes and its gmin stepping
* dropped the CML nodesets.
.ic v(n1)=0 v(n2)=1.6 v(q)=0

.ends tspc_divider
