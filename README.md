# furtwin

furtwin is a SKY130 hard macro for a magnetic-bead assay chip. It is an LC oscillator whose two
halves share a 1:1 transformer, so its tank is fourth order and has two modes: a low (symmetric)
mode near 1.2 GHz on L + M and a high (anti-symmetric) mode near 2.4 GHz on L - M. Beads on the
sensor raise L and M together and move mainly the low mode. The ratio of the two frequencies,
near 0.5, is set by the coupling k, so counters can rebuild the bead-free low frequency from the
high one and the difference cancels supply, temperature and process drift without a replica
sensor.

One mode is selected by transmission gates placed between the halves at points that are at equal
potential in that mode. The selected mode's gates carry no current, and the other set loads the
unselected mode with a full differential swing, so one tank gives two modes and one ratio.

## Block diagram

```
   iref 50 uA  en  code[2:0]                        vdd
        |       |      |                             |
   +----v-------v------v-----+ ireg     +------------v-----+
   |       tail_mirror        |-------->|  core_regulator  |--> vcore, the core's supply
   |  drain-switched groups,  |         | PMOS pass, error |
   |  steered at en           |         | amplifier, decap |
   |                          | tail_p  +------------------+
   |                          |------->+-----------+
   |                          |        |  gm_cell  |<-- pp, pn --+
   |                          | tail_s | (primary) |             |
   |                          |----+   +-----------+      +------v------+
   +---+------------------+---+    |                      | transformer |
       | div_bias         | nbias  +-->+-----------+      | L = 3 nH    |
       |            +-----v------+     |  gm_cell  |<-----| k = 0.6     |
       |            | well_bias  |     |(secondary)| sp,sn| R = 2.8 ohm |
       |            +-----+------+     +-----------+      +-------------+
       |                  | vbp, vgn to the cells
       |            +-----v------+ mode
       |            | mode_gates |<----- pp-sp pn-sn (low), pp-sn pn-sp (high)
       |            +------------+
       v
 [cml_bias] -> pp,pn -> [cml_divider] -> [cml_divider] -> [cml_to_cmos] -> [tspc_divider x3] -> [output_buffer] -> fout, f/32
               sp,sn -> [cml_divider, dummy] -> [cml_divider, its load]
                                                                fout -> mode_sequencer (SystemVerilog) -> mode, counts
```

The core (both gm cells, the mode gates, the tail mirror and the well bias) runs from vcore,
which core_regulator makes from vdd near 1.5 V. The divider chain, its dummy and the output
buffer are on vdiv. The transformer is a lumped model. The regulator is a schematic leaf beside
the drawn core for now, feeding the core's single supply pin.

| Pin | Direction | Function |
|---|---|---|
| iref | in | 50 uA reference current |
| en | in | enables the tails; low leaves 0.1 mA a cell to hold the tank common mode |
| code0, code1, code2 | in | tail current, 1 mA + 0.5 mA x code a cell; mid code is 4. Codes 4 and 7 start the selected mode at every corner. Code 0 starts neither mode at any corner, and code 1 neither mode at tt. |
| mode | in | 0 low mode, 1 high mode |
| fout | out | tank frequency divided by 32, CMOS into 1 pF |
| vdd, vdiv, vss | supply | supply of the core's regulator, divider supply, ground |

## Results

The core is drawn, and every figure below that includes it comes from its extracted netlist
(capacitance only, fingers merged) with the regulator's schematic, unless it says schematic.
The figures are from `.ci/run` on a clean clone of commit 597de31 (`signoff run
signoff/furtwin.toml`, the same decks, netlists and seeds as `make check`), at the four corners
of the locked limits (tt; ss at 1.62 V and 0 C or 70 C; ff at 1.98 V and 0 C) and at ff_hot (ff
at 1.98 V and 70 C, resistors and capacitors low), with the bench named in the table. A single
bench is rerun with `signoff sim signoff/furtwin.toml BENCH --corner CORNER --samples 0`, and
`make typ` is the macro run at tt.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench | Limit |
|---|---|---|---|---|---|---|---|
| Ratio, core and first divider stages | 0.50926 | 0.50991 | 0.50990 | 0.50826 | 0.50749 | tank | 0.49 to 0.52, within 0.5 % of tt |
| f_low, f_high (GHz) | 1.2119, 2.3796 | 1.1643, 2.2835 | 1.1573, 2.2697 | 1.2703, 2.4993 | 1.2599, 2.4826 | tank | divider input range |
| Amplitude low, high (mV, differential peak) | 492, 411 | 527, 392 | 557, 331 | 408, 464 | 387, 370 | tank |  |
| Start-up low, high (ns) | 17.6, 22.9 | 14.0, 20.3 | 18.0, 37.9 | 18.8, 16.0 | 34.4, 36.9 | tank | 100 |
| Frequency drift over the window, low, high (ppm) | 0.7, 0.6 | 1.0, 2.1 | 2.7, 4.3 | 0.1, 0.1 | 1.2, 0.8 | tank | 5, own rows |
| Least NMOS Vds, low, high mode (mV) | 267, 314 | 176, 241 | 260, 385 | 322, 295 | 455, 466 | tank | 150, own rows |
| Common mode low, high (mV) | 788, 771 | 736, 703 | 869, 823 | 745, 755 | 876, 875 | tank |  |
| Tail voltage, low, high mode (mV) | 260, 243 | 288, 259 | 314, 266 | 207, 219 | 220, 217 | tank |  |
| Push residual share | 0.068 | 0.101 | 0.136 |  |  | push | at most 1 |
| Pushing, residual (ppm) | 11.5, 3.4 | 14.5, 5.1 | 16.0, 6.8 |  |  | push |  |
| vcore at 1.62, 1.80, 1.98 V, low mode (mV) | 1477.1, 1477.7, 1478.3 | 1507.0, 1507.6, 1508.0 | 1505.8, 1506.6, 1507.0 |  |  | push |  |
| Ripple spur low, high (dBc) | -86.7, -76.1 | -78.8, -70.4 | -75.4, -66.1 | -86.5, -77.0 | -77.1, -71.1 | spur | -40 |
| Cell current change over 1.62 to 1.98 V (%), schematic | 0.52 | 0.67 | 0.57 | 0.46 | 0.44 | bias | 1, own row |
| Phase noise at 1 MHz, low, high (dBc/Hz, estimate) | -119.1, -114.7 | -120.9, -116.1 | -120.8, -115.5 | -117.4, -114.8 | -116.9, -117.1 | noise | -115 high, stretch |
| Regulator noise through the vcore slope, low, high (dBc/Hz) | -128.2, -116.7 | -135.9, -119.0 | -132.8, -119.8 | -135.5, -116.5 | -136.2, -125.8 | noise |  |
| Model ratio against the transistors (%) | 0.068 | 0.110 | 0.059 | 0.060 | 0.012 | model | 0.2 |

The whole macro (macro bench, extracted core) gives a ratio of 0.5092 to 0.5116 over the corners, 0.5109 at tt, with the ratio rebuilt from the counts at 0.513 to 0.529. The count error is 0.13 to 0.89 counts, and the power 20.4 and 20.5 mW at tt against the 30 mW limit (15.1 and 15.1 mW on vdd, which feeds the regulator and the core). Settling after a mode change takes 47 ns at tt, 57 and 67 ns at the ss corners, 38 ns at ff_cold and 46 ns at ff_hot, against the stretch goal of 200 ns.

A 3 pH bead lowers the ratio by 605 ppm (bead bench, tt, extracted core, limit 565 to 685).
Over ten fixed-seed mismatch samples at tt the core ratio spans 0.50906 to 0.50935, within
0.040 % of its typical value (tank bench, extracted core), and over the corners it stays within
0.35 % of it.

The datasheet ("furtwin datasheet") gives every row of the specification and every own row at
each corner with its limit and source, the pins and operating conditions, the power by supply,
the phase noise and frequency floor of both modes, the model's agreement and bead response, and
the curves.

The push row is met since the core moved to its regulated supply. The four attempts on the core
on vdd and the fifth, the regulated core, are recorded in "Attempts on push_residual". Open rows
and parts are listed with their reasons in signoff/pending. The design review and the status of
each finding are in "Design review", and the design failures met on the way are in "Design
failures". The schematic-against-extracted comparison of the earlier README was not rerun for
this design.

## Design notes

The NMOS pair of each gm cell takes its gates through 1 pF MIM caps from the opposite drain and
its DC bias from a replica in well_bias (vgn), because the complementary stack of Vsg_p, Vgs_n and
a tail does not fit in 1.62 V at ss_cold. Each cell's NMOS pair sits in its own isolated p-well,
tied to the cell's tail, and the PMOS pairs sit in an n-well at vbp, about 0.4 V below vcore.
The tank MIM is an anti-parallel pair.

The core runs from vcore rather than vdd, because the tank common mode sits one PMOS Vsg under
the cells' supply, and on vdd every device at the tank nodes saw its bias move with the supply.
The two modes swing differently and sit at different common modes, so those moves pushed them
apart, and four attempts on the core on vdd could not close the push row (see "Attempts on
push_residual"). On vcore only the divider chain still sees the supply step.

Every bias current is also independent of its own supply, because the cell current sets both
mode amplitudes and the two modes turn amplitude into frequency differently. The 50 uA
reference and its turn-around copy have NMOS cascodes, with the reference's gate taken above
its own cascode so that the copy sits at the reference's Vds, and the PMOS turn-around runs at
L = 4 um. The cell current moves by at most 0.7 % over a block supply of 1.62 to 1.98 V (bias
bench, every corner). At ss_cold the turn-around's PMOS needs about 1.17 V of Vsg, so at the
regulated 1.50 V with the tails at 0.22 V the cell current is about 6 % under its 1.62 V value
(bias bench, icell_ma_core). That loss is fixed, since vcore does not follow vdd.

The bias must also settle before any frequency is read. As the tank starts, its tails rise by
about 0.25 V and kick the tail mirror's gate line through the units' Cgd. The well_bias sinks
run in weak inversion, so they take the gate line through a 1 Mohm, 3 us filter, which they see
as still. vgn comes from a 360 uA replica over 230 ohm, and the n-well bias runs at 800 uA into
530 ohm. Every bias node is within 1 mV of its end value 36 to 58 ns after en (tank bench,
extracted core, every corner), and the tank and push benches open their measurement windows 80
ns after en, where the frequency drifts by at most 4.3 ppm. The filter's time constant is about
3 us, so after the supply and iref come up, en should wait about 20 us (seven time constants, an
estimate that no bench runs).

Two n+ diffusion resistors of about 170 ohm, each drawn in two halves, sit where the high-mode
gates sit (pp-sn, pn-sp). They carry no current in the high mode and cut the low mode's tank
resistance to about a third, so that its swing (492 mV differential peak at tt, tank bench,
extracted core) is set by the tail current and stays clear of the rails. Under the 1.50 V core
supply the swing is held from both sides. With high resistors at ss_cold it sets the NMOS pair's
least Vds (176 mV against 150), and with low resistors at ff and 70 C it must still pass 300 mV
(387 mV, reached 34 ns after en). At ff and 70 C the pairs switch only part of the tail current
at such a swing, so there the swing falls about twice as fast as the damping resistance. n+
diffusion moves less than poly over the resistor corner and rises faster with temperature, so
between those two corners it spans 11 %, against 24 % for generic poly. More damping also moves
the ratio over the corners (0.43 % at 139 ohm against 0.07 % at 196 ohm, tank bench on the
schematic of the core on vdd).

Both gate sets have their wells switched to the sensed tank common mode while they conduct, and
to vss and vcore while they are off, so that each mode sees one set on and one off, alike in size
and bias. The low mode's smaller swing keeps the conducting set's junctions under 400 mV of
forward bias. The sets are 300 um NMOS and 300 um PMOS. On the regulated supply the unselected
mode loses at least 2.12 times what the selected one does at tt, the ss corners and ff_hot, and
1.89 times at ff_cold, where vcore is lowest (loss bench, make suppression), and the selected
mode wins at codes 4 and 7 at every corner. The gates take more than their 0.2 pF a coil budget, and
the tank MIMs are 1.2 pF each.

The tail mirror switches binary-weighted groups at their drains, so its gate line does not move
at en. While en is low each group's current is steered by a second switch into a dummy
follower, an NMOS from vcore with its gate on vgn, whose source sits near the tail voltage. The
units' drains then hardly move at en, and vcore's load does not step when the tails move to the
cells. A 261 uA master diode holds the gate line against what the units' Cgd still couples
into it. While en is low, 0.1 mA a cell holds the tank common mode near its running value, so
that en does not throw the MIM-coupled gates down.

The first CML stage taps the primary through 206 fF caps into its own bias, with the two clock
inputs about 0.1 V apart so that a dead tank holds the latches. An identical stage with the same load
sits on the secondary. The TSPC stages hold every dynamic node with a weak keeper, so a stopped
oscillator gives no fout edge however long it is stopped.

Benches that change modes inject each coil's thermal noise (4kTR of its 2.8 ohm, seeded
trrandom) so that the new mode has something to grow from in a schematic whose halves are exact
mirror images. The tank bench has only the 1 mV kick on pp-pn. The benches' 50 uA reference is a
cascoded source with 10 Mohm of output resistance, and each tank lead carries 0.05 ohm at the
level above the core, the budget that the drawn leads are held to.

## Core regulator

core_regulator (cells/core_regulator.spice) makes vcore for the core from vdd. It stands as its
own schematic leaf beside the drawn core and feeds the core's single supply pin, so the drawn
core kept its layout while the regulator was designed. It is not drawn yet, and every figure
below comes from the regulator's schematic with the extracted core as its load.

A 3000/0.15 um PMOS pass device runs from vdd, with its gate driven by a single-stage error
amplifier on vdd (an NMOS pair at 75 uA a side into a PMOS mirror). The pass device is wide
enough that at 1.62 V and ss_cold it carries the core's 8 mA with about 0.11 V across it and
still has some gain, so the loop keeps 37 to 43 dB at 1.62 V. The loop is compensated by 6.4 pF
of MIM from vcore to the pass gate, and vcore carries about 300 pF of decap (MOS capacitors with
MIM above them). A 4 over 5 divider of equal poly units compares vcore with the reference, so
the ratio holds through the resistor corners.

The reference is an NMOS diode at L = 4, fed with a copy of ireg (the 100 uA leg of the tail
mirror) at the current density where its Vgs does not move with temperature at ss. vcore is
then about 1.51 V at both slow corners and falls to about 1.48 V at tt and 1.45 V at ff, by less
than the pair's Vsg falls, so the tank common mode is never lower than at ss_cold. A replica of
the pair's PMOS was not used, because its Vsg falls by 130 mV from 0 to 70 C at ss, which would
take ss_hot far below the slow corners' window. The bias mirror runs from vcore, and its gate
line has a 1 us filter against the noise that ireg brings from the core's mirror chain.

With vcore at zero there is no ireg. A 500 kohm pull-up then holds the pass gate low, so vcore
follows the vdd ramp until the core's mirror runs, and the amplifier takes over from there.

The regulator bench (benches/regulator.sp) ramps vdd, raises en at 25 us and changes the mode
at 25.3 us, then takes vcore over 1.62 to 1.98 V, its noise and the loop gain at both supply
ends with en low and high. The loop is broken with 1 GH and 1 F between the pass device with its
decap and everything that vcore feeds, so that both paths back to the amplifier (the divider,
and the reference through ireg) are in the measured loop. The core runs at mid code with its
coils held by their resistance.

The figures are from the same run, on commit 597de31.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| vcore (mV) | 1477.6 | 1507.0 | 1505.8 | 1448.6 | 1450.9 | 1490 to 1520 at the ss corners, at most 1520 |
| vcore change over 1.62 to 1.98 V (mV) | 1.19 | 0.94 | 1.17 | 1.73 | 1.80 | 3 |
| Phase margin, worst of four (deg) | 74.1 | 75.0 | 75.1 | 73.4 | 73.0 | 45, locked |
| Loop gain at 1.62 V, 1.98 V (dB) | 43.1, 49.7 | 40.0, 53.2 | 36.9, 52.9 | 43.3, 45.6 | 42.2, 45.6 |  |
| Crossing at 1.62 V, 1.98 V (MHz) | 9.5, 11.4 | 8.1, 11.7 | 6.3, 10.4 | 10.9, 11.7 | 9.5, 10.6 |  |
| Step at en, at a mode change (mV) | 15.8, 4.7 | 13.2, 4.5 | 15.5, 4.6 | 14.1, 4.7 | 16.5, 4.9 | 20 |
| Back within 0.5 mV (ns) | 43 | 48 | 61 | 42 | 50 | 80 |
| Start-up within 1 mV, from a 1 us vdd ramp (ns) | 5221 | 8586 | 9281 | 4966 | 4321 | 12000 |
| Quiescent current, ireg included (uA) | 372 | 365 | 380 | 364 | 384 | 500 |
| Noise at 1 MHz (nV/rtHz) | 55 | 50 | 59 | 53 | 63 |  |

The step at en is an overshoot rather than a droop. The tails steer their current from the
dummy followers to the cells within a nanosecond, but the cells first draw it from the tail and
common-mode capacitance, so the core's current from vcore dips for about 2 ns and vcore rises
before the loop answers.

The fault tests/faults/regulator_inputs_swapped.patch swaps the amplifier's inputs. The start-up
then leaves the pass device on, vcore sits near vdd, and regulator_level fails at every corner.

## Logic

mode_sequencer (rtl/mode_sequencer.sv) starts in the high mode after reset and then alternates.
Each window drives mode, waits blank_cycles clk cycles and counts fout edges for gate_cycles
cycles. fout runs a 4-bit Gray counter in its own domain, whose two-flop synchronised copy is
accumulated in the clk domain into a saturating count, so a stopped fout reads zero and a count
that would wrap saturates and sets overflow.

| Port | Width | Function |
|---|---|---|
| clk, rst_n | 1 | bench clock (50 MHz); asynchronous reset, released synchronously |
| fin | 1 | fout of the macro |
| blank_cycles, gate_cycles | 16, 28 | static window settings |
| mode | 1 | to the mode gates through sky130_fd_sc_hd buffers |
| count_low, count_high | 32 | last count of each mode, saturating |
| overflow | 1 | a held count is saturated |
| valid | 1 | one clk cycle after each window's count is latched |

In the macro bench it runs in Icarus through ngspice's d_cosim, behind one input and one output
vector (benches/sequencer_cosim.sv, 3 blank and 24 gate cycles), and writes each window's times
and count to sequencer.log in the run folder.

Its own testbench (tests/rtl/mode_sequencer_bench.sv) runs it in Icarus around a behavioural fout
(tests/rtl/fout_model.sv) at the Verilog-A tank's frequencies at tt, with an exponential settling
after each mode change, stops and restarts, a dead input, and up to 86 MHz. Over 60 seeded cases
it checks mode, blanking, valid, overflow and every count against the fout edges in its gate,
within one count, and a second copy with a 6-bit count shows that a gate longer than its range
saturates and sets overflow. The reset test (tests/rtl/mode_sequencer_reset.sv) fails on any
unknown output after reset, with fout running and stopped. Both run in the logic bench, and
`make logic` runs them and the flow.

flow/ runs the stock OpenROAD flow on sky130hd for the sequencer (scripts/flow.tcl): clk at 50 MHz
and fin at 100 MHz as unrelated clocks, a 5 % derate, and the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners. Port delays count from the registers' mean clock arrival, so
timing is repaired after the clock tree is built. The logic fault makes the fin counter count in
binary while the clk side still decodes Gray, and the logic bench catches it.

## Model

model/furtwin_tank.va is the tank in Verilog-A: the coupled coils with the bead term and their
series resistance, each gm cell as a tanh current (the NMOS share through the coupling MIM's
high pass) and an odd charge polynomial that enters through ddt(), the mode gates as
conductances selected by a smooth function of the mode pin, and the divider input and its dummy.
OpenVAF compiles it in the build. The model bench (scripts/model_bench.tcl) drives the extracted
core at each corner with sines in each mode's pattern at 0.19 to 0.70 V, fits the in-phase and
quadrature fundamentals of each cell (scripts/model_fit.tcl), runs the Verilog-A tank in both
modes, and compares its ratio with its own short transistor tank run. We fit fundamentals rather
than a quasi-static i(v), because the cells limit through the tail and common-mode shift that
the swing causes rather than within a cycle, and both modes together, because the MIM-coupled
NMOS gates make the cell's capacitance depend on frequency.

The model reads 0.07 to 0.12 % low against the transistors (model bench, extracted core, every
corner), against 0.2 %. Its fault types the secondary coil's resistance as 0.28 ohm, which moves
the transistor ratio by about 0.9 % while the model keeps the specification's coils. `make
model-bead` runs the bead from 0.03 to 30 pH on the model fitted at tt, and `make model-count` a
16-window alternating count sequence through the sequencer. Their results are in the datasheet.

## Layout

The core is drawn by one Magic script, layout/core.tcl, with the kit's device generators. Each
block is a cell drawn by its own procedure with its device sizes at the top, and the script
assembles them. The gm cells are mirror images at the north edge, each pair in its own deep
n-well (PMOS in the n-well at vbp, NMOS in the isolated p-well on its tail), with the mode-gate
cell between them and the tank ports on the north edge. The tail units of both cells are
interleaved in two rows, each group as a cross quad around the master and the reference, with
shorted dummies at the row ends. Over the array, each group's steering switch sits beside its
drain switch, the primary's on the west half and the secondary's mirrored on the east, and the
two dummy followers close that row at its ends. The regulator leg sits beside the divider leg,
and ireg is a pin on the south edge with the other inputs. The tank leads are stacked metal 4
and metal 5, 24 um wide, and the script prints each lead's resistance from its drawn squares:
0.0033 ohm. The benches keep the 0.05 ohm budget in each lead at the level above the core.
core_regulator is not drawn yet. Its pass device, amplifier and decap are meant to sit beside
the well bias and the tail array, and the decap alone takes about 0.03 mm2 of MOS capacitor.

![core layout](doc/core_layout.png)

| Figure | Value | Source |
|---|---|---|
| Core area | 260.5 x 553.4 um (0.144 mm2) | `make core-gds` |
| DRC, KLayout deck and Magic's full rules | 0 errors | `signoff run signoff/core.toml` |
| LVS against cells/core.spice and its blocks | match | `signoff run signoff/core.toml` |
| Core supply current at mid code, extracted | 8.25 to 8.42 mA over the corners | row core_supply, core_dc bench, `make check` |

core is the listed leaf in signoff/furtwin.toml with its layout, so the tank, bead, push, spur
and macro benches simulate its extraction (capacitance only). Magic writes every finger as its
own device, about 1,300 in all, which made a tank run ten times slower than the schematic, so
`make core-netlist` merges each device's fingers into one instance with nf set
(scripts/merge_fingers.tcl), and that netlist is what the benches simulate. The extraction adds
about 0.5 pF a coil of wiring, and the tank MIMs are sized on it.

The layout fault (tests/faults/layout_floating_pwell.patch) removes the via that ties a gm
cell's NMOS p-tap ring to its tail, and core.toml's LVS catches it.

## Use

    make typ      # the whole macro at typical in both modes: f_low, f_high, ratio, amplitudes
    make check    # builds from source, runs the script tests, then signoff run on each configuration

`make tank` and `make spur` run single benches, and `make review` the mode-gate on-resistance at
every corner. `make model` compiles the Verilog-A tank and runs the model bench at tt, and `make
model-bead` and `make model-count` run the model's bead sweep and count sequence. `make logic`
runs the sequencer's bench, reset test and flow. `make plots` draws the datasheet's curves from
a signoff run's folder (by default the last `make check`), `make plot-bead` the bead curve after
`make model-bead`, and `make datasheet-table` rewrites the datasheet's table of rows from the same
folder. `make core` draws the core and runs its DRC, LVS and extraction, `make core-png` redraws
the picture above, `make suppression` runs the mode-selection bench at every corner and `make
crossed` each block's shortest bench at the crossings of the ranges. The last two are outside CI,
and their results are in "Design review". The project needs these tools of the
machine, which CI checks for, and the Debian packages in the last line, which CI installs:

| Tool | Used for |
|---|---|
| signoff | the sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 with XSPICE d_cosim and ivlng | every bench |
| Icarus Verilog 13 | the sequencer in the macro bench and its own bench |
| SKY130 PDK at $PDK_ROOT | device models and sky130_fd_sc_hd cells |
| Magic 8.3, Netgen and KLayout | drawing the core, DRC, extraction and LVS |
| OpenVAF | compiling the Verilog-A tank |
| OpenROAD flow scripts at $FLOW_HOME, with OpenROAD and Yosys | the sequencer's flow on sky130hd |
| tclsh 8.6 with tcllib, make, patch, gnuplot | measurements, tests, the build and the plots (Debian packages, which CI installs) |
