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

All figures are from the schematic (no block is drawn yet), with the kit's models at the
corners of the locked limits. Each names its run: `signoff sim signoff/furtwin.toml BENCH
--corner CORNER --samples 0`. The full table of every row at every corner is written by `make
check` into build/signoff/furtwin/.

RESULTS_TABLE

Open rows and parts are listed with their reasons in signoff/pending. The design review of the
plan and its status are in doc/design_review.rst, and the design failures met on the way are in
doc/failures.rst.

## Design notes

The NMOS pair of each gm cell takes its gates through 1 pF MIM caps from the opposite drain and
its DC bias from a replica in well_bias (vgn), because the complementary stack of Vsg_p, Vgs_n and
a tail does not fit in 1.62 V at ss_cold. The NMOS sit in an isolated p-well at vbn (about
0.45 V) and the PMOS in an n-well at vbp (vdd - 0.42 V). The tank MIM is an anti-parallel pair.

Two 480 ohm poly resistors sit where the high-mode gates sit (pp-sn, pn-sp). They carry no
current in the high mode and halve the low mode's tank resistance, so that the low mode's swing
is set by the tail current (about 1.1 V differential) rather than clipped by the rails, where
device capacitance moved the low mode by 4 % and the ratio by 3 %.

The high-mode gate set has its wells switched to the tank common mode while mode is 1, and to
vss and vdd otherwise, so that the low mode's swing never forward-biases them. The low-mode set
keeps its bodies on the rails, because it only needs to damp the high mode, whose loss is
already four times the low mode's.

The tail mirror switches binary-weighted groups at their drains, so its gate line does not move
at en. A 250 uA master diode and small cancellation caps bring back the charge that the
switching drains still couple into it within a few ns. While en is low, 0.1 mA a cell holds the
tank common mode near its running value, so that en does not throw the MIM-coupled gates down.

The first CML stage taps the primary through 206 fF caps into its own bias, with the two clock
inputs 100 mV apart so that a dead tank holds the latches. An identical stage with the same load
sits on the secondary.

Benches that change modes inject each coil's thermal noise (4kTR of its 2.8 ohm, seeded
trrandom) so that the new mode has something to grow from in a schematic whose halves are exact
mirror images. The tank bench has only the 1 mV kick on pp-pn.

## Layout

The core is not drawn yet. When it is, its layout key goes on the core itself rather than on its
leaf cells, and the tank and spur benches use its single extracted netlist, with the resistance
of the tank leads between the cells, because that routing carries the full tank current (1 ohm
in a lead takes the high mode from 375 mV to 276 mV at ss).

## Use

    make typ      # the whole macro at typical in both modes: f_low, f_high, ratio, amplitudes
    make check    # builds from source, runs the script tests, then signoff run on each configuration

`make tank`, `make spur` and `make review` run single benches. The project needs these tools
of the machine, which CI checks for and does not install:

| Tool | Used for |
|---|---|
| signoff | the sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 with XSPICE d_cosim and ivlng | every bench |
| Icarus Verilog 13 | the sequencer in the macro bench and its own bench |
| SKY130 PDK at $PDK_ROOT | device models and sky130_fd_sc_hd cells |
| tclsh 8.6 with tcllib, make, patch | measurements, tests and the build (Debian packages) |
