Crossings
=========

The specification allows any process corner at any supply from 1.08 V to 1.32 V and any temperature
from -40 C to 85 C. Its five corners pair slow devices with low supply and cold, and fast devices
with high supply and heat. The crossings below take the other ends. Each block's shortest benches
ran once at each of them, on the extracted array, by ``make -j2 crossings`` (configuration
``signoff/tiq_crossings.toml``). The idle current and the settled latches are kept as rows of that
configuration at every crossing, so CI runs them. The other benches at the crossings are not run in
CI.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Purpose
   * - ss_1p32V_m40C
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - slow and cold at the high supply
   * - ff_1p08V_85C
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - sf_1p08V_m40C
     - sf
     - 1.08 V
     - -40 C
     - typical
     - skewed corner at the other ends of supply and temperature
   * - fs_1p32V_m40C
     - fs
     - 1.32 V
     - -40 C
     - typical
     - skewed corner at the other ends of supply and temperature
   * - tt_1p08V_m40C
     - tt
     - 1.08 V
     - -40 C
     - typical
     - typical devices, cold, low supply
   * - tt_1p32V_m40C
     - tt
     - 1.32 V
     - -40 C
     - typical
     - typical devices, cold, high supply
   * - ff_1p32V_m40C_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - slow passives with fast devices
   * - ss_1p08V_85C_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - fast passives with slow devices

The figures below come from one run of ``make -k -j2 crossings``, with ``TIQ_JOBS`` at its default
(the machine's 8 cores), on the commit "Share one late write enable among the latches, and hold the
step to 1 ns over the strobe's first 30 ns", with the array extracted. That commit came before the
wide sample switch for 1 MS/s and the wire estimates of the undrawn blocks, and the bank, noise and
decision benches were not run again at the crossings since, nor with every block drawn and
extracted. The idle rows run in CI at every crossing on the current circuits. The bank gives the span, the
largest \|DNL\| and the missing codes, the noise bench the worst channel's transition noise, the
idle bench the largest supply current with the strobe low and the latches off their rails, and the
decision bench the decision time, the wrong codes, the held error and the latch moves. The extra
runs count the runs that ngspice stopped with "timestep too small" and that ran again at another
setting.

.. list-table:: Results at the crossings
   :header-rows: 1

   * - Crossing
     - Span (V)
     - \|DNL\| (LSB)
     - Missing codes
     - Noise (LSB rms)
     - Idle current (uA)
     - Unsettled latches
     - Idle extra runs
     - Decision time (ns)
     - Wrong codes
     - Held error (LSB)
     - Latch moves
     - Decision extra runs
   * - ss_1p32V_m40C
     - 0.332
     - 0.033
     - 0
     - 0.0019
     - 0.00269
     - 0
     - 1
     - 13.0
     - 0
     - 0.074
     - 0
     - 3
   * - ff_1p08V_85C
     - 0.381
     - 0.030
     - 0
     - 0.0024
     - 0.41
     - 0
     - 0
     - 21.1
     - 0
     - 0.074
     - 0
     - 0
   * - sf_1p08V_m40C
     - 0.255
     - 0.045
     - 0
     - 0.0023
     - 0.00543
     - 0
     - 1
     - 14.2
     - 0
     - 0.085
     - 0
     - 0
   * - fs_1p32V_m40C
     - 0.371
     - 0.057
     - 0
     - 0.0017
     - 0.00748
     - 0
     - 1
     - 11.9
     - 0
     - 0.079
     - 0
     - 6
   * - tt_1p08V_m40C
     - 0.252
     - 0.030
     - 0
     - 0.0025
     - 0.00355
     - 0
     - 0
     - 15.8
     - 0
     - 0.084
     - 0
     - 0
   * - tt_1p32V_m40C
     - 0.374
     - 0.047
     - 0
     - 0.0017
     - 0.00831
     - 0
     - 0
     - 12.2
     - 0
     - 0.080
     - 0
     - 3
   * - ff_1p32V_m40C_wcs
     - 0.418
     - 0.080
     - 0
     - 0.0015
     - 0.0259
     - 0
     - 0
     - 11.8
     - 0
     - 0.073
     - 0
     - 2
   * - ss_1p08V_85C_bcs
     - 0.306
     - 0.052
     - 0
     - 0.0030
     - 0.0117
     - 0
     - 0
     - 23.7
     - 0
     - 0.072
     - 0
     - 0

Every bench met the rows that the five corners hold it to: no missing code, no wrong code, a held
error under 0.1 LSB, no latch move, and an idle current under 1 uA. The decision time stays under
40 ns at every crossing. It is longest at ss 1.08 V 85 C with fast resistors and capacitors
(23.7 ns) and at ff 1.08 V 85 C (21.1 ns), where the late write enable is slowest, and not where
the channels are slowest.

The decision bench at ff 1.32 V -40 C with slow resistors and capacitors, which had stopped in one
segment at each of the eight settings of the retry list on the commit "Open the latch's write stacks
14 to 21 ns after the rise, and leave latches within the judged margin out of the move count", ran
through with two extra runs. All 14 extra runs of the decision bench at the crossings came at 1.32 V
and -40 C. At fs 1.32 V -40 C six segments stopped at their first hold (5.001 us), just after the
operating point, on the node stb, and ran through with gear. The other eight stops came at a
strobe's rise, 50 ns after a hold, on smp, clk, vin or xdut.smp_t.

Same-side decision cases
------------------------

Every case of the decision bench follows a conversion on the other side of its threshold, so its
latch always changes state. ``decision_same`` converts channels 1 to 3, 8 and 13 to 15 at 0.25 LSB
above and below their thresholds, each after a conversion 1.5 LSB further on the same side, so the
tested latch keeps its state, and prints en_w's delay after en at the strobe's rise and at its fall
over every strobe of the run. It ran at the five corners by ``make -j2 decision-extra`` and at the
eight crossings by ``signoff sim signoff/tiq_crossings.toml decision_same``, two at a time, on the
commit "Judge the decision's registered code, add same-side and 1 MS/s decision cases and en_w's
delays, idle with fast high, and cut the decision's warm-ups and its waits' step", with the array
extracted and the wire estimates in place.

.. list-table:: Same-side decision cases
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Wrong codes at the fall, registered
     - Held error (LSB)
     - Latch moves
     - en_w after en, rise (ns)
     - en_w after en, fall (ns)
     - Extra runs
   * - tt_1p20V_27C
     - 16.7
     - 0, 0
     - 0.073
     - 0
     - 15.4 to 15.4
     - 1.81 to 1.83
     - 0
   * - ss_1p08V_m40C
     - 16.7
     - 0, 0
     - 0.076
     - 0
     - 14.6 to 14.7
     - 3.14 to 3.16
     - 0
   * - ff_1p32V_85C
     - 20.1
     - 0, 0
     - 0.075
     - 0
     - 19.1 to 19.1
     - 1.12 to 1.13
     - 0
   * - sf_1p32V_85C
     - 21.0
     - 0, 0
     - 0.066
     - 0
     - 19.9 to 19.9
     - 1.29 to 1.29
     - 0
   * - fs_1p08V_85C
     - 22.2
     - 0, 0
     - 0.064
     - 0
     - 20.4 to 20.5
     - 2.10 to 2.12
     - 0
   * - ss_1p32V_m40C
     - 13.3
     - 0, 0
     - 0.073
     - 0
     - 12.0 to 12.1
     - 1.91 to 1.93
     - 1
   * - ff_1p08V_85C
     - 21.4
     - 0, 0
     - 0.073
     - 0
     - 20.0 to 20.0
     - 1.51 to 1.53
     - 0
   * - sf_1p08V_m40C
     - 14.3
     - 0, 0
     - 0.084
     - 0
     - 12.7 to 12.7
     - 2.31 to 2.33
     - 0
   * - fs_1p32V_m40C
     - 12.1
     - 0, 0
     - 0.078
     - 0
     - 11.1 to 11.1
     - 1.65 to 1.66
     - 0
   * - tt_1p08V_m40C
     - 13.9
     - 0, 0
     - 0.082
     - 0
     - 12.3 to 12.3
     - 2.51 to 2.55
     - 0
   * - tt_1p32V_m40C
     - 12.4
     - 0, 0
     - 0.079
     - 0
     - 11.4 to 11.4
     - 1.59 to 1.60
     - 1
   * - ff_1p32V_m40C_wcs
     - 11.9
     - 0, 0
     - 0.072
     - 0
     - 11.1 to 11.1
     - 1.27 to 1.28
     - 0
   * - ss_1p08V_85C_bcs
     - 24.2
     - 0, 0
     - 0.071
     - 0
     - 22.1 to 22.1
     - 2.45 to 2.46
     - 0

No case gave a wrong code at the strobe's fall or at the capture edge, and no latch moved. The
write enable rises 11.1 to 22.1 ns after en and falls 1.1 to 3.2 ns after it. It is slowest hot, at
ss 1.08 V 85 C with fast resistors and capacitors, where the decision time is longest too (24.2 ns).
The two extra runs came at 1.32 V and -40 C, one at the first strobe after the operating point
(5.050 us, on xbuf_clk.net1) and one at a later strobe's rise (15.050 us, on clk).

