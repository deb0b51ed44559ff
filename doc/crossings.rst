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

RESULTS
