TIQ flash converter
===================

The TIQ flash converter is a 4-bit analog-to-digital converter for IHP SG13G2 that converts at
100 kS/s from 1.2 V and draws about half a microwatt. It is meant to run while a microcontroller's
core sleeps, converting a sensor or a divided rail and waking the core when the value leaves a
window. Its fifteen comparators are threshold-inverter quantizers: each threshold is the switching
voltage of a ratioed inverter, set by the widths and lengths of its two devices, so the converter
has no resistor ladder and no reference. Every inverter of the bank is gated by a 50 ns strobe and
draws only leakage for the rest of the conversion. A second rate of 1 MS/s is selected by one pin.
The comparator of two cascaded inverters, its switching-voltage equation, the gain booster and the
multiplexer encoder follow "TIQ Based Flash ADC" (International Journal of Innovative Research in
Electrical, Electronics, Instrumentation and Control Engineering, vol. 13, issue 8, August 2025),
sections IV.A to IV.C. Every device is sg13_lv.

The IP is two parts. ``tiq_adc`` is the analog converter, hand-written SPICE in ``spice/``, drawn
whole as one macro by the scripts in ``layout/``, with its LEF abstract, a behavioural SystemVerilog
model and an xschem symbol for the MCU's integration (see Views). ``tiq_seq`` is its sequencer and
window watchdog, synthesisable SystemVerilog in ``rtl/``, clocked at 20 MHz.

.. code-block:: text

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

Pins
----

.. list-table:: tiq_adc
   :header-rows: 1
   :widths: 10 10 80

   * - Pin
     - Direction
     - Function
   * - vin
     - in
     - analog input. The thresholds lie between 0.2 V and 1.0 V at every corner (0.40 V to 0.76 V
       at typical).
   * - smp
     - in
     - high to track, falls to hold (t0)
   * - stb
     - in
     - strobe, high from t0 + 50 ns to t0 + 100 ns. It must fall within the period in which it
       rose (see Timing).
   * - fast
     - in
     - static rate select. High adds the wide sample switch for 1 MS/s. It must not change while smp
       is low.
   * - b3..b0
     - out
     - binary code, stable from the fall of stb to the next strobe
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

.. list-table:: tiq_seq
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - 20 MHz clock, and reset, asserted low. Reset clears every register at once and is released
       two clock edges after rst_n rises.
   * - enable, fast
     - in
     - conversions run while enable is high, every 200 cycles (100 kS/s), or every 20 cycles (1 MS/s)
       with fast
   * - low[3:0], high[3:0], count[2:0]
     - in
     - window, and the number of consecutive results outside it that raise wake
   * - clear
     - in
     - clears wake and restarts the count of results outside the window
   * - code[3:0]
     - in
     - from b3..b0 of tiq_adc
   * - smp, stb, adc_fast
     - out
     - to smp, stb and fast of tiq_adc
   * - result[3:0], valid
     - out
     - the last code, and a one-cycle pulse with each new result
   * - wake
     - out
     - held high until cleared

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply vdd
     - 1.08 V to 1.32 V
   * - temperature
     - -40 C to 85 C
   * - conversion rate
     - 100 kS/s (fast low) or 1 MS/s (fast high), from a 20 MHz sequencer clock
   * - source driving vin
     - at most 6.5 kohm at 100 kS/s and 2.3 kohm at 1 MS/s for the whole held-error budget (33 kohm
       and 3.9 kohm for 0.1 LSB of settling alone), with 1 pF of pad and wire capacitance on the
       pin. Every other bench drives vin through 1 kohm.

Timing
------

A conversion takes one period of smp, 200 sequencer cycles at 100 kS/s and 20 at 1 MS/s. smp, stb
and fast drive gates of the converter's own vdd domain and must swing from vss to that vdd, as the
sequencer's outputs do when it runs from the same supply. A driver from another supply needs a
level shifter, since a high level short of vdd leaves pMOS devices of the clock buffer and the
sample block partly on.

.. list-table::
   :header-rows: 1

   * - Phase
     - Start
     - Length
     - Action
   * - track
     - smp rises
     - rest of the period (9.85 us, or 0.85 us at 1 MS/s)
     - the switch follows vin onto the hold capacitor
   * - hold
     - smp falls (t0)
     - 50 ns
     - the switch opens and vh settles
   * - strobe
     - stb rises (t0 + 50 ns)
     - 50 ns
     - the array is enabled and the latches are written late in the strobe. The code is valid
       within 40 ns of the rise.
   * - latch
     - stb falls (t0 + 100 ns)
     - to the next strobe
     - the latches hold and the array draws only leakage
   * - capture
     - t0 + 150 ns
     - one clock
     - the sequencer registers the code, pulses valid and raises smp

The converter has no limit of its own on the strobe's length. While stb is high every first inverter
of the bank conducts its crowbar current, about 90 uA at tt (4.4 pC in each 50 ns strobe of the
ramp at tt, with the latches and buffers). ``tiq_seq`` holds stb for exactly one clock and its reset
forces stb low, but a sequencer clock that stops while stb is high holds the bank on for as long,
which at tt is about ten times the converter's whole budget of 10 uW. The sequencer's clock must
therefore not be gated or stopped while enable is high, and an MCU that stops it must first clear
enable and wait for the current period to end (at most 10 us). No limiter is built into the
converter. A delayed copy of the strobe that ended en after about 60 ns would fit the decision time
at ss, but it would also end the strobe that the bank's DC sweep, the noise bench and the threshold
model hold on to find the thresholds, so the limit is a requirement on the sequencer's clock.

Design
------

Sample and hold
   A transmission gate of 8 um nMOS and 16 um pMOS, with half-size dummies on vh, samples vin onto
   20 pF of cap_cmim (five 4 pF plates). The capacitor is sized from the array's kick when the
   fifteen channels enable. With fast high a second gate of 12 um nMOS and 24 um pMOS, with its
   own half-size dummies, is switched with smp. Its enables are one gate from smp_t and smp_c and sit at their
   off rails while fast is low, so at 100 kS/s the wide gate never moves.

Array
   Fifteen channels and one end dummy on each side share vh. A channel is a ratioed first inverter,
   an unratioed second inverter sized for speed and a two-inverter gain booster whose outputs t and
   tb drive the latch. The first inverter's devices are 1 um (pMOS) and 2 um (nMOS) long, so the
   thresholds stay ordered at ss and cold, and the ratio is set with width. Its gating devices sit
   between the drains and the output, never in the supply path, so the input devices' channels stay
   formed and the strobe pulls almost no charge from vh. While the strobe is low a minimum-size
   tri-state keeper holds the first inverter's output at the level of the stored answer, so no node
   floats and at the next rise only the write input that agrees with the latch is active.

Latch and encoder
   Each channel drives a cross-coupled latch written through nMOS stacks. One shared enable, en_w,
   opens the stacks 16.9 to 22.4 ns after en rises at the five corners (16.9 ns at typical), after
   the channels' glitch at the rise has passed, and closes them 1.2 to 3.3 ns after en falls. On the
   circuits before the blocks were drawn, the same-side decision cases at the eight crossings gave
   11.1 to 22.1 ns and 1.1 to 3.2 ns (Crossings document), with no latch moved. The encoder
   turns the thermometer code into binary with 2:1 transmission-gate multiplexers (b3 from q8, b2
   from q4 and q12, b1 from q2, q6, q10 and q14, b0 from the odd bits) and buffers the outputs.

Sequencer
   The period counter of ``tiq_seq`` runs whenever reset is released. At its last cycle, the
   capture edge at t0 + 150 ns, the code is registered, valid pulses, the window is judged, and
   every input from the core takes effect. A period therefore always runs whole at one rate, and a
   conversion that has started always finishes, also when enable falls during its strobe. The first
   hold after enable comes a full track time later. enable, fast, the window, count and clear each
   pass a two-stage synchroniser. The core must write low, high, count and fast together, all bits
   within one clock (50 ns) of each other, and the group is loaded at a period boundary only when
   two successive synchronised samples agree, so a bus caught in the middle of a change is left
   for the next period. Two writes of the group must be at least one clock and 1 ns apart (51 ns at
   20 MHz), from the last bit of one to the first bit of the next, so that a synchroniser edge
   samples every write whole and no two successive samples hold the same mix of two writes. Closer
   writes in opposite bit orders (low from 7 to 8 with bit 3 first, then back with bits 0 to 2
   first) can be sampled twice as 1111 and load low = 15 for a period, a value never written. A
   write takes effect at the first period boundary at least three clocks and 0.5 ns (150.5 ns)
   after its last bit, or at the boundary before if its last bit arrives within 0.5 ns of that
   point, and a write followed by the next one before the second-last edge can be skipped. These
   times hold at the synchronisers' inputs, so any skew of the core's wires to the sequencer adds
   to the spread and the spacing. A clear is one rising edge of the synchronised level. The core must hold
   clear high for at least two sequencer clocks (100 ns) and low as long between requests, and the
   request waits for the period's end. A result is outside the window when it is below low or above
   high, so low above high leaves no code inside. wake rises when the run of results outside
   reaches count, where count 0 and count 1 both wake on the first result outside, and stays high
   until a clear. A clear acts before the result of its own period is counted, so that result is
   the first of a new run, and a wake raised in the period of a clear wins. The run restarts at
   enable. Reset holds smp high and stb low, and sets the window to 0 to 15, count to 0 and fast
   low until the core's first group is loaded. adc_fast follows the loaded fast bit, so it changes
   only at a period boundary, as smp rises.

Threshold model
   ``tiqadc/model.py`` predicts each threshold from the current balance of the channel's first
   inverter, the switching-voltage equation written with currents that it characterises at the
   corner. Each input device is simulated at its own width and length in series with its gating
   device, with its drain held at the trip level of the second inverter and the booster, and the
   threshold is the gate voltage at which the pull-down and pull-up currents are equal. The trip
   level is the first inverter's output at which t crosses vdd/2. The sizes are the design's own
   and are not read from the netlist. Each threshold's sigma is the root sum of squares of the threshold and
   current-factor spreads of its two input devices and the threshold spreads of its two gating
   devices, from the kit's mismatch parameters, each weighted by that device's share of the
   balance. The transition noise of each channel is its first inverter's
   output noise from .noise at the model's threshold, integrated from 1 kHz to 50 MHz and divided
   by the stage's gain, and the hold capacitor adds kT/C. The model's SNDR is that of a coherent
   sine of 4096 samples and 67 cycles at 7.8 LSB amplitude, with each threshold drawn from its
   spread and noise added to each conversion, the worst of 20 draws.

Layout
------

Every block is drawn by a short script in ``layout/`` with klayout.db and the kit's PCells, one PCell
at a time, from the device sizes in its schematic in ``spice/``, and ``make layout`` writes
``build/gds/BLOCK.gds``. The scripts share ``layout/kit.py``, which reads a schematic's devices,
places PCell variants and draws contacts, vias, ties and labels. Each script places its own devices
and runs its own wires on fixed tracks.

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
   * - tiq_array
     - 136.0 x 23.7
     - 3222
     - 350
   * - tiq_latch
     - 8.0 x 8.2
     - 65 (982 for the row of fifteen)
     - 8.8
   * - tiq_encoder
     - 135.5 x 9.0
     - 1219
     - 127
   * - tiq_clkbuf
     - 28.8 x 12.3
     - 354
     - 40
   * - tiq_sample
     - 159.9 x 108.7
     - 17,385 (switch section 21.9 x 24.8, bank 136.0 x 108.7)
     - 136

Array
   The seventeen columns (a dummy, channels 1 to 15, a dummy) stand 8 um apart in one orientation
   along a single vh bus on Metal1, the pMOS half mirrored over the nMOS half. Each half has one row
   of first-inverter devices at its outer edge and one row of gating, keeper, second-inverter and
   booster devices beside the bus, so o1, o2, tb and t each cross the bus once on a short Metal3
   wire of their own. en and en_b run on Metal4 rails, and t and tb leave on Metal3 at the nMOS
   edge, at 7.0 and 5.2 um into each column. The wiring adds 1.8 fF to each o1, with 0.24 fF from o1
   to o2.

Latch
   The latch is one channel wide, so fifteen copies abut under the array at its pitch and t and tb
   run straight down into d and db at 7.0 and 5.2 um. q and qb leave the bottom edge on Metal3 at
   1.0 and 3.0 um. The half of q is on the left and the half of qb is its mirror, and the two data
   devices share their vss source in the middle. en runs on a Metal2 rail and vdd and vss on Metal1
   rails across the whole cell, so abutted copies join them, and the n tie's well and buried layer
   reach both side edges, so neighbouring copies merge them. Three abutted copies, and the array
   over a row of fifteen, were DRC clean in the kit's deck in runs by hand outside CI.

Encoder
   The encoder spans the array's 136 um under the latch row, one row of cells with the pMOS above
   the nMOS. In each multiplexer the zero and one devices share a diffusion strip. The first-level
   multiplexers, and one of each group that shares a select, sit on the columns of their select's
   latch, so those inputs run straight down to the gates. Seven Metal2 tracks above the cells carry
   the selects and the tree's inner nets (q4 runs 36.5 um and q12 30.5 um, since each is also a data
   input of the b2 multiplexer), and Metal3 carries every vertical wire. b3, b0, b1 and b2 leave the
   bottom edge on Metal3 at 55.1, 59.6, 73.6 and 77.6 um. The odd qb inputs, which the encoder does
   not use, are labelled stubs at the top edge.

Clock buffer
   Thirteen columns, each an nMOS under a pMOS, stand in the order of the signal: smp_c, the two
   stages of smp_t, the three stages of en_b, the two of en, the delay stage and its gate capacitor,
   and the three stages of en_w. Each column joins its gates on the left and its drains on a Metal1
   bar between the rows, and each net runs on one of seven Metal3 tracks. smp and stb enter at the
   left edge, and smp_t, smp_c, en, en_b and en_w leave at the right edge.

Sample switch and hold capacitor
   The switch section holds five columns of the wide switch's enable logic, then the switch pair,
   its half-size dummies, the wide switch and its half-size dummies, each a pMOS over an nMOS in
   one orientation. The five 4 pF plates lie to its right as one bank 136 um wide, each 132.4 um by
   20.14 um, stacked 1.7 um apart on one Metal5 sheet on vss (the kit's cmim PCell draws TopMetal1
   to the plate's edge, and TM1.b asks 1.64 um). Their top plates join on the left through a
   TopMetal1 spine, which a via stack from the switch section feeds, so vh is on one side. Nothing
   below Metal5 lies inside the bank, so it can lie over the array and the latch row. vh leaves on
   a Metal1 stub at the bank's left edge, where the array's bus will meet it, and vin, smp_t, smp_c
   and fast enter at the left edge on Metal2.

.. image:: tiq_array_layout.png
   :alt: tiq_array layout

.. image:: tiq_latch_layout.png
   :alt: tiq_latch layout

.. image:: tiq_encoder_layout.png
   :alt: tiq_encoder layout

.. image:: tiq_clkbuf_layout.png
   :alt: tiq_clkbuf layout

.. image:: tiq_sample_layout.png
   :alt: tiq_sample layout

Each block is DRC clean in the kit's KLayout deck and matches its schematic in LVS in its own
configuration, ``signoff/BLOCK.toml``, of kind analog at the specification's five corners.
``layout/rules.py`` measures three groups of the kit's rules on each block as well:

- LU.b, where every part of an N+ area must lie within 20 um of a substrate tie.
- The wide-metal spacing rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR.
- The metal enclosures of every contact and via (M1.c, V1.c to V4.c, M2.c to M5.c, TV1.c, TV1.d,
  TV2.c and TV2.d), where any part of a cut outside its metal counts. The kit's deck measures
  those enclosures only where the cut's edge lies inside the metal.

The converter's configurations simulate every block from its extraction.

Each block's configuration holds one row of the project's own on that block alone, on its
extracted netlist. The latch is written both ways and then held for 10 us against the other answer.
The encoder walks all sixteen codes up and down and every pair of codes that flips all four bits,
each code step driven through inverters of the latch's output size into 12 fF on each output. The
clock buffer drives the loads that the array, the latch row and the switch present (100 fF on en,
150 fF on en_b, 55 fF on en_w, 30 fF on smp_t and smp_c). Its row bounds en_w's delay after en from
below by 10 ns, under the 11.1 ns at which the same-side decision cases at the crossings moved no
latch (Crossings document), and from above by 25 ns, so that a code is written well within the
40 ns after the strobe's rise. The sample block tracks full-span steps at both rates and steps onto 0.55 V at
1 MS/s, where both devices of the switch are weakest, through 1 kohm into the hold capacitor and
1.5 pF for the array's bus.

.. list-table:: Rows of the drawn blocks, each on its own extraction
   :header-rows: 1

   * - Row (figure)
     - Limit
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.32 V 85 C
     - fs 1.08 V 85 C
   * - latch_hold: outputs off their rail after a write or a hold (count)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch write time, en to the later output (ns)
     - 
     - 0.76
     - 1.09
     - 0.54
     - 0.67
     - 0.93
   * - encoder_settle: worst code step to all outputs settled (ns)
     - at most 3
     - 0.75
     - 1.32
     - 0.51
     - 0.63
     - 0.96
   * - clkbuf_en_w_delay: en_w's rise after en's (ns)
     - 10 to 25
     - 16.9
     - 16.9
     - 20.4
     - 21.5
     - 22.4
   * - en_w's fall after en's (ns)
     - 
     - 1.92
     - 3.28
     - 1.17
     - 1.34
     - 2.22
   * - en_b's edge after en's, at the rise and the fall (ps)
     - 
     - -2, 0
     - 29, 30
     - -3, -7
     - 9, -14
     - -9, 27
   * - track_settling: largest \|vh - vin\| at the end of a track (mV)
     - at most 1.5
     - 0.0012
     - 0.060
     - 0.0022
     - 0.0009
     - 0.0019
   * - hold capacitance on vh (pF)
     - 
     - 20.3
     - 22.3
     - 18.3
     - 20.3
     - 20.3

The figures come from the same CI run as the converter's results below. The clock buffer's bench
gives en_w's delays within 0.09 ns of those that the converter's decision bench printed at the same
corners in that run. The sample block's worst track is the step onto 0.55 V at 1 MS/s at ss. With
the wide switch held off, the pair alone left 2.86 mV (0.19 LSB) there, in a run by hand on the
extracted block outside CI.

Converter drawn whole
~~~~~~~~~~~~~~~~~~~~~

``layout/tiq_adc.py`` places the five drawn blocks after the floor plan below and joins them with
straight wires on fixed tracks. The sample block lies at the left, and its bank of plates covers
the array, the latch row and the encoder, which use Metal1 to Metal4 only. The array sits where the
block's vh stub meets its bus, the fifteen latches abut it under their channels' t and tb, and the
encoder abuts the latch row under their q outputs, so none of these nets has a wire of its own.
The clock buffer sits under the switch section. Its five outputs leave its right edge, each on a
Metal3 riser of its own, and turn at their own heights: en and en_b onto Metal4, across to the gap
between the switch section and the array and up to the left ends of the array's rails on its nMOS
side, en_w onto Metal2 along the latch row's rail, and smp_t and smp_c onto Metal4 over the clock
buffer and up a channel at the macro's left edge to the switch's pins. One n well and buried layer
join the encoder's ties to the latch row's, since NBL.b asks 1.5 um between them.

The supplies come down from two straps on TopMetal2, 5 um wide, that run the macro's height at its
left edge (vdd at x = 1 to 6 um, vss at 8.5 to 13.5 um). Six via towers drop from them onto the
blocks' rail ends, which Metal1 joins link: vdd to the switch section's tie (which feeds the array's
through a Metal1 bridge), to the latch row and the encoder, and to the clock buffer; vss to the
Metal5 strip that joins the switch's tie to the bank's Metal5 sheet, to the encoder and to the
clock buffer. The latch row's vss and the array's tie join the switch's on Metal1. A 19.4 um by
48 um cap_cmim plate under the clock buffer decouples vdd from vss (1.4 pF at typical), with its
top plate on the vdd strap through TopVia2 and its bottom plate on the bank's Metal5 sheet.

.. list-table:: Pins of the macro
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - vin
     - Metal2
     - left
     - y = 96.46
   * - fast
     - Metal2
     - left
     - y = 84.86
   * - smp, stb
     - Metal3
     - left
     - y = 55.9, 56.4
   * - b3, b0, b1, b2
     - Metal3
     - bottom
     - x = 81.05, 85.55, 99.55, 103.55
   * - vdd, vss
     - TopMetal2
     - bottom and top
     - x = 1.0 to 6.0, 8.5 to 13.5

The macro is 161.95 um by 108.7 um, 17,604 um2, against an aim of 10,000 um2. The hold capacitor
sets that size: its 20 pF of cap_cmim at 1.5 fF/um2 take 13,300 um2 of plate and 14,800 um2 as
drawn, so the aim cannot be met without a smaller capacitor, which the held-error and kick budgets
do not allow. The rest of the core lies under the bank, and the left column holds the switch
section, the clock buffer and the decoupling plate.

``signoff/tiq_adc_macro.toml`` of kind analog takes ``tiq_adc`` as its one cell: DRC in the kit's
deck, LVS against the top level and the five blocks' schematics in ``spice/``, and the flat
extraction, which carries every wire between the blocks (982.7 fF of wiring in all, against 785 fF
in the five blocks' own extractions). Its rows are the specification's on the whole converter
(decision time at ss, the ramp's code errors and power at tt, idle current at ff), from the
converter's own benches at the corners that these rows name. The benches find ``tiq_adc`` defined
in the netlist and then feed the vdd pin through 5 ohm of supply grid and bond, and take the
thresholds that judge the codes from a DC sweep of the whole extracted converter with the pin held
at the supply (through the grid that sweep stopped at the first threshold). ``layout/rules.py``
measures LU.b, the wide-metal rules and the cuts' enclosures on the macro too. A planted fault in the top-level script, a
tower that starts on Metal2 and so leaves its Via1 out, cuts the latch row and the encoder off the
vdd strap, and LVS fails on it.

.. image:: tiq_adc_layout.png
   :alt: tiq_adc layout

Floor plan and wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~

The converter is drawn whole (see Converter drawn whole above), and the macro's configuration
simulates its flat extraction, which carries every wire between the blocks. The converter's other
configurations simulate each block from its own extraction under the top level's schematic, and
there each net between blocks carries an estimate of its drawn route from ``layout/tiq_adc.py``,
at 0.2 fF per um of minimum-width wire on Metal1 to Metal4 plus about 0.3 fF for each via and
branch. The estimates are capacitors to vss in ``spice/tiq_adc_wires.sp``, which the benches add
inside the top level's subcircuit, so ``spice/tiq_adc.sp`` itself holds only the blocks and the
decoupling plate and serves as the LVS source of the macro. t, tb, q, qb and vh carry no estimate,
since the blocks that they join abut.

.. code-block:: text

     ┌───┬───────────┬──────────────────────────────────────────────────┐
     │ c │  switch   │ hold capacitor: five 4 pF cap_cmim plates,       │
 vin─┤ h │  section  │ 136 um wide, over the array, the latch row and   │
     │ a │           │ the encoder (Metal5 sheet on vss)                │
fast─┤ n │           │ ┌──────────────────────────────────────────────┐ │
     │ n │           │ │ tiq_array, 17 columns at 8 um, 136 x 24 um   │ │
     │ e ├───────────┤ ├──────────────────────────────────────────────┤ │
     │ l │  routing  │ │ 15 latches at 8 um, en_w along the row       │ │
     │   │           │ ├──────────────────────────────────────────────┤ │
     │   ├───────────┤ │ encoder, 14 muxes and 4 output buffers       │ │
 smp─┤   │  clock    │ └──────────────────────────────────────────────┘ │
 stb─┤   │  buffer   │                                                  │
     │   ├───────────┤                                                  │
     │   │ decoupling│                                                  │
     │   │ plate     │                                                  │
     └─┬─┴──┬────────┴────────────────┬──┬──┬──┬────────────────────────┘
      vdd  vss                        b3 b0 b1 b2
   (TopMetal2 straps down the left column, pins at the bottom and top edges)

.. list-table:: Wire estimates between the blocks, for the schematic top level
   :header-rows: 1

   * - Net
     - Drawn route
     - Estimate (fF)
   * - smp_t, smp_c
     - clock buffer, over it on Metal4 and up the left channel to the switch's pins, 80 um
     - 17 each
   * - en, en_b
     - clock buffer up the gap between the switch and the array to the ends of the array's rails,
       47 um and 41 um
     - 10, 9
   * - en_w
     - clock buffer to the latch row's rail, 28 um (the row's own 120 um is in the latches'
       extraction)
     - 6
   * - vin, fast, smp, stb
     - left edge to the switch and the clock buffer, 3 um
     - 1 each
   * - b0 to b3
     - encoder down to the bottom edge under the hold capacitor, 68 um
     - 14 each

On the flat extraction these nets carry, with the blocks' own wire on them, 31 fF (smp_t), 33 fF
(smp_c), 121 fF (en), 120 fF (en_b), 34 fF (en_w), 16 fF (vin) and 8 fF on each of b0 to b3, whose
Metal3 runs under the Metal5 sheet couple less than the estimate assumes.

Views
-----

``make layout`` also writes the macro's LEF abstract, ``build/lef/tiq_adc.lef``, from its GDS by
``layout/lef.py``: the macro's size (161.95 um by 108.7 um, class BLOCK), each pin on its own metal
with its direction and use, the gate area that each digital input reaches for antenna checks (smp
and stb 0.39 um2, fast 0.117 um2), and every other piece of metal as an obstruction on its layer.
The macro's configuration names it, and sign-off checks its size, its pins and that it covers every
piece of metal. Neither the GDS nor the LEF is committed.

.. list-table:: Pins in the LEF
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vin
     - input
     - analog
   * - smp, stb, fast
     - input
     - signal
   * - b0 to b3
     - output
     - signal
   * - vdd
     - inout
     - power
   * - vss
     - inout
     - ground

``views/tiq_adc.sv`` is a behavioural model of ``tiq_adc`` in SystemVerilog for an MCU's own
verification, with the macro's pins in the order of the SPICE subcircuit. vin is a real in volts,
and vdd and vss are wires. The input is held at the fall of smp, and the code, the number of
thresholds below the held value, is on b3 to b0 from 40 ns after the rise of stb until the next
rise of stb. The outputs are unknown in between, from time 0 until the first conversion, and
whenever vdd is not 1 or vss is not 0. A code needs both supplies good at the hold and over the
first 40 ns of the strobe, smp low and stb high over those 40 ns, and no change of fast since the
hold. The thresholds are the threshold model's at typical, from ``views/tiq_adc_thresholds.svh``
(written by ``python3 -m tiqadc.view_table``, which ``make thresholds`` runs), and the plusarg
``+tiq_adc_thresholds=FILE`` replaces them with a table of fifteen values in volts. Compile it with
``-I views``. The ramp bench at tt runs the model in Icarus on the same sampled input levels with
that run's own DC thresholds, and the project's row ``view_code_errors`` holds the judged
conversions on which the model and the transistors differ at zero.

``views/tiq_adc.sym`` is an xschem symbol of ``tiq_adc`` with the pins in the order of the Pins
table (vin, smp, stb and fast on the left, b3 to b0 on the right, vdd on top and vss at the
bottom), which netlists in the subcircuit's port order. ``views/tiq_adc_example.sch`` places it
with the benches' source: vin through 1 kohm with 1 pF on the pin, and vdd through 5 ohm of grid.
``views/plot_symbol.py`` draws the picture below from the symbol file.

.. image:: tiq_adc_symbol.png
   :alt: xschem symbol of tiq_adc

Results
-------

The figures come from the last run of ``bash .ci/run``, on the commit "Start the macro's Metal5
strip at the vss tower's edge, so its TopVia1 lies whole on Metal5, and flag any part of a contact
or via outside its metals in layout/rules.py", in a fresh clone with an empty HOME on an 8-core
machine. Two earlier runs, on the commits "Read the blocks' pin labels in one place, the layout
module, for the macro's script and the LEF writer, and let the macro's threshold sweep end with the
converter's own control block; the macro's GDS, its LEF and the sweep's deck come out the same" and
"Draw the converter whole from its blocks with supply straps, towers and decoupling, sign it off
extracted flat in its own configuration with the supply fed through the grid, and write its LEF
abstract, behavioural SystemVerilog view and xschem symbol", gave the same figures in every
configuration. Their macro's Metal5 strip to the vss tower began 0.5 um further right, and their
circuits and benches were otherwise the same.
The table below is the converter's configuration, which simulates every block from its own
extraction under the top level's schematic with the wire estimates of the drawn routes. The model's
figures are its own, computed at each corner from its device runs, and its agreement is taken
against the extracted bank.

The rows that the specification names for the converter drawn whole were run three ways: with
every block from its schematic and the wire estimates (``make -j3 schematic-figures`` outside CI,
on the sources of the commit "Draw the converter whole ...", whose schematics and benches are those
of the run), with every block extracted (the converter's configuration in that CI run), and on the flat extraction of the whole macro with its supply through 5 ohm of
grid (``signoff/tiq_adc_macro.toml`` in that CI run). The macro's configuration runs only these
rows, at the corners that they name, and the other figures of this section were not run on the
schematic or on the whole macro.

.. list-table:: The whole converter's rows, three ways
   :header-rows: 1

   * - Figure
     - Limit
     - Blocks from schematics
     - Blocks extracted
     - Macro extracted whole
   * - decision time at ss 1.08 V -40 C, 0.25 LSB overdrive (ns)
     - at most 40
     - 21.3
     - 24.9
     - 24.0
   * - ramp code errors at tt
     - 0
     - 0
     - 0
     - 0
   * - average power at tt, 100 kS/s (uW)
     - at most 10
     - 0.495
     - 0.543
     - 0.551
   * - supply current at ff 1.32 V 85 C, strobe low (uA)
     - at most 1
     - 0.514
     - 0.511
     - 0.511

On the macro the vdd pin falls 0.54 mV on average over a strobe at tt, and 6.2 mV at its deepest, in
spikes of about 1 ns at the strobe's edges while the clock buffer drives en and en_b (the ramp's
``droop_mv`` and ``droop_peak_mv``). The decoupling plate's 1.4 pF has a time constant of 7 ps
with the 5 ohm of grid, so it does not hold the pin over those spikes, and an integrator's own
decoupling at the macro's pins sets their depth. The ramp and the decision cases on the macro gave
no wrong code and no latch move with them. The decision time at ss is 0.9 ns shorter on the macro
than with the blocks extracted under the estimates, and the difference was not traced to a net.

.. list-table:: Results at the specification's corners
   :header-rows: 1

   * - Figure
     - Limit
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.32 V 85 C
     - fs 1.08 V 85 C
   * - lowest threshold (V)
     - at least 0.2
     - 0.401
     - 0.396
     - 0.415
     - 0.451
     - 0.330
   * - highest threshold (V)
     - at most 1.0
     - 0.756
     - 0.610
     - 0.918
     - 0.914
     - 0.670
   * - span T15 - T1 (V)
     - at least 0.25 at tt, 0.1 elsewhere
     - 0.355
     - 0.214
     - 0.503
     - 0.463
     - 0.340
   * - LSB (mV)
     - 
     - 25.4
     - 15.3
     - 36.0
     - 33.0
     - 24.3
   * - largest \|DNL\|, endpoint fit (LSB)
     - at most 0.75
     - 0.034
     - 0.047
     - 0.029
     - 0.047
     - 0.050
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ramp code errors
     - 0 (the project's row at every corner)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ramp sequence faults
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ramp latch moves
     - 0 (the project's row)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - average power at 100 kS/s (uW)
     - at most 10 at tt
     - 0.543
     - 0.236
     - 1.55
     - 0.932
     - 0.435
   * - charge per conversion (pC)
     - 
     - 4.53
     - 2.18
     - 11.7
     - 7.06
     - 4.02
   * - decision time, 0.25 LSB overdrive (ns)
     - at most 40 at ss
     - 18.3
     - 24.9
     - 21.4
     - 22.7
     - 24.3
   * - decision cases wrong at the strobe's fall, and at the capture edge
     - 0, 0 (the project's rows)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - held error, vin at sampling to vh at decision (LSB)
     - at most 0.1 (the project's row)
     - 0.074
     - 0.078
     - 0.075
     - 0.067
     - 0.065
   * - decision latch moves
     - 0 (the project's row)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - kick on vh, decision bench (mV)
     - 
     - 1.87
     - 1.19
     - 2.66
     - 2.23
     - 1.58
   * - en_w after en, at the rise and at the fall (ns)
     - 
     - 16.9, 1.94
     - 17.0, 3.34
     - 20.4, 1.19
     - 21.5, 1.35
     - 22.4, 2.25
   * - supply current, strobe low, both rates (uA)
     - at most 1 at ff (the project's row: every corner)
     - 0.0136
     - 0.00116
     - 0.511
     - 0.142
     - 0.0996
   * - latches off their rails after idle conversions
     - 0 (the project's row)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - transition noise, estimate (LSB rms)
     - at most 0.1
     - 0.0025
     - 0.0030
     - 0.0024
     - 0.0025
     - 0.0031
   * - co-simulation: code, wake and sequence errors
     - 0, 0, 0 (the project's rows)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - co-simulation: power over nine conversions at 100 kS/s (uW)
     - 
     - 0.566
     - 0.258
     - 1.55
     - 0.949
     - 0.453
   * - model against transistors, largest threshold difference (LSB)
     - at most 0.2
     - 0.0093
     - 0.0157
     - 0.0062
     - 0.0071
     - 0.0092
   * - model, largest threshold sigma from mismatch (LSB)
     - 
     - 0.061
     - 0.098
     - 0.045
     - 0.048
     - 0.063
   * - model SNDR, near-full-scale sine, worst of 20 draws (dB)
     - at least 24 at tt (stretch)
     - 25.7
     - 25.3
     - 25.8
     - 25.7
     - 25.7

Over 20 mismatch seeds at tt and at ss 1.08 V -40 C the bank had no missing code, and its largest
\|DNL\| was 0.210 LSB at tt and 0.371 LSB at ss with every block extracted. The limit is 0.75 LSB.
The threshold model puts the largest threshold sigma from mismatch at 0.061 LSB at tt and
0.098 LSB at ss, so the DNL of one code has a sigma of about 0.14 LSB at ss, and the largest of
the 280 codes of 20 seeds is expected near 0.4 LSB. The draws moved when the blocks were drawn,
since a seed's draws fall on the devices in the order of the whole netlist. With the other blocks
from their schematics, on the commits before, the same seed numbers gave 0.270 LSB at tt and
0.413 LSB at ss.

.. image:: dnl_seeds.png
   :alt: DNL of each code over the 20 mismatch seeds at tt and ss

.. image:: thresholds.png
   :alt: DC thresholds at the five corners

The transition noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench takes each first inverter's output noise from .noise at its
bias, divides it by the stage's gain and adds the hold capacitor's kT/C. The output noise is
integrated from 1 kHz to 50 MHz, the bandwidth of the decision itself. A channel integrates its
input for the time it takes to decide, 11 ns at the fastest (22 ns at the slowest), and an
integration over t has a noise bandwidth of 1/(2t), 45 MHz for 11 ns.

1 MS/s
~~~~~~

With fast high the converter ran 128 conversions at 1 MS/s at tt with every block extracted
(``ramp_fast`` in the same CI run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 1.2 V 27 C
   * - code errors
     - 
     - 0
   * - sequence faults
     - 0 (stretch)
     - 0
   * - average power (uW)
     - at most 60 (stretch)
     - 5.47
   * - charge per conversion (pC)
     - 
     - 4.55
   * - held error, vin at sampling to vh at decision (LSB)
     - 
     - 0.073
   * - kick on vh (mV)
     - 
     - 1.85
   * - latch moves
     - 
     - 0

The same bench, run outside CI with ``signoff sim`` on the circuits of the commit "Add the 1 MS/s
mode: a fast pin with a wide sample switch, the ramp at 1 MS/s, and the co-simulation with the
sequencer", which are those of the CI run, gave no code error and no sequence fault at ss 1.08 V -40 C (2.27 uW, held error 0.076 LSB) and at ff 1.32 V 85 C
(10.4 uW, held error 0.072 LSB). 

The settling bench (``settling``, by ``make settling`` outside CI, on the commit "Put wire estimates
from the floor plan on the nets between blocks and the long nets inside the undrawn ones, drop the
latch's unused en_b, keep the reason beside each device short, integrate noise to 50 MHz and sweep
the bank over 10% to 90% of vdd", with the array extracted) drives vin through 1 to 200 kohm with
1 pF on the pin into the clock buffer, the sample block and the array with the strobe low. Each
step runs from 0.1 vdd or 0.9 vdd to levels from 0.45 V to 0.75 V and to the other end of the
range within one track phase, and is judged as vh against the source's level at the hold. Through
1 kohm the worst step leaves 0.0034 LSB at either rate (ff 1.32 V 85 C), and 0.17 LSB at 1 MS/s
with the 8/16 um pair alone (ss 1.08 V -40 C, to 0.575 V), which is why the wide switch is there.

.. list-table:: Largest source resistance for 0.1 LSB of settling (kohm)
   :header-rows: 1

   * - Rate
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.32 V 85 C
     - fs 1.08 V 85 C
   * - 100 kS/s
     - 71.5
     - 64.2
     - 33.5
     - 70.9
     - 68.6
   * - 1 MS/s
     - 6.48
     - 3.95
     - 7.22
     - 6.61
     - 6.52

Each figure is interpolated on a log scale between the sweep's points. At 100 kS/s ff 1.32 V 85 C
binds, and not by settling: the array's gates draw about 0.11 uA at 1.19 V, and that current drops
across the source. Settling alone would allow 64 kohm (ss). At 1 MS/s ss 1.08 V -40 C binds by
settling. The held error's budget of 0.1 LSB also carries the kick (about 0.077 LSB), so with the
whole budget a source is limited to about 6.5 kohm at 100 kS/s and 2.3 kohm at 1 MS/s. Each corner
took 19 to 24 CPU-minutes of ngspice.

The decision cases at 1 MS/s (``decision_fast``, by ``make decision-extra`` outside CI, on the
commit "Judge the decision's registered code, add same-side and 1 MS/s decision cases and en_w's
delays, idle with fast high, and cut the decision's warm-ups and its waits' step", with the array
extracted and the wire estimates in place) gave no wrong code at the strobe's fall and no wrong
registered code.

.. list-table:: Decision cases at 1 MS/s
   :header-rows: 1

   * - Figure
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
   * - decision time, 0.25 LSB overdrive (ns)
     - 24.7
     - 20.1
   * - wrong codes at the strobe's fall, wrong registered codes
     - 0, 0
     - 0, 0
   * - held error (LSB)
     - 0.077
     - 0.073
   * - kick on vh (mV)
     - 1.20
     - 2.68
   * - latch moves
     - 0
     - 0
   * - CPU time of ngspice (min), extra runs
     - 11.6, 0
     - 9.5, 0

Threshold model
~~~~~~~~~~~~~~~

The model agrees with the extracted bank within 0.016 LSB at every corner, against a limit of 0.2
LSB. The bank's thresholds come from a sweep in 0.5 mV steps, so part of the difference is
the sweep's own resolution (up to 0.25 mV). The second stage's trip level ranges from 0.513 V
at fs 1.08 V 85 C to 0.695 V at sf 1.32 V 85 C. The model's SNDR of a near-full-scale sine, worst
of 20 mismatch draws with noise on every conversion, is 25.7 dB at tt against the stretch row
of 24 dB, and at least 25.3 dB at every corner. An ideal 4-bit quantizer gives about 25.8 dB.

.. image:: model_errors.png
   :alt: model less transistors, each channel, at the five corners

With channel 8's first-inverter nMOS drawn 1 um long instead of 2 um (the planted fault), the model
missed the extracted bank by 1.05 to 1.97 LSB at the five corners in the same CI run.

Sequencer
~~~~~~~~~

The testbench ran 4,752,920 checks with no failure, and the reset test found no unknown or wrong
output in 1371 samples (``logic`` in the same CI run). After the stock OpenROAD flow for
ihp-sg13g2, the sequencer takes 235 cells in synthesis and 6416 um2 placed, 55% of its 110 um
square core. Its worst slack, with a 5% derate on cells and wires, is 9.65 ns for setup and 0.096 ns for hold over the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners, with no routing violation (``flow`` in the same CI run). The worst
setup slack is that of the 10 ns bound on the wires of rst_n and the core's inputs, which enter
synchronisers. The synchronised reset is timed as recovery and removal at every register (48.0 ns
and 0.57 ns of slack at the slow corner).

The co-simulation bench (``cosim``) runs the whole converter at each corner with the sequencer's
RTL in Icarus as its clock and strobe source through ngspice's d_cosim. The core's pins set a window
of 4 to 11 and a count of 2 before enable. After one warm-up conversion that is not judged, the
100 kS/s conversions move inside the window, leave it once below and return, then leave it above,
so wake rises on the second result outside. A clear is raised while the input stays outside, so wake
falls at that period's capture and rises on the next result outside. fast is written in the middle
of the last 100 kS/s period, so the periods change from 200 to 20 clocks at its capture edge, and
four conversions at 1 MS/s follow with a second clear. Every input lies in the middle of its code's
bin, from the corner's own DC thresholds. code_errors counts judged results that differ from the
code of those thresholds or from the converter's code at the capture edge, wake_errors counts
results after which wake is at the wrong level and wake edges away from a capture, and
sequence_errors counts missing, extra or misplaced edges of smp, stb, valid and fast (20 ns of
tolerance). In the same CI run all three figures were 0 at every corner, with no extra run, and
ngspice took 257 to 382 s of CPU time a corner with the bank's sweep (``cosim`` in the Results
table).

.. image:: ramp_codes.png
   :alt: code sequence of the 128-conversion ramp at typical

CPU time
~~~~~~~~

CPU time of ngspice for each command bench in the CI run on the commit "Read the blocks' pin labels
in one place ...", the run before the last, as each bench prints it. The configurations and benches
ran side by side, about eighteen ngspice at a time on the 8 cores at the
start, so these times include the slowdown of a loaded machine. The co-simulation's time includes
its bank sweep.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.32 V 85 C
     - fs 1.08 V 85 C
   * - ramp (min)
     - 20.1 (1)
     - 25.8 (0)
     - 21.7 (0)
     - 21.0 (0)
     - 18.7 (0)
   * - decision (min)
     - 14.1 (0)
     - 17.6 (0)
     - 14.3 (0)
     - 14.4 (0)
     - 12.1 (0)
   * - idle (min)
     - 1.3 (0)
     - 1.9 (0)
     - 1.3 (0)
     - 1.5 (0)
     - 1.3 (0)
   * - cosim (min)
     - 4.3 (0)
     - 6.0 (0)
     - 4.3 (0)
     - 4.2 (0)
     - 4.1 (0)
   * - ramp_fast (min)
     - 19.5 (0)
     - not run
     - not run
     - not run
     - not run
   * - macro: ramp (min)
     - 29.8 (6)
     - not run
     - not run
     - not run
     - not run
   * - macro: decision (min)
     - not run
     - 22.1 (4)
     - not run
     - not run
     - not run
   * - macro: idle (min)
     - not run
     - not run
     - 4.4 (3)
     - not run
     - not run

The extra runs after a stop with "timestep too small" are given in parentheses. The bank, noise and
model benches print no CPU time. In the same run the idle bench at the eight crossings took 13.6
CPU-minutes in all. The whole run took 50.9 minutes: about a minute to build the venv, run the unit
tests and draw the blocks and the macro, 46.9 minutes for the converter's specification rows and
3.1 minutes for its planted faults. The macro's configuration took 26.6 minutes beside it, and the
blocks' configurations under three minutes each. The run before it took 47.6 minutes in all, and
the last run 55.1 minutes. Against the run before the macro was drawn, the converter's ramp took
21% more CPU time over the five corners and its decision 28% more, with about eighteen ngspice
sharing the 8 cores in place of ten. A run with the macro's and the crossings' configurations at a lower
scheduling priority took the converter's rows to 41.4 minutes, but the macro's ramp and decision
passed their 40-minute time-out, so that change was taken back.

Verification
------------

Every figure of this datasheet is simulated in ngspice 45 with the kit's sg13_lv models at reltol=1e-4. The
benches are plain ngspice decks in ``benches/`` and Python command benches in ``tiqadc/``, which
write their own decks around the corner's header and the blocks' netlists. Every converter bench
drives vin through 1 kohm into 1 pF of pin capacitance, drives smp and stb from sources with 1 ns
edges through kit buffers (sg13g2_buf_1), loads b0 to b3 with kit flip-flops (sg13g2_dfrbpq_1) and
runs the kit cells from their own supply. fast is tied low, except in ``ramp_fast`` and
``decision_fast``, where it is tied high, in the last window of ``idle``, where it rises through a kit
buffer, and in ``cosim``, where the sequencer drives it. The co-simulation drives smp, stb and fast
from the sequencer's outputs through kit buffers and loads b0 to b3 with kit buffers as the
sequencer's inputs.

The macro's configuration runs the same ramp, decision and idle benches on the flat extraction of
``tiq_adc``, with an ideal source feeding the vdd pin through 5 ohm, and the ramp then prints the
pin's droop over each strobe (``droop_mv``, the largest mean fall over a strobe, and
``droop_peak_mv``, the deepest fall from 2 ns before the strobe to 20 ns after its fall, both
against the pin's level just before the strobe). Its thresholds come from a DC sweep of the whole
extracted converter with track and strobe held on and the pin held at the supply. At tt the ramp
also runs the behavioural view in Icarus on the ramp's sampled levels with that run's DC thresholds
(``model_code_errors``, judged conversions only).

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - Circuit
     - Figures
   * - bank
     - clkbuf, array and fifteen latches, strobe held on, DC sweep of vin in 0.5 mV steps
     - thr_first_v, thr_last_v, span_v, dnl_max_lsb, missing_codes
   * - ramp
     - whole converter, DC thresholds first, then 128 conversions at 100 kS/s over a staircase from
       1.5 LSB below T1 to 1.5 LSB above T15
     - code_errors, sequence_faults, power_uw, charge_pc, kick_mv, latch_moves
   * - ramp_fast
     - as ramp at 1 MS/s with fast high, the input moving 120 ns after each hold
     - as ramp, and held_error_lsb
   * - decision
     - whole converter, each threshold at 0.25 LSB on either side, each case after a conversion at
       the other end of the range, and channels 1, 8 and 15 again after 1 ms with the strobe low.
       The first far conversion of each run is its warm-up.
     - t_valid_ns, wrong_codes, registered_errors, kick_mv, held_error_lsb, latch_moves, and
       en_w's delay after en at the strobe's rise and fall
   * - decision_same
     - as decision, each case after a conversion 1.5 LSB further on its own side, channels 1 to 3,
       8 and 13 to 15, outside CI
     - as decision
   * - decision_fast
     - as decision at 1 MS/s with fast high, without the cases after 1 ms, outside CI
     - as decision
   * - cosim
     - whole converter with the sequencer's RTL in Icarus through d_cosim, a window that the input
       leaves, a clear and a change to 1 MS/s
     - code_errors, wake_errors, sequence_errors
   * - idle
     - whole converter, a conversion at each level (two at the first, after the operating point),
       then 30 us tracking and 30 us holding with the strobe low, at 10%, 50% and 90% of vdd with
       fast low, and at 50% with fast high
     - i_idle_ua, unsettled_latches
   * - noise
     - bank at each channel's bias, where the first inverter's output equals the second inverter's
       trip level, .noise from 1 kHz to 50 MHz divided by the stage's gain, plus kT/C of the hold
       capacitor
     - noise_lsb
   * - model
     - the threshold model from its own device runs at the corner, against the bank's DC sweep
     - threshold_error_lsb, sndr_db
   * - logic
     - tiq_seq in Icarus, in a self-checking testbench around a model of the converter that reads
       the model's thresholds at typical (``tests/cases/thresholds_tt.txt``), and in a reset test
     - failures, unknown_outputs
   * - flow
     - tiq_seq through the stock OpenROAD flow for ihp-sg13g2, timed on the routed layout at the
       slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate
     - setup_slack_ns, hold_slack_ns, violations
   * - array bank
     - the drawn array alone (``signoff/tiq_array.toml``), loaded by fifteen latches, strobe held on
     - dnl_max_lsb
   * - latch
     - the drawn latch alone (``signoff/tiq_latch.toml``), written 0, 1, 0 and 1 by 30 ns pulses of
       en 10 us apart, d and db swapped 200 ns after each write, 5 fF on q and qb
     - errors, write_ns
   * - encoder
     - the drawn encoder alone (``signoff/tiq_encoder.toml``), 64 code steps 5 ns apart through
       inverters of the latch's output size, 12 fF on each output
     - settle_ns, code_errors
   * - clkbuf
     - the drawn clock buffer alone (``signoff/tiq_clkbuf.toml``), two holds and strobes 1 us apart
       into the converter's loads, judged the second time
     - en_w_rise_ns, en_w_fall_ns, en_delay_ns, skew_rise_ns, skew_fall_ns, smp_delay_ns,
       smp_skew_ns
   * - sample
     - the drawn sample block alone (``signoff/tiq_sample.toml``), steps of vin through 1 kohm at
       the start of each track, 1.5 pF on vh, and a copy held open for .ac
     - track_error_mv, hold_pf

A threshold is the vin at which tk crosses vdd/2. One LSB is (T15 - T1)/14 at that corner and seed.
A code error is a judged conversion (input at least 0.25 LSB from every threshold) whose code
differs from the one that the bench's own DC thresholds give. The code is valid once b0 to b3 equal
that code, each within 10% of its rail, until the strobe falls. A code still wrong at the strobe's
fall counts in wrong_codes and sets t_valid_ns to the whole strobe. held_error_lsb is the largest
difference between vh at the strobe's fall and vin at the sampling instant. latch_moves counts
latch outputs that cross mid-supply in a strobe whose answer equals the stored one, or that sit off
their rails just before the rise or 10 ns after the fall. Power is vdd times the mean supply current
over whole judged conversions, after one warm-up conversion that is not judged. The transition
noise is an estimate from .noise, since ngspice has no periodic noise analysis.

The testbench of ``tiq_seq`` records every write of the core's group as a transaction (its value
and when its first and last bits moved) and checks the sequencer against those writes. After each
period boundary the group in force must be one that was written, a write must act at the boundary
that its latency allows (or the one before, inside the synchronisers' uncertainty), and smp, stb,
valid, wake, adc_fast and result must follow the group actually in force. It moves enable (both
edges), fast and clear in every cycle of both periods, drops enable during a strobe, tries count 0,
1 and 2 and low above high, crosses the window bits with up to 45 ns of skew between them (7 to 8
and back, for low and high, in both bit orders), and ends with 4000 steps of random traffic from
one fixed seed that keep the least spacing between writes. Close writes in opposite bit orders, 51
ns apart, must never load a value that was not written, and at 50 ns and 30 ns apart the hazard
must be shown (a value never written loaded), since those writes break the stated spacing. It fails
if a case that it counts was never reached. The reset test checks every output bit against its
reset value, and for unknown levels, with the clock stopped and the inputs unknown, with the clock
running, and with reset asserted during a strobe.

Five planted faults, each a patch that sign-off applies to a copy, must be caught:

.. list-table::
   :header-rows: 1

   * - Fault
     - Part
     - Caught by
   * - channels 7 and 8 with their first-inverter sizes exchanged
     - ``spice/tiq_array.sp``, layout rebuilt
     - row ``monotonic``
   * - channel 8's first-inverter nMOS drawn 1 um long instead of 2 um
     - ``spice/tiq_array.sp``, layout rebuilt
     - row ``model_agreement``
   * - channel 8's input pMOS gate left off the vh bus
     - ``layout/tiq_array.py``
     - LVS of ``signoff/tiq_array.toml``
   * - the strobe held for two sequencer cycles
     - ``rtl/tiq_seq.sv``
     - row ``logic_bench``
   * - the supply tower of the latch row and the encoder started on Metal2, so its Via1 is left out
     - ``layout/tiq_adc.py``
     - LVS of ``signoff/tiq_adc_macro.toml``

Open items
----------

The items below are open or were not run. ``signoff/pending`` lists the first, with the parts not
built yet (the model's sigma row and the trim), and ``make test`` prints it.

- The whole of CI took 55.1 minutes on 8 cores with the macro's configuration in it (50.9 and 47.6
  minutes in earlier runs of the same circuits), over its aim of 30 minutes, after five recorded
  attempts to shorten it (``signoff/pending``). In the run of 50.9 minutes the macro's benches added
  56 CPU-minutes of ngspice, and with about eighteen ngspice on the eight cores the converter's own
  ramp and decision took 21% and 28% more CPU time than in the run before the macro. The run is bound by the CPU time of ngspice at the
  edges of each conversion.
- The decision cases at 1 MS/s and the same-side decision cases run outside CI, by ``make
  decision-extra`` and ``make crossings``, and the 1 MS/s ramp runs in CI at typical only.
- At the crossings of the specification's ranges, only the idle rows (in CI) were run with every
  block extracted, and the same-side decision cases on the circuits with wire estimates before the
  blocks were drawn. The bank, noise and decision figures of the Crossings document are from an
  earlier commit, before the wide sample switch and the wire estimates.
- The macro takes 17,604 um2 against the aim of 10,000 um2, since the five plates of the hold
  capacitor alone take 14,800 um2.
- The extraction carries capacitance only. The resistance of the supply rails, which the towers feed
  from the left end of each 136 um row, and of the wires between the blocks is not simulated, and
  the grid's 5 ohm stands for the supply's whole resistance outside the macro.
- Only the rows that the specification names for the macro (decision time at ss, the ramp's code
  errors and power at tt, idle current at ff) were run on its flat extraction.
- The LEF abstract gives no diffusion area on the outputs for antenna checks. The behavioural model
  does not check the track time or the source's impedance, and it takes any high vdd pin as a
  supply in range. The example schematic is netlisted by a unit test and was not simulated in CI.
- The transition noise is an estimate from .noise.
- The threshold model's sigma is not compared with the spread of the 20 seeds, and the model
  re-simulates each channel's own devices, so it can't predict a size that was not simulated.
- Trim of the end thresholds against supply is not built.
