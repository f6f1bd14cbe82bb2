Design review
=============

The plan was reviewed twice against the specification before design work, by readers who had no part in it and who worked cases by hand without simulating. The first review gave findings R1 to R16; the plan was fixed and its blocks follow the fixed plan. A second reading of the fixed plan gave cases S1 to S4, which we took into the first cut of the row. A review of the landed netlists gave cases C1 to C3, and the corner crossings gave C4. The resized reset switch and plate drivers and the changed drift deck were then reviewed as the plan was (D1 to D3). A review of the drawn core gave cases E1 to E5, a review of the plan for the row tile, the array and the nearest-match mode gave T1 to T5, and the circuits changed for them were reviewed once more (F1 and F2). A review of the mended circuits gave G1 to G6, of which G1 to G5 go with the drawn row tile, and a review of the plan for a search without a fast clock gave H1 to H5, which go with the clocking work that follows. Searches far above R on the drawn tile gave K1.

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

Review of the drawn core, and of the tile and array plan
--------------------------------------------------------

One reviewer read the landed netlists, the extracted core of a sign-off run, the benches, the logic and its flow, and ran no simulation (cases E1 to E5). A second reader worked the plan for the row tile, the array and the nearest-match mode by hand (cases T1 to T5). The fixes of E1 to E3, T3 and T5 are in the row now. The rest come with the drawn tile and the array.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - E1
     - moderate
     - Reset-switch injection spread from -0.50 to +1.49 mV over the corners and crossings, because the compensation device held too little channel, its gate led the switch's, and reset ran beside inv_out (3.2 fF).
     - The device at the switch's length and a little over half its channel (W 0.69 um, L 0.5 um), gated by its own inverter from reset, placed beside the switch. A VSS track shields reset from inv_out (0.45 fF left).
     - startup inject_mv on the extracted core: +0.08 to +0.52 mV over the four corners and eight crossings, a spread of 0.44 mV (`signoff sim crossings/crossings.toml startup`, and the startup rows in `.ci/run`). Without the device it reads -2.0 to -4.5 mV at the four corners. Met.
   * - E2
     - moderate
     - The latch's 7 x 7 um hold capacitors and 7.2 um input pair loaded inv_out and inv_ref with about 200 fF, so the window gain at ss_cold was 12.7 against 15.
     - Hold capacitors of 4 x 4 um and a 3.6 um input pair.
     - kickback bench at ss_cold (`make datasheet-runs`, extracted core): window gain 23.0 and kickback 0.04 mV on fg. latch bench: 11 of 11 at every corner, 12.2 ns at ss_cold. Met.
   * - E3
     - moderate
     - The threshold mean moved by about -2 mV from tt to ss_cold, because one equalize tick left the common level of inv_out and inv_ref unsettled at ss_cold.
     - Confirmed by runs with the nodes saved and with a two-tick equalize (doc/failures.md, equalize settling). The lighter hold node of E2 settles in one tick.
     - threshold_error at tt and ss_cold, 30 samples, extracted core (`.ci/run`): 1.84 and 1.87 mV, means +0.45 and +0.48 mV, against 3.78 and 3.65 mV with means +0.46 and -1.21 mV before. Met then. Since K1 the extracted row reads 2.53 and 2.84 mV with means +1.09 and +1.38 mV (`.ci/run` of 25e65ad), over this case's 0.5 mV.
   * - E4
     - high
     - The row with its own logic draws more than the product's 2 uW at tt, because almost all of the logic's power is what an array needs once.
     - The array logic shares its sequencer and registers across rows.
     - Not run yet. The flow's power of the array logic comes with the array. The row alone now draws 0.44 uW at tt (search, extracted core).
   * - E5
     - low
     - decide_tt is the schematic's row, but the search bench simulates the drawn core at every corner, so the schematic's figure was no longer printed.
     - The schematic run is recorded.
     - `signoff sim signoff/orcham.toml search --schematic --corner tt --samples 0`: 32 of 32 (README, Results). Met.
   * - T1
     - serious
     - Once the tile is the only drawn cell, faults that patch a schematic alone are invisible and those that break LVS are crashes.
     - Circuit faults patch the schematic and the layout script alike, and orcham_core stays listed for the core decks.
     - latch_inputs_swapped patches orcham_row's schematic and the tile script, and decide_tt catches it. weak_plate_pulldown could not be drawn (a 20 um channel does not fit the driver), so unit_undersized, which draws bit 0's sub-units at 1.2 um in cap_array's schematic and the core script, is the fault of the model's figure (model_step 11.2 mV on the faulted copy). plate_lines_joined joins two plate lines in the tile and LVS of orcham_row catches it. orcham_core stays listed for the model's core decks, and model_step reads 0.18 mV on the tile at tt. See the README, Results, for the clean-clone run.
   * - T2
     - serious
     - Unwritten rows of an array hold 0x0000 and can win a nearest-match.
     - A valid bit for each row masks its decision, the OR, the winner and the tie.
     - Not run yet. It comes with the array logic.
   * - T3
     - moderate
     - About 2 pJ of the 5.6 pJ a search was in no line of the budget, and unpowering the inverters from sw4 races the park device against the latch's isolation.
     - The energy bench splits the supply charge by tick and block first. The inverters are unpowered from the latch's fire_b, after its inputs are isolated, and the replica from the end of equalize.
     - Energy bench at tt (README, Energy of a search): 5.59 to 4.41 pJ, the unexplained part being the plate lines' coupling in the drawn core. The latch bench's poweroff_ns gives 1.07 ns from isolation to power-off at ss_cold. A schematic check with the inverters powered through the fire moved the flip by under 0.02 mV, and the replica's gating moved it by -0.13 to +0.17 mV over eight corners and crossings (review of the changed circuits, below). The 4.0 pJ aim is missed and stands in `signoff/pending`.
   * - T4
     - moderate
     - The array logic at N = 8 keeps the shared parts at about 1.9 uW, and each row adds a gate latch and a match flop with its load, so 2.0 uW at N = 8 is missed.
     - Row gates behind one write gate, a budget of 2.4 uW at N = 8 for searches, and nearest-matches timed in their own activity run.
     - Not run yet. It comes with the array logic.
   * - T5
     - moderate
     - CI used 171 core-minutes, about 90 minutes on a 2-core machine, and the 60 threshold samples took 6242 s of it.
     - The threshold trials run in one transient, the drift bench takes its phases from PWL sources, the search bench's data bits come through 1 kOhm, and every bench has a core-second budget.
     - `.ci/run` on a clean clone with an empty HOME, with the tile's extraction in every row bench: 18.7 minutes on 8 cores and 119.3 core-minutes for commit b70b6f3, and 16.7 minutes and 109.2 core-minutes for the same work in the run before it, with a budget for each bench (README, CI time). Met, with 0.7 core-minutes to spare on the slower run.

Review of the changed inverter and latch
----------------------------------------

Unpowering the replica after equalize and the inverters in the fire tick changes the power enable of the plan, so one reviewer who had no part in the changes read them against the specification and the plan, worked cases by hand and checked them with single schematic simulations of its own. It found no fault in the circuits. It checked the threshold shift from the replica's gating (-0.13 to +0.17 mV over eight corners and crossings, bisected to 2.6 uV on fg), inv_ref while it floats (a step of -3.0 to +2.6 mV at turn-off and at most 6.4 mV of drift at ff_hot over the window, under 0.2 mV on fg through window gains of 29 to 58), the charge of the lines that switch beside the floating inv_ref (under 0.01 fC net), the order of the replica's enable, the power-off in the fire tick (the flip moved by under 0.02 mV against a core powered through the fire), the skew between sw3 and sw4 (41 to 63 ps in the search runs, where sw3_core stays below 1 mV), the compensation device's charge ratio, the first search after reset and the lighter hold node.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - F1
     - low
     - The noise bench's amplify state left inv_ref undriven once the replica was unpowered there, so inv_ref settled at 1.37 V against 0.84 V for inv_out (amplify_offset_mv -526 mV at tt).
     - A bench source holds inv_ref at the replica's trip point from the auto-zero operating point, as fg is held. The kT/C noise frozen on inv_ref (about 0.01 mV rms on fg, a hand estimate) is left out and said so in the deck.
     - noise bench at tt and ss_cold: amplify_offset_mv +0.08 and +0.04 mV, noise 0.42 and 0.39 mV at 3 sigma. Met.
   * - F2
     - low
     - The README's tables still held the figures of the design before the changes.
     - The tables were taken again from the clean-clone `.ci/run` of the changed design.
     - README, Results. Met.

Not checked by the reviewer: mismatch with the new gating at ff_hot and at the crossings, the drawn tile (after isolation inv_out can swing by up to 1 V, and each 0.1 fF from inv_out to the latch's hold node costs about 0.05 mV on fg), the energy table, the logic and the flow. When sw3 falls 500 ps after sw4, sw3_core rises briefly and powers the inverters while the latch is in reset, which costs charge only but matters for the array, where sw3 carries the drivers of N rows.

Review of the mended circuits
-----------------------------

One reviewer read the changed schematics and netlists, the pending list, CI's script and a clean-clone run of 51d11c5 with its run folders, and reran the searches outside the project at three corners, eight crossings and 16 mismatch samples on the extracted core, all of them right. The cases below were mended with the drawn row tile, except G6, which belongs to the work on the clock that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - G1
     - moderate
     - The isolation gates and the inverters' power-off started from the same edge along different chains, with a lead of only 0.37 ns at ff_hot that no row held and that no mismatch run had seen.
     - The power-off takes a fresh inverter of track_b, the isolation gates' own control, so it can only start once both gates are off. Their lead is measured from the later of the two.
     - latch bench (schematic): 0.73, 1.24, 0.46 and 0.97 ns at tt, ss_cold, ff_hot and fs_cold; 0.44 to 0.49 ns over 10 fixed-seed mismatch samples at ff_hot, run once outside CI. The project's row latch_poweroff holds at least 0.3 ns at the four corners. Met.
   * - G2
     - moderate
     - Data and reference plate lines lay side by side in the drawn core and swung in opposite directions, about 1.1 pJ of a 4.41 pJ search.
     - The rows of each column of the array keep their lines to the two ends of the slot range by parity, so three neighbouring pairs of opposite kinds are left, all short. In the tile the plate lines go straight up on metal 3 at the array's pin pitch.
     - Coupling between data and reference lines 162 fF before and 98 fF in the core of the tile, 102 fF in the whole tile (`signoff extract`). Energy bench on the extracted tile at tt: plate drivers 1.86 pJ against 1.97 pJ, but the drawn latch and the tile's wiring bring the row to 4.76 pJ, so the 4.0 pJ aim is not met and stands in `signoff/pending` with four recorded attempts.
   * - G3
     - low
     - The model bench's row deck integrated by trapezoid, which had rung 1 to 2 mV on fg in the threshold deck.
     - row_step integrates by gear.
     - model_step 0.314 mV by trapezoid and 0.163 mV by gear on the same netlists (drawn core, schematic drivers and latch), -0.19 mV on the extracted tile (`.ci/run` of 25e65ad). Met.
   * - G4
     - low
     - T4 stood in the text of this review but not in its table.
     - Row added above with its state.
     - This table. Met.
   * - G5
     - moderate
     - A clean-clone CI of 51d11c5 took 123.9 core-minutes, over the budget of 120, before the tile's extraction slowed every row bench.
     - The benches simulate a copy of the tile's extraction with the input lines' and the drivers' inner coupling moved to ground, the gear decks use KLU again, the threshold deck starts in the auto-zero state with a window of 8 cells on a grid of VDD / 128 and 1.1 us blocks, the start-up decks run at reltol = 1e-4, the start-up, az_dc and latch decks have an explicit largest step, the search stops at its first wrong decision, so the planted latch fault costs one search, and the two short configurations take two cores each. Each bench has a budget from the clean-clone run.
     - Clean-clone `.ci/run` of b70b6f3 with an empty HOME: 18.7 minutes on 8 cores and 119.3 core-minutes, and 16.7 minutes and 109.2 core-minutes for the same benches and netlists in the run of f12f685, against 21.3 minutes and 126.7 core-minutes for the first run with the tile (README, CI time). Every row and sample count stands. Met, with a small margin on a slow run.
   * - G6
     - high
     - The product with its routed logic takes 24.2 pJ a search at tt, against about 5.7 pJ for a digital compare, because the logic's 10 MHz clock runs all the time.
     - Ticks from an oscillator in the IP and the logic in two clock domains.
     - Not run yet. It comes with the clocking work, and logic_power stands in `signoff/pending`.

Found on the drawn tile
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - K1
     - serious
     - ss_cold: a far miss (D >= R + 8) after a match decided match.
     - Main inverter's PMOS cut from VDD in equalize; equalize PMOS at 0.5 um.
     - decide_far, decision_delay_far. Met.

No requirement of the specification was eased by any fix.

