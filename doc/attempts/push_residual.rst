Attempts on push_residual
=========================

The row asks that over 1.62 to 1.98 V, f_low minus the f_low rebuilt from f_high stays within a
quarter of the raw f_low pushing, or 50 ppm, whichever is larger, at tt, ss_cold and ss_hot on
the schematic. Before these attempts the push bench at tt gave a share of 8.6: the bias
followed vdd, the amplitudes of both modes followed the bias, and the two modes turned
amplitude into frequency with opposite signs.

Each attempt below names the change, the runs and the figures. "Probe" runs are 200 ns tank
runs at 1.62 and 1.98 V with the frequency read over 100 to 200 ns after en, made from a copy of
the project with a throwaway deck; they are not in the repository. The other figures come from
``signoff sim signoff/furtwin.toml push --corner tt`` on the schematic as it stood.

Attempt 1: supply-independent bias and symmetric gate sets
----------------------------------------------------------
The reference and turn-around got NMOS cascodes and long-channel PMOS copies, so the cell
current moved by 0.5 % over the supply range instead of 14 % (bias bench, tt). Both gate sets
got wells switched to the tank common mode while they conduct, and the damping resistors went
from 480 to 240 ohm so that the low mode's swing stays off the rails.

- Probe, tt: f_high moved +36 ppm and f_low +492 ppm from 1.62 to 1.98 V. The low mode's
  amplitude rose by 3 % and the high mode's by 3.5 %, with the cell current up by 1.6 %,
  because the tail node rose by 31 mV as the pair's drains followed vdd.
- Push bench, tt: residual_share 6.6. Its windows still drifted by up to 120 ppm, so this
  figure is not a settled one.

Attempt 2: damping and tail units
---------------------------------
The damping was swept with everything else fixed, and the tail units were made twice as wide
to sit further into saturation.

- Probe, tt, damping 130, 170, 240 and 340 ohm: f_low moved +834, +687, +492 and +1011 ppm
  from 1.62 to 1.98 V, and f_high by less than 50 ppm in every case. The low mode pushes
  least near 240 ohm and is limited by the supply again at 340 ohm.
- Probe, tt, 240 ohm and wide tail units: f_low +376 ppm, f_high -24 ppm. The cell current
  still rose by 1.3 %.

Attempt 3: settled bias and a lower tail
----------------------------------------
The bias was made to settle (vgn from a 360 uA replica, the NMOS p-wells on their tails, the
n-well bias at 400 uA), the tail node was lowered by about 0.1 V to give the NMOS pair more
room at the bottom of the swing, and the damping went to 196 ohm.

- Push bench, tt, schematic core, every window settled (drift 3 to 7 ppm): f_low -142 and +256 ppm and f_high
  +220 and +139 ppm at 1.62 and 1.98 V against 1.80 V. pushing_ppm 256, residual_ppm 362,
  residual_share 5.66.
- Push bench on the extracted core, with the tank MIMs resized on the extraction: pushing_ppm
  211, 793 and 473, residual_ppm 288, 1339 and 457, residual_share 5.46, 6.75 and 3.87 at tt,
  ss_cold and ss_hot. At ss_cold and ss_hot the 1.62 V low-mode window still drifted by 41 and
  33 ppm, because the window opened 40 ns after en and the bias needs about 55 ns there.
- The same with the windows opened 80 ns after en, every window within 4 ppm of drift:
  pushing_ppm 214, 739 and 448, residual_ppm 281, 1300 and 433, residual_share 5.24, 7.04 and
  3.87 at tt, ss_cold and ss_hot. This is the best figure so far.

Attempt 4: headroom, a filtered bias and wider gate sets
--------------------------------------------------------
The tails were lowered by about 70 mV (vgn's replica resistor from 390 to 200 ohm), the well
bias was fed from a filtered copy of the gate line so that it settles with the tank, and the
gate sets went from 120 to 300 um so that the unselected mode's loss is at least twice the
selected one's at ss_cold. The least NMOS Vds in the low mode at ss_cold rose from 112 to
173 mV.

- Push bench on the schematic: pushing_ppm 1106, 1634 and 491, residual_ppm 399, 1235 and
  280, residual_share 1.45, 3.02 and 2.28 at tt, ss_cold and ss_hot.
- Push bench on the extracted core, every window within 4.5 ppm of drift: pushing_ppm 995,
  1626 and 474, residual_ppm 370, 1205 and 226, residual_share 1.49, 2.97 and 1.91. This is
  the best figure so far.
- The share fell mainly because both modes now rise together toward 1.62 V (at ss_cold f_low
  +1626 ppm and f_high +2834 ppm), which raises the allowance. The residual itself moved from
  281, 1300 and 433 ppm to 370, 1205 and 226 ppm.
- Probe, schematic, gate sets with 450 um NMOS and 150 um PMOS instead of 300 and 300: the
  common pushing changed sign (f_low -465 ppm at 1.62 V at ss_cold), so the conducting set's
  PMOS, whose Vsg is the tank common mode and follows vdd, is what moves both modes together.
  The residual did not improve (share 7.2 at ss_cold), and the loss ratio fell to 1.52 there,
  so this was not kept.

Probes on attempt 4, push bench at ss_cold on the schematic, one change each:

- Tails about 35 mV lower again (replica resistor 100 ohm): residual_ppm 1077, share 2.32.
- NMOS gate coupling caps from 22 x 22 to 16 x 16 um, so that the gates swing less and the tail
  rises less: residual_ppm 1163, share 2.58.
- Damping from 196 to 170 ohm: residual_ppm 978, share 2.07.
- In all three the high mode moved by +2871 to +2966 ppm from 1.80 to 1.62 V (+2871 before),
  while the low mode's move grew from +1634 to between +1801 and +1892 ppm, which is what
  lowered the residual. None was kept, since none closes the row, the smaller coupling costs
  start-up gain and more damping spreads the ratio over the corners.

Two diagnosis runs split the residual between the cells and the mode gates. They are push
benches at ss_cold on the schematic, each with one block on an ideal 1.80 V supply that does not
step with vdd, and they are not designs.

- Gm cells and well_bias on the fixed supply, the mode gates and the tail mirror on vdd: f_low
  +2573 ppm and f_high +3285 ppm at 1.62 V, residual_ppm 710, share 1.10. The gate sets move
  both modes a long way, and the high mode about 700 ppm further.
- Mode gates on the fixed supply, the cells on vdd: f_low -744 ppm and f_high +901 ppm at
  1.62 V, residual_ppm 1647, share 4.86. The cells alone push the two modes apart.

What was left on vdd
--------------------
At ss_cold the high mode still moves about 1200 ppm more than the low mode between 1.62 and
1.80 V, while both amplitudes change by less than 3 % and the least Vds is 173 mV. The
diagnosis runs show two parts that do not cancel. The gm cells, whose common mode follows vdd,
push the two modes in opposite directions, as the supply-following bias did before attempt 1,
but now with the cell current held. The mode gates move both modes by over 2500 ppm and the
high mode about 700 ppm further, because one half of a transmission gate always sees vdd: the
NMOS gate sits at vdd and the PMOS gate at vss, so with the channel at the common mode, whichever
way that moves, one half's drive follows the supply. The next steps are cells whose operating
point does not follow vdd (a common-mode loop on the PMOS pair's well bias, for example) and
gate drive levels taken from the common mode rather than the rails, so that neither half of a
conducting set sees vdd.

A probe on the second of these, after the model and the logic were built: the gate drivers' low
rail and the off NMOS wells' pull-down were taken from an ideal source at vdd - 1.62 V (0 at
1.62 V), so that the conducting PMOS half keeps its 1.62 V gate drive at every supply. Push
bench on the schematic, a copy of the project with that source, not a design:

- ss_cold: f_low -969 ppm and f_high -536 ppm at 1.62 V against 1.80 V, pushing_ppm 967,
  residual_ppm 446, residual_share 1.85 (3.02 without the rail). Both modes now rise with the
  supply, and the low mode's amplitude still falls by 3 % toward 1.62 V.
- ss_hot: residual_ppm 192, share 1.31 (2.28 without the rail).
- tt: residual_ppm 252, share 1.41 (1.45 without the rail).

The rail removes most of what the gates contribute at the ss corners, but what the cells push
is left, and no corner meets the row. A real rail would follow the sensed common mode (an NMOS
follower in its own p-well, for example), and it would lower the conducting PMOS's drive at
1.62 V, which costs Ron and loss ratio at ss_cold.

Attempt 5: the core on its own regulated supply
-----------------------------------------------
The four attempts above showed that a core on vdd cannot push both modes alike, because the
tank common mode follows vdd and every device at the tank nodes sees its bias move with it. The
core now runs from vcore, which core_regulator makes from vdd (see "Core regulator" in the
README), and only the divider chain still sees the supply step.

A probe first put the schematic core on an ideal 1.50 V supply, with the tails steered at en,
vgn's replica resistor at 135 ohm and the damping at 171 ohm (a copy of the project, not a
design). Push bench on the schematic: residual_share 0.21 at tt, 0.19 at ss_cold and 0.23 at
ss_hot, with residuals of 9 to 12 ppm. The rest is the divider's load change with vdiv.

The same resistors on the extracted core and the real regulator left the tails at 0.18 to
0.25 V, where the tail units lose current, and the high mode at ss_hot reached only 276 mV. The
resistors were then set from four tank runs on the extracted core at every corner (tank bench,
copies of the project with each pair of values drawn and extracted):

.. list-table::
   :header-rows: 1

   * - vgn resistor, damping (ohm, tt)
     - Least NMOS Vds, low mode, ss_cold (mV)
     - High-mode swing, ss_hot (mV)
     - Low-mode swing, ff_cold (mV)
   * - 135, 171
     - 218
     - 276
     - not run
   * - 251, 171
     - 146
     - 337
     - not run
   * - 251, 147
     - 176
     - 337
     - 301
   * - 231, 159
     - 172
     - 332
     - 349

The last pair is the design. The push bench on it, extracted core with the regulator, is given
in the README with its runs.
