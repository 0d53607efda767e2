Recorded runs
=============

These runs sit outside the locked rows. Each was made once with the make target
named, on the extracted netlists of both biquads (Magic, capacitance only,
finger by finger) and the schematic netlists of the other blocks. Unless a
section says otherwise it ran on commit 1aee83a, whose circuit is that of
commit d2c5eaa: the commits between them changed the layout script's code but
not the GDS it draws (compared by XOR), the testbenches and the documents.
The configuration is ``benches/records.toml``, except where
``signoff/filter.toml`` is named, and each target leaves its tables in
``build/records/``. Wherever a testbench reports ``op_fallbacks``, the whole
filter's operating point was found by Newton (0 in every run).

Extracted wiring of the drawn biquads
-------------------------------------

``make layout`` extracts each drawn biquad flat with Magic and prints the
wiring capacitance of each node pair to all other nets, per side. On commit
1aee83a:

.. list-table::
   :header-rows: 1

   * - Node pair
     - High-Q biquad, P / N (fF)
     - Low-Q biquad, P / N (fF)
   * - INP / INN
     - 40.9 / 41.4
     - 45.1 / 46.0
   * - AP / AN
     - 295.9 / 295.7
     - 339.3 / 339.2
   * - OUTP / OUTN
     - 222.3 / 219.1
     - 215.9 / 212.5

The P and N sides of each node differ by at most 3.4 fF (1.6%, OUTP against
OUTN of the low-Q biquad). The capacitor banks of both biquads were re-centred
on the extracted netlists at tt in all four settings (``doc/failures.rst``,
"Low-Q section on its extracted layout"); ``signoff/biquad_hq.toml`` and
``signoff/biquad_lq.toml`` give the Q that results at every corner.

Q with wire resistance
----------------------

``make rc-q`` copies ``signoff/biquad_hq.toml`` and ``signoff/biquad_lq.toml``
with ``parasitics = "rc"``, so that Magic extracts the wire resistance beside
the capacitance, and runs each biquad's Q testbench at tt in all four
settings. It ran on commit 438a8d1 in 47 s and 85 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - Setting
     - High-Q, w0 (MHz) and Q, capacitance only
     - High-Q, w0 (MHz) and Q, with resistance
     - Low-Q, w0 (MHz) and Q, capacitance only
     - Low-Q, w0 (MHz) and Q, with resistance
   * - 10 MHz
     - 10.007, 1.310
     - 10.028, 1.251
     - 10.014, 0.542
     - 10.154, 0.530
   * - 40 MHz
     - 40.03, 1.308
     - 40.05, 1.249
     - 40.05, 0.542
     - 40.81, 0.533
   * - 20 MHz, low power
     - 19.914, 1.300
     - 19.898, 1.267
     - 19.99, 0.540
     - 20.17, 0.534
   * - 20 MHz, low noise
     - 19.972, 1.302
     - 20.124, 1.193
     - 19.99, 0.540
     - 20.61, 0.517

The capacitance-only figures are from ``signoff sim`` of the sign-off's
``hq`` and ``lq`` testbenches at tt on the same circuit. The wire resistance
takes 0.03 to 0.11 off the high-Q
section's Q, most in the 20 MHz low-noise setting, where both capacitor parts
and both unit groups are switched in, and there it falls below the 1.2 of
``hq_q``. The low-Q section loses 0.006 to 0.023 and runs up to 3% fast. The
column drawn before lost 0.061 at tt in the 10 MHz range (1.309 to 1.248), so
the compact drawing has not cured the loss. The netlist that signoff
simulates holds the resistance as a reduced network, whose single resistors
reach 116 kohm but lie in parallel with smaller ones. Its effective
resistance, solved from the conductance matrix of each node's network in this
run (10 MHz setting) from one capacitor unit of the node, is at most 88 ohm
to the node's other capacitor units and 177 to 226 ohm to the gate, source and
drain terminals of its transistors on AP, AN, OUTP and OUTN (medians 177 to
205 ohm); on INP it is at most 58 ohm to the gates. Which layers and vias make up those 200 ohm, and
why the loss is as large at 10 MHz as at 40 MHz, was not analysed. The whole
filter was not simulated with resistance.

Testbench lengths
-----------------

Four whole-filter testbenches were shortened to what their measurements need.
Each was run with ``signoff sim signoff/filter.toml`` at tt and ss_cold in both
ranges before (commit f0a17f0) and after (commit dd100d0, the same circuit),
with these figures. Times are the wall time of one run in the 10 MHz range,
with the old and new testbench run side by side under the same load.

.. list-table::
   :header-rows: 1
   :widths: 14 30 36 20

   * - Testbench
     - Change
     - Figures before and after (tt 10 / 40 MHz, ss_cold 10 / 40 MHz)
     - Time at tt / ss_cold (s)
   * - ``function``
     - 10 cutoff periods of settling in place of 20, one period of fc/5
       measured in place of two
     - Gain 0.25765 / 0.17278 / 0.28797 / 0.20073 dB and 0.25766 / 0.17278 /
       0.28794 / 0.2007 dB. Rejection 48.278 / 47.701 / 51.265 / 50.127 dB and
       48.283 / 47.706 / 51.273 / 50.131 dB.
     - 82 to 48, 79 to 41
   * - ``startup``
     - 40 us in place of 500 us, settling judged by 30 us
     - Settling 2.2169 / 3.3083 / 2.4026 / 3.9005 us both times, started = 1
     - 35 to 12, 36 to 14
   * - ``cmstep``
     - Step at 0.1 us in place of 0.5 us, 2.5 us after it
     - 133.53 / 33.37 / 146.25 / 35.418 ns both times
     - 25 to 23, 23 to 22
   * - ``model``
     - Each run simulates its own range only
     - Every section, noise and cutoff figure the same
     - 32 to 17, 21 to 11

The ``cmstep`` testbench was later run with a time step of 2 ns in place of
1 ns, and compared in two clean-clone CI runs of the whole specification on
the same circuit: commit d2c5eaa before and commit a2c76a6 after. The settling
at tt and ss_cold, 10 / 40 MHz, went from 144.79 / 35.09 / 162.24 / 37.78 ns to
144.47 / 33.83 / 161.91 / 36.58 ns, within the 2 ns step of the 5 mV crossing
and far inside the 1000 ns limit, with half the time points (29 s to 36 s a
run under the load of the CI of commit a2c76a6). The pd testbench was also shortened in the same
commit, from 40 us to 34 us, and put back (``doc/failures.rst``, "Power-down
run cut short of the wake-up allowance").

The hd3 testbench keeps its length, because with 10 periods of settling and
10 measured its HD2 at tt moved from -100.7 dBc to -84.4 dBc. The ac, noise,
psrr and loop testbenches run no transient beyond the 10 us check at rest that
the operating point check needs.

Tuning loop under mismatch
--------------------------

``make tune-mc`` runs the tuning loop alone, with its bias block, a
self-biased rail load and a probe A unit, over 100 fixed-seed mismatch samples
at tt in both rail loads. It took 62 s on 4 cores. The two
rail loads give the same figures, and the table shows the 10 MHz load.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range
   * - G of the probe unit against 200 uS (%)
     - +1.52
     - 1.18
     - -1.15 to +4.34
   * - V(OA) - V(OB) (mV)
     - +0.77
     - 2.02
     - -4.03 to +7.12
   * - VDDI (V)
     - 1.839
     - 0.0054
     - 1.825 to 1.852

The sigma of G meets the design target of 1.5% (row g_sigma). It includes the
mismatch of the single probe unit, which a filter section does not see in full
because its cutoff depends on several units. The same run on commit a3d00d6
gave 0.95%, before the power-down devices were added to the bias, the
op-amp and the pass device. They draw mismatch too, so the two runs hold
different samples, but the rise of 24% is more than three times the scatter
of a sigma estimated from 100 samples (about 7%), so part of it is mismatch
that the new devices add. Which devices add it was not measured. The mean of +1.52% misses the
printed-only g_mean row (within 1%). It is the loop's systematic error, not a
product of mismatch, because ``tune_loop_op`` without mismatch gives +1.46% at
tt and +1.06% to +1.72% at every locked corner and crossing (``make
refcentre-all`` and ``make crossings``, see ``doc/crossings.rst``). With the
six-unit replica of commit 6cf3813 the same run gave a sigma of 1.13% (mean
+1.06%), and with the two-unit replica of commit b001064 1.60% (mean +1.25%). ``doc/failures.rst`` gives the split of the
variance between the blocks, measured on the two-unit replica.

Cutoff spread at tt
-------------------

``signoff sim signoff/filter.toml ac --corner tt --at range40=0,1 --samples 30``
gave the cutoff over 30 fixed-seed mismatch samples, on commit cef1927 (116 s
on 4 cores).

.. list-table::
   :header-rows: 1

   * - Range
     - Cutoff error, mean (%)
     - Cutoff error, range (%)
     - Sigma (%)
   * - 10 MHz
     - +0.68
     - -2.50 to +4.22
     - 1.32
   * - 40 MHz
     - +0.27
     - -1.98 to +2.22
     - 0.96

Both meet the design target of 1.5%. The same run on commit a96c5bf, before the
20 MHz setting and the power-down, gave 1.44% and 1.27%. The power-down and
trim devices change the order in which the samples draw their mismatch, so
the two runs hold different samples. With the
six-unit replica (commit 6cf3813) the run gave 1.38% and 1.29%,
with the two-unit replica (commit b001064) 1.76% and 1.67%, and before the
op-amp's offset was reduced 3.5% and 3.7%. What remains is mostly the mismatch
of the units and capacitors in the sections.

Harmonics under mismatch
------------------------

``make hd3-mc`` runs the hd3 testbench with 10 mismatch samples at ss_cold and
ff_cold in both ranges, and prints HD2 beside HD3, because harmonic imaging
reads the second harmonic. It took 1030 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - HD3, 10 samples (dBc)
     - HD2, 10 samples (dBc)
     - 2f rail ripple (% of VDDI)
   * - ss_cold, 10 MHz
     - -50.5 to -49.6
     - -84.6 to -50.7
     - 0.127 to 0.137
   * - ss_cold, 40 MHz
     - -51.1 to -50.4
     - -79.7 to -54.0
     - 0.117 to 0.122
   * - ff_cold, 10 MHz
     - -50.9 to -49.9
     - -78.2 to -50.4
     - 0.179 to 0.195
   * - ff_cold, 40 MHz
     - -51.2 to -50.3
     - -80.3 to -53.7
     - 0.166 to 0.175

Every sample meets the -40 dBc of the hd3_mismatch row. Mismatch raises HD2
from -81.8 dBc or below without mismatch (``make crossings`` and ``make
hd-sweep`` at 0.3 V) to -50.4 dBc at worst, while HD3 moves by less than
1 dB. With only the high-Q biquad extracted (commit 0ccb94b) the worst HD2 was
-52.5 dBc; the low-Q biquad's drawn wiring, whose P and N sides differ by up
to 3.4 fF, adds to the imbalance that mismatch leaves. The 2f ripple comes
close to its 0.2% budget at ff_cold in the 10 MHz range (0.195% in the worst
sample), with three 7.1 pF decoupling capacitors on the rail.

Reference centre at the edges of its tolerance
----------------------------------------------

``make refcentre-all`` runs the loop and startup testbenches of
``signoff/filter.toml`` with the centre of REFP and REFN 30 mV below and above
VCM at every locked corner, both ranges, and ``tune_loop_op`` there and at sf
and fs. G is given against its value with the
reference centred, and the phase margin is the lower of the two offsets.

.. list-table::
   :header-rows: 1

   * - Corner
     - G shift, 30 mV below / above (%)
     - Phase margin, 10 MHz / 40 MHz (deg)
     - Started, every case
   * - tt
     - -0.15 / +0.36
     - 71.2 / 79.0
     - 1
   * - ss_cold
     - +0.08 / +0.13
     - 75.0 / 81.4
     - 1
   * - ss_hot
     - -0.46 / +0.66
     - 78.2 / 83.1
     - 1
   * - ff_hot
     - -0.44 / +0.68
     - 67.1 / 76.3
     - 1
   * - ff_cold
     - +0.15 / +0.05
     - 61.1 / 72.8
     - 1
   * - sf, 0 C / 85 C
     - -0.17 / +0.37, -0.65 / +0.86
     - (crossings)
     - (crossings)
   * - fs, 0 C / 85 C
     - +0.41 / -0.20, -0.25 / +0.48
     - (crossings)
     - (crossings)

G stays within 0.7% of its centred value at the locked corners and within 0.9%
at sf and fs, against the 1% asked. With a 0.1 V or 50 mV tolerance it did not
on an earlier circuit (``doc/failures.rst``), so the port table gives 30 mV.
The phase margin is lowest at ff_cold in the 10 MHz range (61.1 degrees),
against the 50 degrees of the loop_pm row.

RANGE switching
---------------

``make range-switch`` powers the filter up in the 40 MHz range, switches RANGE
to 10 MHz at 151 us (the first switch after power-up) and back at 301 us,
through the fixture's 1 kohm driver. Settling is to 1 mV on VDDI and 5 mV on the
output common mode. The testbench starts the transient from a 5 ns step
(``doc/failures.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDI step and settling, to 10 MHz
     - CM step and settling, to 10 MHz
     - VDDI step and settling, to 40 MHz
     - CM step and settling, to 40 MHz
   * - ss_cold
     - +179 mV, 2.7 us
     - +103 mV, 1.8 us
     - -155 mV, 3.4 us
     - -73 mV, 1.7 us
   * - ss_hot
     - +265 mV, 4.4 us
     - +142 mV, 3.0 us
     - -215 mV, 5.7 us
     - -106 mV, 3.1 us
   * - ff_cold
     - +162 mV, 1.3 us
     - +95 mV, 0.8 us
     - -146 mV, 0.9 us
     - -112 mV, 0.5 us

Every switch settles within 6 us, against the 100 us of the port table. The
rail's steps and settling are those of the circuit with only the high-Q
biquad extracted (commit a96c5bf) to within 0.1 us. The output common mode
steps 3 mV to 5 mV further, and at ff_cold on the way back to 40 MHz 112 mV
against 68 mV, and settles as fast. Against the six-unit replica of commit
764989e (up to +204 mV and 13.7 us) the steps are larger and the settling
shorter, which fits the lighter load on the rail.

Start-up from a 1 ms supply ramp
--------------------------------

``make startup-1ms`` ramps VDD, IREF and RANGE over 1 ms at every locked corner,
both ranges. The rail follows the ramp and is within 1% of its final value
when the ramp ends in every case (settling 0 us), with no overshoot (peak VDDI
equals the final value, 1.685 V at ff_cold to 2.037 V at ss_hot). The peak
supply current is 0.70 mA to 1.53 mA.

Rail load step
--------------

``make railstep-all`` adds 100 uA of load to VDDI with a 10 ns edge at every
locked corner (``signoff/filter.toml``). The overshoot is the
swing back past the final value, as a share of the excursion.

.. list-table::
   :header-rows: 1

   * - Corner
     - Excursion, 10 / 40 MHz (mV)
     - Settling to 1 mV, 10 / 40 MHz (us)
     - Overshoot, 10 / 40 MHz (%)
   * - tt
     - 60.0 / 34.4
     - 1.07 / 2.04
     - 0.011 / <0.001
   * - ss_cold
     - 60.8 / 34.6
     - 1.61 / 2.74
     - <0.001 / <0.001
   * - ss_hot
     - 59.1 / 34.5
     - 2.67 / 4.16
     - <0.001 / <0.001
   * - ff_hot
     - 59.0 / 34.1
     - 0.73 / 1.63
     - 0.75 / <0.001
   * - ff_cold
     - 61.2 / 34.4
     - 0.89 / 0.97
     - 10.9 / 0.008

The rail settles to 1 mV within 4.2 us. In the 10 MHz range at ff_cold it
overshoots by 10.9%, and at ff_hot by 0.75%, which are the corners where the
loop has the least phase margin in that range (see Reference centre at the
edges of its tolerance). Everywhere else the overshoot stays at 0.011% or below.
Against the six-unit replica of commit 764989e, which recovered without
ringing, the excursion rose from about 43 mV to 60 mV in the 10 MHz range, and
the settling became two to four times shorter.

Harmonics against output swing
------------------------------

``make hd-sweep`` runs the hd3 testbench at tt, ss_cold and ff_cold, both
ranges, with the differential output swing set by ``--at vout_pp`` from 0.1 V to
0.6 V peak-to-peak (the locked hd3 row uses the default of 0.3 V). It ran
without mismatch, on 3 cores in 1160 s, and every one of the 36 runs passed. The target prints one table for each figure, and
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
     - -70.7
     - -58.7
     - -51.7
     - -46.7
     - -42.9
     - -39.8
   * - tt, 40 MHz
     - -71.1
     - -59.1
     - -52.1
     - -47.1
     - -43.2
     - -40.1
   * - ss_cold, 10 MHz
     - -69.0
     - -57.0
     - -50.0
     - -45.0
     - -41.2
     - -38.1
   * - ss_cold, 40 MHz
     - -69.7
     - -57.7
     - -50.7
     - -45.7
     - -41.8
     - -38.7
   * - ff_cold, 10 MHz
     - -69.4
     - -57.3
     - -50.3
     - -45.4
     - -41.6
     - -38.5
   * - ff_cold, 40 MHz
     - -69.7
     - -57.7
     - -50.7
     - -45.7
     - -41.9
     - -38.9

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
     - -109.4
     - -103.2
     - -99.5
     - -96.9
     - -94.9
     - -93.3
   * - tt, 40 MHz
     - -98.7
     - -90.8
     - -84.9
     - -80.3
     - -76.5
     - -73.4
   * - ss_cold, 10 MHz
     - -110.6
     - -103.7
     - -99.5
     - -96.5
     - -94.2
     - -92.3
   * - ss_cold, 40 MHz
     - -98.2
     - -89.9
     - -83.8
     - -79.0
     - -75.2
     - -72.0
   * - ff_cold, 10 MHz
     - -108.8
     - -102.6
     - -98.9
     - -96.3
     - -94.3
     - -92.8
   * - ff_cold, 40 MHz
     - -98.1
     - -90.9
     - -85.2
     - -80.6
     - -77.0
     - -74.1

HD3 grows by 2 dB for each dB of swing, as a third-order term should, and the
three corners lie within about 2 dB of each other. The -40 dBc limit of the hd3
row holds up to 0.5 V at every corner. At 0.6 V it holds only at tt in the
40 MHz range (-40.1 dBc). The -46 dBc stretch holds at 0.4 V at tt and is
missed there at ss_cold and ff_cold, by 0.3 dB to 1.0 dB. HD2 stays at
-72.0 dBc or below without mismatch. Under mismatch it rises to -50.4 dBc at
0.3 V (see Harmonics under mismatch). Against the run with only the high-Q
biquad extracted (commit 0ccb94b) HD3 moved by 0.1 dB at most. HD2 moved by
-3.8 dB to +1.1 dB in the 10 MHz range and rose by 0.7 dB to 4.9 dB in the
40 MHz range, most at the smallest swings. The 2f rail ripple grows with the square of the
swing, from 0.013% to 0.021% at 0.1 V to 0.47% to 0.73% at 0.6 V, the largest
at ff_cold. It meets its 0.2% budget up to 0.3 V and exceeds it at 0.4 V at
every corner (0.21% to 0.33%).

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
burst, taken while the burst lasts. The run took 769 s on 2 cores, and all
four runs passed.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Output during the burst (mV peak-to-peak)
     - Tone within 1% (us)
     - VDDI excursion (mV)
     - Output CM excursion (mV)
     - VDDI within 1 mV (us)
   * - tt, 10 MHz
     - 1339
     - 0.37
     - -170.9
     - -64.2
     - 1.64
   * - tt, 40 MHz
     - 1403
     - 0.09
     - -148.5
     - -58.9
     - 3.12
   * - ss_cold, 10 MHz
     - 1397
     - 0.38
     - -169.1
     - -68.6
     - 2.26
   * - ss_cold, 40 MHz
     - 1442
     - 0.10
     - -163.2
     - -68.8
     - 4.38

The burst compresses the output by 4% to 11% against the 1.5 V that the
filter's unity passband gain would give, and pulls VDDI down by 149 mV to
171 mV. The tone is back within 1% less than one period after the burst ends,
which is close to the quarter-period resolution of the fits. It recovers this
early because the passband gain at one fifth of the cutoff hardly depends on
the rail, so the tone does not wait for the tuning loop. The rail itself
settles to 1 mV within 4.4 us, slower in the 40 MHz range as in the rail load
step. With only the high-Q biquad extracted (commit 0ccb94b) the figures were
within 5 mV and 0.02 us of these. On commit 0543515 (six-unit replica) the rail dipped less, by 100 mV to
130 mV, and took 4.4 us to 9.7 us to settle. Every case found its operating
point by Newton, and the check transient drifted by less than 2 nV.

Model records at tt
-------------------

``make model-records`` runs the model and noise benches of
``signoff/filter.toml`` at tt in both ranges into ``build/records/model_tt/``,
then runs the real-number model from the parameter files that the model bench
wrote in the same run, one for each range, merged into one file. The model and
the transistors then come from the same corner and commit. The figures below
are from commit dc2e672, the first whose model bench simulates both extracted
biquads (``doc/failures.rst``, "Model bench on the schematic low-Q biquad").
The model part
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
and within 6% above. Both ranges draw from the same seed, so their scatter
below the cutoff is the same.

.. list-table:: Differential output noise density, 10 MHz range (nV/rtHz)
   :header-rows: 1

   * - Frequency (MHz)
     - Model
     - Model, analytic
     - Transistors
     - Model against transistors (dB)
   * - 0.1
     - 54.2
     - 53.7
     - 147.4
     - -8.69
   * - 0.21
     - 59.6
     - 61.6
     - 126.9
     - -6.56
   * - 0.45
     - 65.5
     - 61.6
     - 93.0
     - -3.05
   * - 0.97
     - 62.6
     - 61.7
     - 72.7
     - -1.29
   * - 2.1
     - 62.2
     - 62.2
     - 61.7
     - +0.07
   * - 4.4
     - 67.7
     - 64.4
     - 58.7
     - +1.24
   * - 9.4
     - 61.4
     - 62.0
     - 58.2
     - +0.47
   * - 20
     - 11.2
     - 11.4
     - 14.5
     - -2.22

.. list-table:: Differential output noise density, 40 MHz range (nV/rtHz)
   :header-rows: 1

   * - Frequency (MHz)
     - Model
     - Model, analytic
     - Transistors
     - Model against transistors (dB)
   * - 0.1
     - 32.4
     - 32.1
     - 104.0
     - -10.12
   * - 0.26
     - 34.8
     - 36.8
     - 81.6
     - -7.40
   * - 0.68
     - 34.2
     - 36.8
     - 56.8
     - -4.41
   * - 1.8
     - 34.9
     - 36.8
     - 44.1
     - -2.03
   * - 4.6
     - 37.1
     - 36.9
     - 38.5
     - -0.34
   * - 12
     - 37.5
     - 37.5
     - 36.9
     - +0.12
   * - 31
     - 40.2
     - 40.4
     - 41.1
     - -0.19
   * - 80
     - 6.8
     - 6.8
     - 10.1
     - -3.40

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
     - 216.6
     - 216.0
     - 206.5
     - 206.4
     - +4.9
   * - 40 MHz
     - 265.6
     - 265.4
     - 278.3
     - 278.2
     - -4.6

From 1 MHz to twice the cutoff the model is within 5% of the transistors in
both ranges. The first model bench took each section's noise at a twentieth
of the cutoff, where flicker noise still adds to the white floor, and the
same record then gave a model 51% (10 MHz range) and 11% (40 MHz range) too
noisy (commit ad5422f). On commit 1aee83a, whose model bench still took the
low-Q section from its schematic, the record gave +8.0% and +2.3%, and a
step overshoot of 15.0% in the 40 MHz range.

The step is 100 mV differential with the model's noise off. The group delay
from the step is the area between the normalized response and its final
value. ``group_delay_10.dat`` and ``group_delay_40.dat`` hold the analytic
cascade of the model's sections beside the ideal Butterworth. Read from them,
the group delay peaks at 62.0 ns at 8.9 MHz and at 15.4 ns at 35.8 MHz.

.. list-table:: Step response and group delay of the model
   :header-rows: 1

   * - Range
     - Rise time 10-90% (ns)
     - Overshoot (%)
     - Group delay from the step (ns)
     - Group delay at DC, analytic (ns)
   * - 10 MHz
     - 38.56
     - 10.85
     - 41.41
     - 41.41
   * - 40 MHz
     - 9.68
     - 10.55
     - 10.39
     - 10.39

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
