# TIQ flash converter

A 4-bit, 100 kS/s flash ADC for IHP SG13G2 that averages a few microwatts from 1.2 V. It is the
always-on analog watchdog of a microcontroller: it converts a sensor or a divided rail while the core
sleeps. Its fifteen comparators are threshold-inverter quantizers (TIQ). Each threshold is the
switching voltage of a ratioed inverter, set by the widths and lengths of its two devices, so the
converter has no resistor ladder and no reference. Every inverter of the bank is gated by the strobe
and draws current only during 50 ns of each 10 us conversion. All devices are sg13_lv.

```
            smp ─┐                           stb ─┐
                 ▼                                 ▼
           ┌───────────┐ smp_t, smp_c     ┌──────────────┐ en, en_b, en_w
           │ tiq_clkbuf│─────────┐        │  (tiq_clkbuf)│────────────┬──────────────┐
           └───────────┘         ▼        └──────────────┘            ▼              ▼
vin ──────────────────────► ┌──────────┐ vh ┌──────────────────┐ t1..t15  ┌──────────────┐ q1..q15  ┌─────────────┐
                            │tiq_sample│───►│ tiq_array        │ tb1..tb15│ 15 x         │ qb1..qb15│ tiq_encoder │──► b3..b0
                            │ TG + CMIM│    │ 15 TIQ channels  │─────────►│ tiq_latch    │─────────►│ 2:1 TG muxes│
                            └──────────┘    │ + 2 end dummies  │          └──────────────┘          └─────────────┘
                                            └──────────────────┘
```

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the
device. `spice/tiq_adc.sp` only wires them. The array is drawn (see Layout), and every bench of the
converter simulates its extracted netlist.

| Block | Contents |
|---|---|
| tiq_clkbuf | inverter chains for the sample switch (smp_t, smp_c) and for the strobe (en for footers, en_b for headers), and the latches' late write enable en_w, which rises 11 to 22 ns after en over the specification's ranges (15 ns at typical) and falls 1 to 3 ns after it |
| tiq_sample | 8/16 um transmission gate with half-size dummies on vh, 20 pF cap_cmim hold capacitor (five 4 pF plates) |
| tiq_array | fifteen channels and a dummy at each end. A channel is a ratioed first inverter with drain-side gating, an unratioed second inverter and a two-inverter gain booster. A minimum-size tri-state keeper from t holds the first inverter's output while the strobe is low, so every node of a channel stays at the answer that its latch stores |
| tiq_latch | cross-coupled latch, written through nMOS stacks that open while en_w is high, so a channel's glitch at the strobe's rise never reaches the latch |
| tiq_encoder | thermometer to binary by 2:1 transmission-gate multiplexers, buffered outputs |

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | in | analog input, 0.2 V to 1.0 V range of thresholds |
| smp | in | high to track, falls to hold (t0) |
| stb | in | strobe, high from t0 + 50 ns to t0 + 100 ns |
| b3..b0 | out | binary code, stable from the fall of stb to the next strobe |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Timing

One conversion takes one period of the sample clock, 10 us at 100 kS/s. The times are those of a
20 MHz sequencer clock.

| Phase | Start | Length | Action |
|---|---|---|---|
| track | smp rises | rest of the period | the switch follows vin onto the hold capacitor |
| hold | smp falls (t0) | 50 ns | the switch opens and vh settles |
| strobe | stb rises (t0 + 50 ns) | 50 ns | the array is enabled and the latches are transparent; the code must be valid 40 ns after the edge |
| latch | stb falls (t0 + 100 ns) | to the next strobe | the latches hold and the array draws only leakage |
| capture | t0 + 150 ns | one clock | the code is registered and smp rises again |

## Layout

`layout/tiq_array.py` draws tiq_array with the kit's PCells from the sizes in `spice/tiq_array.sp`
and writes `build/gds/tiq_array.gds` (`make layout`). The seventeen columns (a dummy, channels 1 to
15, a dummy) stand 8 um apart in one orientation along a single vh bus on Metal1, the pMOS half
mirrored over the nMOS half. Each half has one row of first-inverter devices at its outer edge and
one row of gating, keeper, second-inverter and booster devices beside the bus, so o1, o2, tb and t
each cross the bus once on a short Metal3 wire of their own. en and en_b run on Metal4 rails, and t
and tb leave on Metal3 at the nMOS edge, where they are labelled with the other ports. A substrate
tie row on each half keeps every N+ area within 20 um of a tie. The array is 136.0 um by 23.7 um
(3222 um2), and its wiring adds 1.8 fF to each o1, with 0.24 fF from o1 to o2.

![tiq_array layout](doc/tiq_array_layout.png)

`signoff/tiq_array.toml` holds the drawn array to the kit's KLayout DRC deck, to LVS against the
schematic, and to the specification's DNL row with the extracted array alone, loaded by its latches.
`layout/rules.py` measures two of the kit's rules on the drawn array itself: LU.b, where every part
of an N+ area must lie within 20 um of a substrate tie (checked on a 0.5 um grid), and the
wide-metal spacing rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR. The planted layout
fault (`tests/faults/gate_off_vh.patch`) leaves the gate contact of channel 8's input pMOS off the
vh bus, and LVS must catch it.

## Results

The extracted figures come from the last run of `bash .ci/run`, on commit "Check the bank's sweeps
that start from a transient operating point, and run the sign-off configurations side by side", in
a fresh clone with an empty HOME on an 8-core machine. It took 28.8 minutes. `signoff/tiq_adc.toml`
ended in `SIGNOFF OPEN`: every row that is built was met with the array extracted, the planted fault
(channels 7 and 8 exchanged) was caught, and only the rows of the model, the sequencer and its flow,
which are not built yet, stayed open as listed in `signoff/pending`. `signoff/tiq_array.toml` and
`signoff/tiq_crossings.toml` ended in `SIGNOFF PASS`. Only `SIGNOFF PASS` is signed off.

The schematic figures come from `signoff sim signoff/tiq_adc.toml bank noise idle decision ramp
--schematic -j 2` with TIQ_JOBS=4, on commit "Share one late write enable among the latches, and
hold the step to 1 ns over the strobe's first 30 ns", whose circuits and decks are those of the CI
run. Where the two runs differ, a cell gives the extracted figure first and the schematic one after
the slash.

| Figure | Limit | tt 1.2 V 27 C | ss 1.08 V -40 C | ff 1.32 V 85 C | sf 1.32 V 85 C | fs 1.08 V 85 C |
|---|---|---|---|---|---|---|
| lowest threshold (V) | at least 0.2 | 0.401 | 0.396 | 0.415 | 0.451 | 0.330 |
| highest threshold (V) | at most 1.0 | 0.756 | 0.610 | 0.918 | 0.914 | 0.670 |
| span T15 - T1 (V) | at least 0.25 at tt, 0.1 elsewhere | 0.355 | 0.214 | 0.503 | 0.463 | 0.340 |
| LSB (mV) |  | 25.4 | 15.3 | 36.0 | 33.0 | 24.3 |
| largest \|DNL\|, endpoint fit (LSB) | at most 0.75 | 0.034 | 0.047 | 0.029 | 0.046 | 0.050 |
| missing codes | 0 | 0 | 0 | 0 | 0 | 0 |
| ramp code errors | 0 (the project's row at every corner) | 0 | 0 | 0 | 0 | 0 |
| ramp sequence faults | 0 | 0 | 0 | 0 | 0 | 0 |
| ramp latch moves | 0 (the project's row) | 0 | 0 | 0 | 0 | 0 |
| average power at 100 kS/s (uW) | at most 10 at tt | 0.524 / 0.485 | 0.220 / 0.188 | 1.52 / 1.48 | 0.907 / 0.861 | 0.418 / 0.387 |
| charge per conversion (pC) |  | 4.36 / 4.04 | 2.03 / 1.74 | 11.5 / 11.2 | 6.87 / 6.52 | 3.87 / 3.58 |
| decision time, 0.25 LSB overdrive (ns) | at most 40 at ss | 16.4 / 16.3 | 24.3 / 21.2 | 19.9 | 20.8 | 21.8 / 21.7 |
| decision cases wrong at the strobe's fall | 0 (the project's row) | 0 | 0 | 0 | 0 | 0 |
| held error, vin at sampling to vh at decision (LSB) | at most 0.1 (the project's row) | 0.074 / 0.071 | 0.077 / 0.074 | 0.075 / 0.074 | 0.067 / 0.065 | 0.065 / 0.062 |
| decision latch moves | 0 (the project's row) | 0 | 0 | 0 | 0 | 0 |
| kick on vh, decision bench (mV) |  | 1.89 / 1.83 | 1.20 / 1.14 | 2.69 / 2.62 | 2.25 / 2.17 | 1.59 / 1.53 |
| supply current, strobe low (uA) | at most 1 at ff (the project's row: every corner) | 0.0136 / 0.0137 | 0.00116 / 0.00114 | 0.508 / 0.510 | 0.141 / 0.142 | 0.0988 / 0.0990 |
| latches off their rails after idle conversions | 0 (the project's row) | 0 | 0 | 0 | 0 | 0 |
| transition noise, estimate (LSB rms) | at most 0.1 | 0.0022 | 0.0028 / 0.0029 | 0.0019 | 0.0020 / 0.0021 | 0.0027 |

Over 20 mismatch seeds at tt and at ss 1.08 V -40 C the bank had no missing code, and its largest
\|DNL\| was 0.270 LSB at tt and 0.413 LSB at ss with the array extracted (0.242 and 0.410 LSB on
the schematic). The limit is 0.75 LSB. Earlier runs, with the same array, gave 0.208 and 0.384 LSB
extracted. The likely reason, which was not checked, is that the seeds draw in netlist order and the
shared write enable removed devices from the netlist. Two of the sweeps at tt
(seeds 11 and 15) started from ngspice's transient operating point, with every channel output on
its rail at the first point.

In the same CI run `signoff/tiq_array.toml` found the drawn array DRC clean in the kit's KLayout
deck and matched to its schematic in LVS, gave a DNL of at most 0.050 LSB over the five corners with
the array alone, and caught the planted layout fault by LVS. The project's own LU.b and wide-metal
checks found no violation (`make rules`). The results at the crossings of the specification's ranges
are in doc/crossings.rst.

The code sequence of the ramp at typical, from the same CI run (extracted array):

![ramp codes](doc/ramp_codes.png)

CPU time of ngspice for each command bench in the same CI run, as each bench prints it, with the
extra runs after a stop in parentheses. The configurations and benches ran side by side, so these
times include the slowdown of a loaded machine. The bank and noise decks are single ngspice runs
whose time signoff does not print.

| Bench | tt 1.2 V 27 C | ss 1.08 V -40 C | ff 1.32 V 85 C |
|---|---|---|---|
| idle (min) | 1.6 (0) | 1.9 (0) | 1.7 (0) |
| decision (min) | 13.9 (1) | 16.2 (0) | 13.5 (0) |
| ramp (min) | 18.2 (1) | 22.9 (2) | 20.7 (2) |

## Use

On a fresh machine of this project's kind (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with venv):

```
make              # converts the 128-conversion ramp at typical and plots the code sequence into build/
make test         # what CI runs: the unit tests, the layout and its rule checks, then signoff on
                  # every configuration in signoff/, side by side, each log printed when all end
make -j2 crossings  # the shortest benches at the crossings of the specification's ranges, outside CI
make layout-plot  # redraws doc/tiq_array_layout.png
```

`make` needs numpy and matplotlib, and the layout needs the klayout module (`pip install -r
requirements.txt`). `.ci/run` makes a venv with them and calls `make test`.

Sign-off needs the `signoff` command, which is installed on the project's machines and is not part of
this repository. `signoff run signoff/tiq_adc.toml` simulates every bench at its corners and holds
each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A run whose failed
items are all listed in `signoff/pending` ends in `SIGNOFF OPEN`, and `make test` prints that list
before it starts.

## Benches

The benches are plain ngspice decks in `benches/` and Python command benches in `tiqadc/`, which
write their own decks around the corner's header and the blocks' netlists. Every bench drives vin
through 1 kohm into 1 pF of pin capacitance, drives smp and stb from sources with 1 ns edges through
kit buffers (sg13g2_buf_1), loads b0 to b3 with kit flip-flops (sg13g2_dfrbpq_1) and runs the kit
cells from their own supply. A deck also runs by hand (`ngspice -b benches/bank.sp` beside the kit's
`.spiceinit`, with `PDK=ihp-sg13g2`), and `python3 -m tiqadc.bench_ramp` runs the ramp at typical.

| Bench | Circuit | Figures |
|---|---|---|
| bank | clkbuf, array and fifteen latches, strobe held on, DC sweep of vin in 0.5 mV steps | thr_first_v, thr_last_v, span_v, dnl_max_lsb, missing_codes |
| ramp | whole converter, DC thresholds first, then 128 conversions over a staircase from 1.5 LSB below T1 to 1.5 LSB above T15 | code_errors, sequence_faults, power_uw, charge_pc, kick_mv, latch_moves |
| decision | whole converter, each threshold at 0.25 LSB on either side, each case after a conversion at the other end of the range, and channels 1, 8 and 15 again after 1 ms with the strobe low | t_valid_ns, wrong_codes, kick_mv, held_error_lsb, latch_moves |
| idle | whole converter, two conversions, then 30 us tracking and 30 us holding with the strobe low, at 10%, 50% and 90% of vdd (`benches/idle.sp`, run by `tiqadc/bench_idle.py`) | i_idle_ua, unsettled_latches |
| noise | bank at each channel's bias, where the first inverter's output equals the second inverter's trip level, .noise from 1 kHz to 10 MHz divided by the stage's gain, plus kT/C of the hold capacitor | noise_lsb |
| array bank | the drawn array alone (`signoff/tiq_array.toml`), loaded by fifteen latches, strobe held on | dnl_max_lsb |

A threshold is the vin at which tk crosses vdd/2. One LSB is (T15 - T1)/14 at that corner and seed.
thr_first_v and thr_last_v are the lowest and the highest threshold. A code error is a judged
conversion (input at least 0.25 LSB from every threshold) whose code differs from the one that the
bench's own DC thresholds give. The code is valid once b0 to b3 equal that code, each within 10% of
its rail, until the strobe falls. A code still wrong at the strobe's fall counts in wrong_codes and
sets t_valid_ns to the whole strobe. held_error_lsb is the largest difference between vh at the
strobe's fall and vin at the sampling instant. latch_moves counts latch outputs that cross
mid-supply in a strobe whose answer equals the stored one, or that sit off their rails just before
the rise or 10 ns after the fall. A latch whose threshold lies within 0.25 LSB of the input is left
out of that count, as of the code's judgement. unsettled_latches counts latch outputs off their rails after the
two conversions at each level of the idle bench.

The ramp and decision benches run their conversions in segments of at most 8 (ramp) or 6
(decision), each after one warm-up conversion that is not judged, several segments at once
(TIQ_JOBS, by default one for each core). A segment fails when a latch is still off its rails
before its first judged strobe, and each segment's log line says whether ngspice found the
operating point or fell back to a transient one. The bank's DC sweep prints the same, and after a
fallback it fails unless every channel output is on a rail at the first point. Power is averaged
over the judged conversions. noise is an estimate from
.noise, since ngspice has no periodic noise analysis.

Every simulation runs at reltol=1e-4 or tighter, with a 1 us step limit in the transients. At 1e-3 a
kit flip-flop changed state with its clock low at ff, which gave false code errors. The strobe's
source in the converter's decks has a point every 1 ns over the strobe's first 30 ns, which holds
ngspice to steps of 1 ns while the latches' write enable switches. Longer steps there stopped about
two runs in five (doc/failures.rst). ngspice still now and then stops a transient with "timestep too
small" at a hold or a strobe's rise, in a place that moves with any change of tolerance or method,
most often at 1.32 V and -40 C. Such a segment is run again
with the other integration method or a tighter tolerance, never a looser one: both methods at 1e-4,
5e-5, 2e-5 and 1e-5 for the converter's segments, and five settings from 5e-5 down to 1e-5 for the
idle deck. A stop at the last setting fails the bench. Each stop is printed with its setting, time
and node, and each bench prints how many extra runs it needed (extra_runs) and the CPU time of its
ngspice runs.

The project's configuration adds rows to the specification's, each at every corner: the ramp's code
errors and latch moves, the decision's wrong codes, held error (at most 0.1 LSB) and latch moves,
and the idle current and settled latches. `signoff/tiq_crossings.toml` holds the idle rows at the
eight crossings of the specification's ranges that the five corners leave out (see Crossings).

## Files

| Path | Contents |
|---|---|
| spice/ | the blocks and the top level |
| layout/ | the array's layout script, the project's own rule checks and the layout plot |
| benches/ | the bank, array bank, idle and noise decks |
| tiqadc/ | measurement code, command benches and the ramp plot |
| signoff/ | the configurations, the specification's limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | the design review table, the design failures, the crossings table and the plots |

## Open items

`signoff/pending` lists what is not built or not met, and `make test` prints it. Not built yet: the
model, the sequencer with its bench, reset test and flow, the 1 MS/s ramp with the sample switch's
option for 1 MS/s, the model's and the logic's planted faults, and the datasheet. Every row that is
built is met at every corner that it names, and the whole of CI took 28.8 minutes on 8 cores, within
its 30 minutes (see Results).

A find outside the project: the kit's KLayout deck checks the wide-metal spacing with shielding.
Where a wide region shares edges with the lines, KLayout can drop real pairs depending on the order
of the shapes. `layout/rules.py` measures those rules without shielding.
