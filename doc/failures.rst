Design failures
===============

Each note gives what failed, why, and what was changed. They are in the order in which they
were met. The figures in a note come from plain ngspice runs of the schematic as it stood at the
time, mostly the tank bench or a cut-down copy of it at tt, and the current design does not
reproduce them; the figures of the current design are in the README.

Complementary stack at ss_cold
------------------------------
Single-device DC runs at ss, 1.62 V and 0 C gave Vsg_p = 0.95 V and Vgs_n = 0.85 V at 1.5 mA for
300/100 um devices, and 0.85 V plus 0.76 V with the planned forward body bias. That leaves nothing
for a tail on a 1.62 V supply. The NMOS gates are now coupled to the opposite drain through 1 pF
MIM caps and biased from their own replica (vgn), so that Vgs_n no longer stacks on Vsg_p. The
same small devices then fit the 0.6 pF budget (0.35 to 0.38 pF measured).

Breakpoints of the noise sources
--------------------------------
A trrandom hold of 10 ps put a breakpoint at 5.000 ns, where the en edge of the bench also had
one, and ngspice stopped with "timestep too small". Every trrandom hold is also a breakpoint even
at zero amplitude, which held the macro bench at 2 ps steps (1000 s for 760 ns). The hold is now
99.73 ps, off the 10 ps grid, and the noise starts just before en.

Low mode pulled by the rails
----------------------------
In the first tank the low mode was limited by the supply at 1.6 V differential. Its frequency
fell by 4.2 % between 0.84 V and 1.62 V of swing, while the high mode rose by 1.6 %, and the
ratio came out at 0.485 at tt and 0.490 at ss. Two 480 ohm poly resistors now sit where the
high-mode gates sit (pp-sn, pn-sp). They carry no current in the high mode and halve the low
mode's tank resistance, so both modes are set by the tail current. The ratio is then 0.51 at
tt, ss_cold and ff_cold, within 0.2 % of each other.

Slow start of the high mode
---------------------------
The high mode took 50 ns to reach 300 mV at tt and 93 ns at ss_cold. With en low the tank
common mode sat at vdd, so at en it fell by 0.7 V, the coupling caps threw the NMOS gates down by
0.45 V, and the 20 kohm bias needed 24 ns to bring them back. A 0.1 mA keep-alive per cell now
holds the common mode near its running value while en is low, the gate bias resistors are
4.4 kohm, and vgn is driven by a 90 uA replica. The high mode reaches 300 mV 10 to 30 ns after en.

Drift after en
--------------
After start-up both modes drifted by 0.4 % over 100 ns. The switched drains pushed about 50 mV
into the tail mirror's gate line, which the 50 uA reference brought back with a 45 ns time
constant, and vbn and vbp had 40 ns time constants of their own. The gate line now has a 250 uA
master diode and small cancellation caps driven from the inverted switch drives, each cell tail
has a 2 pF cap, and vbn, vbp and vgn are set at 90 to 100 uA. The drift is now about 100 ppm over
70 ns after the first 35 ns.

Tail current from the supply
----------------------------
The tank bench first took the tail current from the vdd step, and read 90 % at 0.2 ns because of
the drivers' switching current. It now sums the currents of the drain switches. ngspice also
forgot the saved device currents after `reset`, so the second mode's run gave no value until the
save list was repeated before it.

CML divider held by its own offset
----------------------------------
With the planned 40 mV between the clock inputs the clock pair split only about 65/35, and a
first stage with a dead input kept free-running at tt and ss_hot. At 120 mV the stage missed
cycles at 2.7 GHz with 0.25 V of input. The offset is 100 mV, which holds the latches and still
divides at both band edges at every corner.

CML divider starting metastable
-------------------------------
The symmetric operating point of a CML latch is valid but metastable, and ngspice drops every
.nodeset once it needs gmin stepping, which the floating TSPC nodes caused. The latches then
never moved. The TSPC cell now holds its dynamic nodes with .ic, and the CML cell keeps only
.nodeset, because .ic on its nodes made the second stage ring for 40 ns after power-up.

CML latch and tail bias
-----------------------
The first latch had a loop gain below one and could not hold a state; it now swings 0.54 V with
a wider hold pair. With the clock bias at 0.55 vdd the tail went into triode at ss and carried
170 uA instead of 300 uA; the bias is now 0.68 vdd. A 10 um PMOS mirror in cml_bias left its
input at 0.33 V at ss_cold, too close to the 0.3 V that the tail mirror's sink needs; at 30 um it
sits at 0.44 V.

Sequencer co-simulation
-----------------------
A d_cosim port of more than 32 bits lost its upper bits, because the Icarus shim keeps one word
a port, so the output vector carries 14 bits of each count and the full counts go to
sequencer.log. An adc_bridge whose low threshold was below its high threshold put x on the clock
during an edge, and Verilog saw two rising edges; both thresholds are now vdd/2. With the .vvp
missing, the first sequencer deck printed a count error of 0 and exited 0; every figure now
starts at -1 and the deck quits with an error when a window is missing.

Measurements that voided good runs
----------------------------------
At ss_hot the high mode stays at 289 mV, and the tank script exited with an error, which made
signoff drop the ratio of that run as well. A tank that never reaches 300 mV now gives no
t_high_ns and a note, so that only the start-up row misses. In the macro bench the divide ratio
of the low window failed because the first fout edge of the gate had no tank crossing before it
inside the window; the tank crossings are now taken from the whole record. The last gate_end line
of the sequencer log is written one clk cycle after valid, so the run was extended to 1755 ns.
Settling read from single periods never stayed within 100 ppm, because the coil noise and the
time step give each period a few hundred ppm of jitter; it is now read from a 32-period running
mean. The gm_ac bench first held its cell with a 1 H inductor across the same nodes as its two
test sources, a loop that left the operating point singular, so ngspice fell back to a transient
one; the inductor on the cell under test is gone.
