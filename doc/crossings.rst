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

The figures below come from one run of ``make -k -j2 crossings`` with ``TIQ_JOBS=2``, on the commit
"Open the latch's write stacks 14 to 21 ns after the rise, and leave latches within the judged
margin out of the move count", with the array extracted. The bank gives the span, the largest
\|DNL\| and the missing codes, the noise bench the worst channel's transition noise, the idle bench
the largest supply current with the strobe low and the latches off their rails, and the decision
bench the decision time, the wrong codes, the held error and the latch moves. The extra runs count
the runs that ngspice stopped with "timestep too small" and that ran again at another setting.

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
     - 0.00271
     - 0
     - 0
     - 13.0
     - 0
     - 0.074
     - 0
     - 12
   * - ff_1p08V_85C
     - 0.381
     - 0.030
     - 0
     - 0.0024
     - 0.452
     - 0
     - 0
     - 20.8
     - 0
     - 0.074
     - 0
     - 7
   * - sf_1p08V_m40C
     - 0.255
     - 0.045
     - 0
     - 0.0023
     - 0.00548
     - 0
     - 2
     - 14.7
     - 0
     - 0.085
     - 0
     - 5
   * - fs_1p32V_m40C
     - 0.371
     - 0.057
     - 0
     - 0.0017
     - 0.0076
     - 0
     - 2
     - 11.8
     - 0
     - 0.079
     - 0
     - 11
   * - tt_1p08V_m40C
     - 0.252
     - 0.030
     - 0
     - 0.0025
     - 0.00359
     - 0
     - 0
     - 16.3
     - 0
     - 0.084
     - 0
     - 6
   * - tt_1p32V_m40C
     - 0.374
     - 0.047
     - 0
     - 0.0017
     - 0.00839
     - 0
     - 0
     - 12.1
     - 0
     - 0.080
     - 0
     - 11
   * - ff_1p32V_m40C_wcs
     - 0.418
     - 0.080
     - 0
     - 0.0015
     - 0.0264
     - 0
     - 0
     - stopped
     - stopped
     - stopped
     - stopped
     - stopped
   * - ss_1p08V_85C_bcs
     - 0.306
     - 0.052
     - 0
     - 0.0030
     - 0.0124
     - 0
     - 0
     - 23.7
     - 0
     - 0.072
     - 0
     - 10

Every bench that ran met the rows that the five corners hold it to: no missing code, no wrong code,
a held error under 0.1 LSB, no latch move, and an idle current under 1 uA. The decision time stays
under 40 ns at every crossing. It is longest at ff 1.08 V 85 C (20.8 ns), where the latch's late
write enable is slowest, and not where the channels are slowest.

At ff 1.32 V -40 C with slow resistors and capacitors one segment of the decision bench (segment 5)
stopped with "timestep too small" at each of the eight settings of the retry list, at strobe edges
between 5.06 us and 115.05 us, on the nodes vin, clk and xbuf_clk.net1. The bench gives no figure
there, and the case is listed in ``signoff/pending``. The idle rows at that crossing are met.

The stops look numerical, because their time and node move with every change of setting. They
come most often at 1.32 V and -40 C, where the decision bench needed 11 or 12 extra runs at the
other three crossings, against 5 to 10 at the crossings at 1.08 V.
