Design review
=============

The plan was reviewed before design work, with each finding worked as a concrete
failing case, and the first circuit and the revised plan were reviewed again
in the same way (rows R11 to R21), and the six-unit replica of R18 once
more (row R22). The signed-off filter was reviewed by reading its netlists,
layout script and sign-off runs, and by runs outside CI (rows R23 to R30).
The plan of the 20 MHz setting and the power-down was reviewed in the same
way on the schematic netlists (rows R31 to R35).
The table gives the case, its severity, the
fix built into the circuit (or the reason for none) and the test or run that
covers it. Recorded runs are in ``doc/runs.rst`` and ``doc/crossings.rst``, and
anything still open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A one-unit replica at short L copies about 5% gm error into every cell,
       so fc error reaches 27% at ff_hot.
     - high
     - Replica of A units (``tune_loop``), 150 mV per side, L = 0.8 um, six
       units since R18.
     - ``fc_error`` row, 10 mismatch samples at every locked corner.
       ``make tune-mc``: 100 samples of ``tune_loop`` alone.
   * - R2
     - Flicker noise from 10 kHz was left out of the noise budget.
     - medium
     - L = 0.8 um in every inverter, flicker line in the budget.
     - ``noise`` bench prints the integral below and above 1 MHz;
       ``benches/blocks/gm_unit_gm.sp`` prints one unit's flicker corner.
   * - R3
     - A replica loaded by self-connected inverters alone turns a 0.25 V
       reference centre error into an op-amp input out of range.
     - high
     - Replica load ``cm_load`` with 6 self-connected and 2 cross-coupled
       fingers per replica unit and side, CM conductance equal to the replica
       gm.
     - ``make refcentre-all``: loop and startup at every locked corner with the
       reference centre at the edges of its tolerance, both ranges, and G of
       ``tune_loop_op`` there and at sf and fs.
   * - R4
     - A voltage-mode pass gate slews for 85 to 260 us after power-up.
     - medium
     - Current-mode gate drive in ``rail_pass``, pass current limited to N
       times the driver's maximum.
     - ``startup`` row (1 us ramp) prints settle time, peak VDDI and peak
       supply current. ``make startup-1ms``: 1 ms ramp at every corner.
   * - R5
     - The rail is highest at ss, 85 C and lowest at ff, 0 C, and the first
       corner list had neither.
     - medium
     - Locked corners ss_hot and ff_cold, pass device sized for ss_hot.
     - Every locked row at the five corners in ``signoff run``.
   * - R6
     - Switching RANGE while running moves G for about 30 us, and floating
       switched plates give a 0.55 V common-mode step.
     - low
     - RANGE settles within 100 us (port table), bleeders on the switched
       plates in ``cap_bank``.
     - ``make range-switch``: RANGE switched both ways while running,
       the first switch after power-up included, at ss_cold, ss_hot and
       ff_cold.
   * - R7
     - The op-amp's right-half-plane zero and second pole sit near the
       crossover, about 40 degrees margin at ss_cold.
     - high
     - Replica DM load of half its gm, current-mode gate drive, design
       target 60 degrees. ``tune_opamp`` has no nulling resistor. Its 2.5 pF
       Miller capacitor (R17) puts the zero far above the loop's 10 kHz
       unity gain.
     - ``loop_pm`` row, both ranges, every locked corner. ``make
       railstep-all`` steps the rail load at every locked corner.
   * - R8
     - An RC-filtered pass gate leaves PSRR at 32 to 35 dB.
     - medium
     - Pass gate hung from the driver's diode-connected PMOS at VDD. The
       first circuit had 50 pF of rail decoupling, now three 7.1 pF
       capacitors (R20).
     - ``psrr`` row with 10 samples at every locked corner. ``make
       psrr-crossing``: 10 samples at ff, 3.0 V and 85 C.
   * - R9
     - A 1% 2f rail ripple alone gives HD3 of -40.5 dBc.
     - low
     - Budget of 0.2% of VDDI.
     - ``hd3`` bench prints ``ripple2f_pct``.
   * - R10
     - c = 0.75 G in ``biquad_lq`` gives a CM loop gain of 0.513.
     - low
     - c = 1.0 G in ``biquad_lq`` and 1.25 G in ``biquad_hq``.
     - ``cm_step`` row, and ``benches/blocks/biquad_cm.sp`` prints each
       biquad's CM loop gain.
   * - R11
     - Unbalanced inverters (Kn/Kp near 1.6) move G by +5.9% and -2.1% for a
       reference centre 0.1 V off VCM.
     - medium
     - PMOS finger 1.1 um in ``gm_unit``, ``cm_load`` and the VCM generator,
       banks re-centred. The rest of the shift changes sign with temperature
       and n-to-p skew, so the centring tolerance is 30 mV (R21).
     - ``make refcentre-all``: G of ``tune_loop_op`` within 1% of its centred
       value at every locked corner and at sf and fs.
   * - R12
     - The 10 MHz range operating point comes from ngspice's transient
       fallback, which stops before the loop settles.
     - medium
     - Degeneration resistors removed from the op-amp, bleeders always on, a
       first guess of the operating point. It still falls back at ff_cold,
       where the faster loop settles within the fallback (pending).
     - Every whole-filter bench refuses a run whose VDDI or V(OA) - V(OB)
       drifts 0.1 mV in 10 us at rest and prints the count of fallbacks
       (``tests/test_operating_point.tcl`` tests the refusal).
   * - R13
     - The estimated wire loads of the high-Q biquad are 10 to 15 times too
       small.
     - low
     - Banks re-centred on the extracted netlist.
     - ``fc_error`` on the extracted biquad; extracted and estimated
       capacitance in ``doc/runs.rst``.
   * - R14
     - The bank switch gives 0.53 degrees at 10 MHz at ss_hot with wcs
       passives.
     - low
     - Switch widened from 24 um to 32 um.
     - ``biquad_ac`` at ss_hot prints Q in the 10 MHz range
       (``doc/crossings.rst``).
   * - R15
     - Q set by coarse damping steps and output conductance leaves 0.22 dB
       and 0.39 dB of droop at fc/2.
     - low
     - Q and w0 of each section set by the ratio and product of its node
       capacitances, gain by the input cell.
     - ``ac`` prints the gain at fc/2, its deviation from the ideal and the
       peaking; ``biquad_ac`` prints Q, w0 and each node's DM conductance.
   * - R16
     - An inverted output, a P/N width skew and cut damping pass every row.
     - medium
     - Passband gain in phase with the ideal response at fc/5; peaking
       printed; HD2 recorded over mismatch.
     - ``tests/test_function.tcl`` feeds an inverted output; ``make hd3-mc``.
   * - R17
     - The Miller capacitor and the rail decoupling are oversized for a chip
       with one filter per channel.
     - low
     - Miller capacitor 2.5 pF, decoupling sized by R20, capacitor area in
       the README.
     - ``loop_pm`` row; ``hd3`` prints ``ripple2f_pct``.
   * - R18
     - The op-amp's offset (sigma 16.8 mV) moves G by 1.7% a sigma, and fc
       sigma reaches 3.7%.
     - high
     - Undegenerated long input pair and long mirror (offset sigma 2.1 mV).
       The remaining spread (fc sigma 1.76%) came from the replica's and its
       load's offsets and the bias mirrors, so the replica is six A units with
       its load scaled, driven by 9 IREF, and the bias mirrors are 8 um long
       (G sigma 1.13%, fc sigma 1.38% and 1.29%).
     - ``make tune-mc``; ``ac`` with 30 samples at tt, both ranges
       (``doc/runs.rst``).
   * - R19
     - One cross-coupled finger too many turns the node's DM conductance
       negative.
     - medium
     - No cancellation by whole fingers (R15).
     - ``biquad_ac`` prints each node's DM conductance.
   * - R20
     - Cutting the decoupling to 7 pF may leave 0.65% 2f ripple at ff_cold.
     - medium
     - Decoupling of three 7.1 pF capacitors, sized by the ripple at ff_cold.
     - ``hd3`` prints ``ripple2f_pct`` at every corner, both ranges.
   * - R21
     - With the wider PMOS a 0.1 V centre error puts one replica input 0.25 V
       off its trip point, and G moves about 0.8% more at ff_cold.
     - low
     - Centring tolerance of REFP and REFN narrowed to 30 mV.
     - ``make refcentre-all`` at ff_cold.
   * - R22
     - The cascodes MPA2 and MPC had their bulk at VDD, so the two stacked PMOS
       diodes took 2.77 V and left MNA 0.23 V against the 0.27 V it needs at
       ss, 3.0 V, 0 C. OA then got 4.1% less current than OB took, and G read
       2% low at ss_cold and 1.5% low at ss_hot.
     - medium
     - MPA2 and MPC in their own wells, bulk at source. The imbalance is now
       -0.31% at ss_cold and +0.65% at ff_cold.
     - ``tune_loop_op`` prints the injection balance and MNA's margin, with
       rows of the project's own in ``benches/records.toml`` (``make
       crossings``, ``make refcentre-all``).
   * - R23
     - A gated unit's RAILP and RAILN had no DC path with both rail switches
       off. In the 10 MHz range at ss_cold and ff_cold (and in some samples at
       tt and at the crossings) Newton failed and ngspice fell back to a
       transient operating point, which took 37% of the sign-off's
       simulation time.
     - medium
     - Keepers of one rail-switch finger in ``gm_unit`` and ``cm_load``, off
       while the unit is on: MK_N (PMOS) holds RAILN at VDDI and MK_P (NMOS)
       holds RAILP at VCM, so no junction is forward-biased and no inverter
       conducts. The biquads take VCM. The testbenches no longer set a
       fallback, and no solver option stands in.
     - Rows ``op_fallbacks_ac`` and ``op_fallbacks_psrr`` (none at every
       locked corner, range and mismatch sample). Every other whole-filter
       testbench prints ``op_fallbacks``, and ``make crossings`` prints it at
       the crossings. ``gm_unit_gm`` gives the same gm with and without
       keepers.
   * - R24
     - Power at tt was 3.62 mW in the 10 MHz range and 5.0 mW in the 40 MHz
       range. The replica, its load and the bias stack took 2.03 mW of it.
     - medium
     - Four A units in the replica with 6 IREF of injection, their load at
       half the conductance (12 self-connected and 4 cross-coupled fingers),
       a two-finger VCM generator and a 5 uA bias stack. Each attempt is in
       ``doc/failures.rst``.
     - ``power_10`` and ``power_40`` rows. ``make tune-mc`` (G sigma), ``ac``
       with 30 samples at tt and ``make refcentre-all`` (``doc/runs.rst``).
   * - R25
     - ``rail_pass`` held a fourth decoupling capacitor, the documents listed
       a nulling resistor that ``tune_opamp`` does not have, and comments gave
       an old Q, VDDI and width ratio.
     - low
     - CD7 removed (4,761 um2). Comments and documents agree with the
       netlists.
     - ``hd3`` prints ``ripple2f_pct`` at every corner. ``make cap-area`` sums
       the capacitor area that the README gives.
   * - R26
     - The drawn high-Q biquad is a 239 x 454 um column at 13% utilisation.
       Its node wires carry 8% to 16% of the node capacitance, Q falls from
       1.309 to 1.248 at tt once wire resistance is extracted, and its P and
       N fingers alternate rather than share a centroid.
     - medium
     - Both biquads are drawn by one script (``layout/biquad.tcl``): the
       capacitor array of node A at the bottom, the twelve cells in three
       columns in signal order, the array of node B upside down at the top,
       so that both arrays face the cells. Every row of fingers is in common-centroid order
       (ABBA), and every bus field and channel has the pairs mirrored about
       AP and AN. The VDDI and VSS straps are 5.5 um of Metal3 and Metal4.
       The drawn blocks are 242 x 385 um (0.093 mm2, high-Q) and 254 x 386 um
       (0.098 mm2, low-Q), not the 0.05 mm2 planned, because each capacitor
       bank with its switch rows is 216 x 110 um. The node wiring did not
       fall: AP carries 296 fF a side against 256 fF to 263 fF on the
       column, and OUTP 222 fF against 181 fF (``doc/failures.rst``,
       "Tracks across the whole channel"). Nor did the Q lost to wire
       resistance: with it extracted as well, the high-Q biquad's Q at tt is
       1.249 to 1.267, and 1.193 in the 20 MHz low-noise setting, against
       1.300 to 1.310 with capacitance alone (``make rc-q``). Q is signed off
       on capacitance extraction only, and the resistive loss stays on the
       pending list. The extraction puts about 200 ohm between each node's
       capacitor units and its transistors.
     - ``make layout`` prints the extracted capacitance of each node pair
       side by side (high-Q: AP/AN 295.9/295.7 fF, OUTP/OUTN 222.3/219.1 fF)
       and the straps' IR drop at peak current (at most 0.89 mV high-Q,
       0.96 mV low-Q). ``hq_q`` and ``lq_q`` on the extracted netlists at
       every corner in every setting. Areas in the README.
   * - R27
     - CI took 34 to 58 minutes. The planted replica injection fault reran
       all 100 ``fc_error`` runs, and the function, start-up and model
       testbenches simulated longer than their figures need.
     - medium
     - R23 first. The fault is now the low-Q input transconductor at twice
       its fingers. ``function_tt`` caught it in two runs until the low-Q
       biquad was drawn; it now sits in the low-Q block's configuration with
       the redrawn layout, and ``lq_gain`` catches it. The function, start-up,
       common-mode step and model testbenches were shortened, with the same
       figures at tt and ss_cold before and after.
     - CI time on a clean clone in the README.
   * - R28
     - The crossings, the HD2 records under mismatch and the reference-centre
       runs were last run on the two-unit replica.
     - medium
     - Rerun on the repaired circuit.
     - ``doc/crossings.rst`` and ``doc/runs.rst`` name the commit they ran on.
   * - R29
     - Nothing that runs checks layout matching. A capacitor array drawn with
       its P units on one side, or without dummies, passes DRC, LVS and every
       testbench.
     - medium
     - The layout script prints, for each drawn cell, the centroid offset
       of the P and N fingers of every device pair, of the P and N units of
       each capacitor and of the whole node, of the fixed against the
       switched units of each side, and the dummies at each array end.
       ``benches/blocks/centroid.py`` reads the built GDS, checks its MIM
       area on each node against the extracted netlist, and prints the worst
       capacitor centroid offset for the rows ``hq_centroid`` and
       ``lq_centroid`` (at most 0.5 um, 0 um as drawn). Two groups of
       fingers are printed off centre as drawn: the P and N fingers of the
       five-finger gm and cm cells by 0.376 um, because an odd count cannot
       be split ABBA, and the bank's trim switches MTI and MTO, one device a
       side, by 11.08 um (``make layout`` on commit 1aee83a). No row judges
       the fingers.
     - Fault ``hq_one_sided_array`` in ``signoff/biquad_hq.toml``: the
       node A array of the high-Q biquad (``xcapa``) drawn with its P units
       in one half, 86.7 um off, caught by ``hq_centroid``.
   * - R30
     - No row held even-order distortion, which one-sided wiring or a P/N
       skew raises while every other row stays met.
     - low
     - Row ``hd2`` of the project's own on the ``hd3`` testbench's HD2, at
       most -80 dBc at every corner in both ranges, without mismatch.
     - ``hd2`` row. ``make hd3-mc`` records HD2 over the mismatch samples.
   * - R31
     - In power-down the 20 uA into IREF either keeps flowing, which alone is
       four times the 5 uA standby line, or loses its path, and then an ideal
       current source of a testbench has no compliance and its node runs away,
       so there is no DC point.
     - medium
     - IREF keeps sinking its 20 uA into the diode MNR in power-down, and the
       port table says so. The mirrors' gate line is switched off the diode
       and grounded. The standby row counts the VDD pin and the MID and PD
       pull-downs, apart from the IREF path, and the ``pd`` testbench feeds
       IREF through a PMOS mirror from VDD.
     - ``standby`` row at every corner, both ranges.
   * - R32
     - A gated unit has about 12 fF less input capacitance than an enabled
       one, so a bank centred with the B units gated is 2 to 3% off with them
       on, and the two 20 MHz settings split by about 3.2% in fc.
     - medium
     - A trim capacitor per node side, switched in with EN40B and shorted by
       an EN40 switch otherwise, worth the gated units' difference at that
       node, and the switched capacitor reduced by as much. On the drawn
       high-Q biquad the trim part also makes up its own plate's wiring. At
       tt the node capacitances of the 20 MHz settings equal those of the
       ranges within 0.05% on the schematic and 0.4% on the extracted
       high-Q biquad.
     - ``fc20`` row at every corner, both 20 MHz settings.
   * - R33
     - The bank switch was sized for 0.5 degrees at 10 MHz. In the 20 MHz
       low-noise setting it reaches about 0.89 degrees at ss_hot with wcs
       passives, and the high-Q section's Q falls about 1.2%.
     - low
     - Bank switches widened from 32 to 64 um, and the fixed capacitors
       re-centred on their larger off-state junction.
     - ``hq_q`` row of the drawn high-Q biquad in every setting.
   * - R34
     - The start-up testbench settles VDDI within 1%, which is 3% of G, so it
       cannot judge a wake-up that must bring the cutoff within 1%.
     - low
     - Wake-up judged by VDDI within 0.3% of its settled value, with the real
       power-down devices released.
     - ``wake`` row at every corner, both ranges.
   * - R35
     - The plan's port table still allowed the reference centre 0.1 V off
       VCM, where G moves more than 1% at ff_cold.
     - low
     - The port table allows 30 mV, as the README already did, and the
       reference-centre runs stay at 30 mV.
     - ``make refcentre-all`` on the half-load circuit (``doc/runs.rst``).
   * - R36
     - A pin edge on the model's step grid took effect at once, because
       another process noted its time.
     - medium
     - The stepping loop notes each edge from the levels it reads.
     - ``edges`` task of the model testbench, in ``make test``.
