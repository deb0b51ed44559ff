# TIQ flash converter

A 4-bit, 100 kS/s flash ADC for IHP SG13G2 that averages about half a microwatt from 1.2 V. It is the
always-on analog watchdog of a microcontroller: it converts a sensor or a divided rail while the core
sleeps, and its sequencer wakes the core when the value leaves a window. Its fifteen comparators are
threshold-inverter quantizers (TIQ). Each threshold is the switching voltage of a ratioed inverter,
set by the widths and lengths of its two devices, so the converter has no resistor ladder and no
reference. Every inverter of the bank is gated by the strobe and draws current only during 50 ns of
each conversion. A fast pin selects 1 MS/s. All devices are sg13_lv.

The IP is the converter `tiq_adc` (hand-written SPICE in `spice/`, with every block and the whole
macro drawn in `layout/`, and its LEF abstract, behavioural SystemVerilog model and xschem symbol)
and its 20 MHz sequencer and window watchdog `tiq_seq` (SystemVerilog in `rtl/`). The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the design, the pins, the layout, the views, the
timing, the operating conditions, the threshold model and every result.

```
            smp ─┐                           stb ─┐
                 ▼                                 ▼
           ┌───────────┐ smp_t, smp_c     ┌──────────────┐ en, en_b, en_w
           │ tiq_clkbuf│─────────┐        │  (tiq_clkbuf)│────────────┬──────────────┐
           └───────────┘         ▼        └──────────────┘            ▼              ▼
vin, fast ────────────────► ┌──────────┐ vh ┌──────────────────┐ t1..t15  ┌──────────────┐ q1..q15  ┌─────────────┐
                            │tiq_sample│───►│ tiq_array        │ tb1..tb15│ 15 x         │ qb1..qb15│ tiq_encoder │──► b3..b0
                            │ TG + CMIM│    │ 15 TIQ channels  │─────────►│ tiq_latch    │─────────►│ 2:1 TG muxes│
                            └──────────┘    │ + 2 end dummies  │          └──────────────┘          └─────────────┘
                                            └──────────────────┘
```

## Results

The figures come from the last run of `bash .ci/run`, on the commit "Start the macro's Metal5 strip
at the vss tower's edge, so its TopVia1 lies whole on Metal5, and flag any part of a contact or via
outside its metals in layout/rules.py", in a fresh clone with an empty HOME on an 8-core machine.
Two earlier runs, on the commits "Read the blocks' pin labels in one place, the layout module, for
the macro's script and the LEF writer, and let the macro's threshold sweep end with the converter's
own control block; the macro's GDS, its LEF and the sweep's deck come out the same" and "Draw the
converter whole from its blocks with supply straps, towers and decoupling, sign it off extracted
flat in its own configuration with the supply fed through the grid, and write its LEF abstract,
behavioural SystemVerilog view and xschem symbol", gave the same figures in every configuration.
Their macro's Metal5 strip to the vss tower began 0.5 um further right, and their circuits and
benches were otherwise the same.
The table below is the converter's configuration, which simulates every block from its own
extraction under the top level's schematic, with estimates of the drawn routes between the blocks.
Each figure is the worst over the five corners of the specification (tt 1.2 V 27 C, ss 1.08 V
-40 C, ff 1.32 V 85 C, sf 1.32 V 85 C, fs 1.08 V 85 C) unless the row names one. The datasheet
gives each corner and the definitions.

| Figure | Limit | Result | Where |
|---|---|---|---|
| thresholds (V) | 0.2 to 1.0 | 0.330 to 0.918 | fs, ff |
| span T15 - T1 (V) | at least 0.25 at tt, 0.1 elsewhere | 0.355 at tt, 0.214 at least | ss |
| missing codes, no mismatch and 20 mismatch seeds at tt and ss | 0 | 0 | every corner |
| largest \|DNL\|, endpoint fit (LSB) | at most 0.75 | 0.050, and 0.210 over 20 seeds at tt (0.371 at ss) | fs, tt |
| ramp of 128 conversions: code errors, sequence faults | 0 | 0 | every corner |
| average power at 100 kS/s (uW) | at most 10 at tt | 0.543 at tt (4.53 pC a conversion), 1.55 at ff | tt |
| decision time, 0.25 LSB overdrive (ns) | at most 40 at ss | 24.9 | ss |
| decision cases wrong at the strobe's fall or at the capture edge | 0 (the project's rows) | 0 | every corner |
| held error, vin at sampling to vh at decision (LSB) | at most 0.1 (the project's row) | 0.078 | ss |
| supply current, strobe low, fast low and high (uA) | at most 1 at ff | 0.511 | ff |
| transition noise, estimate from .noise to 50 MHz (LSB rms) | at most 0.1 | 0.0031 | fs |
| converter with the sequencer's RTL: code, wake and sequence errors | 0 (the project's rows) | 0 | every corner |
| model against transistors, largest threshold difference (LSB) | at most 0.2 | 0.016 | ss |
| model SNDR, near-full-scale sine (dB) | at least 24 at tt (stretch) | 25.7 at tt, 25.3 at ss | tt |
| 1 MS/s at tt: power (uW), sequence faults | at most 60, 0 (stretch) | 5.47, 0 | tt |
| sequencer testbench failures, unknown outputs after reset | 0 | 0 of 4,752,920 checks, 0 | |
| behavioural view against the transistors on the ramp, judged codes that differ | 0 (the project's row) | 0 | tt |
| sequencer after the flow: setup and hold slack (ns), routing violations | at least 0, 0 | 9.65 and 0.096, 0 | slow and fast Liberty, 5% derate |

Each drawn block has a row of the project's own on its extraction alone, in its own configuration:

| Block | Row | Limit | Result | Where |
|---|---|---|---|---|
| tiq_array | largest \|DNL\| of the array alone (LSB) | at most 0.75 | 0.050 | fs |
| tiq_latch | outputs off their rail after a write of either value or a 10 us hold | 0 | 0 | every corner |
| tiq_encoder | worst code step to all four outputs settled (ns) | at most 3 | 1.32 | ss |
| tiq_clkbuf | en_w's rise after en's (ns) | 10 to 25 | 16.9 to 22.4 | tt, fs |
| tiq_sample | largest \|vh - vin\| at the end of a track through 1 kohm (mV) | at most 1.5 | 0.060 | ss |

The blocks take 3222 um2 (array), 65 um2 a latch, 1219 um2 (encoder), 354 um2 (clock buffer) and
17,385 um2 (switch and hold capacitor, whose bank of five plates alone takes 14,800 um2).

The converter drawn whole (`layout/tiq_adc.py`) is 161.95 um by 108.7 um, 17,604 um2 against an aim
of 10,000 um2, because the hold capacitor's bank covers the array, the latch row and the encoder
and sets the size. Its configuration, `signoff/tiq_adc_macro.toml`, checks DRC, LVS and the LEF
abstract, and simulates the flat extraction with vdd fed through 5 ohm of grid. The rows that the
specification names for the whole converter were run three ways: with every block from its
schematic and the wire estimates (`make -j3 schematic-figures` outside CI, on the sources of the
commit "Draw the converter whole ...", whose schematics and benches are those of the run), with the
blocks extracted (the converter's configuration above) and with the macro extracted whole (the
macro's configuration), both in the CI run:

| Figure | Limit | Blocks from schematics | Blocks extracted | Macro extracted whole |
|---|---|---|---|---|
| decision time at ss 1.08 V -40 C (ns) | at most 40 | 21.3 | 24.9 | 24.0 |
| ramp code errors at tt | 0 | 0 | 0 | 0 |
| average power at tt (uW) | at most 10 | 0.495 | 0.543 | 0.551 |
| supply current at ff 1.32 V 85 C, strobe low (uA) | at most 1 | 0.514 | 0.511 | 0.511 |

On the macro the vdd pin falls 0.54 mV on average over a strobe at tt, and 6.2 mV at its deepest in
spikes of about 1 ns at the strobe's edges.

Outside CI, on commits before the blocks were drawn, the decision cases at 1 MS/s gave 24.7 ns at ss
with no wrong code, the same-side decision cases no wrong code at the five corners and eight
crossings, and the settling bench a largest source resistance of 33 kohm at 100 kS/s and 3.9 kohm
at 1 MS/s for 0.1 LSB of settling (the datasheet and the Crossings document give the runs).

The last line of each configuration's run was:

| Configuration | Last line |
|---|---|
| signoff/tiq_adc.toml | `SIGNOFF PASS tiq_adc` |
| signoff/tiq_array.toml | `SIGNOFF PASS tiq_array` |
| signoff/tiq_latch.toml | `SIGNOFF PASS tiq_latch` |
| signoff/tiq_encoder.toml | `SIGNOFF PASS tiq_encoder` |
| signoff/tiq_clkbuf.toml | `SIGNOFF PASS tiq_clkbuf` |
| signoff/tiq_sample.toml | `SIGNOFF PASS tiq_sample` |
| signoff/tiq_crossings.toml | `SIGNOFF PASS tiq_crossings` |
| signoff/tiq_adc_macro.toml | `SIGNOFF PASS tiq_adc_macro` |

Only `SIGNOFF PASS` is signed off. Every row of the eight configurations was met in that run, the
five planted faults were caught, and the run took 55.1 minutes on 8 cores (50.9 and 47.6 in the
earlier runs), over the aim of 30 minutes (see Open items).

## Use

On a fresh machine of this project's kind (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Yosys
and OpenROAD with its flow scripts under `$FLOW_HOME`, xschem, Python 3), two commands do all the
set-up:

```
make              # converts the 128-conversion ramp at typical and plots the code sequence into build/
make test         # what CI runs: the unit tests, the layout and its rule checks, then signoff on
                  # every configuration in signoff/, side by side, each log printed when all end
```

Both build the project's venv in `build/venv` from `requirements.txt` (numpy, scipy, matplotlib,
klayout, pytest) when it is missing or older than that file, and run every Python step in it. Where
the machine lacks them, they install Debian's `python3-venv` and `iverilog` with apt-get, which
needs root. `make test` also checks for ngspice, signoff, Icarus Verilog, Yosys, OpenROAD, xschem, the flow
scripts and the kit, and stops naming the first one missing. `.ci/run` only calls `make test`.

Other targets, none of them run by CI as they are:

```
make logic        # the sequencer's testbench and reset test in Icarus
make flow         # the sequencer through the stock OpenROAD flow, with its slack and violations
make cosim        # by hand at typical, the co-simulation that sign-off runs at every corner
make thresholds   # rewrites the sequencer testbench's threshold table from the model at typical,
                  # and the behavioural view's default table from it
make -j2 crossings        # the shortest benches at the crossings of the specification's ranges
make -j2 decision-extra   # decision cases after a conversion on the same side at the five corners,
                          # and the decision cases at 1 MS/s at ss 1.08 V -40 C and ff 1.32 V 85 C
make settling     # track settling and the largest source resistance at both rates, five corners
make layout       # draws the blocks and the macro into build/gds and the macro's LEF into build/lef
make layout-plot  # redraws the blocks' and the macro's layout pictures in doc/
make -j3 schematic-figures  # the macro's rows with every block from its schematic, for the datasheet
make plots SIGNOFF_SPEC=DIR  # redraws the datasheet's curves from a sign-off run's spec folder
```

Sign-off needs the `signoff` command, which is installed on the project's machines and is not part of
this repository. `signoff run signoff/tiq_adc.toml` simulates every bench at its corners and holds
each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A run whose failed
items are all listed in `signoff/pending` ends in `SIGNOFF OPEN`, and `make test` prints that list
before it starts.

## Files

| Path | Contents |
|---|---|
| spice/ | the converter's blocks and its top level |
| layout/ | each block's and the macro's layout script, their shared module, the LEF writer, the project's own rule checks and the layout plot |
| views/ | the macro's behavioural SystemVerilog model with its threshold table, its xschem symbol and an example schematic |
| rtl/ | the sequencer |
| tb/ | the sequencer's testbench, reset test, converter model and co-simulation wrapper |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and script |
| benches/ | the bank, array bank, idle and noise decks, and each drawn block's own deck |
| tiqadc/ | the threshold model, measurement code, command benches and plots |
| signoff/ | the configurations, the specification's limits and the pending list; signoff/extra holds the schematic run's configuration, which has no row |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet, the design review table, the design failures, the crossings table and the plots |

## Open items

`signoff/pending` lists what is not met yet, and `make test` prints it. Every row of the eight
configurations is met. The one figure in the list is the time of CI: 55.1 minutes on 8 cores with
the macro's configuration in it (50.9 and 47.6 minutes in earlier runs of the same circuits),
against an aim of 30, after five recorded attempts to shorten it. The list also names the parts not built yet: the threshold model's sigma row and the trim. The
converter's transients are bound by ngspice's device loads at the strobe's and the clock's edges,
and the macro's benches added about 56 CPU-minutes. The datasheet's Open items section lists what
was not run or not built, such as the supply rails' resistance, which the extraction of capacitance
alone leaves out.

A find outside the project: the kit's KLayout deck checks the wide-metal spacing with shielding.
Where a wide region shares edges with the lines, KLayout can drop real pairs depending on the order
of the shapes. `layout/rules.py` measures those rules without shielding. The deck also measures a
contact's or a via's metal enclosure only where the cut's edge lies inside the metal, so a cut that
lies partly off its metal passes it. `layout/rules.py` flags any part of a cut outside either metal
that must enclose it.
