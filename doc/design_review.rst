Design review
=============

The plan was reviewed twice against the specification before design work, by readers who had no part in it and who worked cases by hand without simulating. The first review gave findings R1 to R16; the plan was fixed and its blocks follow the fixed plan. A second reading of the fixed plan gave cases S1 to S4, which we took into the first cut of the row. A review of the landed netlists gave cases C1 to C3, and the corner crossings gave C4. The resized reset switch and plate drivers and the changed drift deck were then reviewed as the plan was (D1 to D3).

Every figure below names its bench and corner, and is from a schematic simulation unless it says extracted core. "Not run" means the covering test does not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - R1
     - serious
     - At ss_cold an inverter starting from the park level cannot reach inv_ref within the amplify window, so a search at D = R reads as a miss and the threshold moves by 11 mV or more.
     - One equalize tick at the start of every search and a 200 ns amplify window. lvt inverters sized for current at ss_cold.
     - az_dc at ss_cold: 1.3 uA for both inverters, gain 151, with the lengthened inverters (2.1 uA and gain 83 before). threshold_error at ss_cold and search at ss_cold: see the README results.
   * - R2
     - serious
     - Long-channel 01v8 inverters trip at 0.5 to 0.76 V, run in weak inversion at ss_cold and put up to 0.5 pF on fg.
     - nfet_01v8_lvt and pfet_01v8_lvt inverters at L of 2.5 and 1.5 um, later 3.75 and 2.25 um for power at ff_hot.
     - az_dc with the lengthened inverters: trip point 0.74 V at ss_cold, 0.84 V at tt, 0.96 V at ff_hot; cin_ff 17.8 to 18.4 fF (12.6 to 13.0 fF before).
   * - R3
     - serious
     - An NMOS StrongARM with inputs near 0.55 V at ss_cold resolves too slowly and the SR latch keeps the old decision.
     - PMOS-input StrongARM whose clock stays high for the whole 100 ns fire tick.
     - latch bench at ss_cold; decision_delay in the search bench.
   * - R4
     - serious
     - At ff_hot with searches in bursts, an auto-zero counted only by searches lets fg drift by 20 mV.
     - Refresh input. An auto-zero runs before a search after 16 searches or a refresh, and the host resets the sequencer after a pause longer than 160 us.
     - Sequencer test: bursts, a 10 ms gap with refresh every 160 us, a pause followed by reset (passes). Logic bench with the model at 5 pA of either sign: bursts, gaps of 30, 60 and 90 ms with refresh, and a 5 ms pause whose search decides wrong without a reset and right after it (passes). node_drift at ff_hot.
   * - R5
     - serious
     - A free-running 50 MHz clock into the registers costs about 37 uW per row, unseen by the search bench.
     - 10 MHz clock behind a clock gate; data registers clocked only when they load.
     - orcham_logic: one block gate with 7 gated edges per auto-zero in 10 ms of refresh (sequencer test and logic bench), and behind it six group gates, so that the stored, distance, live and schedule registers are clocked only in the ticks where they load. Flow power_uw of the routed logic fell from 5.22 uW to 1.98 uW at tt (flow bench, commit 2a2cc33), still over the 0.5 uW target, because the block gate's latch runs on the free clock and the sequencer's state flops run at every gated tick (logic_power in signoff/pending).
   * - R6
     - moderate
     - A reset switch at L = 8 um injects about 13 mV and leaves 33 degrees of phase margin, with no gain in leakage.
     - Reset switch at L = 1 um with a compensation device.
     - stability: 59.5 degrees at fs_cold and 87.4 to 87.9 degrees at tt, ss_cold and ff_hot; startup inject_mv +0.66 to +1.31 mV on the extracted core (the switch was later resized, see C4 and D2).
   * - R7
     - moderate
     - Inverter gate and wiring exceed the 85 fF allowance at 1.62 V, so half a step falls to 16.8 mV.
     - Line-by-line Cpar budget, inverter at most 50 fF.
     - az_dc cin_ff about 13 fF; threshold step_mv 49.5 to 50.0 mV at tt on the extracted core. The model bench is not built yet.
   * - R8
     - moderate
     - Displacing fg at the trip point reads a charge error 7 to 50 % low, because of the Miller effect.
     - Trim by charge on a bench capacitor, scaled by the unit step of the same run.
     - threshold bench.
   * - R9
     - moderate
     - A trim search by reset cannot run with d_cosim, whose Icarus side refuses time reversal.
     - The threshold bench drives its phases from PWL sources through kit buffers.
     - threshold bench, 30 samples at tt and ss_cold.
   * - R10
     - moderate
     - A step taken at fire includes the Miller charge of inv_out's swing.
     - Step taken at the end of the equalize tick, inv_out held at inv_ref.
     - threshold step_mv is taken so. model_step is not built yet.
   * - R11
     - moderate
     - Kickback of the latch input pair stays on the high-impedance inv_out.
     - Clocked isolation of the pair with hold capacitors.
     - latch bench kick figure; threshold_error.
   * - R12
     - moderate
     - A 50 MHz pulse source in ngspice makes a search run take over 12 minutes.
     - The clock stays inside d_cosim; explicit largest step.
     - Bench CPU times in the README.
   * - R13
     - minor
     - At ff_hot, D = 16 and R = 0, fg reaches about -0.3 V and its junctions conduct.
     - fg range restated.
     - drift bench, D = 16 row.
   * - R14
     - minor
     - Default gmin adds about 1 pA on each fg junction.
     - Leakage benches state gmin = 1e-15.
     - drift and az_dc decks.
   * - R15
     - minor
     - Energy table disagreed with the phase table.
     - Energy recomputed from tick counts.
     - supply_power in the search bench.
   * - R16
     - minor
     - A 20 ns fire tick made the 100 ns decision limit effectively 20 ns.
     - 100 ns fire tick, latch clock held until sw3 falls.
     - Sequencer test; decision_delay.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - S1
     - serious
     - A trim search by reset that draws new mismatch at each trial reports about 3.4 mV sigma for a true 5 mV.
     - The sign-off command keeps a sample's mismatch across alterparam and reset. The deck repeats its first trial at the end and prints the difference.
     - threshold repeat_uv.
   * - S2
     - serious
     - At one search a second with refresh every 160 us, each search meets a node that drifted for a second and gets only a 4-tick auto-zero.
     - A refresh pulse while idle starts an auto-zero at once; a search asked for meanwhile waits for it.
     - Sequencer test: 10 ms of refresh with no search, and rare searches with refresh running (passes). Logic bench: the same 10 ms with the model at 5 pA, then searches (passes).
   * - S3
     - moderate
     - The drift bench at D = 16 lets forward junction current cancel idle leakage.
     - Two rows in one run, at D = 16 and D = 0, and the larger drift with its sign.
     - drift bench.
   * - S4
     - moderate
     - A host write of ref after start moves the plates during amplify of a search that follows an auto-zero.
     - The sequencer gives busy and done. orcham_ctrl holds a write of stored or of the distance made while start or busy is high, and applies it at the end of the first tick with neither, one tick after sw3 falls at the earliest.
     - Logic bench: writes at every tick of a plain search and of one after an auto-zero, each checked for the words that the search used and the tick at which the write landed (passes, no plate move flagged by the model).

Review of the first cut
-----------------------

These cases came from a review of the landed netlists (C1 to C3) and from the first run of the corner crossings (C4). The figures are schematic simulations at the named corner, and doc/failures.md has the runs behind them.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - C1
     - moderate
     - node_drift read -2.49 mV of its 5 mV at ff_hot, and extraction adds junction and wiring leakage on fg.
     - A current probe showed at most 3e-17 A through the reset switch, so the suspected switch leakage was not the cause. The deck lost fg's recovery after each search at the default reltol. It now runs at reltol = 1e-4, where both rows drift by under 0.5 mV. No circuit change.
     - node_drift (drift bench at ff_hot, on the extracted core).
   * - C2
     - moderate
     - At ff_hot the row drew 1.88 uW and its input buffers 0.09 uW, so the product's 2 uW held at typical only. The 0.84 um plate pull-up of ref_driver leaks 21 nA at idle.
     - The PMOS that are off at idle in both plate drivers are 0.25 um long. The row draws 1.18 uW at ff_hot. The aim of 1.0 uW was missed, because the rest is the inverters' bias.
     - The project's row supply_power_hot holds the search bench's power_uw to 2 uW at ff_hot.
   * - C3
     - minor
     - az_inverter has a ninth port, fgr, that the plan's port table lacks.
     - Accepted. fgr exists so that the stability bench can open the auto-zero loop between the reset switch and fg. orcham_core ties it to fg, and in the drawn core the two are one net, so az_phase_margin is taken on the schematic leaves.
     - az_phase_margin (stability bench on cap_array and az_inverter); core_startup and every extracted run use the joined net.
   * - C4
     - serious
     - At fs, 1.62 V, 0 C the auto-zero loop had 40.7 degrees of phase margin against the limit of 45, because the 0.42 um reset switch has little overdrive there.
     - Reset switch W = 1.26 um, L = 0.5 um (59.5 degrees), and its compensation device resized (see D2). Sizes only, no change of architecture.
     - fs_cold, a corner of the sign-off configuration, where every row that holds at every corner is judged.

Review of the resized leaves
----------------------------

One reviewer who had no part in the changes read the specification, the plan and the changed reset switch, compensation device, plate drivers and drift deck, and worked cases at the worst corners by simulation (schematic, before the core was drawn) and by hand. No leaf's architecture changed. The reviewer found no fault in leakage during amplify (2.8 pA at ff, 1.98 V, 70 C), idle leakage (-0.43 pA), the fg excursion at D = 16, the switch's 3.4 fF on fg, phase margin (59.6 degrees at fs, 1.62 V, 0 C, 84 to 89 elsewhere), plate settling (fg within 1 mV 1.4 ns after sw3 at ss, 1.62 V, 0 C) or driver idle current (65 nW at most).

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - D1
     - moderate
     - The drift window starts while fg still settles capacitively after sw1 falls (+0.39 mV with no search), and the D = 0 row reads +0.01 mV at reltol = 1e-4 and +0.38 mV at 1e-6. Taken in one powered state, the drift is about -0.25 mV.
     - The window opens at idle just before the first search, so both ends are unpowered and settled, and the change is scaled to 160 us. Both rows then read -0.336 mV at reltol = 1e-5 and -0.35 and -0.39 mV at 1e-4 (extracted core, ff_hot). The model takes its leakage from its own idle bench, not from this figure.
     - node_drift on the extracted core.
   * - D2
     - minor
     - At sf, 1.98 V the first resized compensation device left -1.2 mV of injection on the schematic, outside the four corners it was sized at.
     - The device was sized again on the drawn core (W = 0.6 um), where wiring changes the balance.
     - startup bench at every corner and crossing, extracted core (the crossing table in the README).
   * - D3
     - serious
     - One commit removed the fg strap from the wire loads and made the build depend on a layout script before the core was drawn, so the row benches ran fg light and CI could not build.
     - The drawn core landed with its script, and its extraction carries fg's wiring.
     - Every row bench on the extracted core; .ci/run.
