* Estimated wire loads of tiq_adc's schematic, from the drawn top level's routes at 0.2 fF/um plus
* about 0.3 fF for each via and branch. Benches that simulate the schematic top level add these
* lines inside its subcircuit, so each is a capacitor to vss on a net of tiq_adc.

cwire_smp smp vss 1f $ left edge to the clock buffer, 3 um
cwire_stb stb vss 1f
cwire_smp_t smp_t vss 17f $ clock buffer, over it on Metal4 and up the left channel to the switch, 80 um
cwire_smp_c smp_c vss 17f
cwire_en en vss 10f $ clock buffer up the gap to the end of the array's n-side rail, 47 um
cwire_en_b en_b vss 9f $ 41 um
cwire_en_w en_w vss 6f $ clock buffer to the latch row's rail, 28 um
cwire_vin vin vss 1f $ left edge to the switch, 3 um
cwire_fast fast vss 1f
cwire_b0 b0 vss 14f $ encoder down to the bottom edge under the hold capacitor, 68 um
cwire_b1 b1 vss 14f
cwire_b2 b2 vss 14f
cwire_b3 b3 vss 14f
