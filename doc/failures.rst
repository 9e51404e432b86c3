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
cycles at 2.7 GHz with 0.25 V of input. The offset was set near 100 mV, which holds the latches and still
divides at both band edges at the locked corners (see also the first stage at 70 C below).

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

Bias that followed the supply
-----------------------------
The PMOS turn-around of the tail mirror and the PMOS copies in well_bias were at L = 0.25 um,
and only their output side saw vdd move. With the tails held at 0.35 V the cell current was
2.77, 2.98 and 3.17 mA at 1.62, 1.80 and 1.98 V (bias bench, tt), and vgn and vbn each moved by
about 0.1 V. The reference and its turn-around copy now have NMOS cascodes with the reference's
gate taken above its own cascode, the PMOS turn-around is at L = 4 um, and the sinks in
well_bias are cascoded. The cell current now moves by 0.5 % over the supply range.

PMOS cascodes with no room at 1.62 V
------------------------------------
The first repair cascoded the PMOS copies too. A pfet_01v8 at these currents needs a Vsg of
1.1 to 1.2 V with its body effect, so at 1.62 V the cascode gate had to sit near 0.1 V. The
bias diode that made it went into triode and the cascode gate followed vdd by 0.2 V, which moved
the copies more than no cascode at all. The PMOS side now uses long channels instead of
cascodes.

Cascode gate from a resistor
----------------------------
vcn was first a weak diode fed from vdd through a resistor. Its current, and so vcn, followed
vdd (1.12 to 1.25 V), and the cascoded sinks in well_bias, which have no matched diode, moved
their current by 5 %. The weak diode now takes its current from a long-channel copy of the
turn-around line, with a 100 kohm resistor only to start it.

Reference with 1 Mohm
---------------------
The benches' 50 uA reference had 1 Mohm to vdd, so it alone moved the cell current by 0.7 %
over the supply range, most of the 1 % budget. A reference for a sensor is a cascoded source,
so the benches now give it 10 Mohm.

Bias settling after en
----------------------
When the tails come on, the tank common mode steps down by about 0.12 V, and the four 1 pF
gate-coupling caps push about 0.5 pC into vgn. vgn came from a 90 uA replica over 4 kohm and
recovered with a time constant of about 35 ns, the NMOS wells at vbn (100 uA into 4.5 kohm plus
the p-well junctions) took as long, and the frequency was still moving by 40 to 120 ppm in the
measurement windows. vgn now comes from a 360 uA replica over 390 ohm fed from a PMOS copy
with a 180 uA master, the NMOS pairs' p-wells sit on their own tails, and the n-well bias runs
at 400 uA into 950 ohm. At tt every bias node is within 1 mV of its end value about 60 ns after
en and the tank bench's drift is 5 ppm.

Low gate set forward-biased
---------------------------
With both gate sets' wells at the tank common mode while they conduct, the low set sees the
low mode's swing across its junctions, and at 480 ohm of damping they were forward-biased by
557 mV at tt. The damping resistors were lowered to about 200 ohm, which halves the low mode's
swing.

Damping and pushing
-------------------
Lowering the damping resistance to shrink the low mode's swing made the low mode push more
with the supply, not less: 834, 687 and 492 ppm from 1.62 to 1.98 V at about 130, 170 and 240
ohm, while the high mode moved by less than 50 ppm. At 340 ohm the low mode was limited by the
supply again and pushed by 1000 ppm. The attempts on the push row are recorded with their
figures in "Attempts on push_residual".

TSPC stages drifting with a stopped clock
-----------------------------------------
The TSPC cell had no keepers, so with the clock stopped its dynamic nodes were held only by
their own capacitance. In a 20 us dead window at ff_cold the first stage's q rose to 0.8 V, the
second stage's clock sagged to mid-rail, and the chain gave 173 false fout edges from about
17.5 us. Each stage now has a weak inverter from out back to q, a weak inverter from q to n2
whose pull-down goes through the evaluate foot, and a clocked half keeper on n1. The divider
bench holds its dead input for 20 us, and every corner counts zero edges.

n1 keeper fighting the sampling pull-up
---------------------------------------
The first n1 keeper was a plain half keeper that was on whenever n1 was low, so it fought the
PMOS stack each time n1 had to rise while clk was low. At ss_cold the stage then divided by 3
from 2.2 GHz, against above 3.4 GHz without keepers. Its pull-down now goes through an NMOS
gated by clk, so it holds n1 only while clk is high, and the cell divides exactly up to
2.6 GHz at every corner.

Code 0 does not start
---------------------
At code 0 (1 mA a cell) neither mode starts at any corner: the selected mode decays at 0.07 to
0.57 per ns and the tank is dead 75 ns after en (make suppression). The damping that halves the
low mode's tank resistance also takes away its margin at the lowest code, and the high mode's
loss needs more than 1 mA a cell. It is open, with the mode-selection items of the review.

Mode gates over their Ron budget
--------------------------------
Once the gates bench drove each set in the pattern of the mode it damps and took out the damping
resistor and the common-mode sense, each set's channel read 58 ohm at tt, 97 ohm at ss_hot and
197 ohm at ss_cold. The old bench counted the damping resistor and the divider current as channel
current and read low. The passive loss ratio then misses 2 at the slow corners (1.21 with the
high mode selected at ss_cold). It is open.

A bias resistor the kit cannot draw
-----------------------------------
The replica resistor in well_bias was first res_high_po_1p41 at l = 0.5 um, the generator's own
minimum. The generator draws the body 0.16 um shorter than l, and Magic's full rules flagged the
result (P+poly.1a), while LVS holds W and L to 1 %, so no mix of drawable parts could stand in
for it. It is now res_high_po_2p85 at l = 2.2 um, the same 390 ohm in the simulation.

Long PMOS fingers and latch-up rules
------------------------------------
The turn-around PMOS (1600/4 um in 40 fingers) and the well-bias PMOS left p-diffusion more than
15 um from any n-tap, which fails LU.3. They are drawn with 20 um fingers, and LVS, which
compares total W and L, still matches.

Drops of different nets on one track
------------------------------------
Each terminal in the layout drops straight to its track, so two rows that face one channel
shorted wherever drops of different nets shared an x. LVS caught this three times: a p trunk
touching the n bus in a gm cell, a resistor under another net's resistor in the well bias, and
primary and secondary tail units sharing a column. The drops are now offset, and the tracks
ordered so that the two rows' targets never overlap.

Extracted fingers ten times slower
----------------------------------
Magic writes every finger as a device of its own, about 1,100 in the core, and a tank run on the
extracted core took ten times as long as on the schematic. The benches now simulate the
extraction with each device's fingers merged into one instance with nf set, which keeps every
wire capacitance and runs at the schematic's speed.

Tank frequencies low on the extracted core
------------------------------------------
The extraction adds about 0.56 pF to each tank node, 180 fF of it across each coil, where the
schematic had none. Both modes came out 5 % low (f_high 2.168 GHz at ss_cold, under the
divider's 2.2 GHz), while the ratio moved by 0.02 %. The tank MIMs went from 1.53 to 1.35 pF
each, which puts both modes back inside the divider's range at every corner.

First CML stage free-running at 70 C and 1.62 V
-----------------------------------------------
The first stage's clock offset comes from a resistor ratio, so it falls to 90 mV at 1.62 V, and
at 70 C the clock pair split the tail only 73/27. With 8 um track pairs and 12 um hold pairs the
stage had no latched operating point at ff, 70 C and 1.62 V, and with a dead input it settled
into a 1.36 GHz ring oscillation, 3268 fout edges in 20 us (make crossed, ff_hot_lv). It did the
same at tt and ss at 70 C and 1.62 V with typical resistors. The track pairs are now 5 um and the
hold pairs 18 um, and the offset is 92 mV at 1.62 V. A larger offset alone did not work, since
the stage needed about 120 mV, and at 127 mV ss_cold lost cycles at 2.7 GHz. The window is
narrow: the stage still free-runs at 82 mV, a step 8 % longer loses cycles at ff with res and
cap high, and ff at 70 C and 1.62 V with low resistors still free-runs.

Divide ratio counted while the chain settled
--------------------------------------------
The divider bench counted input edges from the second fout rise, about 24 ns after the 2.7 GHz
tone started, while the chain's delay was still settling by about 40 ps. At ff with res and cap
high a fout edge sat 11 ps before an input edge, the drift carried it across, and the bench read
32.06 although no cycle was lost. The count now starts after 60 ns, over 16 fout periods as
before.

Gate-line kick passed on by the well-bias sinks
-----------------------------------------------
The bias nodes took 44 to 64 ns after en to come within 1 mV (bias_settle_*_ns of the tank bench
on the extracted core, every corner), and at ss_cold on the schematic neither a stiffer vgn
replica, a smaller vgn cap, lower gate resistors nor a lower vbp resistor moved that figure. The
cause was the tail mirror's gate line. As the tank starts, the tail node rises by about 0.25 V
and the tail units' Cgd kicks the gate line by about 10 mV. The well_bias sinks run in weak
inversion from that line, so their current moved by about 20 % and vbp and vgn followed. The
sinks now take the gate line through a 1 Mohm poly resistor and a MIM, about 3 us, and the bias
settles in 24 to 48 ns (tank bench, extracted core, every corner). A 150 ns filter was tried
first. It integrated the kick and released it over its own time constant, which left vbp and
vgn about 1 mV off for 150 ns and raised the low-mode drift to 6.7 ppm (tank bench, ss_cold,
schematic), so the filter must be much slower than any run.

Unselected mode kept alive by the gate channel at ss_cold
---------------------------------------------------------
With 120 um gate devices the loss ratio was 1.21 with the high mode selected at ss_cold, where
the channel reads 197 ohm (loss and gates benches, ss_cold). The damping cannot fix this. It
loads the low mode in both modes, so more damping raises one ratio and lowers the other, and
both reach 2 only when the conducting set's conductance is at least the high mode's own tank
loss. The gate devices are now 300 um, 72 ohm at ss_cold, and the worst ratio is 2.09 (same
benches, every corner). Trading some of that margin for more damping (139 ohm instead of 196)
was tried and dropped, because the ratio then moved 0.43 % over the corners instead of 0.07 %
(tank bench, schematic, every corner).

Wider gate sets slowed their wells
----------------------------------
With the 300 um gate sets the conducting set's wells, each fed from the common-mode sense
through 21 kohm, came within 1 mV of the common mode only about 75 ns after en. The frequency
then drifted by 5.6 and 7.6 ppm over the window (tank bench, ss_cold, schematic), over the 5 ppm
rows. The well resistors are now 10 kohm and the sense resistors 5 kohm a node, which keeps the
sense error that the off set's well currents cause where it was, and the drift is back under
5 ppm (1.7 and 2.3 ppm at ss_cold on the extracted core).

Suppression fits lost the unselected mode
-----------------------------------------
With the 300 um gate sets the suppression post failed at tt, ss_hot and ff_cold (make
suppression, extracted core). The conducting set now damps the unselected mode so hard that it
crossed zero at most once in the fit windows, and at code 0 each projection carried a DC offset
of a few mV from the small differences between the two drawn cells, below which the decaying
mode stopped crossing zero. The post now takes each projection less its mean over the record's
last 20 ns, fits a component that does not ring as a plain exponential, and takes the seed
fit's frequency from the longer window. At ff_cold the 6 ohm channel also shorted most of the
seed pulse, which left seeds of 4 to 11 mV, so the pulse is now 6 mA and every seed is 16 mV or
more.

The noise bench read its own short
----------------------------------
The noise bench took the gm cell's noise current across a 1 ohm resistor, whose own 4kT/R
(1.66e-20 A^2/Hz at 27 C) was about 40 times the cell's. The Leeson estimate of the high mode
came out about 15 dB pessimistic, -102.9 to -105.5 dBc/Hz, and followed 4kT/1 ohm over the
corners, which gave it away. The short is now a 0 V source read through a current-controlled
source, which makes no noise, and the cell gives 3.9e-22 to 4.7e-22 A^2/Hz. In the same change
the transient's save list left the later .noise and .ac with nothing saved, so the deck now
drops it before them.

Cell capacitance that depends on frequency
------------------------------------------
The first model fit used one sine per mode and one charge polynomial per cell. Driven at 0.44 V,
the extracted core read 3.586 pF at 1.21 GHz, 3.627 pF at 1.8 GHz and 3.642 pF at 2.37 GHz, which
follows C - K/w^2, a shunt inductance of about 230 nH a coil. The NMOS gates see the opposite
drain through the 1 pF MIM with 2.2 kohm to vgn, so their current leads the drain voltage a
little. The model now passes the NMOS share of the cell's current through a 2.5 ns high pass, and
the fit takes both modes' sweeps together.

A quasi-static fit with no limiting
-----------------------------------
A time-domain fit of i(v) and q(v) to one sweep a mode matched both running points within
0.4 fF, but put the tanh knee at the end of its range. The cell limits its amplitude through the
tail and common-mode shift that the swing causes, not within a cycle, so a model built on that
fit never settled. The fit now matches the in-phase and quadrature fundamentals over sweeps from
0.19 to 0.70 V, and fails when the cell's conductance does not fall with amplitude.

Tolerances and steps of the model tank
--------------------------------------
With ngspice's default reltol of 1e-3 the Verilog-A tank read its high mode about 390 ppm low,
and its period wandered by 50 ppm over 20 cycles. Options set by the option command in .control
were lost at reset, so the first attempt changed nothing. The model decks now set the tolerances
in the netlist. The model tank also first ran at a 2 ps step against the transistor tank's 4 ps,
and the trapezoidal rule reads an LC tank low by (wh)^2/12, 296 ppm for the high mode at 4 ps, so
the step alone moved the ratio by about 160 ppm. Both now run at a 4 ps maximum step.

Routing stuck on met3 spacing
-----------------------------
The first stock-flow run of the sequencer stayed at 15 to 17 met3 spacing violations from the
fifth detailed-routing iteration on, all between the power grid and output pins at the die edge.
With the default 1 um core margin the grid's metal sat within spacing of the edge pins and the
router could move neither. A 5 um core margin cleared them, and detailed routing reaches zero
violations in four iterations.

Fit limits that stopped the model bench
---------------------------------------
The divider fit first stopped the model bench at ss_hot with a 6.4 % residual against a 5 %
limit, and under its fault at ff_cold the cell fit stopped it with 1.2 % against 1 %. A bench that
stops prints no figure, and a crash does not count as a caught fault. The limits now only catch
a fit that has gone wrong (5 % for the cells and 25 % for the divider, whose input is about
0.5 % of the tank's charge), the bench prints both residuals, and the ratio row judges the model.

The fout model that hung the logic bench
----------------------------------------
The first run of the sequencer's testbench hung at about 20 ns and printed nothing. Reset was
asserted while the sequencer's mode output was still unknown, the behavioural fout took a 0 Hz
target from it, and the step that finds the next fout edge divided by zero and looped at zero
delay. The fout model now treats an unknown mode as the low mode and a zero frequency as
stopped, and it accepts an edge within 1e-6 cycles of its half period, since delays round to
1 fs.

Time steps below the data file's resolution
-------------------------------------------
A rerun of make model-count stopped in its measurement with a time that did not increase in the
data file. Around the co-simulated sequencer's events ngspice took steps of a few attoseconds,
which the 12 digits of the file could not tell apart at 3 us. The deck now writes 15 digits. The
deck, with the same model card under another path, also gave a count one lower in one window
than the earlier run with 12 digits, and a different number of steps, so the record is reproducible to
within one count, not exactly. Why the steps differ was not found.

Tails too low under the regulated supply
----------------------------------------
To give the NMOS pair its Vds under a 1.50 V core supply, vgn's replica resistor went from 269
to 135 ohm (tt values). On the schematic with an ideal supply that left the tails at 0.21 to
0.24 V and every row met. On the extracted core with the regulator the tails sat at 0.18 to
0.25 V, the tail units lost several percent of their current there (bias bench, 0.22 V tails
against 0.35 V), and the high mode at ss_hot settled at 276 mV, under the start-up threshold.
The resistor is now 231 ohm and the damping 159 ohm instead of 171, so the tails run at 0.2 to
0.3 V while the low mode's smaller swing keeps the NMOS pair's least Vds at ss_cold above
150 mV. The attempts record for push_residual gives the four pairs of values that were run.

Tail mirror's turn-around on vcore
----------------------------------
The tail mirror moved from vdd to vcore with the rest of the core. At ss_cold the turn-around's
PMOS diode (1600/4 um at 261 uA) needs 1.17 V of Vsg, so at 1.50 V its NMOS cascode has about
0.3 V left and the cell current is 2.5 % under its 1.62 V value (bias bench at supplies of 1.40
to 1.62 V, a copy of the deck). Since vcore does not follow vdd, the loss is fixed and does not
push the modes. It was left, and the bias bench prints the cell current at 1.50 V with the tails
where the regulated core runs them (icell_ma_core).

A false operating point at 1.98 V
---------------------------------
The push bench at tt stopped with "timestep too small" at the initial point of its 1.98 V runs.
The operating point had vcore at 1.977 V, the pass device fully on and the core drawing 2.5 mA
with its mirror half dead, a state that gmin stepping reaches when the well bias's xhigh_po
filter resistor goes far out of range. Source stepping alone finds the real state at every
corner and supply, so the tank rig, the macro bench and the benches that use the regulated
supply set gminsteps=0, as the regulator bench already did.

The regulator's step at en
--------------------------
On the extracted core the step on vcore at en reached 20.04 mV at tt against the 20 mV row. The
tails steer their current from the dummy followers to the cells within a nanosecond, but the
cells first draw it from the tail and common-mode capacitance, so the core's current from vcore
dips for about 2 ns and vcore overshoots before the loop answers. The MOS decap went from 215
to 270 pF, which brought the step to 16.3 to 18.3 mV over the corners.

Supply tags read as numbers
---------------------------
The push bench first named its vcore figures with tags such as 1p62, which ngspice reads as the
number 1p and prints as 1E-12, and a list of supplies lost the trailing zero of 1.80, so the data file
for 1.80 V was written as 1.8. The deck now loops over the supplies as written and takes each
tag from the shell with the dot removed, as the bias bench does.

Low mode under 300 mV at ff and 70 C
------------------------------------
At ff, 70 C and 1.98 V with low resistors and capacitors the low mode settled at 274 mV
differential and never reached 300 mV (tank bench, extracted core). The locked corners take ff
only at 0 C, and the crossings had run ff at 70 C only with typical resistors, where the low
mode reached 386 mV. A split on the same deck put the loss on the resistors alone: typical
resistors with low capacitors gave 401 mV, low resistors with typical capacitors 262 mV. The
generic poly damping is 12.7 % low at that corner, but the swing lost 30 %. At ff and 70 C the
tails sit near 0.20 V and carry about 2.8 mA, and at such a small swing the pairs do not switch
all of it (85 % of the full fundamental against 100 % with typical resistors, on the schematic),
so the swing falls about twice as fast as the damping. A longer poly resistor could not serve
both ends. At 7.7 % more the low mode reached 341 mV at ff_hot, but the NMOS pair's least Vds at
ss_cold fell to 157 mV. The damping resistors are now n+ diffusion, which moves 10 % over the
resistor corner and 1.4e-3/K with temperature, against 12.7 % and 0.9e-3/K for the poly, so from
ss_cold to ff_hot they span 11 % where the poly spanned 24 %. At the same value at ss_cold the
low mode reaches 300 mV 34 ns after en at ff_hot (387 mV), and the least Vds at ss_cold is 176
mV. Every bench now also runs at ff_hot in CI.

High mode under 300 mV at ff and 70 C with high capacitors
----------------------------------------------------------
At ff, 70 C and 1.98 V with resistors and capacitors high the high mode settles at 222 mV and
never reaches 300 mV (tank bench, extracted core, make crossed), where ff at 70 C with low
resistors and capacitors gives 370 mV. The high capacitors lower the high mode's tank resistance,
and at that swing the cells switch only part of their tail current. The damping carries no
current in the high mode, so the n+ diffusion change does not reach it. It is open.

Divider losing cycles at ff and 70 C with high resistors
--------------------------------------------------------
At the same crossing the divider bench's 2.7 GHz, 0.25 V tone gave 17 fout rises in 270 ns
where about 22 are due, while the 1.1 GHz tone divided exactly (make crossed). The first CML
stage's narrow window, noted above under the first stage at 70 C and 1.62 V, is the first
suspect, but the cause was not traced. The tank's high mode there runs at 2.28 GHz. It is open.
