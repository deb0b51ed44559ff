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
step to 1 ns over the strobe's first 30 ns", with the array extracted. The bank gives the span, the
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
