furtwin datasheet
=================

furtwin is a dual-resonance LC oscillator for a magnetic-bead assay, a hard macro on SKY130. Its
two gm cells drive the two coils of a 1:1 transformer (3 nH, k = 0.6), so the tank has a low
mode near 1.2 GHz, where the coils' currents add, and a high mode near 2.4 GHz, where they
oppose. A pin selects the mode. Beads in the shared flux raise both self-inductances and the
mutual together, which moves mainly the low mode, while supply, temperature and process move
both modes alike. A reader therefore counts both modes, rebuilds the bead-free low frequency as
r0 times the high one, with r0 the ratio taken once without beads, and reads the bead from the
difference. The macro divides the selected frequency by 32 to a CMOS output, and a
SystemVerilog sequencer alternates the modes and counts fout in each.

Every figure below names the run that made it and its netlist. "Extracted" means the core's
Magic extraction (capacitance only, with each tank lead's 0.05 ohm budget at the level above),
"schematic" the hand-written cells and "model" the Verilog-A tank. Unless a line says
otherwise, figures come from CI's run of ``signoff run signoff/furtwin.toml`` on the commit
named under Rows by corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - iref
     - in
     - 50 uA reference current into the macro, from a source of at least 1 Mohm
   * - en
     - in
     - enables the tails. While low, 0.1 mA a cell holds the tank common mode.
   * - code0 to code2
     - in
     - static tail setting, 1 mA + 0.5 mA x code a cell. Mid code is 4.
   * - mode
     - in
     - 0 selects the low mode, 1 the high mode
   * - fout
     - out
     - tank frequency / 32, CMOS, rated into 1 pF
   * - vdd
     - supply
     - core (gm cells, mode gates, tail mirror, well bias)
   * - vdiv
     - supply
     - divider chain, its dummy and the output buffer
   * - vss
     - supply
     - ground

The transformer is outside the core, between pp, pn (primary) and sp, sn (secondary). Each lead
from a coil to the core must stay under 0.05 ohm.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Range
     - Note
   * - vdd, vdiv
     - 1.62 to 1.98 V
     - set together at every corner
   * - Temperature
     - 0 to 70 C
     -
   * - iref
     - 50 uA
     - sets every bias current. The cell current follows iref, not vdd.
   * - en after supply and iref
     - about 20 us
     - seven time constants of the well bias's 3 us gate-line filter, an estimate that no bench runs
   * - Mode change to valid count
     - blank time of the sequencer
     - settling after a change is given under Rows by corner

Normal operation
----------------

After power-up and en, the selected mode reaches 300 mV differential within 9 to 30 ns
(extracted, every corner). The sequencer (rtl/mode_sequencer.sv) starts in the high mode and
alternates. In each window it drives mode, waits blank_cycles clk cycles, then counts fout for
gate_cycles cycles and pulses valid for one clk cycle with the count in count_low or count_high.
A count that would pass 2^32 - 1 saturates and sets overflow. A stopped fout reads zero.

For a count N over a gate of T seconds, the tank frequency is 32 N / T. With counts N_low and
N_high over equal gates, the ratio is N_low / N_high, and the bead's share of the low
frequency is 1 - N_low / (r0 N_high). A 3 pH bead lowers the ratio by about 600 ppm.

Rows by corner
--------------

Each row of the specification and each of the project's own rows, with its limit and its figure
at the four corners (tt at 1.80 V and 27 C, ss at 1.62 V and 0 or 70 C with resistors and
capacitors high, ff at 1.98 V and 0 C with them low). The mismatch column spans ten fixed-seed
samples at tt. The bench behind each row and its netlist are listed after the table.

.. rows by corner begin

.. rows by corner end

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Bench
     - What it runs
     - Netlist
   * - tank
     - core, transformer, first CML stage and its dummy with their loads, each mode from a 1 mV kick
     - extracted core
   * - push, spur, bead
     - as tank, at three supplies, with 20 mV at 20 MHz on vdiv, and with a 3 pH bead
     - extracted core
   * - macro
     - the whole macro with the sequencer in Icarus and a 50 MHz clock
     - extracted core, schematic divider chain
   * - model
     - block sweeps, fit, the Verilog-A tank and a short transistor tank run
     - model against the extracted core
   * - noise
     - .noise of a gm cell across a shorted tank and Leeson's formula
     - schematic cell, extracted core for amplitude and frequency
   * - bias, gm_ac
     - tail mirror and well bias at DC; gm cell admittance
     - schematic
   * - divider
     - the divider chain with a dead input
     - schematic
   * - logic, flow
     - Icarus bench and reset test; the stock OpenROAD flow on sky130hd
     - RTL and the routed sequencer

Power
-----

At tt and mid code the macro draws 20.5 mW in the low mode and 20.7 mW in the high mode, against
the specification's 30 mW (macro bench, extracted core, run named above). By supply:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply and blocks
     - Low mode
     - High mode
     - Budget
   * - vdd: gm cells, mode gates, tail mirror, well bias
     - 15.2 mW
     - 15.1 mW
     - cells 10.8 mW, rest 2 mW
   * - vdiv: divider chain, dummy, output buffer
     - 5.4 mW
     - 5.6 mW
     - 6 mW
   * - Whole macro
     - 20.5 mW
     - 20.7 mW
     - 30 mW (limit)

The two cells' tails take 6.0 mA of the core's 8.4 mA (10.8 mW), by design and within 1 % at every
corner (bias bench). The rest of the core's current is bias: 1.34 mA in the well bias, whose
n-well sinks run at 800 uA so that vbp recovers within about 20 ns of en, and about 0.33 mA in the
tail mirror. So the core is over its 2 mW budget for the rest by about 1 mW, which the 30 mW limit
allows. At the ss corners the macro draws 18.0 to 18.2 mW, at ff_cold 23.1 and 23.4 mW.

Phase noise and frequency floor
-------------------------------

ngspice has no periodic noise analysis, so these are estimates. The noise bench takes the noise
current of a gm cell across a shorted tank from .noise at each mode's running frequency, adds the
thermal noise of the mode's loaded tank (its loss from an .ac of the passive tank in the mode's
pattern), and applies Leeson's formula with the running amplitude and the loaded Q. The floor of
a 1 s count combines one count of f/32 over the gate with the white frequency noise behind the
Leeson figure. Flicker noise is not in the estimate, so its oscillator part is a lower bound.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Phase noise at 1 MHz, low mode (dBc/Hz)
     - -121.6
     - -123.2
     - -122.9
     - -119.7
   * - Phase noise at 1 MHz, high mode (dBc/Hz, stretch goal -115)
     - -119.6
     - -119.6
     - -117.9
     - -120.5
   * - Loaded Q, low and high mode
     - 3.7, 6.3
     - 4.1, 6.2
     - 4.3, 6.1
     - 3.2, 6.6
   * - Floor of a 1 s count, low and high mode (ppb)
     - 26.4, 13.4
     - 27.4, 14.0
     - 27.6, 14.1
     - 25.1, 12.8

The damping resistors lower the low mode's loaded Q to about 4, but the low mode still reads about
2 dB better than the high mode, because the cell's noise dominates and the low mode swings
further. The floor is set by the count's quantisation; the oscillator adds less than 1 ppb.

Model
-----

model/furtwin_tank.va is the tank in Verilog-A, compiled by OpenVAF: the coupled coils with the
bead term, their series resistance and the 0.05 ohm leads, each gm cell as a tanh current and an
odd charge polynomial, the mode gates as conductances, and the divider input. Its parameters come
from sweeps of the extracted core at the same corner (model bench). Its ratio agrees with the
transistors' within 0.2 %:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Transistor ratio (short tank run, extracted core)
     - 0.510284
     - 0.510486
     - 0.510314
     - 0.510238
   * - Model ratio
     - 0.509848
     - 0.509917
     - 0.509936
     - 0.509622
   * - Model ratio error (%)
     - 0.085
     - 0.111
     - 0.074
     - 0.121

The model reads low at every corner, mostly in the low mode. Its tanh makes about twice the
transistors' third harmonic, which accounts for about 0.03 % of it.

On the model fitted at tt, a bead lowers the ratio by 608.5 ppm for 3 pH, and by 611.8 to 603.0
ppm per 3 pH from 0.03 to 30 pH (``make model-bead``), so the response is linear within about
1.5 % over three decades. The bead bench gives 603 ppm for 3 pH on the transistors. A 16-window
alternating count sequence on the same model through the sequencer (``make model-count``, 24-cycle
gates at 50 MHz) gives a count error of 0.60 counts and a ratio rebuilt from the counts of 0.507,
against the model's 0.510, within the one-count quantisation of 18 and 36 counts.

Sequencer
---------

The sequencer's RTL passes its self-checking Icarus bench (60 seeded cases, 270 windows, no
failure) and its reset test (no unknown output with fout running or stopped). The stock OpenROAD
flow on sky130hd routes it with no violation, with a worst slack of 0.41 ns at the slow corner
(ss, 100 C, 1.60 V) and 0.09 ns at the fast corner (ff, -40 C, 1.95 V), both hold, with a 5 %
derate.

Core area
---------

The core is 260.5 x 538.4 um (0.140 mm2), drawn by layout/core.tcl and checked with zero DRC
errors in the kit's KLayout deck and Magic's full rules and an LVS match
(``signoff run signoff/core.toml``).

.. image:: core_layout.png
   :width: 300

Known limits
------------

These are measured and unmet, and stay open in the project's list of pending items with their
reasons.

- Supply pushing. Over 1.62 to 1.98 V, f_low less the f_low rebuilt from f_high is 1.5 to 3 times
  its allowance (push bench, tt and the ss corners, extracted core). At ss_cold the high mode
  rises about 1200 ppm more than the low mode from 1.80 to 1.62 V. A reader should take r0 at the
  supply it runs at.
- Settling after a mode change is 51 to 65 ns at tt and the ss corners, but 317 ns at ff_cold,
  against the 200 ns stretch goal.
- At code 0 (1 mA a cell) neither mode starts at any corner. Codes 4 (mid code) and 7 start the
  selected mode at every corner (make suppression). Codes 1 to 3 have not been run.
- At the crossing of ff with resistors and capacitors high, the conducting low gate set's wells
  are forward-biased by 426 mV, over the 400 mV the design holds to. At ff, 70 C and 1.62 V with
  low resistors the divider's first stage can free-run with a dead tank.

Curves
------

All curves are from the run named under Rows by corner, drawn by ``make plots`` (and ``make
plot-bead`` after ``make model-bead``).

.. image:: plots/startup.png
   :width: 600

.. image:: plots/supply.png
   :width: 600

.. image:: plots/ratio.png
   :width: 600

.. image:: plots/spur.png
   :width: 600

.. image:: plots/bead.png
   :width: 600
