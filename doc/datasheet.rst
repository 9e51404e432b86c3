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

Every figure below names the run that made it and its netlist. "Extracted" means the core's Magic
extraction (capacitance only, with each tank lead's 0.05 ohm budget at the level above),
"schematic" the hand-written cells and "model" the Verilog-A tank. Unless a line says otherwise,
figures come from one run of ``.ci/run`` (``signoff run signoff/furtwin.toml`` within it) on a
clean clone of commit 597de31, whose cells, benches and scripts are those this datasheet describes.
That run took 70 minutes on 8 cores, shared for about its first ten minutes with ten other
simulations. The core runs from vcore, which the core regulator makes from vdd. The regulator is
simulated from its schematic, since it is not drawn yet.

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
     - 50 uA reference current into the macro, from a source of 10 Mohm or more (at 1 Mohm the
       cell current moves by 0.7 % over the supply range)
   * - en
     - in
     - enables the tails. While low, 0.1 mA a cell holds the tank common mode.
   * - code0 to code2
     - in
     - static tail setting, 1 mA + 0.5 mA x code a cell. Mid code is 4. Codes 4 and 7 start the
       selected mode at every corner. Code 0 starts neither mode at any corner, and code 1
       neither mode at tt.
   * - mode
     - in
     - 0 selects the low mode, 1 the high mode
   * - fout
     - out
     - tank frequency / 32, CMOS, rated into 1 pF
   * - vdd
     - supply
     - the core's regulator, which makes vcore (about 1.45 to 1.51 V) for the gm cells, mode
       gates, tail mirror and well bias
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
     - sets every bias current and the regulator's reference. The cell current follows iref,
       not vdd.
   * - en after supply and iref
     - about 25 us
     - vcore is up within 5 to 10 us of a 1 us supply ramp, and the well bias's 3 us gate-line
       filter then takes about seven time constants (regulator bench, which raises en at
       25 us)
   * - Mode change to valid count
     - blank time of the sequencer
     - settling after a change is given under Rows by corner

Normal operation
----------------

After power-up and en, the selected mode reaches 300 mV differential within 14 to 38 ns (extracted,
every corner that CI runs, ff at 70 C included). It fails at one crossing of the ranges outside
those corners. At ff, 70 C and 1.98 V with resistors and capacitors high the high mode settles at
222 mV and never reaches 300 mV (tank bench, extracted, ``make crossed``). The sequencer
(rtl/mode_sequencer.sv) starts in the high mode and alternates. In each window it drives mode,
waits blank_cycles clk cycles, then counts fout for gate_cycles cycles and pulses valid for one clk
cycle with the count in count_low or count_high. A count that would pass 2^32 - 1 saturates and
sets overflow. A stopped fout reads zero.

For a count N over a gate of T seconds, the tank frequency is 32 N / T. With counts N_low and
N_high over equal gates, the ratio is N_low / N_high, and the bead's share of the low
frequency is 1 - N_low / (r0 N_high). A 3 pH bead lowers the ratio by about 600 ppm.

Rows by corner
--------------

Each row of the specification and each of the project's own rows, with its limit and its figure at
the four corners of the locked limits (tt at 1.80 V and 27 C, ss at 1.62 V and 0 or 70 C with
resistors and capacitors high, ff at 1.98 V and 0 C with them low) and at ff_hot (ff at 1.98 V and
70 C with them low). The mismatch column spans ten fixed-seed samples at tt. The logic and flow
rows, which no corner bears on, stand in the tt column. The bench behind each row and its netlist
are listed after the table. Every binding row is met. The high-mode phase-noise stretch goal is
missed at tt and ff_cold (see Phase noise). The ratio moves by at most 0.35 % over the corners and
by 0.040 % over the mismatch samples from its typical value, against the specification's 0.5 %.

.. rows by corner begin

.. The table below is generated by scripts/datasheet_table.tcl from a signoff run's values.csv.

.. list-table::
   :header-rows: 1
   :widths: 26 14 8 8 8 8 8 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Mismatch, tt
     - Other
   * - Whole macro at typical, low-to-high frequency ratio
     - 0.49 to 0.52
     - 0.51085
     -
     -
     -
     -
     -
     -
   * - Whole macro, sequencer counts against the measured f/32, both modes
     - at most 1 counts
     - 0.536
     - 0.557
     - 0.892
     - 0.323
     - 0.128
     -
     -
   * - Core ratio at typical, the reference of both drift goals
     - 0.49 to 0.52
     - 0.50926
     -
     -
     -
     -
     -
     -
   * - Core ratio, lowest over corners
     - at least 0.49
     - 0.50926
     - 0.50991
     - 0.5099
     - 0.50826
     - 0.50749
     -
     -
   * - Core ratio, highest over corners
     - at most 0.52
     - 0.50926
     - 0.50991
     - 0.5099
     - 0.50826
     - 0.50749
     -
     -
   * - Core ratio, lowest mismatch sample
     - at least 0.49
     -
     -
     -
     -
     -
     - 0.50906 to 0.50935 (10)
     -
   * - Core ratio, highest mismatch sample
     - at most 0.52
     -
     -
     -
     -
     -
     - 0.50906 to 0.50935 (10)
     -
   * - Low mode, enable to 300 mV differential peak
     - at most 100 ns
     - 17.631
     - 14.037
     - 18.03
     - 18.767
     - 34.393
     -
     -
   * - High mode, enable to 300 mV differential peak
     - at most 100 ns
     - 22.909
     - 20.346
     - 37.891
     - 16.008
     - 36.864
     -
     -
   * - Ratio drop for 3 pH on L1, L2 and M
     - 565 to 685 ppm
     - 604.52
     -
     -
     -
     -
     -
     -
   * - f_low minus rebuilt f_low over 1.62 to 1.98 V, as a share of max(pushing/4, 50 ppm)
     - at most 1
     - 0.068
     - 0.1014
     - 0.1364
     -
     -
     -
     -
   * - Low mode ripple spur from the frequency deviation
     - at most -40 dBc
     - -86.74
     - -78.82
     - -75.36
     - -86.53
     - -77.06
     -
     -
   * - High mode ripple spur from the frequency deviation
     - at most -40 dBc
     - -76.11
     - -70.4
     - -66.12
     - -77
     - -71.05
     -
     -
   * - Low mode, input cycles per output cycle over 16 output cycles
     - 31.97 to 32.03
     - 32
     - 32
     - 32
     - 32
     - 32
     -
     -
   * - High mode, input cycles per output cycle over 16 output cycles
     - 31.97 to 32.03
     - 32
     - 32
     - 31.999
     - 32
     - 32
     -
     -
   * - Whole macro power, low mode
     - at most 30 mW
     - 20.396
     -
     -
     -
     -
     -
     -
   * - Whole macro power, high mode
     - at most 30 mW
     - 20.532
     -
     -
     -
     -
     -
     -
   * - Core regulator loop phase margin, worst over vdd at 1.62 and 1.98 V and the core's load with en low and running
     - at least 45 deg
     - 74.12
     - 75.02
     - 75.067
     - 73.45
     - 73.026
     -
     -
   * - Model ratio against the transistors, same corner
     - at most 0.2 %
     - 0.0679
     - 0.1097
     - 0.0589
     - 0.0596
     - 0.0123
     -
     -
   * - Self-checking sequencer bench, failed checks
     - at most 0
     - 0
     -
     -
     -
     -
     -
     -
   * - Reset test in Icarus, outputs unknown after reset
     - at most 0
     - 0
     -
     -
     -
     -
     -
     -
   * - Stock flow, routing and DRC violations
     - at most 0
     - 0
     -
     -
     -
     -
     -
     -
   * - Worst setup or hold slack at the slow corner, 5% derate
     - at least 0 ns
     - 0.4117
     -
     -
     -
     -
     -
     -
   * - Worst setup or hold slack at the fast corner, 5% derate
     - at least 0 ns
     - 0.0889
     -
     -
     -
     -
     -
     -
   * - High mode at 1 MHz offset, Leeson estimate from .noise
     - at most -115 dBc/Hz, stretch
     - -114.69
     - -116.14
     - -115.51
     - -114.77
     - -117.11
     -
     -
   * - Settling within 100 ppm after a mode change
     - at most 200 ns, stretch
     - 47.03
     - 56.61
     - 66.62
     - 38.22
     - 46.13
     -
     -
   * - fout edges after the tank input dies, first stage held by its clock offset
     - at most 0 edges
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - fout edges after the tank input dies, at 70 C and 1.62 V, where the first stage's hold is weakest
     - at most 0 edges
     -
     -
     -
     -
     -
     -
     - 0 (tt temp=70 vdiv=1.62)
   * - gm cell capacitance besides its tank MIM, differential at 1.2 GHz
     - at most 0.6 pF
     - 0.33341
     - 0.34787
     - 0.35116
     - 0.29889
     - 0.31415
     -
     -
   * - gm cell capacitance besides its tank MIM, differential at 2.4 GHz
     - at most 0.6 pF
     - 0.36501
     - 0.37553
     - 0.37536
     - 0.34741
     - 0.3516
     -
     -
   * - Largest forward bias of a mode-gate junction in the low mode
     - at most 400 mV
     - 253.85
     - 255.89
     - 300.9
     - 205.99
     - 227.02
     -
     -
   * - Largest forward bias of a mode-gate junction in the high mode
     - at most 400 mV
     - 213.52
     - 202.85
     - 182.74
     - 236.67
     - 219.07
     -
     -
   * - Cell current at mid code over 1.62 to 1.98 V, largest change from its 1.80 V value, tails held
     - at most 1 %
     - 0.52425
     - 0.665
     - 0.56708
     - 0.45818
     - 0.44086
     -
     -
   * - Cell current at mid code and 1.62 V, tails held
     - 2.97 to 3.03 mA
     - 3.0043
     - 3.0095
     - 3.0167
     - 2.9916
     - 2.9979
     -
     -
   * - Low-mode frequency change between the first and last quarter of the measurement window
     - at most 5 ppm
     - 0.67
     - 1.02
     - 2.71
     - 0.06
     - 1.17
     -
     -
   * - High-mode frequency change between the first and last quarter of the measurement window
     - at most 5 ppm
     - 0.63
     - 2.12
     - 4.32
     - 0.07
     - 0.77
     -
     -
   * - Least Vds of the NMOS pair over a low-mode cycle
     - at least 150 mV
     - 267.43
     - 175.52
     - 259.95
     - 322.49
     - 454.89
     -
     -
   * - Least Vsd of the PMOS pair over a low-mode cycle
     - at least 150 mV
     - 445.14
     - 503.45
     - 360.66
     - 501.25
     - 382.08
     -
     -
   * - Least Vds of the NMOS pair over a high-mode cycle
     - at least 150 mV
     - 313.94
     - 241.37
     - 384.84
     - 294.81
     - 466.07
     -
     -
   * - Least Vsd of the PMOS pair over a high-mode cycle
     - at least 150 mV
     - 502.92
     - 608.1
     - 519.37
     - 463.25
     - 392.37
     -
     -
   * - Ratio rebuilt from the two counts over equal gates (one count either way at 24-cycle gates)
     - 0.45 to 0.55
     - 0.51429
     - 0.52941
     - 0.51515
     - 0.51351
     - 0.51351
     -
     -
   * - vcore with the core running at mid code, at the corner's supply
     - at most 1520 mV
     - 1477.6
     - 1507
     - 1505.8
     - 1448.6
     - 1450.9
     -
     -
   * - vcore with the core running at mid code, at the slow corners
     - at least 1490 mV
     -
     - 1507
     - 1505.8
     -
     -
     -
     -
   * - vcore change over vdd 1.62 to 1.98 V, core running
     - at most 3 mV
     - 1.1896
     - 0.94139
     - 1.1711
     - 1.7313
     - 1.7987
     -
     -
   * - Largest vcore step at en, either way
     - at most 20 mV
     - 15.813
     - 13.257
     - 15.526
     - 14.11
     - 16.512
     -
     -
   * - Largest vcore step at a mode change, either way
     - at most 20 mV
     - 4.7153
     - 4.4902
     - 4.5673
     - 4.6617
     - 4.9425
     -
     -
   * - Time after en or a mode change until vcore stays within 0.5 mV of its new level
     - at most 80 ns
     - 42.798
     - 48.318
     - 61.096
     - 42.287
     - 50.327
     -
     -
   * - Time from the start of a 1 us vdd ramp until vcore stays within 1 mV of its running level
     - at most 12000 ns
     - 5221
     - 8585.8
     - 9280.8
     - 4966.4
     - 4321.2
     -
     -
   * - Regulator supply current less the core's, ireg included
     - at most 500 uA
     - 372.01
     - 365.09
     - 380.13
     - 364.18
     - 383.79
     -
     -
   * - Largest distance of vcore in the noise and loop-gain operating points from the transient's running level
     - at most 10 mV
     - 0.64246
     - 0.97963
     - 1.2075
     - 1.7183
     - 1.8167
     -
     -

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
     - schematic cell and passive tank, extracted core for amplitude, frequency and common mode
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

At tt and mid code the macro draws 20.4 mW in the low mode and 20.5 mW in the high mode, against
the specification's 30 mW (macro bench, extracted core, run named above). By supply:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply and blocks
     - Low mode
     - High mode
     - Budget
   * - vdd: core regulator, and through it the gm cells, mode gates, tail mirror, well bias
     - 15.1 mW
     - 15.1 mW
     - cells 10.8 mW, rest 2 mW
   * - vdiv: divider chain, dummy, output buffer
     - 5.3 mW
     - 5.5 mW
     - 6 mW
   * - Whole macro
     - 20.4 mW
     - 20.5 mW
     - 30 mW (limit)

The two cells' tails take 6.0 mA of the core's current (10.8 mW from vdd at 1.80 V). The rest is
bias: 1.34 mA in the well bias, whose n-well sinks run at 800 uA so that vbp recovers within
about 20 ns of en, about 0.33 mA in the tail mirror, and 0.37 mA of the regulator's own current,
so the rest is over its 2 mW budget by about 1.5 mW, which the 30 mW limit allows. Every milliamp
of the core is drawn from vdd through the pass device, so the core's power scales with vdd, not
with vcore. At the ss corners the macro draws 18.0 to 18.4 mW, at ff_cold 22.4 and 22.7 mW and at
ff_hot 22.8 and 23.0 mW.

Phase noise and frequency floor
-------------------------------

ngspice has no periodic noise analysis, so these are estimates, from the noise bench at each
corner. The cell's noise and the passive tank come from the schematic cells on the regulator's
output, and each mode's amplitude, frequency and common mode from a run of the extracted core on
the regulator. The bench takes the noise current of a gm cell across a shorted tank from .noise
at each mode's running frequency, adds the thermal noise of the mode's loaded tank (its loss
from an .ac of the passive tank in the mode's pattern), and applies Leeson's formula with the
running amplitude and the loaded Q. The regulator's output noise at 1 MHz (.noise) times the
slope of each mode's frequency against vcore (a second run with the core 20 mV higher) adds a
frequency-modulation term. The floor of a 1 s count combines one count of f/32 over the gate
with the white frequency noise behind the phase-noise figure. Flicker noise is not in the
estimate, so its oscillator part is a lower bound.

.. list-table::
   :header-rows: 1
   :widths: 35 13 13 13 13 13

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Phase noise at 1 MHz, low mode (dBc/Hz)
     - -119.1
     - -120.9
     - -120.8
     - -117.4
     - -116.9
   * - Phase noise at 1 MHz, high mode (dBc/Hz, stretch goal -115)
     - -114.7
     - -116.1
     - -115.5
     - -114.8
     - -117.1
   * - Leeson part, low and high mode (dBc/Hz)
     - -119.7, -119.0
     - -121.1, -119.3
     - -121.1, -117.5
     - -117.5, -119.7
     - -117.0, -117.7
   * - Regulator part, low and high mode (dBc/Hz)
     - -128.2, -116.7
     - -135.9, -119.0
     - -132.8, -119.8
     - -135.5, -116.5
     - -136.2, -125.8
   * - vcore noise at 1 MHz (nV/rtHz)
     - 55
     - 50
     - 59
     - 53
     - 63
   * - Frequency slope against vcore, low and high mode (ppm/mV)
     - -8.23, -15.70
     - -3.86, -13.75
     - -4.74, -10.76
     - -3.53, -16.15
     - 2.77, -4.62
   * - Loaded Q, low and high mode
     - 3.4, 6.4
     - 3.5, 6.2
     - 3.8, 6.1
     - 3.0, 6.7
     - 3.2, 6.6
   * - Floor of a 1 s count, low and high mode (ppb)
     - 26.4, 13.4
     - 27.4, 14.0
     - 27.6, 14.1
     - 25.1, 12.8
     - 25.4, 12.9

The regulator's part is comparable with the oscillator's own in the high mode, whose frequency
moves faster with vcore, so the high mode's estimate is at or near the -115 dBc/Hz stretch goal.
The floor is set by the count's quantisation; the oscillator adds less than 1 ppb.

Model
-----

model/furtwin_tank.va is the tank in Verilog-A, compiled by OpenVAF: the coupled coils with the
bead term, their series resistance and the 0.05 ohm leads, each gm cell as a tanh current and an
odd charge polynomial, the mode gates as conductances, and the divider input. Its parameters come
from sweeps of the extracted core at the same corner (model bench). Its ratio agrees with the
transistors' within 0.2 %:

.. list-table::
   :header-rows: 1
   :widths: 35 13 13 13 13 13

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Transistor ratio (short tank run, extracted core on the regulator)
     - 0.50926
     - 0.50990
     - 0.50987
     - 0.50827
     - 0.50751
   * - Model ratio
     - 0.50891
     - 0.50934
     - 0.50957
     - 0.50797
     - 0.50744
   * - Model ratio error (%)
     - 0.068
     - 0.110
     - 0.059
     - 0.060
     - 0.012

The model reads low at every corner, mostly in the low mode. Its tanh makes about twice the
transistors' third harmonic, which accounts for about 0.03 % of it.

The bead sweep and the count sequence below were run on the model fitted to the core as it
stood on vdd (commit 39d8c14), and were not rerun on the regulated core. On that model, fitted at
tt, a bead lowers the ratio by 608.5 ppm for 3 pH, and by 611.8 to 603.0
ppm per 3 pH from 0.03 to 30 pH (``make model-bead``), so the response is linear within about
1.5 % over three decades. The bead bench on the regulated core gives 605 ppm for 3 pH on the
transistors. A 16-window
alternating count sequence on the same model through the sequencer (``make model-count``, 24-cycle
gates at 50 MHz) counts 18 or 19 in the low mode and 35 or 36 in the high mode, within one count
of what the model's frequency gives. Two runs of the same target differed by one count in one
window (count error 0.85 and 0.60, ratio rebuilt from the counts 0.511 and 0.507, against the
model's 0.510). The two runs had the same model card, and their decks differed only in the
card's path and the digits written to the data file, but ngspice's steps around the
co-simulated sequencer's events differed between them.

Sequencer
---------

The sequencer's RTL passes its self-checking Icarus bench (60 seeded cases, 270 windows, no
failure) and its reset test (no unknown output with fout running or stopped). The stock OpenROAD
flow on sky130hd routes it with no violation, with a worst slack of 0.41 ns at the slow corner
(ss, 100 C, 1.60 V) and 0.09 ns at the fast corner (ff, -40 C, 1.95 V), both hold, with a 5 %
derate.

Core area
---------

The core is 260.5 x 553.4 um (0.144 mm2), drawn by layout/core.tcl and checked with zero DRC
errors in the kit's KLayout deck and Magic's full rules and an LVS match
(``signoff run signoff/core.toml``). The core regulator is not drawn yet. Its decap alone will
take about 0.03 mm2 of MOS capacitor.

.. image:: core_layout.png
   :width: 300

Known limits
------------

These are measured and unmet, and stay open in the project's list of pending items with their
reasons.

- At code 0 (1 mA a cell) neither mode starts at any corner. Codes 4 (mid code) and 7 start the
  selected mode at every corner (``make suppression``, extracted core, on the circuits of commit
  597de31). At ff_cold the unselected mode's loss is 1.89 times the selected mode's, under the
  design's budget of 2, and it still decays at 2.4/ns or faster. Code 1 starts neither mode at
  tt. Codes 2 and 3 have not been run.
- At ff, 70 C and 1.98 V with resistors and capacitors high the start-up row fails. The high
  mode settles at 222 mV and never reaches 300 mV, and its frequency still moves by 24 ppm over
  the window (tank bench, extracted core, ``make crossed``). At the same crossing the divider
  loses cycles of a 2.7 GHz test tone (divider bench, schematic), while the tank there runs at
  2.28 GHz. This crossing is outside the corners that CI runs.
- At ff, 70 C and 1.62 V with low resistors the divider's first stage free-runs with a dead tank
  (89 fout edges in 600 ns, a cut-down divider bench on the schematic), and the divider bench
  there does not finish within its 20 minutes (``make crossed``).
- At ff, 70 C and 1.62 V with typical resistors the high mode reaches 302 mV and crosses the
  300 mV start-up threshold 58 ns after en (tank bench, extracted core, ``make crossed``), which
  meets the 100 ns row with little margin. This crossing is outside the corners that CI runs.
- The core regulator is a schematic leaf beside the drawn core and is not drawn yet.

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
