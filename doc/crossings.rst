Crossings
=========

Each block's shortest testbench and the whole filter's ac and hd3 testbenches
were run once at the crossings that the specification's ranges allow, with
``make crossings`` (configuration ``benches/records.toml``, no mismatch). The
circuit was that of commit b001064. The block testbenches ``gm_unit_gm``,
``biquad_ac`` and ``biquad_cm`` hold VDDI at the tuned rail of tt (1.8367 V), so
their G is untuned at a crossing and only ratios (Q, CM loop gain, node
conductance) compare with tt. The tuning loop testbenches and the whole filter
run with the loop closed.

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
     - +8.35
     - -8.04
     - +0.45
     - -0.66
     - +0.05
     - -1.01
     - +8.63
   * - Filter cutoff error, 40 MHz (%)
     - +6.99
     - -7.51
     - +0.27
     - -0.18
     - -0.14
     - -0.64
     - +7.26
   * - HD3, 10 MHz (dBc)
     - -50.6
     - -49.3
     - -50.2
     - -54.2
     - -49.9
     - -53.9
     - -53.8
   * - HD3, 40 MHz (dBc)
     - -51.3
     - -50.3
     - -51.1
     - -54.6
     - -50.7
     - -54.3
     - -54.0
   * - HD2, 10 MHz / 40 MHz (dBc)
     - -97.8 / -86.1
     - -95.3 / -84.8
     - -98.9 / -85.0
     - -98.9 / -90.7
     - -99.3 / -86.2
     - -99.7 / -92.0
     - -101.4 / -90.0
   * - 2f rail ripple, 10 MHz (% of VDDI)
     - 0.150
     - 0.170
     - 0.158
     - 0.102
     - 0.159
     - 0.102
     - 0.123
   * - Q of the low-Q section, 10 / 40 MHz
     - 0.542 / 0.540
     - 0.540 / 0.540
     - 0.541 / 0.541
     - 0.540 / 0.541
     - 0.541 / 0.539
     - 0.539 / 0.539
     - 0.538 / 0.541
   * - Q of the high-Q section, 10 / 40 MHz
     - 1.326 / 1.325
     - 1.292 / 1.290
     - 1.312 / 1.313
     - 1.300 / 1.305
     - 1.306 / 1.302
     - 1.292 / 1.294
     - 1.285 / 1.301
   * - CM loop gain, low-Q / high-Q
     - 0.338 / 0.414
     - 0.336 / 0.412
     - 0.337 / 0.413
     - 0.336 / 0.412
     - 0.336 / 0.413
     - 0.336 / 0.412
     - 0.335 / 0.411
   * - Op-amp gain (dB), phase margin (deg)
     - 114.1, 75.5
     - 114.5, 76.8
     - 114.6, 76.0
     - 113.0, 76.3
     - 114.3, 76.4
     - 112.7, 76.7
     - 112.2, 75.4
   * - Tuning loop phase margin, 10 / 40 MHz (deg)
     - 75.4 / 81.6
     - 80.4 / 84.6
     - 78.5 / 83.5
     - 81.1 / 84.9
     - 78.7 / 83.6
     - 81.3 / 85.0
     - 77.4 / 82.7
   * - Tuned VDDI (V)
     - 1.937
     - 1.685
     - 1.811
     - 1.887
     - 1.818
     - 1.893
     - 1.748
   * - G of a probe unit against 200 uS (%)
     - -0.78
     - +1.64
     - +1.24
     - +0.99
     - +1.13
     - +0.90
     - +0.78
   * - G shift, centre 30 mV below / above VCM (%)
     - +0.27 / -0.12
     - +0.34 / -0.23
     - -0.01 / +0.14
     - -0.54 / +0.69
     - +0.60 / -0.48
     - -0.11 / +0.26
     - -0.34 / +0.49
   * - Start-up from a 1 us ramp, 10 / 40 MHz
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - Flicker corner of one unit (kHz)
     - 1132
     - 1512
     - 1359
     - 1163
     - 1300
     - 1115
     - 1254

Every block works at every crossing, and no locked row is missed there. The
cutoff stays within 8.7% of nominal, where the capacitor corner against the
transistor corner moves it most. HD3 stays below -49 dBc.

The first run of the whole filter at ff, 3.0 V and 85 C in the 10 MHz range
was refused by the operating point check: the DC point met to reltol 1e-4 sat
0.15 mV off on the rail and drifted. The testbenches now solve the operating
point to reltol 1e-5 before the check, and that case was run again with
``make crossings CORNERS=ff_hot_3v0 RANGES=0 CROSSING_BENCHES=``, which gave
the values in its column.

Supply rejection at ff, 3.0 V and 85 C needs mismatch samples, because the
nominal circuit is symmetric. ``make psrr-crossing`` ran the psrr testbench with
10 fixed-seed samples there: the worst sample gave 64.5 dB in the 10 MHz range
and 72.6 dB in the 40 MHz range, against the 30 dB of the specification. On
commit 764989e the same run gave 66.4 dB and 72.9 dB.

Since commit b001064 the tuning loop has changed: the replica is six A units
with its load scaled and 9 IREF of injection (R18), and the cascodes of the OA
injection sit in their own wells (R22). The crossings above were not run again
on it, except the psrr crossing and ``tune_loop_op``, which
``signoff sim benches/records.toml tune_loop_op`` ran at every locked corner and
crossing on commit 4038445:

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
     - +1.51
     - -0.31
     - 0.42
   * - ss_hot
     - +1.06
     - -0.25
     - 0.45
   * - ff_hot
     - +1.35
     - +0.55
     - 1.29
   * - ff_cold, ff 0 C wcs
     - +1.70
     - +0.65
     - 1.26
   * - sf 0 C / 85 C
     - +1.60 / +1.20
     - +0.25 / +0.21
     - 0.90 / 0.92
   * - fs 0 C / 85 C
     - +1.65 / +1.24
     - +0.21 / +0.18
     - 0.79 / 0.81
   * - ff, 3.0 V, 85 C
     - +1.16
     - +0.11
     - 0.69

Every case meets the rows of the project's own in ``benches/records.toml``
(balance within 1%, margin above 0 V).
