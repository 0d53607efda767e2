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

Loop bench without a value at ff_cold
-------------------------------------

The first loop bench closed the loop at DC through a 1 GH inductor and
injected through a 1 F capacitor. At ff_cold in the 10 MHz range the direct
operating point failed, and ngspice's transient fallback cannot move current
through such an inductor, so the op-amp output sat at VDD while the driver gate
stayed at 0 V and the loop gain read 1e-4. The bench now injects a series
voltage between the op-amp output and the driver gate, whose gate side is high
impedance.

The series voltage injection alone then read a phase margin of -127 degrees
at ss_cold: above 2 MHz the driver gate capacitance is no longer a high
impedance against the op-amp's output, and the voltage ratio climbed back
through unity at 180 MHz although the loop gain there is below 0.02. The bench
now runs Middlebrook's double injection (a series voltage, then a shunt
current) and ``benches/post/loop.tcl`` combines the two ratios into the loop
gain, which is exact whatever the impedances at the break.

Operating point by transient fallback
-------------------------------------

The whole filter's operating point does not converge by direct Newton
iteration, gmin stepping or source stepping at ff_cold (and in a few samples
at tt), and ngspice falls back to a 10 us transient. The same blocks alone
converge only after gmin stepping (``bias``, ``rail_pass``) or source stepping
(``tune_loop``). A fallback of 100 us on the ac bench at ff_cold, sample 1,
gave the same VDDI within 0.1 mV as the default 10 us, so the loop has settled
when the analyses start. The cause inside the models was not found.

Biquad Q off target
-------------------

The damping units can only change in steps of G/8, and output conductance adds
about 0.036 G of damping per unit at each node. With 15 fingers in
``biquad_lq`` and 5 in ``biquad_hq`` the ``biquad_ac`` block testbench gives Q of
0.517 (target 0.541) and 1.37 (target 1.307) at tt. The two errors cancel in the
cascade, whose cutoff lies within 1.5% of nominal at tt. 14 and 6 fingers gave
a cutoff 4.5% low, and 14 and 5 gave 0.2 dB of peaking.

Passband gain loss
------------------

With 8 fingers in every input transconductor, output conductance at the B nodes
took 0.83 dB from the DC gain, and the passband gain at fc/5 in the 40 MHz range
came out at -0.998 dB against the -1 dB limit. The input transconductor of
``biquad_lq`` now has 9 fingers, which gives +0.13 dB and +0.02 dB at tt.
