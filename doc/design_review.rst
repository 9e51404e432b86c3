Design review
=============

The findings below were raised against the plan before design work began, and a second set of
cases was raised later from another reading of it. Each one was worked through in the design,
and the table says what covers it now. Figures are from the schematic, from the runs named
(``signoff sim signoff/furtwin.toml BENCH --corner CORNER --samples 0`` unless another command is
given). A finding whose run is not built yet names the run planned for it and stays open.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - 1
     - The complementary stack does not fit at ss_cold (1.62 V, 0 C): Vsg_p plus Vgs_n is
       1.80 V at 300/100 um and 1.61 V with the planned body bias (single-device DC runs in
       plain ngspice), so the tail has nothing left.
     - blocker
     - The NMOS gates take the opposite drain through 1 pF MIM caps and their DC from a
       replica (vgn), so Vgs_n no longer stacks. The PMOS n-well is forward-biased (vbp about
       vdd - 0.4 V), and each NMOS pair's p-well sits on its tail.
     - bias bench (cell current with the tails held at 0.35 V) and tank bench (tail voltage
       while running, vtail_*_mv, extracted core).
     - Cell current 2.99 to 3.04 mA at every corner and supply; tail 0.30 to 0.38 V in the
       tank at every corner. Covered.
   * - 2
     - The mode gates sit in the transmission-gate dead zone at ss_cold, so the low mode could
       win in the high window.
     - blocker
     - Both sets' wells switched to the tank common mode while the set conducts (see cases 15
       and 27); both sets 300/300 um.
     - gates bench, channel Ron from 0.6 to 1.1 V with the damping and the common-mode sense
       taken out (make review); tank bench gives no t_*_ns in the wrong mode; make
       suppression at codes 0, 4 and 7 with the unselected mode seeded.
     - Ron 21 ohm tt, 72 ohm ss_cold, 37 ohm ss_hot, 6 ohm ff_cold, over the 55 ohm budget at
       ss_cold, where 55 ohm would take about 400 um devices. The loss ratio, which the budget
       serves, is at least 2.09 at every corner (loss bench). The 300 um sets are over the
       0.2 pF a coil capacitance budget (listed as open). At codes 4 and 7 the selected mode wins at
       every corner from a 16 to 99 mV seed of the other; at code 0 neither mode starts. Open.
   * - 3
     - A gm target of 2.5/Rp needs pairs of 1.2 to 1.5 pF a coil and pulls f_high to 2.14 GHz.
     - major
     - 300/100 um pairs at L = 0.15 um and a MIM pair sized from the measured rest.
     - gm_ac bench: differential G and the capacitance beside the MIM at 1.2 and 2.4 GHz;
       own rows cell_capacitance_low and _high (at most 0.6 pF); tank frequencies.
     - G -13.6 mS tt, -13.1 mS ss_hot; 0.35 to 0.38 pF at every corner. The 1.6/Rp budget
       (about 15 mS at ss_hot) is not reached, but the high mode reaches 405 mV at ss_hot on
       the extracted core. f_low 1.166 to 1.290 GHz and f_high 2.288 to 2.531 GHz over the
       corners (tank bench, extracted core), inside the divider's range.
   * - 4
     - Tails switched at their gates take 35 to 50 ns, while the kick's high-mode half decays
       in 0.86 ns.
     - major
     - Drain-switched groups, steered into a dummy follower while en is low, a 261 uA
       gate-line master, and 0.1 mA a cell kept alive while en is low.
     - bias bench prints the time at which the held tail's current reaches 90 % (t90_ns_*);
       the tank bench prints the anti-symmetric tank voltage 0.2 to 0.4 ns after en
       (kick_anti_*_uv), since the extracted core has no device currents to probe.
     - t90 0.32 to 0.43 ns at tt over the supply range; kick 185 to 330 uV on the extracted
       core. Covered.
   * - 5
     - With a fixed K a bead raises M by 1.8 pH only, and drop_ppm reads near 0.
     - major
     - K = (1.8 nH + b)/(3.0 nH + b) in the transformer.
     - ``tclsh tests/bench/bead_linear.tcl`` (in make check): a linear tank must give 624 +- 5
       ppm, and a copy patched with K frozen at 0.6 must miss the row. The patch is also the
       [[fault]] on bead_shift.
     - Linear tank 624.35 ppm, frozen K misses; bead bench at tt 623.5 ppm, high mode 0 ppm.
       Covered.
   * - 6
     - 60 fF/V of divider input change alone misses -40 dBc at ff_cold.
     - major
     - At most 30 fF/V a coil for everything on vdiv; the first stage taps the tank through
       206 fF and its bias leg has its own decoupled gate.
     - divider bench: input capacitance change for vdiv +-20 mV (dcin_ff_per_v); spur bench at
       every corner.
     - -0.6 to 1.8 fF/V over the corners; spur -69 to -80 dBc over the corners in both modes.
       Covered.
   * - 7
     - 34 runs at 10 min each take 42 min on 8 cores.
     - major
     - Short benches built on the tank; every deck timed once at tt.
     - Time and steps from each deck's log at tt (ms a step).
     - See the timing table below, from an earlier landing. With the regulator in the circuit
       one run of the macro bench took 14 to 16 min inside the CI run of 597de31, over the 6 min
       budget. That whole .ci/run, on a clean clone with five corners, took 70 min on 8 cores.
       Open.
   * - 8
     - A dead tank can give a live-looking count, since an AC-coupled CML stage free-runs.
     - major
     - The clock inputs of the first stage and its dummy sit 92 to 113 mV apart over the
       supply range (40 mV was not enough); the macro bench starts with a window at en low.
     - macro bench dead window (count_error expects zero); divider bench and its own row
       divider_dead at every corner.
     - Dead window counted 0 at every corner; dead_edges 0 at every corner. Covered.
   * - 9
     - Supply pushing appears in f_low alone, because the low mode is supply-limited.
     - major
     - The low mode is now current-limited by damping resistors, so both modes follow the
       tail current.
     - push bench at tt prints both amplitudes and frequencies at 1.62, 1.80 and 1.98 V.
     - On the first circuit, tt: amplitudes 1004/1086/1158 mV low and 378/438/489 mV high, and
       residual_share 8.6. Now, on the extracted core at tt (CI run on f171e83): amplitudes
       604/614/620 mV low and 436/444/450 mV high, f_low +995 ppm and f_high +1365 ppm at
       1.62 V against 1.80 V, residual_share 1.49. On the regulated core (CI run of 597de31,
       extracted core) residual_share is 0.068 at tt. Fixed (findings 27 to 31).
   * - 10
     - A linear capacitance in the Verilog-A tank cannot hold 0.2 %.
     - major
     - Charge q(v) fitted over the full swing, from the in-phase and quadrature currents of
       the extracted core driven at 0.19 to 0.70 V in both modes' patterns.
     - Model bench at every corner, with the model cell's fundamental current against the
       transistors' at 0.19 and 0.7 V of drive (both drives are also in the fit).
     - ratio_error_pct 0.074 to 0.121 % over the corners; current error -0.35 to -0.10 % at
       0.19 V and -0.01 to +0.25 % at 0.7 V. Covered.
   * - 11
     - 28-bit counts wrap silently.
     - minor
     - 32-bit saturating counts and an overflow flag.
     - The logic bench runs a second sequencer with a 6-bit count beside the 32-bit one, with
       gates up to about four times its range.
     - Saturates at 63 with overflow set, and the 32-bit copy never overflows (logic bench,
       failures = 0). Covered.
   * - 12
     - A configuration of kind models never judges DRC or LVS.
     - major
     - signoff/core.toml of kind analog with the drawn core and one own row (core_supply).
     - The layout fault (the NMOS p-tap via of a gm cell left out), caught by core.toml's lvs.
     - DRC clean in both decks, LVS match, fault caught (signoff run signoff/core.toml).
       Covered.
   * - 13
     - A mirror-symmetric schematic never seeds a new mode after a mode change.
     - major
     - The macro bench injects each coil's thermal noise (4kTR of its 2.8 ohm at 300 K,
       seeded trrandom held 99.73 ps); the tank bench keeps the 1 mV kick as its only seed.
     - macro bench counts right in both windows; settle_ns.
     - Counts 17 to 19 (low) and 33 to 38 (high), count_error 0.34 to 0.77 over the corners;
       settling 25 ns at tt. Covered.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - 14
     - Devices wide enough for the body-biased stack carry about 4 pF a coil against a 0.6 pF
       budget.
     - blocker
     - As finding 1: the MIM-coupled NMOS gates let 300/100 um pairs fit.
     - own rows cell_capacitance_low and _high, gm_ac bench, every corner.
     - 0.33 to 0.38 pF. Fixed.
   * - 15
     - Mode-gate wells held near the channel are forward-biased by the low mode's 0.7 V swing.
     - major
     - Each set's wells switched to the tank common mode (sensed through 10 kohm from each
       node) only while that set conducts, to vss and vdd otherwise; the low mode's swing is
       halved by its damping so that the conducting low set stays under the limit.
     - own rows gate_well_forward_low and _high (at most 400 mV), tank bench, every corner.
     - Low mode 361 to 396 mV, high mode 229 to 381 mV over the corners (extracted core).
       Fixed, with little margin in the low mode.
   * - 16
     - With layout keys on the leaf cells, the core's tank routing is in neither netlist, and
       1 ohm a lead costs the high mode a quarter of its swing at ss.
     - major
     - The layout key goes on core itself, and the tank, bead, push, spur and macro benches
       use its extracted netlist with 0.05 ohm a lead at the level above.
     - signoff/furtwin.toml lists core with its layout; the layout script prints the leads.
     - Drawn leads 0.0033 ohm each. Covered.
   * - 17
     - Pushing was undefined, and taken as the span it lets twice the allowed residual pass.
     - major
     - pushing_ppm is the largest change of f_low from its 1.80 V value, the reference of the
       residual.
     - tests/scripts/figures.test, case push-review: the case's numbers give a share of 2.0.
     - Fixed.

Findings on the first circuit
-----------------------------

The landed first circuit was reviewed in the same way, from its netlists and benches and with
short runs of the bias chain and the tank. Figures in the last column are from the schematic,
``signoff sim signoff/furtwin.toml BENCH --corner CORNER --samples 0`` at tt, ss_cold, ss_hot and
ff_cold unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - 18
     - The bias follows the supply: 2.77, 2.98 and 3.17 mA a cell at 1.62, 1.80 and 1.98 V,
       because the PMOS turn-around and the well_bias copies were short-channel.
     - blocker
     - Cascoded NMOS reference and turn-around copy with the reference's gate above its
       cascode, PMOS turn-around at L = 4 um, cascoded sinks in well_bias, and a cascode gate
       fed from the turn-around line.
     - bias bench (tail_mirror and well_bias, tails held at 0.35 V, 1.62 to 1.98 V), own rows
       bias_supply (at most 1 %) and bias_current (2.97 to 3.03 mA at 1.62 V).
     - 0.46 to 0.67 % over the supply range, 2.992 to 3.017 mA at 1.62 V. Fixed.
   * - 19
     - The low mode is limited by the supply at the slow corners.
     - major
     - Damping lowered to about 200 ohm, which halves the low mode's swing; the tail node
       lowered by about 0.1 V, and by about 70 mV more with vgn's replica resistor at 200 ohm.
     - tank bench prints the least Vds and Vsd of the pair devices over a cycle in each mode,
       own rows headroom_* (at least 150 mV).
     - Least NMOS Vds in the low mode 462, 173, 263 and 681 mV (extracted core); every other
       figure 274 mV or more. Fixed.
   * - 20
     - The two modes run at different tank common modes.
     - major
     - Closer swings in the two modes (see 19).
     - tank bench prints cm_low_mv and cm_high_mv.
     - Low minus high 8, 35, 43 and -20 mV at tt, ss_cold, ss_hot and ff_cold on the regulated
       supply (tank bench, extracted core), within about 50 mV at every corner. Fixed.
   * - 21
     - The frequencies are read while the bias is still settling.
     - major
     - vgn from a 360 uA replica, the NMOS p-wells on their tails, the n-well bias at
       800 uA, and the well_bias sinks fed through a 3 us filter from the gate line, whose
       start-up kick they passed on five times over; the windows open 80 ns after en.
     - tank bench prints the drift over its window (own rows drift_low and drift_high, at
       most 5 ppm) and the bias settling time (bias_settle_*_ns); the push bench prints the
       drift of every window.
     - Bias, vcore included, within 1 mV 36 to 56 ns after en on the regulated supply
       (extracted core), against the 20 ns budget. The swing itself moves the bias as the tank
       starts, and the high mode reaches full swing only about 37 ns after en at ss_hot, so the
       budget cannot be met while start-up takes that long. Drift at most 4.1 ppm at every
       corner. The 20 ns budget stays open.
   * - 22
     - The tank-lead estimate was 2.8 times too low.
     - major
     - The leads are drawn to the 0.05 ohm budget, and until the extracted core is in the
       benches the rig and the macro carry 0.05 ohm a lead at the level above the core.
     - tank bench amp_high_mv at ss_hot; the layout script prints each lead's resistance.
     - High mode 351 mV at ss_hot on the extracted core, with 0.05 ohm a lead at the level
       above, where the drawn leads are 0.0033 ohm. Fixed.
   * - 23
     - Mode selection has no known margin at ss_cold, and no run tries codes 0 and 7 or a
       seeded wrong mode.
     - major
     - Both gate sets have their wells on the channel while they conduct, and both are 300 um
       wide, about 70 ohm at ss_cold.
     - suppression run at codes 0, 4 and 7 with the unselected mode seeded at 10 mV, every
       corner (make suppression, outside CI), with the loss ratio.
     - Loss ratio at least 2.09 at every corner, and the selected mode wins at codes 4 and 7.
       At code 0 neither mode starts. See below.
   * - 24
     - A dead window longer than a few us reads false edges.
     - major
     - Keepers on every TSPC dynamic node.
     - divider bench, dead input held 20 us (row divider_dead).
     - 0 edges at every corner; division exact from 0.3 to 2.6 GHz at every corner (three
       TSPC stages alone). Fixed.
   * - 25
     - Three measurements can pass a failing circuit.
     - minor
     - The tank rig's dummy has its second stage as in the macro; the gates bench drives the
       gate sets so that the common-mode sense carries no current; the macro bench prints the
       ratio rebuilt from the two counts.
     - tank rig, gates bench, own row count_ratio (0.45 to 0.55).
     - count_ratio 0.500 to 0.529 over the corners (17 to 19 and 34 to 38 counts). Fixed.
   * - 26
     - The damping raises the low mode's phase noise and the bead reading's frequency floor.
     - minor
     - Kept, because it buys the current limit.
     - noise bench prints both modes' Leeson estimates, with each mode's loaded Q from an
       .ac of its passive tank, and the floor of a 1 s count; the datasheet gives them.
     - The damping lowers the low mode's loaded Q to 3.2 to 4.3, but its estimate is still
       about 2 dB below the high mode's (-119.7 to -123.2 against -117.9 to -120.5 dBc/Hz),
       because the cell's noise dominates and the low mode swings further. The 1 s floor is set
       by the count's quantisation, 25 to 28 ppb low and 13 to 14 ppb high. Covered, as an
       estimate.
   * - 27
     - The two modes still push apart with an ideal bias, because the two gate sets are
       biased differently.
     - blocker
     - Both gate sets switch their wells alike, the bias no longer follows vdd, and the bias
       settles before the windows open.
     - push bench at tt, ss_cold and ss_hot, with both amplitudes and the drift of every
       window.
     - On the core on vdd residual_share stayed at 1.49, 2.97 and 1.91 (extracted core). With
       the core on its regulated supply it is 0.068, 0.101 and 0.136 at tt, ss_cold and ss_hot
       (CI run of 597de31, extracted core). The attempts are recorded in "Attempts on
       push_residual". Fixed.

Findings on the push-row redesign
---------------------------------

The four attempts on the core on vdd left the push row open, so the plan put the core on its
own regulated supply (vcore), with a core whose levels float on vdd as the fallback. Each plan
was reviewed by hand from the kit's models and the landed netlists. Findings 28 to 32 are
against the regulated supply, 33 to 37 against the floating core, and 38 to 40 come from
running the landed design. Figures in the last column are from the extracted core with the
regulator's schematic, from ``signoff run signoff/furtwin.toml`` unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - 28
     - A reference made from iref and a poly resistor spreads by 12.5 % with the resistor
       corners, so vcore would ask for more than 1.62 V at the slow corners.
     - blocker
     - The reference is an NMOS diode at the current density where its Vgs does not move with
       temperature at ss, fed from a copy of ireg, with a 4 over 5 divider of equal poly units.
       A replica of the pair's PMOS was tried by hand and not used, because its Vsg falls by
       130 mV from 0 to 70 C at ss.
     - regulator bench at every corner, own rows regulator_level (at most 1520 mV) and
       regulator_level_slow (at least 1490 mV at ss_cold and ss_hot); make crossed.
     - vcore 1477.6, 1507.0, 1505.8, 1448.6 and 1450.9 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (regulator bench), 1507 mV at ss_cold_rclow and 1449 to 1451 mV at the four ff crossings (make crossed). Fixed.
   * - 29
     - Under 1.50 V the NMOS pair loses Vds at ss_cold (107 mV in a tank run against its own
       row of 150 mV).
     - blocker
     - The low-mode damping came down from 196 ohm to about 170 ohm (now n+ diffusion), and
       vgn's replica resistor from 269 to 231 ohm, which leaves the tails at 0.2 to 0.3 V.
     - tank bench headroom rows at every corner; bias bench (icell_ma_core).
     - Least NMOS Vds in the low mode 267, 176, 260, 322 and 455 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (tank bench, extracted core); tails 0.21 to 0.31 V. At 1.50 V with the tails at 0.22 V the cell current is about 6 % under its 1.62 V value (bias bench, icell_ma_core, schematic). Fixed.
   * - 30
     - The tails step by 5.8 mA at en, and a mode change moves about 1.6 pC of gate charge,
       faster than the loop answers.
     - major
     - Each tail group has a second switch that steers its current into a dummy follower while
       en is low, so vcore's load does not step. About 300 pF of decap on vcore.
     - regulator bench, own rows regulator_droop_en, regulator_droop_mode (at most 20 mV) and
       regulator_recovery (back within 0.5 mV within 80 ns); tank bench bias_settle_*.
     - Step at en 13.3 to 16.5 mV, at a mode change 4.5 to 4.9 mV, back within 0.5 mV within 42 to 61 ns (regulator bench, every corner); the bias, vcore included, within 1 mV of its end value 36 to 58 ns after en (tank bench). Fixed, with the bias settling over its 20 ns budget as before (finding 21).
   * - 31
     - The pass device is near triode at 1.62 V and saturated at 1.98 V, so the loop gain
       moves by 35 to 40 dB, and one stage near 40 dB would let vcore move 4 to 8 mV.
     - major
     - The loop is measured at vdd 1.62 and 1.98 V with en low and high, broken between the
       pass device with its decap and everything that vcore feeds. The pass device is sized so
       that it keeps some gain at 1.62 V.
     - regulator bench: locked row regulator_stability, own row regulator_supply (at most
       3 mV).
     - Phase margin at least 73.0 deg, vcore change 0.94 to 1.80 mV over the supply range (regulator bench, every corner); at most 1.81 mV and at least 70.2 deg at the five crossings (make crossed). Fixed.
   * - 32
     - Equal swings in both modes cannot be held over the corners with one damping resistor.
     - major
     - No swing-ratio budget; the headroom rows, start-up and the divider's input range bound
       the swing.
     - tank bench amplitudes and headroom rows.
     - Amplitudes low/high 492/411, 527/392, 557/331, 408/464 and 387/370 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (tank bench), every headroom row met. Covered.
   * - 33 to 37
     - The floating core: levels cannot float within about 0.15 V of vss at 1.62 V, vlow
       costs the conducting PMOS's conductance, vlow floats only above about 1.75 V, a level
       made from a gate-line current moves with it, and a floating vgn recovers in about 15 ns.
     - blocker to minor, floating core
     - Not built. The regulated core meets the push row, so the fallback was not needed.
       Under the regulated core the cell current does not see vdd at all, and the bias
       bench's supply row (finding 36) stays as a row on the blocks.
     - push bench at tt, ss_cold and ss_hot; bias bench.
     - Not taken.
   * - 38
     - ``make typ`` fails on a fresh clone, because the macro bench needs the extracted core,
       which make typ did not build.
     - major
     - make typ builds the extracted core and the sequencer's image first.
     - make typ on a fresh clone with an empty HOME.
     - make typ on a fresh clone of 597de31 with an empty HOME printed f_low 1.2103 GHz, f_high 2.3691 GHz, ratio 0.5109 and amplitudes 491 and 409 mV in 13 min of wall time. Fixed.
   * - 39
     - Both circuit faults sit in the lumped transformer, so no slip in a designed cell is
       planted.
     - minor
     - tests/faults/regulator_inputs_swapped.patch swaps the error amplifier's inputs. The
       start-up then leaves the pass device on and vcore sits near vdd.
     - [[fault]] on regulator_level, at every corner in CI.
     - Caught at every corner by regulator_level (vcore 1.60 to 1.97 V under the patch, a run on a patched copy); in CI with the other faults. Fixed.
   * - 40
     - Two crossings fail: the first CML stage free-runs with a dead input at ff, 70 C, 1.62 V
       with low resistors, and the conducting low set's junctions see 426 mV at ff with
       resistors and capacitors high.
     - major
     - See "Crossed corners".
     - make crossed.
     - The gate-well case is gone on the regulated supply (see "Crossed corners"). The divider's hold at ff, 70 C, 1.62 V with low resistors is still open.
   * - 41
     - At ff, 70 C, 1.98 V, low res and cap, the low mode settled at 274 mV.
     - major
     - n+ diffusion damping, half the poly's corner and temperature spread.
     - tank bench at ff_hot.
     - 387 mV, 34 ns. Fixed.

Mode selection
--------------
``make suppression`` runs the tank at codes 0, 4 and 7 in each mode with the unselected mode
seeded at en (28 to 112 mV over the corners and codes, on top of the 1 mV kick), and reports
which mode wins and each mode's growth rate from 1 to 3 ns after en. The loss bench holds the
passive tank (transformer, leads and mode gates on the regulated supply) at common modes from
the tank's DC value to 100 mV above it, which covers the running values of the tank bench, and
prints the worst ratio of the unselected mode's loss conductance to the selected mode's.
Figures are from the extracted core with the regulator, from the suppression and loss benches
at each corner (the runs that ``make suppression`` made on commit 597de31's circuits).

.. list-table::
   :header-rows: 1

   * - Figure (growth in 1/ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - winner, code 0, low and high selected
     - none, none
     - none, none
     - none, none
     - none, none
     - none, none
   * - winner, codes 4 and 7
     - selected
     - selected
     - selected
     - selected
     - selected
   * - growth selected / unselected, low mode, code 4
     - 0.13 / -2.35
     - 0.29 / -3.85
     - 0.12 / -2.36
     - 0.12 / -2.39
     - -0.07 / -2.46
   * - growth selected / unselected, high mode, code 4
     - 0.01 / -2.21
     - 0.07 / -3.60
     - -0.17 / -2.13
     - 0.21 / -2.46
     - -0.11 / -2.67
   * - growth selected / unselected, low mode, code 7
     - 0.34 / -2.63
     - 0.52 / -4.50
     - 0.31 / -2.27
     - 0.36 / -2.84
     - 0.09 / -2.57
   * - growth selected / unselected, high mode, code 7
     - 0.22 / -2.47
     - 0.30 / -4.43
     - 0.02 / -1.99
     - 0.46 / -2.89
     - 0.10 / -2.69
   * - loss ratio, low mode selected
     - 2.61
     - 3.44
     - 3.54
     - 1.99
     - 4.08
   * - loss ratio, high mode selected
     - 2.12
     - 2.66
     - 2.48
     - 1.89
     - 3.37

On the regulated supply the gates have about 0.1 to 0.5 V less drive than on vdd, and the tank
common mode sits nearer the middle of their supply, so the loss ratio fell from at least 2.09
to 1.89 at ff_cold, where vcore is lowest (1.45 V). It is at least 2.12 at the other
corners. The selected mode wins at codes 4 and 7 at every corner, and the unselected mode decays
at 1.98/ns or faster in every case. The selected mode's growth over the first 3 ns is small or
slightly negative at code 4, because the tails and the bias are still coming up, and it wins
later.

At code 0 (1 mA a cell) neither mode starts at any corner. From the growth rates at codes 0, 4
and 7 the high mode needs roughly 1.8 mA a cell to start (an interpolation, not a run), because
of the coils' own loss at a Q of 8, and the low mode is damped to about the same loss so that
its swing is set by the tail current. Starting at code 0 would need about twice the cells'
transconductance per mA, which the pair devices, already near weak inversion there, do not
have. This stays open as a limit of the tank at the lowest code.

Crossed corners
---------------
``make crossed`` runs each block's shortest bench once at the crossings that the ranges allow,
with the core extracted and the regulator's schematic: ss at 1.62 V and 0 C with res and cap
low (ss_cold_rclow), ff at 1.62 V and 70 C with typical res and cap (ff_hot_lv) and with them
low (ff_hot_lv_rclow), and ff with res and cap high at 1.98 V and 0 C (ff_cold_rchigh) and at
70 C (ff_hot_rchigh). The corners are in benches/crossed.toml, which includes the project's
configuration, so the locked corners stay as they are. ff at 1.98 V and 70 C with res and cap
low is the corner ff_hot of CI. The tank bench ran at every crossing, and the other benches at
the two new ones, each as the ``signoff sim`` run that ``make crossed`` makes, on the circuits
of commit 597de31. The other benches' figures at the first
three crossings are from ``make crossed`` on commit 6c312e3, and the cells that they run have
not changed since, apart from the damping resistors, which carry no DC current and which the
gates bench takes out of its figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_rclow
     - ff_hot_lv
     - ff_hot_lv_rclow
     - ff_cold_rchigh
     - ff_hot_rchigh
   * - bias: cell current at 1.62 V, change over supply
     - 3.009 mA, 0.69 %
     - 2.998 mA, 0.45 %
     - 2.998 mA, 0.44 %
     - 2.991 mA, 0.47 %
     - 2.998 mA, 0.45 %
   * - gm_ac: capacitance beside the MIM, low and high
     - 0.32, 0.36 pF
     - 0.33, 0.36 pF
     - 0.32, 0.35 pF
     - 0.33, 0.36 pF
     - 0.34, 0.36 pF
   * - gates: channel Ron on vcore, worst over 0.6 to 1.1 V
     - 177 ohm
     - 37 ohm
     - 37 ohm
     - 98 ohm
     - 37 ohm
   * - divider: dead edges in 20 us, divide ratios
     - 0, 32 and 32
     - 0, 32 and 32
     - past 20 minutes, 32 and 32
     - 0, 32 and 32
     - 0, 32 and cycles lost
   * - regulator: vcore, change over supply, phase margin
     - 1507 mV, 0.93 mV, 70.2 deg
     - 1449 mV, 1.81 mV, 75.6 deg
     - 1449 mV, 1.80 mV, 73.0 deg
     - 1449 mV, 1.74 mV, 77.8 deg
     - 1451 mV, 1.81 mV, 77.6 deg
   * - tank: ratio
     - 0.50877
     - 0.50842
     - 0.50749
     - 0.50992
     - 0.50916
   * - tank: start-up low, high
     - 16.1, 14.3 ns
     - 27.2, 57.8 ns
     - 34.4, 37.9 ns
     - 15.7, 24.8 ns
     - 23.9 ns, never
   * - tank: swing low, high
     - 434, 484 mV
     - 457, 302 mV
     - 386, 369 mV
     - 506, 357 mV
     - 506, 222 mV
   * - tank: gate-well forward bias, low mode
     - 228 mV
     - 265 mV
     - 226 mV
     - 257 mV
     - 291 mV

On the regulated supply the gate-well case of finding 40 is gone: the rails of the gates no
longer follow vdd up to 1.98 V, and the conducting set's junctions see at most 291 mV. The ratio
stays within 0.35 % of its typical value at every crossing. ``make crossed`` ends with a failed
run of the regulator bench at the ff crossings, because ``signoff sim`` judges the row
regulator_level_slow there, though the row names only the ss corners. vcore there is 1449 to
1451 mV by design.

Three crossings still miss. At ff_hot_rchigh the high mode settles at 222 mV and never reaches
300 mV, and its frequency still moves by 24 ppm over the window. The high capacitors lower the
high mode's tank resistance, and the damping, which carries no current in the high mode, does
not reach it. At the same crossing the divider bench loses cycles of its 2.7 GHz test tone (17
fout rises in 270 ns where about 22 are due), while the tank there runs at 2.28 GHz. At
ff_hot_lv_rclow the divider's first stage free-runs with a dead input, as found earlier on a
cut-down divider run on the schematic (89 fout edges in 600 ns), and the divider bench ran past
its 20 minutes there. An earlier pass, on the schematic core, found the divider free-running
with a dead input at ff_hot_lv (3268 fout edges in 20 us), which led to the own row
divider_dead_hot. The thinnest case that passes is ff_hot_lv, where the high mode settles at
302 mV and crosses the 300 mV threshold 58 ns after en.

Run times at tt
---------------
The time of one run of each deck at tt, from its run folder (the first and last files that the
run wrote), while four to nine other runs shared the eight cores. Steps are the transient points
of every analysis in the deck. The table is from the core on vdd. With the regulator in the
circuit the decks that run the whole oscillator take longer. In the CI run of 597de31, with
eight runs sharing the eight cores, one run of the macro bench took 14 to 16 minutes, of the push
bench 20 and of the noise bench 10 to 11, and the push bench's limit went from 20 to 40 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Steps
     - Wall time
     - ms a step
   * - macro
     - 130,824
     - 531 s
     - 4.1
   * - tank
     - 84,264
     - 236 s
     - 2.8
   * - bead
     - 129,222
     - 284 s
     - 2.2
   * - push
     - 172,782
     - 274 s
     - 1.6
   * - spur
     - 148,840
     - 338 s
     - 2.3
   * - noise
     - 22,481
     - 44 s
     - 2.0
   * - divider
     - 53,608
     - 98 s
     - 1.8
   * - gm_ac
     - AC only
     - 2 s
     -
