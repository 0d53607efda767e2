Design review
=============

The plan was reviewed before design work, with each finding worked as a concrete
failing case. The table gives the case, its severity, the fix built into the
circuit (or the reason for none) and the run that covers it. Rows that name
corner runs or mismatch runs beyond the locked rows are covered by later work,
named in the last column, and are listed in ``signoff/pending`` until then.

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
     - Replica of two A units (``tune_loop``), 150 mV per side, L = 0.8 um.
     - ``fc_error`` row, 10 mismatch samples at every locked corner. The
       100-sample ``tune_loop`` mismatch run is later corner work (pending).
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
     - Replica load ``cm_load`` with 12 self-connected and 4 cross-coupled
       fingers per side, CM conductance equal to the replica gm.
     - ``make refcentre``: loop and startup at tt with the reference centre at
       VCM - 0.1 V and VCM + 0.1 V, both ranges. Other corners are later work.
   * - R4
     - A voltage-mode pass gate slews for 85 to 260 us after power-up.
     - medium
     - Current-mode gate drive in ``rail_pass``, pass current limited to N
       times the driver's maximum.
     - ``startup`` row (1 us ramp) prints settle time, peak VDDI and peak
       supply current. The 1 ms ramp at every corner is later corner work.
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
     - ``range_switch`` bench at ss_cold, ss_hot and ff_cold, later corner
       work (pending).
   * - R7
     - The op-amp's right-half-plane zero and second pole sit near the
       crossover, about 40 degrees margin at ss_cold.
     - high
     - Replica DM load of half its gm, current-mode gate drive, nulling
       resistor in ``tune_opamp``, design target 60 degrees.
     - ``loop_pm`` row, both ranges, every locked corner. ``make railstep``
       steps the rail load at tt in both ranges; the other corners are later
       corner work (pending).
   * - R8
     - An RC-filtered pass gate leaves PSRR at 32 to 35 dB.
     - medium
     - Pass gate hung from the driver's diode-connected PMOS at VDD, 50 pF
       rail decoupling.
     - ``psrr`` row with 10 samples at every locked corner. The crossing ff at
       3.0 V and 85 C is later corner work (pending).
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
