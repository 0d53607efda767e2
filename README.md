# sylinvgmcfilter: inverter gm-C anti-alias filter for IHP SG13G2

sylinvgmcfilter is the anti-alias filter of an ultrasound receive channel. It is a
fourth-order Butterworth gm-C lowpass with a 10 MHz and a 40 MHz cutoff, selected by
the RANGE pin, and two 20 MHz settings (low power and low noise) selected by the MID
pin. The PD pin powers a channel down to below 1 uA with MID low, besides its 20 uA
reference current, and the filter is back within 7 us after PD falls. Every transconductor is Nauta's pseudo-differential CMOS inverter
pair with its own inverter common-mode network. A replica-gm loop sets the inverter
rail VDDI through a PMOS pass device, so every cell's gm is tied to IREF over the
reference voltage. Devices are sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rhigh on a
3.0 V to 3.6 V supply, 0 C to 85 C.

```
             +-------------+      +-------------+
 INP/INN --->| biquad_lq   |----->| biquad_hq   |---> OUTP/OUTN (ADC, 0.5 pF a side)
 (200 ohm)   | Q 0.541     |      | Q 1.307     |
             +-------------+      +-------------+
               gm_unit, cm_load, cap_bank in each, all on VDDI
 RANGE, MID, PD --> [range_driver] --> ENA, ENAB (A units, power-down), EN40, EN40B (B units),
                                      SEL10 (capacitor banks)
 IREF, REFP/REFN --> [tune_loop: replica, tune_opamp, rail_pass, bias] --> VDDI, VCM
```

## Results

The table is `build/signoff/filter/spec/table.md` of `signoff run
signoff/filter.toml` in the clean-clone run of `.ci/run` on commit 3db5e13, at
the five locked corners (tt, ss_cold, ss_hot, ff_hot, ff_cold), both ranges and
both 20 MHz settings, with 10 fixed-seed mismatch samples for fc_error, psrr and
the two operating-point rows. The verdict was SIGNOFF PASS. The datasheet
(`doc/datasheet.rst`) and its characteristics table come from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency against 10 MHz or 40 MHz, untrimmed, with the extracted high-Q biquad | at least -20, at most 20 | 13.209 | % | ff_cold range40=0 sample 4 | -9.9306 | 13.209 | met |
| integrated differential output noise, 10 kHz to twice the cutoff, from .noise | at most 450 | 324.49 | uV rms | ff_hot range40=1 | 228.57 | 324.49 | met |
| integrated differential output noise, stretch | at most 350 | 324.49 | uV rms | ff_hot range40=1 | 228.57 | 324.49 | met (stretch) |
| HD3 at 300 mV peak-to-peak differential output, tone at one fifth of the cutoff, transient | at most -40 | -49.963 | dBc | ss_cold range40=0 | -54.427 | -49.963 | met |
| HD3 at 300 mV peak-to-peak differential output, stretch | at most -46 | -49.963 | dBc | ss_cold range40=0 | -54.427 | -49.963 | met (stretch) |
| supply power in the 40 MHz range, from a transient | at most 7 | 4.0339 | mW | tt range40=1 | 4.0339 | 4.0339 | met |
| supply power in the 10 MHz range, from a transient | at most 4 | 2.6561 | mW | tt range40=0 | 2.6561 | 2.6561 | met |
| differential supply rejection at 1 MHz, over fixed-seed mismatch samples | at least 30 | 55.833 | dB | ff_cold range40=0 sample 5 | 55.833 | 82.009 | met |
| phase margin of the replica-gm tuning loop | at least 50 | 61.059 | deg | ff_cold range40=0 | 61.059 | 83.299 | met |
| 1 when the tuning loop brings the rail up from 0 V and settles on its target | at least 1 | 1 |  | tt range40=0 | 1 | 1 | met |
| output common mode settled within 5 mV after a 100 mV input common-mode step | at most 1000 | 161.91 | ns | ss_cold range40=0 | 29.64 | 161.91 | met |
| differential gain at one fifth of the cutoff, whole filter by transient | at least -1, at most 1 | 0.25693 | dB | tt range40=0 | 0.1763 | 0.25693 | met |
| rejection at four times the nominal cutoff against the passband tone, whole filter by transient | at least 30 | 44.963 | dB | ff_cold range40=0 | 44.963 | 51.091 | met |
| model cutoff against the transistors' cutoff at the same corner | at least -5, at most 5 | 0.16948 | % | ff_hot range40=0 | 0.011702 | 0.16948 | met |
| supply current in power-down besides the IREF path: the filter's VDD pin and the MID and PD pull-downs | at most 5 | 0.9492 | uA | ff_cold range40=0 | 0.37694 | 0.9492 | met |
| VDDI within 0.3% of its settled value after PD falls | at most 20 | 6.8422 | us | ss_hot range40=1 | 3.9798 | 6.8422 | met |
| analyses that fell back to a transient operating point, ac bench | at most 0 | 0 |  | tt range40=0 sample 1 | 0 | 0 | met |
| analyses that fell back to a transient operating point, psrr bench | at most 0 | 0 |  | tt range40=0 sample 1 | 0 | 0 | met |
| HD2 at 300 mV peak-to-peak differential output, tone at one fifth of the cutoff, transient, without mismatch | at most -80 | -83.754 | dBc | ss_cold range40=1 | -99.794 | -83.754 | met |
| -3 dB frequency against 20 MHz in both 20 MHz settings, untrimmed | at least -20, at most 20 | 9.0682 | % | ff_cold mid=1 range40=1 | -8.9886 | 9.0682 | met |
| integrated differential output noise, 10 kHz to 40 MHz, in both 20 MHz settings | at most 450 | 342.17 | uV rms | ff_hot mid=1 range40=0 | 205.87 | 342.17 | met |
| HD3 at 300 mV peak-to-peak differential output, 4 MHz tone, in both 20 MHz settings | at most -40 | -49.722 | dBc | ss_cold mid=1 range40=1 | -54.511 | -49.722 | met |
| supply power in the 20 MHz low-power setting (MID high, RANGE low), the 10 MHz range's limit | at most 4 | 2.6561 | mW | tt mid=1 range40=0 | 2.6561 | 2.6561 | met |
| supply power in the 20 MHz low-noise setting (MID high, RANGE high), the 40 MHz range's limit | at most 7 | 4.0339 | mW | tt mid=1 range40=1 | 4.0339 | 4.0339 | met |
| model cutoff against the transistors' cutoff at the same corner, 20 MHz settings | at least -5, at most 5 | 0.17134 | % | ss_cold mid=1 range40=1 | 0.049962 | 0.17134 | met |

The fc_error, noise, hd3, psrr, cm_step and function figures are simulated on the
two extracted biquads (Magic, capacitance only) and the schematic netlists of
every other block. The first row's words "with the extracted high-Q biquad" are
the specification's; both biquads are extracted. The power, loop and start-up figures use the same netlists.
The model row compares the real-number model, fitted at each corner, with the
whole filter's ac cutoff in the same run. The rows after the model row are the
project's own. Two hold the power-down: the standby current from VDD and through
the MID and PD pull-downs (the 20 uA into IREF is left out, because the pin keeps
sinking it), and the time after PD falls until VDDI is within 0.3% of its settled
value. Two count the analyses whose operating point came from ngspice's transient
fallback rather than Newton, one holds HD2, which one-sided wiring or a P/N skew
raises, and the last six hold the 20 MHz settings to the specification's limits of
the ranges (cutoff, noise and HD3 at every corner, power at tt, the model's cutoff)
without mismatch samples. Power at tt is 2.66 mW in the 10 MHz range and 4.03 mW in the
40 MHz range, 34% and 42% below the limits. Every item not built or not met is listed in
`signoff/pending`, which CI prints. It holds one row, which no sign-off
configuration runs: the high-Q biquad's Q with wire resistance extracted as
well, 1.193 in the 20 MHz low-noise setting at tt against the 1.2 of `hq_q`
(`make rc-q`, doc/runs.rst, "Q with wire resistance"); the extraction puts
about 200 ohm between each node's capacitor units and its transistors.
`signoff run signoff/biquad_hq.toml` and `signoff run signoff/biquad_lq.toml` sign
off each drawn biquad alone: DRC, LVS, capacitance extraction, its Q on the
extracted netlist at every corner in every setting (1.284 to 1.320 high-Q, 0.537 to
0.546 low-Q, both SIGNOFF PASS), the low-Q section's DC gain, and the worst
centroid offset of its capacitor arrays, read from the built GDS (0 um as drawn,
at most 0.5 um).

The filter holds 29,961 um2 of cap_cmim, summed from its netlists by `make
cap-area`: 14,013 um2 in the four capacitor banks (trim capacitors included),
14,283 um2 of rail decoupling (three 7.1 pF capacitors, sized by the 2f rail
ripple) and 1,665 um2 for the op-amp's Miller capacitor. The first circuit had
56,000 um2, most of it in 50 pF of decoupling.

Both biquads are drawn by one Magic script (`layout/biquad.tcl`, `make layout`):
the capacitor array of node A at the bottom, the twelve gm and common-mode cells
in three columns in signal order, and the array of node B upside down at the top.
Every row of fingers is in common-centroid order, the P and N buses are mirror
images of each other, and the VDDI and VSS straps are 5.5 um wide. The drawn
high-Q biquad occupies 0.093 mm2 (242 x 385 um) and the low-Q biquad 0.098 mm2
(254 x 386 um), `biquad_hq.area_um2` and `biquad_lq.area_um2` of the same CI run;
the high-Q biquad was a 270 x 571 um column (0.154 mm2) before. The capacitor
banks with their switch rows take 216 x 110 um each, so the blocks are about twice
the 0.05 mm2 planned for them. `make layout` prints the extracted wiring of each
node pair (high-Q: AP/AN 295.9/295.7 fF, OUTP/OUTN 222.3/219.1 fF; low-Q: AP/AN
339.3/339.2 fF, OUTP/OUTN 215.9/212.5 fF), the straps' IR drop at peak current
(at most 0.89 mV high-Q and 0.96 mV low-Q) and the centroid offset of every matched
group of fingers and capacitor units.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45,
xschem, Magic, KLayout, Netgen, Icarus Verilog 13 (Debian's Icarus 12 cannot
compile the model), Verilator, tclsh 8.6, GNU make, and `signoff`, the sign-off command that this
project needs. Only the last line of `signoff run`, SIGNOFF PASS, is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Simulate the filter at typical, both ranges, and print its figures (the power-down
testbench included):

    make sim-tt

Run the tests of the measurement code:

    make test

Other targets:

| Target | What it does |
|---|---|
| `make netlists` | netlists every leaf schematic into `build/netlist/CELL.spice` |
| `make cap-area` | sums the MIM capacitor area of the whole filter from its netlists |
| `make testbench` | netlists the symbol's testbench (`xschem/gmc_filter_tb.sch`) into `build/testbench/` |
| `make testbench-sim` | runs that testbench at tt with ngspice and prints its -3 dB frequency (`fc_hz`) |
| `make signoff` | `signoff run signoff/filter.toml`, every row at every corner |
| `make refcentre` | loop and startup benches at tt with the reference centre 30 mV below and above VCM, the edges of its tolerance |
| `make model` | compiles the real-number model (`model/gmc_filter.sv`) in Icarus and runs its testbench in the four settings, through a power-down and with pin edges on the model's step grid, from `model/example_tt.params`, without the kit |
| `make model-lint` | lints the model and its testbench with Verilator |
| `make datasheet` | the datasheet's curves (`doc/plots/`, gnuplot) and characteristics table (`doc/characteristics.rst`) from a whole sign-off run (`RUN`, default `build/signoff/filter/spec`) and the recorded runs in `build/records/` |
| `make layout` | draws both biquads with one Magic script (`layout/biquad.tcl`) into `build/layout/biquad_hq.gds` and `biquad_lq.gds`, prints each block's area, the extracted capacitance of each node pair, the supply straps' IR drop and the centroid offsets of every matched group, and writes their LVS netlists |
| `make layout-png` | renders `doc/biquad_hq_layout.png` and `doc/biquad_lq_layout.png` from the built GDS with KLayout (`layout/render.py`) |
| `make railstep` | a 100 uA rail load step at tt, both ranges |
| `make block BENCH=name` | one block bench of `benches/blocks/` at tt, in `build/run/name` |
| `make crossings` | every block bench, ac and hd3 once at each crossing corner, both ranges where a bench has them |
| `make range-switch` | RANGE switched from 40 MHz to 10 MHz and back while running, at ss_cold, ss_hot and ff_cold |
| `make startup-1ms` | start-up from a 1 ms supply ramp at every locked corner, both ranges |
| `make tune-mc` | the tuning loop alone, 100 mismatch samples at tt in both rail loads: sigma of G, op-amp offset and VDDI |
| `make hd3-mc` | HD3 and HD2 with 10 mismatch samples at ss_cold and ff_cold, both ranges |
| `make refcentre-all`, `make railstep-all` | `make refcentre` and `make railstep` at every locked corner, and the replica's G with the centre off VCM there and at sf and fs |
| `make psrr-crossing` | supply rejection with 10 mismatch samples at ff, 3.0 V and 85 C |
| `make hd-sweep` | HD3 and HD2 at output swings of 100 mV to 600 mV peak-to-peak differential, at tt, ss_cold and ff_cold, both ranges |
| `make model-records` | the model bench and .noise at tt, then the model's noise spectrum against the transistors', its step response and group delay |
| `make rc-q` | Q of each drawn biquad at tt in the four settings with wire resistance extracted as well, from copies of their sign-off configurations |
| `make overload` | a 1.5 V peak-to-peak input burst and the recovery after it, at tt and ss_cold, both ranges |

The last twelve targets make recorded runs outside sign-off, whose results are in
`doc/runs.rst` and `doc/crossings.rst`. `make refcentre-all` and
`make railstep-all` use `signoff/filter.toml`. The others use `benches/records.toml`,
which adds the crossing corners (ss and ff devices against the other passives, sf,
fs, and ff at 3.0 V and 85 C) to the locked ones. CI does not run that file, and
its rows gate nothing. Each target uses at most 4 cores (`RECORD_JOBS`), prints a
table of every figure by corner and leaves it in `build/records/`. `CORNERS`,
`RANGES` and `SAMPLES` replace a target's own, for example
`make range-switch CORNERS=tt`.

CI (`.ci/run`) installs the Debian packages it uses, builds the netlists and the
layout, runs `signoff run` on each configuration in `signoff/` side by side with
`make test`, prints their logs and `signoff/pending`. On a clean clone of commit
9c4f2f8, with 8 cores, an empty HOME and nothing else running, it gave SIGNOFF
PASS for all three configurations, the same specification table as the run
of 3db5e13 above, and 526 passed tests, and took 952 s in all: 911 s for the
filter's specification, 37 s for its planted fault, and, beside them, 54 s and
73 s for the two biquads' own rows with their DRC, LVS and faults, and the
tests. The same CI took 1088 s on 3db5e13 and 1048 s on 6d72813, with the same
circuit and testbenches, so its time scatters by about 15%. That is over the
15 minutes that CI should take. The
specification took 459 s on commit 081fdc6, with only the high-Q biquad
extracted: with both cores extracted finger by finger the filter holds 1,676
transistors, and ngspice spends about 5 s of a 9 s ac run reading the kit's
models and expanding their subcircuits, for each of the specification's 324
runs. Three ways to cut it were tried and not kept (doc/failures.rst, "Two
extracted cores doubled the simulation time"): the KLU solver, four times
slower; parallel fingers merged with `m`, which the kit's mismatch model draws
once per merged device; and shorter function and hd3 runs, whose figures
moved. The common-mode step run was kept at half its time points
(doc/runs.rst, "Testbench lengths").

Each configuration also plants its faults, patches under `tests/faults/` that
`signoff run` applies to a copy, rebuilding what the patch touches. In
`signoff/filter.toml` the range driver passes MID where it should pass RANGE to
the B-unit enables, so the 20 MHz low-power setting lands near 40 MHz, which
`fc20` must catch in ten short ac runs. In `signoff/biquad_hq.toml` the gates of
one P/N finger pair are swapped in every drawn gm_unit, which LVS must catch, and
the capacitor array of node A is drawn with its P units in one half (86.7 um
off), which `hq_centroid` must catch. In `signoff/biquad_lq.toml` the low-Q
biquad's output common-mode loads get three self-connected and five
cross-coupled fingers, and its input transconductor 18 fingers in place of 9;
with the layout redrawn, `lq_gain` must catch both (5.7 dB to 6.5 dB against
0.4 dB to 0.5 dB). With `--only faults` the check first runs the whole
specification on a clean copy, which takes as long as the sign-off itself.

## Ports of gmc_filter

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | differential input, common mode at VCM, driven from 200 ohm a side |
| OUTP, OUTN | out | differential output, each loaded by 0.5 pF |
| VCM | out | inverter trip point, the common mode the driving stage must use, no DC load |
| RANGE | in | 0 selects 10 MHz, 1 selects 40 MHz (MID low), VDD-level CMOS, static, settles within 100 us of a change |
| MID | in | 1 selects 20 MHz: low power (A units, fixed capacitors) with RANGE 0, low noise (A and B units, both capacitor parts) with RANGE 1. VDD-level CMOS, static, pull-down |
| PD | in | 1 powers the filter down: every unit gated, VDDI, VCM and the outputs near VSS, under 1 uA from VDD and the pins besides IREF, with MID low. 0 runs it, with VDDI within 0.3% 7 us after PD falls. VDD-level CMOS, pull-down |
| IREF | in | 20 uA into the pin, which keeps sinking it into its diode in power-down |
| REFP, REFN | in | tuning reference, V(REFP) - V(REFN) = 300 mV, centred within 30 mV of VCM |
| VDD, VSS | supply | 3.0 V to 3.6 V, ground |

To place the filter in your own schematic, use `xschem/gmc_filter.sym`. It is
netlisted as an instance of gmc_filter and a `.include spice/gmc_filter.spice`,
so your deck must also include the leaf netlists of `make netlists` and must be
run with the project root on ngspice's source path, as `xschem/gmc_filter_tb.sch`
and `make testbench-sim` show.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: gm_unit, cm_load, cap_bank, range_driver, tune_opamp, rail_pass, bias, the whole filter's symbol (`gmc_filter.sym`) and its ac testbench (`gmc_filter_tb.sch`) |
| `spice/` | levels above the leaves: biquad_lq, biquad_hq, tune_loop, gmc_filter (with gmc_core, the filter with the tuning loop open for the loop bench) |
| `benches/` | whole-filter testbenches, their shared fixture, their measurement scripts (`benches/post/`) and the configuration of the recorded runs (`records.toml`) |
| `benches/blocks/` | block testbenches: one unit's gm and flicker corner, each biquad's Q, w0, DC gain and CM loop gain, the capacitor arrays' centroids read from the GDS (`centroid.py`), the op-amp's open loop, the tuning loop alone and under mismatch |
| `tools/` | the measurement library used by `benches/post/`, and the scripts that run and tabulate the recorded runs |
| `tests/` | tests of the measurement code, and the planted faults of sign-off (`tests/faults/`) |
| `signoff/` | sign-off configurations (`filter.toml` for the whole filter, `biquad_hq.toml` and `biquad_lq.toml` for the drawn biquads), the locked limits and the pending list |
| `layout/` | the Magic script that draws both biquads, and the script that renders their pictures |
| `model/` | the real-number SystemVerilog model, its testbench and example parameters |
| `doc/` | the datasheet (`doc/datasheet.rst`, curves in `doc/plots/`), design review table, design failures, recorded runs (`doc/runs.rst`), crossings (`doc/crossings.rst`), layout pictures |
