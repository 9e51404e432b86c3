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

What is left
------------
At 1.62 V the low mode still sits lower than the rebuilt value: at ss_cold its NMOS pair keeps
only about 110 mV of Vds at the bottom of the swing, so the low mode is partly limited by the
supply there. At tt the high mode has a shallow
minimum near 1.80 V (+234 and +133 ppm at 1.62 and 1.98 V), whose cause was not found. The
next steps are more headroom for the NMOS pair at 1.62 V (a lower tail node with wider tail
units, or a wider PMOS pair for a higher common mode), and a run with the bias held ideal on
the present circuit to split the supply's effect on the high mode from the bias's. The row
stays pending; no out-of-reach record is asked for, since these steps have not been tried.
