Design failures
===============

Each failure met while the converter was built, with its cause and its fix.

Length parameter named ``ln``
   The channel subcircuit first took its device lengths as ``ln`` and ``lp``. ngspice reads ``ln`` as
   its logarithm, so the kit model's ``l=ln`` failed with "Undefined parameter [l]". The lengths are
   now ``lenn`` and ``lenp``.

Strobe charge over its share
   The first sizing of the array drew 6.3 pC per strobe at tt (132 uA at mid-range). Both devices of
   every first inverter were scaled to 0.7 of their width, down to the 1 um2 floor of the weak
   device, which gave 4.6 pC. The slowest decision at ss stayed at 16.5 ns, because channel 15 was
   already at the floor.

Operating point of the array at low input
   At tt with vh at 0.1 V the first DC point needs gmin stepping and prints a singular-matrix
   warning. It completes, and the sweep is unaffected. No change was made.

Noise bench with a saved-vector list
   The noise bench first kept the ``save`` list of its DC sweep, and every ``noise`` analysis then
   stopped with "no data saved for Noise analysis". The list is now deleted after the sweep.

Noise bench node names
   ``v(xarray.xch$k.o1)`` made ngspice look for a variable named ``k.o1``. The loop variable is now
   written ``{$k}``. Vectors of one analysis are not visible once the next analysis has made its
   own plot, so each result is copied into a shell variable before the next analysis runs.

Transients stopped with "timestep too small"
   The first ramp at typical, one transient of 131 conversions with gear integration and
   reltol=1e-4, stopped at 1.085 ms on node vin at a strobe's rising edge, after 13 minutes. Later
   stops came at the rising edge of stb_in, most often in the second conversion after the operating
   point. The place of a stop moved with every change of tolerance, step limit, stop time or bench
   element, while a given deck stopped at the same place at every rerun. A larger iteration limit
   (itl4), other pivot tolerances, a 1 Tohm shunt on every node, the KLU solver, trapezoidal
   integration and a shift of every edge by 0.1 ns each cured some cases and failed others. No
   cure was found. The ramp and the decision cases now run in segments of at most 18 conversions,
   four at a time, and a segment that stops runs again with gear integration and at other
   tolerances, up to five runs. A fifth stop fails the bench, and each bench prints how many extra
   runs it needed (extra_runs). In the first clean run of CI one ramp segment at ss stopped at
   three settings, and the idle deck stopped at sf 1.32 V 85 C with the trapezoidal rule. The
   ladder then got its last two settings, and the idle deck runs with gear integration.

CPU time of the first whole run
   The first whole sign-off run took 226 CPU-minutes and 32 minutes on 8 cores, against a budget
   of about 95 CPU-minutes. The converter's transients now run at ngspice's default tolerance
   (reltol=1e-3), which cut the ramp at typical from about 14 to 7 CPU-minutes. The decision time
   at ss moved from 28.63 ns to 28.58 ns, and the ramp's codes did not change. That tolerance later
   proved to give false code errors at ff, and was withdrawn (see the ramp at ff and sf below).

Ramp power window past the end of the run
   The ramp averaged its supply current up to the end of its last conversion, which was also the
   end of the transient. ngspice's last time point fell a rounding error short of it, so the
   measurement refused the window and the ramp failed at every corner of the first whole run. Each
   transient now runs 0.5 us past its last conversion.

End dummies floating at DC
   The end dummies were first whole channels with their enables tied off, so their inner nodes had
   no DC path but leakage. At ss 1.08 V -40 C 10 of the 20 mismatch samples of the bank failed to
   find an operating point. The dummies are now the first-inverter devices alone, with their
   drains on their own rails, which keeps the end channels' gate load on vh. All 20 samples then
   ran.

DC sweep of the whole converter at ss
   The decision bench first found its thresholds by a DC sweep of the whole converter with the
   strobe held on. At ss 1.08 V -40 C gmin and source stepping failed at vin = 0.595 V, where a latch
   folds as its channel crosses. The bank alone (clock buffer, array and latches) sweeps cleanly,
   so the ramp and decision benches take the bank's own DC thresholds from the bank deck, run with
   their corner's header and cells.

Sample switch for 1 MS/s
   The 4/8 um switch of the plan was sized on its resistance at mid-range, but both of its devices
   sit near their thresholds at ss and -40 C near 0.55 V, where it is several times higher, and a
   step ending there did not settle in the 0.85 us of tracking at 1 MS/s. The pair became 8/16 um,
   and a wide switch beside it serves 1 MS/s (see the next notes).

Clock buffer leakage
   The first clock buffer had 6/12 um output stages and leaked 98 nA at ff 1.32 V 85 C with the
   strobe low. Every stage was halved, which gave 56 nA with edges still under 1 ns at ss.

Wrong codes on the ramp at ff and sf
   The ramp at ff 1.32 V 85 C gave 3 code errors and 5 sequence faults, and at sf 1.32 V 85 C 2 and
   1, with the held voltage within 0.1 mV of the input. The cause was numerical. In ramp segment 2
   at ff at reltol=1e-3 the kit flip-flop of b2 changed state 56 ns after its hold with its clock
   low, and at 1e-4 it held. Every converter transient now runs at 1e-4 or tighter, and a segment
   that stops runs again only with gear integration or a tighter tolerance, never a looser one.
   The whole ramp at ff then gave no code error.

Gated nodes floating with the strobe low
   With every stage of a channel gated, o1, o2, t and tb floated between strobes. At ff 1.32 V
   85 C t6 drifted to 1.29 V and tb6 to 0.92 V whatever the stored answer, so at the next rise both
   write stacks of the latch conducted, the latch took a stale answer and was rewritten about 5 ns
   later. The same floating nodes left the operating point nearly singular at cold, where the idle
   deck found none at ss 1.32 V -40 C and the decision bench stopped at every retry at ss 1.08 V
   -40 C. A minimum-size tri-state inverter from t now drives o1 while the strobe is low, which
   closes a loop through the second inverter and the booster, and those two stages are no longer
   gated. Every node of a channel then sits at its latch's stored answer, and the thresholds at tt
   did not move.

Latch rewritten at the rise by charge sharing
   With the channel held, latches 14 and 15 still dipped through mid-supply for 0.04 ns (ff) to
   0.7 ns (ss), 2 to 3 ns after the rise, in strobes whose answer equaled the stored one (7 such
   moves in the decision bench at tt). The large input pMOS of these channels keeps its drain at
   vdd while the strobe is low. When the gating device turns on, that charge lands on o1, which is
   held low, and pushes it past the second inverter's trip level for a moment. The latch then got
   a late write enable, about 4 ns after en rises, which cleared the decision bench at tt, ss and
   ff. The ramp, whose conversions near T15 follow others on the same side, still moved latch 15
   at tt, ss and fs, with 0.22 to 0.36 LSB of overdrive, where t took up to 10 ns at ss to
   recover. The write enable now comes 14 to 21 ns after en rises. A latch whose threshold lies
   within 0.25 LSB of the input, the margin inside which no code is judged, is left out of the
   count, because its channel may resolve slowly (at sf one such latch, 0.009 LSB from its
   threshold, settled only after the strobe's fall).

Kick over budget on 10 pF
   The strobe's kick on vh was 3.3 mV at tt and 4.8 mV at ff on 10 pF, 0.13 LSB at both, against
   one budget of 0.1 LSB for settling, pedestal and kick together. On 16 pF (four 4 pF plates) the
   held error was 0.087 LSB at tt, 0.090 LSB at ss 1.08 V -40 C and 0.090 LSB at ff 1.32 V 85 C,
   but 0.101 LSB at the crossing sf 1.08 V -40 C, where the LSB is only 18 mV. The hold capacitor is
   now 20 pF (five plates).

Runs that stop at cold and 1.32 V
   At 1.32 V and -40 C ngspice stopped far more often with 'timestep too small' just after a strobe
   edge, on nodes of the kit buffers (smp, stb, xbuf_clk.net1) or on vin. The idle deck stopped at
   ss and tt at 1.32 V -40 C with the trapezoidal rule, and at tt also with gear at 2e-5. One
   decision segment at ss 1.32 V -40 C stopped at all five settings of the retry list then in use,
   and passed at 2e-5 with the trapezoidal rule and at 1e-5 with gear. A shunt capacitance of
   0.01 fF on every node (cshunt) cured some of these runs and failed others. The idle deck now
   runs through a retry list of its own, and the converter's list tries both methods at 1e-4,
   5e-5, 2e-5 and 1e-5, eight settings in all.
   At the crossing ff 1.32 V -40 C with slow resistors and capacitors one decision segment still
   stopped at all eight settings, on vin, clk and xbuf_clk.net1 at strobe edges. That case is open.

Noise bench on the extracted array
   The noise bench built the names of each channel's inner nodes in a loop
   (``v(xarray.xch{$k}.o1)``). signoff renames the inner nodes of an extracted block (xch1.o1
   becomes xch1_o1) only where a deck spells them out, so with the array extracted every
   measurement failed with "bias equals what?". The deck now writes one block for each channel.

CI over its 30 minutes
   With the array extracted, the eight-setting retry list and segments of 16 judged conversions
   after two warm-up conversions, the whole of CI had not finished the converter's configuration
   after 34 minutes on 8 cores, when it was stopped. Two runs in five of up to 18 conversions
   stopped at their first setting. The segments now hold at most 8 (ramp) or 6 (decision) judged
   conversions after one warm-up conversion, so a stop and its rerun cost less. At ss 1.08 V -40 C
   the decision bench (one run of ``signoff sim``) then took 22.2 CPU-minutes of ngspice with 8
   extra runs, most of them stops at the first strobe after the operating point, against 27.1
   CPU-minutes with 10 extra runs in the stopped CI run. The last CI run before the fixes of "Runs
   that stopped at the write enable" still took 35 minutes up to the end of the converter's
   configuration. After them, the whole of CI took 29.4 minutes on the commit "Record the crossings
   with the shared write enable, and drop the crossing decision from the open items", and 28.8
   minutes once the three configurations ran side by side.

Planted fault missed with the array drawn
   The swapped-channels fault patches the schematic of the array. Once the converter simulated the
   extracted layout, which was drawn before the patch, the fault no longer moved any figure, and the
   last whole CI run failed its fault check. The fault now rebuilds the layout from the patched
   sizes. On a patched copy with the layout rebuilt, the bank at tt missed the monotonic row (one
   missing code).

Runs that stopped at the write enable
   With the fifteen late write enables in place, about two runs in five still stopped with "timestep
   too small", and at tt the decision bench needed 8 extra runs for its 12 segments. The saved nodes
   of stopped runs showed where: 11 to 15 ns after the strobe's rise, as the slow ramp of the write
   delay reached the switching point of the inverter behind it, ngspice had grown its step to 2 to 3
   ns. The next step failed to converge, and cutting it down to 1.25e-18 s never recovered. The node
   that ngspice named (vin, smp, clk, xbuf_clk.net1) was a quiet one far from the event. The
   trapezoidal rule also rang from step to step on the kit model's internal gate nodes, and neither
   gear at 1e-4 nor a damped trapezoidal rule (xmu) avoided the stops. With a source point every 1
   ns from 4 to 30 ns after each strobe's rise, all seven stopped runs that were tried ran through
   at their first setting, and two decision segments at tt that had not stopped took 62 s and 60 s
   against 68 s and 60 s without. The strobe's source in the converter's decks now carries a point
   every 1 ns over its first 30 ns. The fifteen write delays also became one, in tiq_clkbuf, which
   removed 66 devices. Each latch's slow ramp had drawn crossover current in its own inverter, and
   the converter's power at tt fell by about a third (0.80 uW to 0.52 uW in one ramp at tt). After
   both changes the decision bench at ss 1.08 V -40 C ran with no extra run in 16.1 CPU-minutes
   (22.2 with 8 extra runs before), and the ramp there stopped twice in 16 segments, once 4 ns after
   the first strobe's rise and once as the write enable fell.

Bank sweeps from a transient operating point
   In the CI run on the commit "Record the crossings with the shared write enable, and drop the
   crossing decision from the open items", the bank's DC sweep of two of the 20 mismatch seeds at tt
   (11 and 15) found no operating point by gmin or source stepping and started from ngspice's
   transient fallback. signoff noted it, but the bank's own figures did not say so. Every channel
   output was on its rail at the first point of both sweeps, so the thresholds were sound. The bank's
   figures and the converter's own threshold sweep now print how the sweep started, and fail a sweep
   that started from the fallback with any channel output off its rail at the first point.


Unknown outputs read from a concatenation
   The first reset test checked the sequencer's outputs with ``$isunknown`` on one concatenation of
   all of them. Icarus 13 read the concatenation as unknown whenever it held a net, which gave about
   600,000 false unknown outputs. The testbench now checks each bit on its own, and the reset test
   counts unknown bits one by one.

Testbench that compiled in one Icarus only
   The machine has Icarus 12 in /usr/bin and Icarus 13 first on the path. Under a plain path the
   testbench failed to compile, because Icarus 12 has no ``break`` or ``continue`` and reads
   ``$fgets`` only into a vector. Both are gone from the testbenches, which give the same result in
   either version.

Mixed window in the testbench's own history
   The testbench's check that no result is judged against a mix of two writes flagged the reset
   window, because its history of written groups lacked that group. A crossing case also moved the
   input before a write that straddled a period boundary had loaded, which gave false wakes. The
   history now starts with the reset group, and each crossing case waits for the synchroniser and the
   load before it moves the input.

Reset let go without a synchroniser
   The first sequencer left reset at every register as soon as rst_n rose, so a release close to a
   clock edge could start the period counter with some bits a cycle late. Its flow only bounded the
   wire of rst_n and checked no removal. rst_n now clears every register at once and is let go
   through a two-stage synchroniser, so the release reaches every register on one clock edge and is
   timed as a path from a register.

Routing violations left by a flow that passed
   A trial of the flow with the detailed router capped at two iterations left 14 violations and still
   exited without error. A clean route also leaves an empty violation report, which reads like a
   report that was cut off. The flow bench counts the violations itself and requires the report's
   count to equal the last count in the router's log.

Time reversal in the co-simulation
   In the first co-simulation ngspice rejected a step just after a strobe's fall and went back 1 to 5
   ns, behind the time that Icarus had already reached. Icarus can't step back, and the shim printed
   "time reversal" 14 times in a run of four conversions, which the project's runner counts as a
   failure. A source in the co-simulation deck now carries a point every 1 ns from each strobe's rise
   to 10 ns after its fall, and the full runs had no reversal.

Settling judged on the full-span step alone
   The first wide switch for 1 MS/s, 4/8 um, was sized on the step from T1 to T15. That step ends
   at 0.61 V at ss 1.08 V -40 C, past the point near 0.55 V where both devices of the switch are
   weakest. Steps from either end of the range that end near 0.55 V settle worst. Settling is now
   judged on steps from 10% and 90% of vdd to levels from 0.45 V to 0.75 V at every corner (``make
   settling``), and the wide switch is 12/24 um. At ss 1.08 V -40 C the 8/16 um pair alone leaves
   0.17 LSB after 0.85 us of tracking, and the pair with the wide switch 0.0023 LSB. The figures
   of the 4/8 um switch came from decks that were not kept and are not repeated here.

Leakage of the wide switch's enables
   With fast low, the pMOS stack of the enable that drives the wide nMOS and the nMOS stack of the
   one that drives the wide pMOS are off across the supply. Built of 1 to 2 um devices they raised
   the idle current at ff 1.32 V 85 C from 0.508 to 0.518 uA. Those stacks only act as tracking
   starts, so they are minimum size, which gives 0.513 uA.

Flow broken by the parent make
   In CI the flow bench stopped at the floorplan with "No rule to make target 2_1_floorplan.sdc",
   while the same bench passed under ``signoff sim``. ``make test`` runs the configurations with
   ``make -k -j``, and its jobserver and -k reached the flow's own make through MAKEFLAGS, which ran
   its steps out of order. ``flow/run.sh`` now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it
   starts the flow, and ``make -j2 -k flow`` then ran through.

Two layout builds at once
   With two planted faults that rebuild the layout, sign-off built both copies at the same time, and
   one build failed with "No such file or directory: /tmp/pnpMPA_code_pre.py". The kit's PCell
   library writes each preprocessed module to one fixed name in the temporary folder and deletes it
   after loading, so one build deleted the other's file. The layout script now gives the kit a
   temporary folder of its own for each build, and three builds started together all ran through.

CI over its 30 minutes again
   With the model, the sequencer's flow and the 1 MS/s ramp added, the whole of CI took 32.7
   minutes on 8 cores, against 28.8 minutes before them. Each command bench ran one ngspice on
   every core and the three configurations ran side by side, which put about 60 processes on the 8
   cores. The decision bench, run alone on the schematic array with 7 processes on the machine, took
   11.4 to 14.2 CPU-minutes at tt, ss and ff, against 13.1 to 16.1 in that CI run with the array
   extracted. Under sign-off each command bench now runs two ngspice at a time, and the crossings
   two benches at a time, and the next CI run took 31.5 minutes with the same figures. Its command
   benches still took 183 CPU-minutes of ngspice, so the run stays bound by the CPU time of the
   converter's transients. The CI time stays open.

Paths lowered by ngspice in the co-simulation
   Under sign-off the co-simulation could not load its Icarus image, because ngspice lowers the case
   of the whole deck, quoted paths included, and the corner's folder name (tt_1p20V_27C) holds
   capitals. The deck now names the image by its file name alone, since ngspice runs in its folder.

Time reversal at the 1 MS/s capture
   With the co-simulation at 1 MS/s, the shim printed "time reversal" 50 ns after each capture, where
   valid falls while the sample switch is still charging the hold capacitor to the next level.
   ngspice rejected steps of 1 to 12 ns that had already passed the clock edge. The step source now
   also carries a point every 1 ns from each capture until 10 ns after valid falls, and the runs at
   tt, ss and ff had no reversal.

Equal time points in the co-simulation's data
   The first measurement of the co-simulation rejected its data where two time points 1 ns after a
   hold printed equal in wrdata's digits. It now fails only on time that goes back.

Settling figures from decks that were not kept
   The settling figures quoted for the sample switch (0.20 LSB for the 8/16 um pair alone after
   0.8 us at ss, 0.003 LSB with the wide switch beside it) came from decks of the sample block that
   were never committed. The settling bench now makes them (``make settling``), over 0.85 us of
   tracking and with the array extracted: 0.17 LSB and 0.0023 LSB at ss 1.08 V -40 C. Its sweep of
   the source resistance also showed that at ff 1.32 V 85 C the array's gate current, about 0.11 uA
   at 1.19 V, drops across the source and binds before settling does.

Bank sweep started above 0 V
   To save CPU time the bank's DC sweep was started at 10% of vdd. In the CI run on the commit "Give
   the settling figures and the largest source resistance from the settling bench, and run its
   corners one ngspice each", mismatch seed 14 at tt then found no operating point at 0.12 V by
   gmin or source stepping, and ngspice's transient fallback stopped with "timestep too small", so
   the mismatch rows had no value. From 0 V the same seed runs, as all twenty did before. The sweep
   starts at 0 V again and ends at 90% of vdd, above every threshold at every corner.

CI over its 30 minutes with the co-simulation
   With the co-simulation at five corners, the idle window with fast high and the wire estimates,
   the whole of CI took 34.9 minutes on 8 cores on the same commit. A 9-conversion ramp segment at
   tt took 1800 Newton iterations a conversion on average, and one conversion that moved from 0.45 V
   to 0.62 V took 2400, on 620 MOSFETs, with the device loads at 90% of ngspice's time. Split by
   phase, that conversion took about 650 iterations at the strobe's rise, 450 to 550 as the write
   enable rises, 350 at the strobe's fall, 330 at the capture, 185 at the hold and 180 at the
   clock's fall, and under 150 for the rest of the 10 us. The 1 ns points of the strobe's source
   cost little, and gear integration took 20% more iterations. Sixteen ngspice on the 8 cores took
   about a sixth more CPU time a run than ten. The idle bench clocked its flip-flops every 10 us
   through its quiet windows, 64 clock edges in a run of eight conversions. Its flip-flops now
   capture only after a conversion, and its later levels take one conversion each, which took it
   from 2.1 to 0.9 CPU-minutes at ff 1.32 V 85 C with the same currents. With those changes and ramp
   segments of 16 the next run took 34.4 minutes. Sign-off starts its benches in the order of the
   rows, the locked file's first, and the decision runs at four corners, whose rows came late among
   the project's, started only after 22 minutes. With the decision rows first among the project's
   rows the run took 32.7 minutes, with 29.6 of them for the converter's rows. The CI time stays
   open.

pSD between the clock buffer's pMOS
   The clock buffer's pMOS columns stand 0.6 um apart, and each PCell's own pSD reaches 0.18 um past
   its diffusion, which left 0.24 um between them against pSD.b's 0.31 um. One pSD strip now covers
   the whole pMOS row. The shortest Metal3 track, en_w's stub to the edge, was also under the
   minimum area (M3.d), and every track is now at least 0.75 um long.

Latch ties at the cell's edges
   The latch's n tie was first 0.5 um tall, which gave an nBuLay under 1 um wide (NBL.a), and inset
   0.5 um from the sides, which left a 0.12 um Metal1 notch at a pMOS source (M1.b). Three abutted
   copies then had their buried layers 0.12 um apart against NBL.b's 1.5 um. The n tie is now 1 um
   tall and its well and buried layer reach both side edges, so neighbouring copies merge them.
   With the array placed on top, the latch's p tie, 0.1 um under the top edge, stood 0.13 um from
   the array's p tie (Act.b) with their pSD 0.07 um apart (pSD.b). The p tie now stops 0.18 um under
   the edge, with a pSD strip up to it that merges with the array's.

Hold capacitor plates too close
   The plates were first 1.2 um apart. The kit's cmim PCell draws TopMetal1 out to the plate's edge,
   so that left 1.18 um between the plates' TopMetal1 against TM1.b's 1.64 um. The plates now stand
   1.7 um apart on one Metal5 sheet.

Sample block's supplies cut off from their wells
   The Metal1 that carries the tie rails to the sample block's left edge assumed that a tie's Metal1
   starts 0.08 um inside it, as on a 1 um tie. On a long tie it starts 0.13 um (ptap1) or 0.22 um
   (ntap1) inside, so the extension missed the rail, LVS found vdd and vss cut from their wells and
   DRC found Metal1 slivers. The extension is now drawn from the tie's own Metal1.

Sample block's settling row that did not bind
   The first settling row judged full-span steps only. Each ends at 0.3 V or 0.95 V, where one
   device of the switch is strong, so at ss it read 0.0002 mV with the wide switch held off. Steps
   onto 0.55 V at 1 MS/s, where both devices are weakest, left 2.86 mV with the pair alone and
   0.060 mV with the wide switch, and the row now takes the largest gap of both kinds. The first
   deck also compared vh with the pin behind the 1 kohm, which shows only the switch's own drop,
   and it now compares vh with the source.

Encoder's tie and selects
   A select's lower contact pad stood 0.175 um from the substrate tie's Metal1 (M1.b, 11 places),
   and the tie moved down 0.1 um. The encoder's extracted wiring came to 127 fF against the 41 fF of
   estimates that it replaced, mostly on the long tree nets (q4 15.5 fF, m0_high 12.8 fF, q12
   12.6 fF), and it nearly doubled the settling time against the schematic without wire (ss 0.66 to
   1.32 ns). With a 20 ps step the encoder's bench took 27 CPU-seconds a corner, and 100 ps gives the
   same figure within 2 ps in 14.5.

Stale measures in the latch's bench
   When a write crossing was not found, the latch bench's measure kept the value of an earlier
   measure of the same name, and the bench printed a write time of 1.2e9 ns. A test with a latch
   whose outputs never move found it. Each crossing now starts at -1, and the write time is printed
   only when every crossing was found.

Planted fault after the layout module
   After the shared layout module took over the array's contact drawing, the planted fault that
   leaves channel 8's input gate contact out no longer applied to the array's script. The array keeps
   its own contact lines and the patch was rewritten at their new place.

Via towers and rail joins of the converter drawn whole
   The first towers from the supply straps placed their vias 0.4 um apart, which leaves 0.21 um
   between them against the 0.22 um of V1.b to V4.b, and the 0.2 um wires that change layer at a
   via left no end enclosure (M3.c1, M4.c1, V2.c1, V3.c1). The towers now place their vias 0.42 um
   apart, and every turn has a 0.3 um pad on both metals. Joins that ended a few tens of nm away
   from the rail ends that they met left notches under 0.18 um (M1.b), and each join is now flush
   with the rail ends read from the blocks' layouts. The first joins also took the array's rail
   ends in the sample block's frame, 2 um short of the array, so LVS found the array's vdd as a
   net of its own. The encoder's and the latch row's ties left 1.1 um between their buried layers
   (NBL.b asks 1.5 um), and one n well and buried layer now span the gap.

Threshold sweep of the macro through the supply grid
   The macro's benches feed its vdd pin through 5 ohm, and the DC sweep of the whole extracted
   converter that finds the reference thresholds stopped at the first threshold with 'timestep too
   small' on vdd, at tt and at ss. The sweep now holds the pin at the supply, and the grid acts in
   the transients, where the strobe's current flows for 50 ns.

Supply spikes at the strobe's edges
   The floor plan put the droop during a strobe at 0.45 mV, from the strobe's 4.4 pC through 5 ohm.
   On the macro at tt the mean over the strobe is 0.54 mV, but the pin falls 6.2 mV for about 1 ns
   at each edge, while the clock buffer drives en and en_b. The 1.4 pF of decoupling beside the
   clock buffer has a time constant of 7 ps with 5 ohm, so it does not hold the pin over a
   nanosecond. The ramp and the decision cases on the macro gave no wrong code and no latch move
   with them, and the ramp bench now prints the mean and the peak.

Macro's benches starved at a lower priority
   With the macro's configuration in it, CI took 47.6 minutes against 36.0 before. The next run
   started the macro's and the crossings' sign-off at nice 10, so that the converter's
   configuration, which holds the longest chain of benches, would get the cores first. Its rows then
   took 41.4 minutes in place of 43.9, but the macro's ramp and decision ran past their 40-minute
   time-out and CI failed at 46.1 minutes. The priority was taken back, and the CI time stays open.

TopVia1 off its Metal5 strip
   The vss tower that starts on Metal5 has no pad of its own on that layer, and the strip that joins
   it to the switch's stack began at the tower's centre, so half of its TopVia1 lay off Metal5
   (TV1.c). The kit's deck measures an enclosure only where the cut's edge lies inside the metal,
   and it passed the macro. The strip now starts at the tower's edge, 0.29 um beyond the via, and
   ``layout/rules.py`` flags any part of a contact or via that lies outside a metal that must
   enclose it.
