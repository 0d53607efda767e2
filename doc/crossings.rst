Crossings
=========

Each block's shortest testbench and the whole filter's ac and hd3 testbenches
were run once at the crossings that the specification's ranges allow, with
``make crossings`` (configuration ``benches/records.toml``, no mismatch) on
commit 1aee83a, with both biquads extracted from their layout. The target
took 1483 s on 4 cores, beside other recorded runs on the other four. The
block testbenches ``biquad_ac`` and ``biquad_cm`` hold VDDI at
1.8367 V, close to the tuned rail of tt (1.839 V), and ``gm_unit_gm`` holds it
at 1.9391 V. Their G is therefore untuned at a crossing, and only ratios (Q, CM
loop gain) compare with tt. The tuning loop testbenches and the whole filter run
with the loop closed. The whole filter found its operating point by Newton in
every ac and hd3 run (``op_fallbacks`` 0), and the tuning loop testbenches
converge directly from their first guess of the loop's operating point.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9

   * - Figure
     - ss 0 C bcs
     - ff 0 C wcs
     - sf 0 C
     - sf 85 C
     - fs 0 C
     - fs 85 C
     - ff 3.0 V 85 C
   * - Supply (V)
     - 3.0
     - 3.6
     - 3.3
     - 3.3
     - 3.3
     - 3.3
     - 3.0
   * - Filter cutoff error, 10 MHz (%)
     - +10.18
     - -7.58
     - +0.75
     - -0.32
     - +0.59
     - -0.56
     - +8.58
   * - Filter cutoff error, 40 MHz (%)
     - +7.16
     - -6.27
     - +0.23
     - -0.51
     - +0.00
     - -0.79
     - +5.61
   * - HD3, 10 MHz (dBc)
     - -51.0
     - -49.4
     - -50.3
     - -54.2
     - -50.1
     - -54.0
     - -53.9
   * - HD3, 40 MHz (dBc)
     - -51.3
     - -50.1
     - -50.8
     - -54.3
     - -50.6
     - -54.1
     - -53.8
   * - HD2, 10 MHz / 40 MHz (dBc)
     - -99.2 / -85.8
     - -99.7 / -81.8
     - -98.4 / -83.0
     - -99.2 / -87.5
     - -100.9 / -83.8
     - -101.2 / -88.2
     - -99.5 / -87.5
   * - 2f rail ripple, 10 MHz / 40 MHz (% of VDDI)
     - 0.145 / 0.133
     - 0.169 / 0.154
     - 0.156 / 0.143
     - 0.100 / 0.093
     - 0.157 / 0.143
     - 0.100 / 0.093
     - 0.119 / 0.111
   * - Operating points by transient fallback, ac and hd3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Q of the low-Q section, 10 / 40 MHz
     - 0.544 / 0.542
     - 0.539 / 0.537
     - 0.542 / 0.540
     - 0.540 / 0.540
     - 0.541 / 0.539
     - 0.540 / 0.538
     - 0.540 / 0.542
   * - Q of the high-Q section, 10 / 40 MHz
     - 1.327 / 1.323
     - 1.293 / 1.286
     - 1.313 / 1.310
     - 1.302 / 1.302
     - 1.306 / 1.299
     - 1.294 / 1.291
     - 1.288 / 1.297
   * - CM loop gain, low-Q / high-Q
     - 0.338 / 0.414
     - 0.336 / 0.412
     - 0.337 / 0.413
     - 0.336 / 0.412
     - 0.336 / 0.413
     - 0.336 / 0.412
     - 0.335 / 0.411
   * - Op-amp gain (dB), phase margin (deg)
     - 114.2, 75.5
     - 114.6, 76.8
     - 114.6, 76.0
     - 113.0, 76.3
     - 114.3, 76.4
     - 112.8, 76.7
     - 112.2, 75.4
   * - Tuning loop phase margin, 10 / 40 MHz (deg)
     - 65.4 / 75.2
     - 73.3 / 80.2
     - 69.9 / 78.1
     - 74.4 / 80.7
     - 70.4 / 78.4
     - 74.9 / 80.9
     - 68.1 / 76.7
   * - Tuned VDDI (V)
     - 1.9500
     - 1.6854
     - 1.8132
     - 1.8884
     - 1.8205
     - 1.8953
     - 1.7508
   * - G shift, centre 30 mV below / above VCM (%)
     - +0.08 / +0.13
     - +0.15 / +0.05
     - -0.17 / +0.37
     - -0.65 / +0.86
     - +0.41 / -0.20
     - -0.25 / +0.48
     - -0.47 / +0.71
   * - Start-up from a 1 us ramp, 10 / 40 MHz
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - Start-up settling, 10 / 40 MHz (us)
     - 3.0 / 3.2
     - 3.1 / 3.4
     - 3.0 / 3.3
     - 3.7 / 4.2
     - 3.0 / 3.3
     - 3.8 / 4.3
     - 3.5 / 3.8
   * - Flicker corner of one unit (kHz)
     - 1132
     - 1512
     - 1359
     - 1163
     - 1300
     - 1115
     - 1254

Every block works at every crossing. The cutoff stays within 10.2% of nominal,
against the 20% of the fc_error row (10.7% with only the high-Q biquad
extracted, commit a3d00d6). It moves most at the three crossings whose
passives sit at their bcs or wcs corner, because the loop tunes G but not the
capacitors. With the two-unit replica of commit b001064 it stayed within 8.7%.
HD3 stays below -49 dBc, against the -40 dBc of the hd3 row, HD2 below -81 dBc,
and the 2f rail ripple below its 0.2% budget (0.169% at ff 0 C wcs in the 10 MHz
range). The tuning loop's phase margin is lowest at ss 0 C bcs in the 10 MHz
range (65.4 degrees). It comes from ``tune_loop_pm``, the loop alone with a
gm_unit load in place of the filter, so it differs from the margins of the whole
filter's loop testbench in ``doc/runs.rst``. When the loop starts up in the
10 MHz range, VDDI overshoots its final value by up to 197 mV (2.147 V against
1.950 V at ss 0 C bcs) and by 162 mV at ff, 3.0 V and 85 C. In the 40 MHz range
it overshoots by 21 mV at ss 0 C bcs and not at all elsewhere.

Supply rejection at ff, 3.0 V and 85 C needs mismatch samples, because the
nominal circuit is symmetric. ``make psrr-crossing`` ran the psrr testbench with
10 fixed-seed samples there on commit 1aee83a. The worst sample gave 58.9 dB in
the 10 MHz range and 71.8 dB in the 40 MHz range, against the 30 dB of the
specification, and every sample found its operating point by Newton. On commit
0ccb94b, with only the high-Q biquad extracted, the same run gave 61.9 dB and
70.2 dB, and on commit 764989e (six-unit replica) 66.4 dB and 72.9 dB.

``tune_loop_op`` runs the tuning loop alone with its bias block and a probe A
unit. It ran at every crossing in ``make crossings`` and at every locked corner,
with sf and fs, in ``make refcentre-all``, both on commit 1aee83a. G is the
probe's against 200 uS with the 10 MHz rail load, and the 40 MHz load gives the
same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - G of the probe against 200 uS, 10 MHz load (%)
     - Current into OA against out of OB (%)
     - Margin of MNA above saturation (V)
   * - tt
     - +1.46
     - +0.22
     - 0.85
   * - ss_cold, ss 0 C bcs
     - +1.52
     - -0.30
     - 0.42
   * - ss_hot
     - +1.06
     - -0.25
     - 0.45
   * - ff_hot
     - +1.34
     - +0.55
     - 1.29
   * - ff_cold, ff 0 C wcs
     - +1.72
     - +0.65
     - 1.26
   * - sf 0 C / 85 C
     - +1.61 / +1.19
     - +0.25 / +0.21
     - 0.90 / 0.92
   * - fs 0 C / 85 C
     - +1.67 / +1.24
     - +0.22 / +0.18
     - 0.79 / 0.81
   * - ff, 3.0 V, 85 C
     - +1.16
     - +0.11
     - 0.69

Every case meets the rows of the project's own in ``benches/records.toml``
(balance within 1%, margin above 0 V). G sits 1.06% to 1.72% above 200 uS at
every corner without mismatch, close to the mean of +1.52% that ``make
tune-mc`` finds at tt under mismatch (``doc/runs.rst``).
