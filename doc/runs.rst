Recorded runs
=============

These runs sit outside the locked rows and were each run once, with the make
target named, on the schematic netlists of the leaf cells and the extracted
high-Q biquad. Each section names the commit it ran on. Commit b001064 had the
two-unit replica, and the sections that name it were not run again on the
six-unit replica. Their configuration is
``benches/records.toml``, except where ``signoff/filter.toml`` is named, and each
target leaves its tables in ``build/records/``.

Extracted capacitance of the high-Q biquad
------------------------------------------

The wiring capacitance of the drawn high-Q biquad was read from its extracted
netlist (``build/signoff/filter/spec/ac/*/cells.spice`` of the full sign-off
run of commit 44fce07, whose layout is the same). The differential capacitance
of a side counts the capacitance between P and N twice.

.. list-table::
   :header-rows: 1

   * - Node pair
     - Wiring to all other nets, per side (fF)
     - Between P and N (fF)
     - Differential, per side (fF)
     - Schematic estimate, per side (fF)
   * - AP / AN
     - 256 / 263
     - 51
     - 307 / 313
     - 20
   * - OUTP / OUTN
     - 181 / 183
     - 33
     - 214 / 216
     - 15

Both capacitor banks were re-centred on the extracted netlist at tt (see
``doc/failures.rst``). With them ``signoff sim signoff/biquad_hq.toml hq --corner
tt --at range40=0,1`` gave w0 of 10.00 MHz and 39.97 MHz and Q of 1.308 and
1.309, and ``biquad_ac`` through ``benches/records.toml`` at tt a cascade within
0.2% of nominal at the fixed tt rail.

Tuning loop under mismatch
--------------------------

``make tune-mc`` runs the tuning loop alone, with its bias block, a
self-biased rail load and a probe A unit, over 100 fixed-seed mismatch samples
at tt in both rail loads. The figures below are from commit 6cf3813, with the
six-unit replica and the 8 um bias mirrors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range
   * - G of the probe unit against 200 uS (%)
     - +1.06
     - 1.13
     - -2.15 to +3.41
   * - V(OA) - V(OB) (mV)
     - +0.20
     - 1.88
     - -4.94 to +3.92
   * - VDDI (V)
     - 1.837
     - 0.0058
     - 1.822 to 1.850

The sigma of G meets the design target of 1.5%. It includes the mismatch of
the single probe unit (about 0.67% a sigma), which a filter section does not see
in full because its cutoff depends on several units. With the two-unit replica
and 4 um mirrors of commit b001064 the same run gave 1.60% (mean +1.25%), and
``doc/failures.rst`` gives the split of the variance between the blocks.

Cutoff spread at tt
-------------------

``signoff sim signoff/filter.toml ac --corner tt --at range40=0,1 --samples 30``
gave the cutoff over 30 fixed-seed mismatch samples, on commit 6cf3813.

.. list-table::
   :header-rows: 1

   * - Range
     - Cutoff error, mean (%)
     - Cutoff error, range (%)
     - Sigma (%)
   * - 10 MHz
     - +0.07
     - -3.07 to +3.32
     - 1.38
   * - 40 MHz
     - +0.48
     - -2.03 to +4.58
     - 1.29

Both meet the design target of 1.5%. With the two-unit replica (commit b001064)
the same run gave 1.76% and 1.67%, and before the op-amp's offset was reduced
3.5% and 3.7%. What remains is mostly the mismatch of the units and capacitors
in the sections.

Harmonics under mismatch
------------------------

``make hd3-mc`` runs the hd3 testbench with 10 mismatch samples at ss_cold and
ff_cold in both ranges, and prints HD2 beside HD3, because harmonic imaging
reads the second harmonic. The figures are from commit b001064.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - HD3, 10 samples (dBc)
     - HD2, 10 samples (dBc)
     - 2f rail ripple (% of VDDI)
   * - ss_cold, 10 MHz
     - -49.8 to -49.1
     - -62.4 to -55.6
     - 0.129 to 0.140
   * - ss_cold, 40 MHz
     - -50.8 to -50.4
     - -73.5 to -56.9
     - 0.108 to 0.112
   * - ff_cold, 10 MHz
     - -50.5 to -49.7
     - -64.3 to -56.1
     - 0.183 to 0.200
   * - ff_cold, 40 MHz
     - -51.1 to -50.7
     - -69.9 to -57.9
     - 0.159 to 0.165

Mismatch raises HD2 from below -84 dBc to -55.6 dBc at worst, while HD3 moves
by less than 1 dB. The 2f ripple reaches its 0.2% budget at ff_cold in the
10 MHz range (0.1997% in the worst sample), with three 7.1 pF decoupling
capacitors on the rail.

Reference centre at the edges of its tolerance
----------------------------------------------

``make refcentre-all`` runs the loop and startup testbenches with the centre of
REFP and REFN 30 mV below and above VCM at every locked corner, both ranges,
and ``tune_loop_op`` there and at sf and fs. G is given against its value with
the reference centred.

.. list-table::
   :header-rows: 1

   * - Corner
     - G shift, 30 mV below / above (%)
     - Phase margin, 10 MHz / 40 MHz (deg)
     - Started, every case
   * - tt
     - +0.00 / +0.13
     - 79.2 / 84.0
     - 1
   * - ss_cold
     - +0.27 / -0.12
     - 81.1 / 85.1
     - 1
   * - ss_hot
     - -0.34 / +0.49
     - 83.1 / 86.2
     - 1
   * - ff_hot
     - -0.31 / +0.46
     - 77.0 / 82.6
     - 1
   * - ff_cold
     - +0.34 / -0.23
     - 73.6 / 80.6
     - 1
   * - sf, 0 C / 85 C
     - -0.01 / +0.14, -0.54 / +0.69
     - (crossings)
     - (crossings)
   * - fs, 0 C / 85 C
     - +0.60 / -0.48, -0.11 / +0.26
     - (crossings)
     - (crossings)

G stays within 0.7% of its centred value everywhere, against the 1% asked.
With a 0.1 V or 50 mV tolerance it did not (``doc/failures.rst``), so the port
table gives 30 mV.

RANGE switching
---------------

``make range-switch`` powers the filter up in the 40 MHz range, switches RANGE
to 10 MHz at 151 us (the first switch after power-up) and back at 301 us,
through the fixture's 1 kohm driver. Settling is to 1 mV on VDDI and 5 mV on the
output common mode. The figures are from commit 764989e (six-unit replica,
cascodes of the OA injection in their own wells).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDI step and settling, to 10 MHz
     - CM step and settling, to 10 MHz
     - VDDI step and settling, to 40 MHz
     - CM step and settling, to 40 MHz
   * - ss_cold
     - +139 mV, 7.3 us
     - +65 mV, 4.2 us
     - -119 mV, 8.6 us
     - -56 mV, 4.1 us
   * - ss_hot
     - +204 mV, 11.4 us
     - +101 mV, 7.0 us
     - -170 mV, 13.7 us
     - -83 mV, 7.2 us
   * - ff_cold
     - +125 mV, 2.9 us
     - +58 mV, 1.8 us
     - -109 mV, 3.4 us
     - -51 mV, 1.6 us

Every switch settles within 14 us, against the 100 us of the port table. With
the two-unit replica (commit b001064) the steps were larger (up to +279 mV) and
the settling shorter (up to 11.0 us), because the rail then carried less load.

Start-up from a 1 ms supply ramp
--------------------------------

``make startup-1ms`` ramps VDD, IREF and RANGE over 1 ms at every locked corner,
both ranges, on commit 764989e. The rail follows the ramp and is within 1% of
its final value when the ramp ends in every case, with no overshoot (peak VDDI
equals the final value, 1.685 V at ff_cold to 2.037 V at ss_hot). The peak
supply current is 0.97 mA to 1.89 mA.

Rail load step
--------------

``make railstep-all`` adds 100 uA of load to VDDI with a 10 ns edge at every
locked corner (``signoff/filter.toml``), on commit 764989e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Excursion, 10 / 40 MHz (mV)
     - Settling to 1 mV, 10 / 40 MHz (us)
   * - tt
     - 43.3 / 28.1
     - 3.6 / 4.9
   * - ss_cold
     - 43.7 / 28.4
     - 4.8 / 6.5
   * - ss_hot
     - 43.6 / 28.5
     - 7.1 / 9.5
   * - ff_hot
     - 43.0 / 28.0
     - 3.0 / 4.1
   * - ff_cold
     - 43.4 / 28.1
     - 1.9 / 2.7

The overshoot past the final value is below 0.0001% everywhere, so the rail
recovers without ringing. Against the two-unit replica of commit b001064 the
excursion fell from 63 mV to 43 mV in the 10 MHz range, and the settling
lengthened by about a third.

Harmonics against output swing
------------------------------

``make hd-sweep`` runs the hd3 testbench at tt, ss_cold and ff_cold, both
ranges, with the differential output swing set by ``--at vout_pp`` from 0.1 V to
0.6 V peak-to-peak (the locked hd3 row uses the default of 0.3 V). It ran on
commit c42cb39 without mismatch, on 3 cores in 2169 s, and every one of the 36
runs passed. The target prints one table for each figure, and
``build/records/hd_sweep.md`` keeps them.

.. list-table:: HD3 (dBc)
   :header-rows: 1

   * - Corner, range
     - 0.1 V
     - 0.2 V
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.6 V
   * - tt, 10 MHz
     - -71.6
     - -59.6
     - -52.6
     - -47.6
     - -43.8
     - -40.7
   * - tt, 40 MHz
     - -71.7
     - -59.7
     - -52.7
     - -47.7
     - -43.8
     - -40.7
   * - ss_cold, 10 MHz
     - -69.6
     - -57.6
     - -50.6
     - -45.7
     - -41.8
     - -38.8
   * - ss_cold, 40 MHz
     - -70.1
     - -58.0
     - -51.0
     - -46.0
     - -42.2
     - -39.0
   * - ff_cold, 10 MHz
     - -70.5
     - -58.5
     - -51.5
     - -46.6
     - -42.8
     - -39.7
   * - ff_cold, 40 MHz
     - -70.5
     - -58.4
     - -51.4
     - -46.4
     - -42.6
     - -39.5

.. list-table:: HD2 (dBc)
   :header-rows: 1

   * - Corner, range
     - 0.1 V
     - 0.2 V
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.6 V
   * - tt, 10 MHz
     - -111.7
     - -106.6
     - -99.7
     - -94.2
     - -90.0
     - -86.8
   * - tt, 40 MHz
     - -104.3
     - -97.4
     - -91.2
     - -86.2
     - -82.1
     - -78.7
   * - ss_cold, 10 MHz
     - -112.1
     - -101.8
     - -93.9
     - -88.4
     - -84.4
     - -81.2
   * - ss_cold, 40 MHz
     - -103.5
     - -96.4
     - -90.2
     - -85.2
     - -81.1
     - -77.6
   * - ff_cold, 10 MHz
     - -107.0
     - -103.0
     - -100.5
     - -98.8
     - -97.3
     - -95.9
   * - ff_cold, 40 MHz
     - -105.0
     - -96.2
     - -88.0
     - -82.2
     - -77.8
     - -74.4

HD3 grows by 2 dB for each dB of swing, as a third-order term should, and the
three corners lie within about 2 dB of each other. At 0.3 V the tt figure in the
10 MHz range (-52.59 dBc) is the same as with the fixed 150 mV peak drive used
before ``vout_pp`` existed. The -40 dBc limit of the hd3 row holds up to 0.5 V
at every corner and is missed at 0.6 V at ss_cold and ff_cold. The -46 dBc
stretch holds at 0.4 V at tt and ff_cold. At ss_cold it is missed there by
0.3 dB in the 10 MHz range and by 0.001 dB in the 40 MHz range.
HD2 stays below -74 dBc without mismatch. Under mismatch it rises to about
-56 dBc at 0.3 V (see Harmonics under mismatch). The 2f rail ripple grows with
the square of the swing, from 0.011% to 0.016% at 0.1 V to 0.39% to 0.56% at
0.6 V, the largest at ff_cold.

Input overload and recovery
---------------------------

``make overload`` runs the overload testbench at tt and ss_cold, both ranges.
A tone at one fifth of the cutoff gives 150 mV peak-to-peak differential
output. For ten of its periods the input is raised to 1.5 V peak-to-peak
differential, in phase and from a zero crossing, and then it returns to the
small tone. The tone is fitted over one period every quarter period after the
burst, and its recovery time is when these fits last enter 1% of the amplitude
before the burst. VDDI is judged the same way by its mean over each period,
which removes the 2f ripple, against 1 mV. The excursions are the largest
departures of VDDI and of the output common mode from their levels before the
burst, taken while the burst lasts. The run was made on commit 0543515, on
2 cores in 922 s, and all four runs passed.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Output during the burst (mV peak-to-peak)
     - Tone within 1% (us)
     - VDDI excursion (mV)
     - Output CM excursion (mV)
     - VDDI within 1 mV (us)
   * - tt, 10 MHz
     - 1385
     - 0.37
     - -99.8
     - -38.4
     - 4.36
   * - tt, 40 MHz
     - 1402
     - 0.09
     - -118.9
     - -47.5
     - 7.28
   * - ss_cold, 10 MHz
     - 1442
     - 0.40
     - -112.0
     - -45.2
     - 5.75
   * - ss_cold, 40 MHz
     - 1441
     - 0.11
     - -130.5
     - -55.8
     - 9.73

The burst compresses the output by 4% to 8% against the 1.5 V that the
filter's unity passband gain would give, and pulls VDDI down by 100 mV to
130 mV. The tone is back within 1% less than one period after the burst ends,
which is close to the quarter-period resolution of the fits. It recovers this
early because the passband gain at one fifth of the cutoff hardly depends on
the rail, so the tone does not wait for the tuning loop. The rail itself
settles to 1 mV within 10 us, slower in the 40 MHz range as in the rail load
step. At ss_cold in the 10 MHz range the check transient took ngspice's
transient operating point, as the hd3 testbench does there, and its drift of
0.06 mV passed the 0.1 mV limit.

Model records at tt
-------------------

``make model-records`` runs the model and noise benches of
``signoff/filter.toml`` at tt in both ranges into ``build/records/model_tt/``,
then runs the real-number model from the parameter files that the model bench
wrote in the same run, one for each range, merged into one file. The model and
the transistors then come from the same corner and commit. The figures below are from commit febe4f2, after the model bench's noise
reading was moved above the flicker corner (``doc/failures.rst``). The model part
needs only Icarus and can be repeated on a finished run folder with
``tclsh tools/model_records.tcl build/model/gmc_filter_tb.vvp build/records/model_tt``.

The model's noise task records the differential output with seed 1, and
``tools/model_records.tcl`` estimates its density by Welch's method with a Hann
window and 50% overlap. Each range uses 79 segments and 30.5 kHz bins: 16384
samples at 500 MHz in the 10 MHz range and 32768 samples at 1 GHz in the
40 MHz range. Every density in the tables is averaged in power over 5% of its
frequency either side (at least one bin either side), the transistors' .noise
sweep alike. The analytic column is the density that the model's parameters
give, and shows the scatter of the estimate. It stays within 8% below 1 MHz
and within 5% above. Both ranges draw from the same seed, so their scatter
below the cutoff is the same.

.. list-table:: Differential output noise density, 10 MHz range (nV/rtHz)
   :header-rows: 1

   * - Frequency (MHz)
     - Model
     - Model, analytic
     - Transistors
     - Model against transistors (dB)
   * - 0.1
     - 55.0
     - 54.5
     - 147.7
     - -8.58
   * - 0.21
     - 60.6
     - 62.5
     - 127.3
     - -6.45
   * - 0.45
     - 66.5
     - 62.6
     - 93.6
     - -2.97
   * - 0.97
     - 63.6
     - 62.7
     - 73.5
     - -1.26
   * - 2.1
     - 63.1
     - 63.1
     - 62.6
     - +0.06
   * - 4.4
     - 68.5
     - 65.3
     - 59.7
     - +1.20
   * - 9.4
     - 61.9
     - 62.6
     - 59.0
     - +0.42
   * - 20
     - 11.3
     - 11.4
     - 14.5
     - -2.21

.. list-table:: Differential output noise density, 40 MHz range (nV/rtHz)
   :header-rows: 1

   * - Frequency (MHz)
     - Model
     - Model, analytic
     - Transistors
     - Model against transistors (dB)
   * - 0.1
     - 33.1
     - 32.7
     - 104.2
     - -9.97
   * - 0.26
     - 35.5
     - 37.6
     - 81.9
     - -7.26
   * - 0.68
     - 34.9
     - 37.6
     - 57.3
     - -4.31
   * - 1.8
     - 35.6
     - 37.6
     - 44.7
     - -1.98
   * - 4.6
     - 37.8
     - 37.7
     - 39.3
     - -0.33
   * - 12
     - 38.2
     - 38.3
     - 37.7
     - +0.12
   * - 31
     - 40.9
     - 41.1
     - 41.9
     - -0.21
   * - 80
     - 6.9
     - 6.9
     - 10.2
     - -3.38

Below about 1 MHz the transistors add flicker noise, which the white model
lacks, so the model reads low there. The integrated noise is taken from 1 MHz
to twice the nominal cutoff. The noise bench column is that bench's own
``vn_above_1mhz_uv`` figure of the same run.

.. list-table:: Integrated differential output noise, 1 MHz to twice the cutoff (uV rms)
   :header-rows: 1

   * - Range
     - Model
     - Model, analytic
     - Transistors
     - Noise bench
     - Model against transistors (%)
   * - 10 MHz
     - 219.0
     - 218.4
     - 209.5
     - 209.4
     - +4.5
   * - 40 MHz
     - 270.5
     - 270.3
     - 283.8
     - 283.7
     - -4.7

From 1 MHz to twice the cutoff the model is within 5% of the transistors in
both ranges. The first model bench took each section's noise at a twentieth
of the cutoff, where flicker noise still adds to the white floor, and the
same record then gave a model 51% (10 MHz range) and 11% (40 MHz range) too
noisy (commit ad5422f).

The step is 100 mV differential with the model's noise off. The group delay
from the step is the area between the normalized response and its final
value. ``group_delay_10.dat`` and ``group_delay_40.dat`` hold the analytic
cascade of the model's sections beside the ideal Butterworth. Read from them,
the group delay peaks at 61.9 ns at 8.9 MHz and at 15.4 ns at 35.8 MHz.

.. list-table:: Step response and group delay of the model
   :header-rows: 1

   * - Range
     - Rise time 10-90% (ns)
     - Overshoot (%)
     - Group delay from the step (ns)
     - Group delay at DC, analytic (ns)
   * - 10 MHz
     - 38.59
     - 10.77
     - 41.45
     - 41.45
   * - 40 MHz
     - 9.64
     - 10.65
     - 10.36
     - 10.36

The target leaves these data files in ``build/records/model_tt/`` for the
datasheet plots, with the printed tables in ``build/records/model_tt.md``.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
   * - ``model_noise_10.dat``, ``model_noise_40.dat``
     - frequency (Hz), model density, transistors' density, model's analytic density (V/rtHz), 100 kHz to twice the cutoff
   * - ``step_10.dat``, ``step_40.dat``
     - time from the step (s), differential output (V)
   * - ``group_delay_10.dat``, ``group_delay_40.dat``
     - frequency (Hz), group delay of the model's sections, of the ideal Butterworth (s), 100 kHz to four times the cutoff
