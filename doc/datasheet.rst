gmc_filter: 10, 20 and 40 MHz gm-C anti-alias filter
====================================================

gmc_filter is the anti-alias filter of an ultrasound receive channel on IHP
SG13G2. It is a fourth-order Butterworth lowpass with a cutoff of 10 MHz,
20 MHz or 40 MHz, selected by the RANGE and MID pins, between a 200 ohm
differential source and an ADC whose sampling capacitance is 0.5 pF a side.
The cutoff is not trimmed. An on-chip replica-gm loop holds it against
process, supply and temperature. The PD pin powers a channel down to below
1 uA with MID low, besides its reference current, and the filter is back
within 7 us.

How it works
------------

Every transconductor is a pseudo-differential pair of CMOS inverters (Nauta's
transconductor) on a common rail, VDDI. An inverter's gm rises with its rail,
so a single rail sets the gm of every cell in proportion to its finger count.
Two biquads are cascaded, the low-Q section (Q 0.541) first and the high-Q
section (Q 1.307) second. Each biquad integrates on cap_cmim banks between two
nodes, and each node has its own inverter common-mode load.

The tuning loop compares a replica of four unit transconductors, driven by
V(REFP) - V(REFN) = 300 mV, with a current of 6 IREF injected into its
outputs. A two-stage op-amp drives a PMOS pass device from VDD until the
replica's G equals the injected current over the reference voltage (200 uS a
unit at 20 uA and 300 mV). Every cell on the rail then has the same G per
finger, and the cutoff is set by G over the integrating capacitance. The 40 MHz
range enables a second set of units (B units) beside the A units and removes
the switched part of each capacitor bank, so both ranges share one rail. A
gated unit's rail switches are off, and two keepers hold its inner rails (the
NMOS rail at VDDI, the PMOS rail at VCM), so it draws no current and leaves no
node floating.

MID selects 20 MHz without a block of its own, because the units and the
capacitor banks switch apart. With RANGE low the A units run on the fixed
capacitors (the 40 MHz range's capacitance at the 10 MHz range's power). With
RANGE high both unit sets run on both capacitor parts (the 10 MHz range's
capacitance and noise at the 40 MHz range's power). A gated unit loads its
nodes with less gate capacitance than an enabled one, so each node side has a
small trim capacitor that is switched in while the B units are gated. It keeps
the node capacitance of each setting equal to that of the range it borrows.

PD gates every unit, cuts the bias block's mirrors off the IREF diode and
holds VDDI, VCM and the replica's outputs at VSS, with the pass device's gate
at VDD. The op-amp and the pass device's driver run from VDD, so after PD
falls the tuning loop brings the rail up as it does at power-up.

.. code-block:: text

                 +-------------+      +-------------+
     INP/INN --->| biquad_lq   |----->| biquad_hq   |---> OUTP/OUTN
                 | Q 0.541     |      | Q 1.307     |
                 +-------------+      +-------------+
                   gm_unit, cm_load and cap_bank in each, all on VDDI
     RANGE, MID, PD --> range_driver --> ENA, ENAB (A units, power-down),
                                         EN40, EN40B (B units), SEL10 (capacitor banks)
     IREF, REFP/REFN --> tune_loop (replica, op-amp, pass device, bias) --> VDDI, VCM

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - Differential input, common mode at VCM, from 200 ohm a side
   * - OUTP, OUTN
     - out
     - Differential output, common mode near VCM, for a load of 0.5 pF a side.
       High impedance near VSS in power-down
   * - VCM
     - out
     - Inverter trip point, the common mode that the driving stage must use,
       no DC load. Held at VSS in power-down
   * - RANGE
     - in
     - 0 selects 10 MHz, 1 selects 40 MHz (with MID low), VDD-level CMOS,
       static, settles within 100 us of a change
   * - MID
     - in
     - 1 selects 20 MHz: low power with RANGE low, low noise with RANGE high.
       VDD-level CMOS, static, pull-down of under 1 uA
   * - PD
     - in
     - 1 powers the filter down, 0 runs it. VDD-level CMOS, pull-down of
       under 1 uA
   * - IREF
     - in
     - 20 uA reference current into the pin. In power-down the pin still
       sinks its 20 uA into the input diode, at about 0.9 V
   * - REFP, REFN
     - in
     - Tuning reference, V(REFP) - V(REFN) = 300 mV, centred within 30 mV of
       VCM
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, ground

You can place the filter in an xschem schematic with the symbol
``xschem/gmc_filter.sym``, which has these ports. Its testbench
``xschem/gmc_filter_tb.sch`` drives them at the typical operating conditions,
and ``make testbench-sim`` prints its cutoff.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 22 16 14 18

   * - MID
     - RANGE
     - Cutoff
     - Units and capacitors
     - Noise, typical
     - HD3, typical
     - Power at tt
   * - 0
     - 0
     - 10 MHz
     - A units, fixed and switched
     - 241 uV rms
     - -51.7 dBc
     - 2.66 mW
   * - 1
     - 0
     - 20 MHz, low power
     - A units, fixed
     - 309 uV rms
     - -52.2 dBc
     - 2.66 mW
   * - 1
     - 1
     - 20 MHz, low noise
     - A and B units, fixed and switched
     - 219 uV rms
     - -51.4 dBc
     - 4.03 mW
   * - 0
     - 1
     - 40 MHz
     - A and B units, fixed
     - 292 uV rms
     - -52.1 dBc
     - 4.03 mW

The figures are those of the characteristics table below, at tt, from the
sign-off run named there. The noise is integrated from 10 kHz to twice the
cutoff, and HD3 is at 300 mV pp differential output with the tone at a fifth
of the cutoff.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - IREF
     - --
     - 20 uA
     - --
   * - V(REFP) - V(REFN)
     - --
     - 300 mV
     - --
   * - Reference centre against VCM
     - -30 mV
     - 0
     - +30 mV
   * - Source resistance, per side
     - --
     - 200 ohm
     - --
   * - Load capacitance, per side
     - --
     - 0.5 pF
     - --
   * - Output swing, differential
     - --
     - 300 mV pp
     - 500 mV pp

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Typical is the tt corner (3.3 V, 27 C, typical passives), the mean of its
mismatch samples where a row has them. Minimum and maximum are over the five
corners tt, ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 85 C), ff_hot (3.6 V, 85 C)
and ff_cold (3.6 V, 0 C), with wcs passives at ss and bcs passives at ff, and
over 10 fixed-seed mismatch samples for the cutoff and the supply rejection
in the 10 and 40 MHz settings. The 20 MHz settings and the power-down figures
have no mismatch samples. The supply power is given at tt only. The standby
current is measured with MID low. It counts the filter's VDD pin and the MID
and PD pull-downs, and leaves out the 20 uA into IREF. The noise is from
ngspice's .noise analysis. The filter's figures are simulated with both biquads extracted from
their layout (Magic, capacitance only, finger by finger) and the schematic
netlists of every other block; the Source column says so for each row, and
marks the model's row as the model against that filter. With wire resistance
extracted as well, the high-Q section's Q at tt falls from 1.300 to 1.310 to
1.193 to 1.267, least in the 20 MHz low-noise setting (``make rc-q`` on
commit 438a8d1), which flattens the passband edge; the whole filter was not
simulated with resistance.

Application notes
-----------------

Driving VCM
    VCM is the trip point of a self-shorted unit inverter on VDDI, the common
    mode at which every transconductor works. Bias the driving stage's output
    common mode from it, through a buffer if it draws current, because VCM
    carries no DC load. An input common mode 100 mV off VCM settles at the
    output within the CM settling figure above.

Centring REFP and REFN
    The tuning loop sets G from the large-signal current of the replica at
    150 mV a side. Keep the centre of REFP and REFN within 30 mV of VCM, where
    G stayed within 0.7% of its centred value at every locked corner and within
    0.9% at sf and fs (``make refcentre-all`` on commit 1aee83a). On an earlier
    circuit a centre 0.1 V off moved G by up to 2.9% at sf and 85 C.

Choosing a 20 MHz setting
    Take the low-power setting (MID high, RANGE low) where power counts and
    the low-noise setting (MID and RANGE high) where noise does. MID, like
    RANGE, is static. No run switches MID while the filter runs, so allow the
    100 us that the port table gives RANGE. The real-number model applies a
    change of either after 100 us.

Power-down timing
    Raise PD to power a channel down. The rail is discharged within 0.1 us,
    and from then on the channel draws less than 1 uA from VDD and
    through its PD pin at every corner with MID low, besides the 20 uA that
    IREF still sinks. A MID pin held high draws its own pull-down current as
    well, as much as the PD pin's, so drive MID low while the channel is down
    if the standby current counts. Switch the reference off at its source if
    that current counts. After PD falls, VDDI is within 0.3% of its settled value (the
    cutoff within 1%) in less than 7 us at every corner, against the 20 us
    that the design allows. Hold off conversions for 20 us after PD falls.
    The outputs and VCM sit near VSS while the channel is down, so a driving
    stage that takes its common mode from VCM must be held off too. The
    real-number model holds its outputs at 0 V in power-down and releases
    them 20 us after PD falls.

RANGE timing
    RANGE is static. After a change the rail and the output common mode settle
    within 6 us at the corners recorded (``make range-switch`` on commit
    1aee83a), against the 100 us of the port table. Hold off conversions for 100 us after a change.
    The real-number model applies a change after 100 us.

Start-up
    The rail comes up with VDD and settles within the start-up figure above.
    The op-amp and the pass device's driver run from VDD, so no power-up
    sequence is needed.

Linear range and overload
    HD3 stays below -40 dBc up to 500 mV pp differential at the output at tt,
    ss_cold and ff_cold, and reaches -38.1 dBc at 600 mV pp (``make hd-sweep``
    on commit 1aee83a). An input beyond
    500 mV pp leaves the linear range, and the model flags it on its
    ``overload`` output. After a 1.5 V pp burst the tone is back within 1%
    in less than one period, and the rail within 1 mV after 1.6 us to 4.4 us
    (``make overload`` at tt and ss_cold on commit 1aee83a).

Curves
------

The curves come from ``make datasheet``, which reads the run folders of the
sign-off run named above the characteristics table and of the recorded runs.

.. figure:: plots/response.png

   Response of the whole filter at the five corners, both ranges, from the
   model bench's ac runs of the same sign-off run.

.. figure:: plots/settings.png

   Response of the whole filter in the four settings at tt, from the model
   bench's ac runs of the same sign-off run.

.. figure:: plots/noise.png

   Differential output noise density at the five corners, from ``.noise``.
   Below about 1 MHz it is flicker noise of the inverters.

.. figure:: plots/harmonics.png

   HD3 and HD2 against the differential output swing, tone at fc/5
   (``make hd-sweep`` on commit 1aee83a, no mismatch). With mismatch HD2
   reached -50.4 dBc at 300 mV pp (``make hd3-mc`` on commit 1aee83a).

.. figure:: plots/loop.png

   Gain and phase of the tuning loop in the 10 MHz range at the five corners,
   by Middlebrook's double injection at the op-amp output.

.. figure:: plots/startup.png

   VDDI after a 1 us supply ramp at the five corners, 10 MHz range.

.. figure:: plots/wake.png

   VDDI after PD falls at the five corners, 10 MHz range, from the ``pd``
   testbench of the same sign-off run. While the enables switch, the rail is
   pulled below VSS by their gate coupling (to -55 mV at tt in the 10 MHz
   range, and to -115 mV at ff in the 40 MHz range, too little to turn on a
   junction), then comes up as from a supply ramp.

.. figure:: plots/range_switch.png

   VDDI and the output common mode when RANGE is switched to 10 MHz at 151 us
   and back at 301 us (``make range-switch`` on commit 1aee83a).

.. figure:: plots/overload.png

   Output and rail during and after a 1.5 V pp input burst (``make
   overload`` on commit 1aee83a).

.. figure:: biquad_hq_layout.png

   Layout of the high-Q biquad, 242 x 385 um (0.093 mm2): the capacitor bank
   of node A below, the gm and common-mode cells in three columns in signal
   order, the bank of node B above (``make layout``, ``make layout-png``).

.. figure:: biquad_lq_layout.png

   Layout of the low-Q biquad, 254 x 386 um (0.098 mm2), drawn by the same
   script.

Real-number model
-----------------

``model/gmc_filter.sv`` is a timed real-number SystemVerilog model for
chip-level simulation. It compiles in Icarus Verilog (``-g2012``) and passes
``verilator --lint-only --timing``. Each biquad is a state equation with its
natural frequency, Q and DC gain, integrated by the trapezoidal rule at a
fixed step of 0.1 ns. Each section adds white Gaussian noise at its input,
scaled to its own output noise density, so the cascade shapes it as the
transistors do above the flicker corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port or parameter
     - Type
     - Description
   * - ``inp``, ``inn``, ``vcm``
     - input real
     - Differential input and the common-mode reference (VCM)
   * - ``range40``, ``mid``
     - input logic
     - The RANGE and MID pins, applied after ``RANGE_SETTLE``; a floating
       pin reads low
   * - ``pd``
     - input logic
     - The PD pin: high holds both outputs at 0 V, and a release takes effect
       after ``WAKE``, with the sections starting from rest
   * - ``outp``, ``outn``
     - output real
     - ``vcm`` plus and minus half the differential output, 0 V in
       power-down
   * - ``overload``
     - output logic
     - Asserted while the input is outside the linear range
   * - ``STEP``
     - real, 0.1 ns
     - Integration step
   * - ``RANGE_SETTLE``
     - real, 100 us
     - Delay before a RANGE or MID change takes effect, the port table's
       settling time
   * - ``WAKE``
     - real, 20 us
     - Delay from PD falling to the outputs' release, the wake-up time that
       the design allows
   * - ``VIN_DM_MAX``
     - real, 0.25 V
     - Largest differential input (500 mV pp)
   * - ``VCM_WINDOW``
     - real, 0.1 V
     - Largest input common mode offset from ``vcm``

The section parameters are read at time 0 from the file that the plusarg
``+gmc_params=FILE`` names. ``+gmc_seed=N`` sets the noise seed and
``+gmc_noise=0`` turns the noise off. The model bench (``benches/model.tcl``)
writes such a file at every corner and setting of the sign-off run, from ac
and ``.noise`` runs of the whole filter with its tuning loop and bias running.
Each of its files holds the sections of its own setting, under the keys
``lq10_``, ``lq40_``, ``lq20l_`` (MID high, RANGE low) and ``lq20n_`` (MID and
RANGE high), and ``hq`` likewise. ``model/example_tt.params`` holds all four
settings at tt. Run ``make model`` to see the model work without the kit. A
file may hold any of the settings, and every key of a setting it holds must
be given exactly once. A missing, repeated or unknown key, a value that cannot
be read, or a setting that the file does not hold stops the simulation with
an error.

The model's cutoff agrees with the transistors' within 0.18% at every
corner and in every setting (rows model_fc and model_fc20 of the sign-off run
named above the characteristics table). From 1 MHz to twice the cutoff its output noise is
within 5% of the transistors' at tt. Below about 1 MHz it lacks the
inverters' flicker noise. ``make model-records`` made the curves below at tt
on commit dc2e672.

.. figure:: plots/model_noise.png

   Differential output noise density of the model (Welch's method, 30.5 kHz
   bins) against the transistors' ``.noise`` at tt.

.. figure:: plots/model_step.png

   Step response of the model to 100 mV differential, and the group delay of
   its sections. The group delay is 41.4 ns (10 MHz range) and 10.4 ns
   (40 MHz range) at low frequency and peaks at 62.0 ns and 15.4 ns near the
   cutoff.
