Design failures
===============

Each entry gives what failed, its cause and the fix.

Replica gm off centre
---------------------

With the tuning reference centre moved 0.1 V below or above VCM, the
``tune_loop_op`` block bench gives a small-signal G of +5.9% and -2.1% against
200 uS at tt (+8.2% and -3.2% at ff_cold), where the design review asks for 1%.
The replica sets G by its large-signal current at 150 mV per side, and off the
inverters' trip point the n and p devices no longer cancel their square-law
terms. No fix yet. The loop itself stays stable and starts up with the centre
off by 0.1 V, so the error only moves the cutoff, which the fc_error row
judges at the centred reference.

Systematic injection error
--------------------------

The first 3 IREF source into OA came out 2.2% high from channel-length
modulation, which moved G 1% high. A stacked-diode cascode on that mirror fixed
it.
