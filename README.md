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
   iref 50 uA  en  code[2:0]
        |       |      |
   +----v-------v------v-----+ tail_p  +-----------+
   |       tail_mirror        |------->|  gm_cell  |<-- pp, pn --+
   |  drain-switched groups   |        | (primary) |             |
   |                          | tail_s +-----------+      +------v------+
   |                          |----+                      | transformer |
   +---+------------------+---+    +-->+-----------+      | L = 3 nH    |
       | div_bias         | nbias      |  gm_cell  |<-----| k = 0.6     |
       |            +-----v------+     |(secondary)| sp,sn| R = 2.8 ohm |
       |            | well_bias  |     +-----------+      +-------------+
       |            +-----+------+ vbp, vgn to the cells
       |                  |
       |            +-----v------+ mode
       |            | mode_gates |<----- pp-sp pn-sn (low), pp-sn pn-sp (high)
       |            +------------+
       v
 [cml_bias] -> pp,pn -> [cml_divider] -> [cml_divider] -> [cml_to_cmos] -> [tspc_divider x3] -> [output_buffer] -> fout, f/32
               sp,sn -> [cml_divider, dummy] -> [cml_divider, its load]
                                                                fout -> mode_sequencer (SystemVerilog) -> mode, counts
```

The core (both gm cells, the mode gates, the tail mirror and the well bias) is on vdd, and the
divider chain, its dummy and the output buffer are on vdiv. The transformer is a lumped model.

| Pin | Direction | Function |
|---|---|---|
| iref | in | 50 uA reference current |
| en | in | enables the tails; low leaves 0.1 mA a cell to hold the tank common mode |
| code0, code1, code2 | in | tail current, 1 mA + 0.5 mA x code a cell; mid code is 4 |
| mode | in | 0 low mode, 1 high mode |
| fout | out | tank frequency divided by 32, CMOS into 1 pF |
| vdd, vdiv, vss | supply | core supply, divider supply, ground |

## Results

The core is drawn, and every figure below that includes it comes from its extracted netlist
(capacitance only, fingers merged), unless it says schematic. The figures are from the
`signoff run signoff/furtwin.toml` of `make check` on a clean clone, at the four corners of the
locked limits (tt; ss at 1.62 V and 0 C or 70 C; ff at 1.98 V and 0 C), with the bench named in
the table. `signoff sim signoff/furtwin.toml BENCH --corner CORNER --samples 0` repeats one of
them, and `make typ` is the macro run at tt.

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench | Limit |
|---|---|---|---|---|---|---|
| Ratio, core and first divider stages | 0.50947 | 0.50961 | 0.50937 | 0.50947 | tank | 0.49 to 0.52, within 0.5 % of tt |
| f_low, f_high (GHz) | 1.2241, 2.4028 | 1.1691, 2.2942 | 1.1655, 2.2881 | 1.2894, 2.5309 | tank | divider input range |
| Amplitude low, high (mV, differential peak) | 643, 497 | 679, 446 | 701, 402 | 569, 584 | tank | |
| Start-up low, high (ns) | 10.1, 12.9 | 8.9, 13.5 | 11.0, 20.8 | 7.7, 7.5 | tank | 100 |
| Frequency drift over the window, low, high (ppm) | 0.8, 0.8 | 0.5, 1.5 | 1.3, 3.2 | 0.6, 0.2 | tank | 5, own rows |
| Least NMOS Vds in the low mode (mV) | 364 | 112 | 172 | 599 | tank | 150, own row |
| Push residual share | 5.24 | 7.04 | 3.87 | | push | at most 1 |
| Ripple spur low, high (dBc) | -80.4, -72.8 | -77.0, -70.0 | -75.3, -68.4 | -82.8, -75.6 | spur | -40 |
| Cell current change over 1.62 to 1.98 V (%), schematic | 0.53 | 0.67 | 0.57 | 0.46 | bias | 1, own row |
| High-mode phase noise at 1 MHz (dBc/Hz, Leeson estimate), schematic | -105.3 | -105.5 | -103.7 | -106.1 | noise | -115, stretch |

The rows that the specification holds on the extracted core, beside the same benches on the
schematic (`signoff sim signoff/furtwin.toml tank spur --schematic --corner CORNER`). The
extraction adds about 0.4 pF a coil of wiring, so the schematic runs 5 % fast, with the tank
MIMs sized for the extraction.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Ratio | schematic | 0.50958 | 0.50957 | 0.50915 | 0.50980 |
| | extracted | 0.50947 | 0.50961 | 0.50937 | 0.50947 |
| Start-up low, high (ns) | schematic | 8.0, 9.3 | 7.6, 10.0 | 9.3, 14.1 | 6.1, 5.8 |
| | extracted | 10.1, 12.9 | 8.9, 13.5 | 11.0, 20.8 | 7.7, 7.5 |
| Spur low, high (dBc) | schematic | -81.7, -73.6 | -75.9, -70.4 | -74.8, -69.2 | -82.6, -74.8 |
| | extracted | -80.4, -72.8 | -77.0, -70.0 | -75.3, -68.4 | -82.8, -75.6 |

The whole macro (macro bench, extracted core) gives a ratio of 0.5109 to 0.5112 over the corners,
0.5110 at tt, with the ratio rebuilt from the counts at 0.500 to 0.529. The count error is 0.31
to 0.88 counts, the divide ratios 31.9995 to 32.0001, and the power 19.9 and 20.0 mW at tt
against the 30 mW limit (17.4 mW at the ss corners, 22.6 mW at ff_cold). Settling after a mode
change takes 36 ns at tt and 39 and 47 ns at the ss corners; at ff_cold the bench gives no
settling figure.

A 3 pH bead lowers the ratio by 606 ppm (bead bench, tt, extracted core, limit 565 to 685).
Over ten fixed-seed mismatch samples at tt the core ratio spans 0.50939 to 0.50954, within
0.02 % of its typical value (tank bench, extracted core), and over the corners it stays within
0.03 % of it.

The push residual is still four to seven times its allowance. The three attempts on it and what
is left are recorded in "Attempts on push_residual". Open rows and parts are
listed with their reasons in signoff/pending. The design review and the status of each finding
are in "Design review", and the design failures met on the way are in "Design failures".

## Design notes

The NMOS pair of each gm cell takes its gates through 1 pF MIM caps from the opposite drain and
its DC bias from a replica in well_bias (vgn), because the complementary stack of Vsg_p, Vgs_n and
a tail does not fit in 1.62 V at ss_cold. Each cell's NMOS pair sits in its own isolated p-well,
tied to the cell's tail, and the PMOS pairs sit in an n-well at vbp, about 0.4 V below vdd. The
tank MIM is an anti-parallel pair.

Every bias current is independent of vdd, because the cell current sets both mode amplitudes and
the two modes turn amplitude into frequency differently. The 50 uA reference and its turn-around
copy have NMOS cascodes, with the reference's gate taken above its own cascode so that the copy
sits at the reference's Vds. The PMOS side cannot be cascoded at 1.62 V (a pfet_01v8 needs 1.1
to 1.2 V of Vsg here), so the PMOS turn-around runs at L = 4 um. The cell current then moves by
at most 0.7 % over 1.62 to 1.98 V (bias bench, every corner).

The bias must also settle before any frequency is read. At en the tank common mode steps down
and the gates' coupling caps push about 0.5 pC into vgn, so vgn comes from a 360 uA replica over
390 ohm, and the n-well bias runs at 400 uA into 950 ohm. At tt every bias node is within 1 mV
of its end value 46 ns after en (56 ns at ss_cold), so the tank and push benches open their
measurement windows 80 ns after en, where the frequency drifts by at most 3.4 ppm.

Two poly resistors of about 200 ohm sit where the high-mode gates sit (pp-sn, pn-sp). They carry
no current in the high mode and cut the low mode's tank resistance to a third, so that its swing
(about 640 mV differential peak at tt) is set by the tail current and stays clear of the rails.

Both gate sets have their wells switched to the sensed tank common mode while they conduct, and
to vss and vdd while they are off, so that each mode sees one set on and one off, alike in size
and bias. The low mode's smaller swing keeps the conducting set's junctions under 400 mV of
forward bias.

The tail mirror switches binary-weighted groups at their drains, so its gate line does not move
at en. A 261 uA master diode and small cancellation caps bring back the charge that the
switching drains still couple into it. While en is low, 0.1 mA a cell holds the tank common mode
near its running value, so that en does not throw the MIM-coupled gates down.

The first CML stage taps the primary through 206 fF caps into its own bias, with the two clock
inputs about 0.1 V apart so that a dead tank holds the latches. An identical stage with the same load
sits on the secondary. The TSPC stages hold every dynamic node with a weak keeper, so a stopped
oscillator gives no fout edge however long it is stopped.

Benches that change modes inject each coil's thermal noise (4kTR of its 2.8 ohm, seeded
trrandom) so that the new mode has something to grow from in a schematic whose halves are exact
mirror images. The tank bench has only the 1 mV kick on pp-pn. The benches' 50 uA reference is a
cascoded source with 10 Mohm of output resistance, and each tank lead carries 0.05 ohm at the
level above the core, the budget that the drawn leads are held to.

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

## Layout

The core is drawn by one Magic script, layout/core.tcl, with the kit's device generators. Each
block is a cell drawn by its own procedure with its device sizes at the top, and the script
assembles them. The gm cells are mirror images at the north edge, each pair in its own deep
n-well (PMOS in the n-well at vbp, NMOS in the isolated p-well on its tail), with the mode-gate
cell between them and the tank ports on the north edge. The tail units of both cells are
interleaved in two rows, each group as a cross quad around the master and the reference, with
shorted dummies at the row ends. The tank leads are stacked metal 4 and metal 5, 24 um wide, and
the script prints each lead's resistance from its drawn squares: 0.0033 ohm. The benches keep the
0.05 ohm budget in each lead at the level above the core.

![core layout](doc/core_layout.png)

| Figure | Value | Source |
|---|---|---|
| Core area | 260.5 x 514.4 um (0.134 mm2) | `make core-gds` |
| DRC, KLayout deck and Magic's full rules | 0 errors | `signoff run signoff/core.toml` |
| LVS against cells/core.spice and its blocks | match | `signoff run signoff/core.toml` |
| Core supply current at mid code, extracted | 7.97 to 8.07 mA over the corners | row core_supply, core_dc bench |

core is the listed leaf in signoff/furtwin.toml with its layout, so the tank, bead, push, spur
and macro benches simulate its extraction (capacitance only). Magic writes every finger as its
own device, about 1,100 in all, which made a tank run ten times slower than the schematic, so
`make core-netlist` merges each device's fingers into one instance with nf set
(scripts/merge_fingers.tcl), and that netlist is what the benches simulate. The extraction adds
about 0.4 pF a coil of wiring, and the tank MIMs are sized on it.

The layout fault (tests/faults/layout_floating_pwell.patch) removes the via that ties a gm
cell's NMOS p-tap ring to its tail, and core.toml's LVS catches it.

## Use

    make typ      # the whole macro at typical in both modes: f_low, f_high, ratio, amplitudes
    make check    # builds from source, runs the script tests, then signoff run on each configuration

`make tank` and `make spur` run single benches, and `make review` the mode-gate on-resistance at
every corner. `make core` draws the core and runs its DRC, LVS and extraction, `make core-png`
redraws the picture above, `make suppression` runs the mode-selection bench at every corner and
`make crossed` each block's shortest bench at the crossings of the ranges. The last two are
outside CI, and their results are in "Design review". The project needs these tools of the
machine, which CI checks for and does not install:

| Tool | Used for |
|---|---|
| signoff | the sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 with XSPICE d_cosim and ivlng | every bench |
| Icarus Verilog 13 | the sequencer in the macro bench and its own bench |
| SKY130 PDK at $PDK_ROOT | device models and sky130_fd_sc_hd cells |
| Magic 8.3, Netgen and KLayout | drawing the core, DRC, extraction and LVS |
| tclsh 8.6 with tcllib, make, patch | measurements, tests and the build (Debian packages) |
