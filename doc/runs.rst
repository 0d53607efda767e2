Recorded runs
=============

These runs sit outside the locked rows. Each was run once, with the command
given, on the schematic netlists. The circuit was that of commit 1d66c02.

Reference centre off VCM
------------------------

``make refcentre`` runs the loop and startup testbenches at tt in both ranges
with the centre of REFP and REFN at VCM - 0.1 V and VCM + 0.1 V (parameter
``refoff``). The cutoff came from ``signoff sim signoff/filter.toml ac --corner tt
--at range40=0,1 --at refoff=-0.1,0.1 --samples 0``.

.. list-table::
   :header-rows: 1

   * - Range
     - Centre
     - Phase margin (deg)
     - Unity gain (kHz)
     - Settling (us)
     - VDDI (V)
     - Cutoff error (%)
   * - 10 MHz
     - VCM - 0.1 V
     - 89.8
     - 15.9
     - 17.1
     - 1.982
     - +4.6
   * - 10 MHz
     - VCM + 0.1 V
     - 89.8
     - 18.8
     - 11.2
     - 1.924
     - -3.1
   * - 40 MHz
     - VCM - 0.1 V
     - 90.0
     - 9.8
     - 34.4
     - 1.982
     - +3.2
   * - 40 MHz
     - VCM + 0.1 V
     - 90.0
     - 11.7
     - 26.9
     - 1.924
     - -4.5

The loop stays stable and starts up in every case. G does not stay within 1% of
200 uS: the ``tune_loop_op`` block testbench gives +5.9% and -2.1% at tt, and the
cutoff moves by up to 4.6%. This is listed in ``signoff/pending`` and in
``doc/failures.rst``.

Tuning loop at ss_hot and ff_cold
---------------------------------

The ``tune_loop_op``, ``tune_loop_pm`` and ``tune_loop_startup`` block testbenches
were run once at ss_hot and ff_cold with their model lines changed by hand (the
copies were not kept). VDDI settled at 2.18 V at ss_hot and 1.77 V at ff_cold. At
ss_hot in the 40 MHz range the pass device had 0.82 V across it against a
saturation voltage of 0.29 V. The phase margin was 89 to 90 degrees and the
rail settled within 34 us with no overshoot.

Rail load step
--------------

``make railstep`` adds 100 uA of load to VDDI with a 10 ns edge at tt and
prints the rail's excursion, its settling to within 1 mV of its final value and
its overshoot past that value.

.. list-table::
   :header-rows: 1

   * - Range
     - Excursion (mV)
     - Settling (us)
     - Overshoot (%)
   * - 10 MHz
     - 61.9
     - 35.0
     - 0.0003
   * - 40 MHz
     - 35.2
     - 49.4
     - 0.017

The rail recovers without ringing in both ranges.
