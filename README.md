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
       |            +-----+------+ vbn, vbp, vgn to the cells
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

All figures are from the schematic (no block is drawn yet), with the kit's models at the four
corners of the locked limits (tt; ss at 1.62 V and 0 C or 70 C; ff at 1.98 V and 0 C). Each comes
from `signoff sim signoff/furtwin.toml BENCH --corner CORNER --samples 0`, with the bench named in
the table; `make typ` is the macro run at tt.

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench | Limit |
|---|---|---|---|---|---|---|
| Ratio, whole macro | 0.5134 | 0.5144 | 0.5128 | 0.5127 | macro | 0.49 to 0.52 at tt |
| f_low, f_high (GHz), whole macro | 1.2170, 2.3707 | 1.1581, 2.2516 | 1.1510, 2.2447 | 1.2894, 2.5150 | macro | |
| Amplitude low, high (mV, differential peak) | 1085, 438 | 999, 333 | 1006, 293 | 1139, 594 | macro | |
| Count error (counts) | 0.75 | 0.77 | 0.67 | 0.34 | macro | at most 1 |
| Divide ratio low, high | 32.000, 31.9999 | 32.000, 31.999 | 32.000, 31.998 | 32.000, 32.000 | macro | 31.97 to 32.03 |
| Power low, high (mW) | 17.98, 17.82 | 14.26, 14.04 | 15.08, 14.79 | 21.91, 21.85 | macro | 30 at tt |
| Settling after a mode change (ns) | 25 | 80 | 58 | not settled | macro | 200, stretch |
| Ratio, core and first divider stages | 0.5118 | 0.5127 | 0.5111 | 0.5112 | tank | 0.49 to 0.52, within 0.5 % of tt |
| Start-up low, high (ns) | 6.9, 17.4 | 8.1, 28.5 | 9.8, peaks at 289 mV | 4.5, 7.3 | tank | 100 |
| Bead, ratio drop (ppm) | 623.5 | | | | bead | 565 to 685 |
| Push residual share | 8.6 | 11.3 | not measured | | push | at most 1 |
| Ripple spur low, high (dBc) | -74.0, -87.2 | -72.1, -80.3 | -69.0, -70.2 | -79.7, -77.4 | spur | -40 |
| High-mode phase noise at 1 MHz (dBc/Hz, Leeson estimate) | -103.8 | -102.7 | -100.6 | -105.9 | noise | -115, stretch |

Over ten fixed-seed mismatch samples at tt the core ratio spans 0.5115 to 0.5122, within 0.09 %
of its typical value, and over the corners it stays within 0.19 % (tank bench in `make check`,
schematic). Start-up at ss_hot and the push residual miss their limits and are open.

Open rows and parts are listed with their reasons in signoff/pending. The design review of the
plan and its status are in doc/design_review.rst, and the design failures met on the way are in
doc/failures.rst.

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
of its end value 46 ns after en, and the tank bench's frequency drifts by about 2 ppm over its
window.

Two poly resistors of about 200 ohm sit where the high-mode gates sit (pp-sn, pn-sp). They carry
no current in the high mode and cut the low mode's tank resistance to a third, so that its swing
(about 640 mV differential peak at tt) is set by the tail current and stays clear of the rails.

Both gate sets have their wells switched to the sensed tank common mode while they conduct, and
to vss and vdd while they are off, so that each mode sees one set on and one off, alike in size
and bias. The low mode's smaller swing keeps the conducting set's junctions under 400 mV of
forward bias.

The tail mirror switches binary-weighted groups at their drains, so its gate line does not move
at en. A 262 uA master diode and small cancellation caps bring back the charge that the
switching drains still couple into it. While en is low, 0.1 mA a cell holds the tank common mode
near its running value, so that en does not throw the MIM-coupled gates down.

The first CML stage taps the primary through 206 fF caps into its own bias, with the two clock
inputs 100 mV apart so that a dead tank holds the latches. An identical stage with the same load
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

The core is not drawn yet. When it is, its layout key goes on the core itself rather than on its
leaf cells, and the tank and spur benches use its single extracted netlist, with the resistance
of the tank leads between the cells. That routing carries the full tank current, and by hand
arithmetic about 1 ohm in each lead would take a quarter of the high mode's swing at ss.

## Use

    make typ      # the whole macro at typical in both modes: f_low, f_high, ratio, amplitudes
    make check    # builds from source, runs the script tests, then signoff run on each configuration

`make tank` and `make spur` run single benches, and `make review` the mode-gate on-resistance at
every corner. The project needs these tools
of the machine, which CI checks for and does not install:

| Tool | Used for |
|---|---|
| signoff | the sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 with XSPICE d_cosim and ivlng | every bench |
| Icarus Verilog 13 | the sequencer in the macro bench and its own bench |
| SKY130 PDK at $PDK_ROOT | device models and sky130_fd_sc_hd cells |
| tclsh 8.6 with tcllib, make, patch | measurements, tests and the build (Debian packages) |
