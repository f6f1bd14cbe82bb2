# Orcham match row

Orcham is one row of a Hamming-distance match array for an always-on image sensor, on SKY130 at 1.8 V. A search tells the wake-up logic whether the 16-bit signature held in the row lies within a distance R (0 to 15) of the live word. The row decides in the voltage domain. Sixteen XOR-driven unit capacitors, fifteen thermometer-coded reference capacitors and a half-unit offset capacitor share a floating node (fg), and a clocked neuron CMOS inverter compares fg with its own auto-zeroed trip point. A PMOS-input StrongARM latch resolves the inverter output against a replica inverter's trip point and holds the decision in an SR latch.

A search moves fg away from the trip point by

    dV = (R - D + 0.5) * VDD * Cu / Ctot,    Ctot = 31.5 Cu + Cpar

where D is the Hamming distance. D <= R leaves fg at least half a step above the trip point (match = 1) and D >= R + 1 at least half a step below it (match = 0). The capacitor array, fg, the inverters and the reset switch form the drawn core, and the row is drawn whole around it as one tile, with the plate drivers in two rows under the array and the latch under the inverter block, so that rows abut into a match array.

```
 host  --- orcham_logic (10 MHz, gated) ---+--- sw1 sw2 sw3 sw4 (shared by the rows of an array)
                |  stored[15:0] live[15:0] ref[14:0]
                v
 16 x xor_driver     15 x ref_driver     ref_driver (code tied high)
        | bd[15:0]          | br[14:0]          | bo
        +-------------------+-------------------+
        |  cap_array, 63 sub-units, Cu = 10.8 fF drawn
        fg
        |
  az_inverter: main and replica inverters, reset switch, equalize switch
        | inv_out          | inv_ref
  sa_latch (sw4) ---> match, match_b ---> orcham_logic ---> host
```

## Pins

### Row (orcham_row)

| Pin | Direction | Function | Edge of the tile |
|---|---|---|---|
| stored[15:0] | in | stored signature, from orcham_logic | left, metal 2 |
| live[15:0] | in | live word captured at start | top and bottom, metal 4 bus |
| ref[14:0] | in | thermometer code of R, ref[i] = 1 for i < R | top and bottom, metal 4 bus |
| sw1 | in | powers the inverters; with sw2 low it closes the reset switch (auto-zero) | top and bottom, metal 4 bus |
| sw2 | in | low during the hold ticks of an auto-zero, high otherwise | top and bottom, metal 4 bus |
| sw3 | in | applies the plates; with sw1 it also shorts inv_out to inv_ref and cuts the main inverter's PMOS from VDD (equalize) | top and bottom, metal 4 bus |
| sw4 | in | fires the StrongARM | top and bottom, metal 4 bus |
| match, match_b | out | decision of the last fire, held until the next | right, metal 2 |
| VDD, VSS | supply | 1.62 to 1.98 V | top and bottom, metal 4 straps |

Every input is a full-swing CMOS level from the kit's standard cells. The buses and straps run straight through the tile, 72.53 to 96.96 um from its left edge (buses at a 0.64 um pitch from 74.03 um), so that a tile placed on another shares them with no wiring between the two.

### Logic (orcham_logic)

orcham_logic holds the sequencer and the host registers behind one clock gate, with a second level of gates on the register groups, so each group is clocked only in the ticks where it loads.

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 10 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low; clears every register and starts the 16-tick auto-zero |
| start | in | 1 | search request for one tick; live_in is sampled in the same tick |
| refresh | in | 1 | auto-zero request for one tick |
| write_stored, stored_in | in | 1, 16 | host write of the stored signature |
| write_distance, distance_in | in | 1, 4 | host write of R |
| live_in | in | 16 | live word from the sensor |
| match_in | in | 1 | the row's match |
| sw1 to sw4 | out | 4 | phase wires |
| stored, live | out | 16, 16 | the row's stored[15:0] and live[15:0] |
| reference | out | 15 | the row's ref[14:0] |
| busy | out | 1 | a request is waiting or its search is under way |
| done | out | 1 | high for the first tick in which match holds the new decision |
| match | out | 1 | decision of the last search |

Every input is synchronous to clk.

## Timing

The sequencer runs from a 10 MHz clock (a 100 ns tick) behind a clock gate, so it draws clock power only during a search or an auto-zero.

| Step | Ticks | sw1 | sw2 | sw3 | sw4 | What the row does |
|---|---|---|---|---|---|---|
| idle | any | 0 | 1 | 0 | 0 | inverters unpowered, reset switch open, plates at rest |
| auto-zero | 1 | 1 | 1 | 0 | 0 | inverters powered |
| | 4 (16 after reset) | 1 | 0 | 0 | 0 | reset switch closed, fg settles to the trip point |
| | 1 | 1 | 1 | 0 | 0 | reset switch opens while the inverter still drives inv_out |
| equalize | 1 | 1 | 1 | 1 | 0 | plates move, inv_out shorted to inv_ref, which the replica holds at its trip point while the main inverter's PMOS is cut from VDD |
| amplify | 2 | 0 | 1 | 1 | 0 | inv_out leaves the trip point by the inverter's gain times dV; the replica is unpowered and the latch holds inv_ref |
| fire | 1 | 0 | 1 | 1 | 1 | the latch isolates its inputs and the inverters are unpowered, the StrongARM decides, then sw3 and sw4 fall together |

A search therefore takes 4 ticks (400 ns) on the row, and an auto-zero 6 ticks (18 after reset). orcham_logic loads match from the row at the end of the tick after fire, 200 ns after sw4 rises, and raises done at the same edge. At 100 kS/s a search starts every 10 us.

### Host rules

- Pulse refresh at least every 160 us while the row is in use. The sequencer auto-zeroes before a search when 16 searches have passed since the last auto-zero or a refresh pulse came since then, and a refresh while idle starts an auto-zero at once.
- After a pause of more than 160 us with no refresh, reset the sequencer (rst_n) before the next search. The first auto-zero after reset holds the reset switch for 16 ticks.
- stored and the distance code may be written at any time. A write made between start and the fall of sw3 is held and lands after it, so a search never sees its plates move. Write while busy is low to have the new values used by the next search.
- Raise start for one tick per search, no earlier than the fire tick of the search it follows.

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply VDD | 1.62 V | 1.8 V | 1.98 V |
| Temperature | 0 C | 27 C | 70 C |
| Clock | | 10 MHz | 10 MHz |
| Search rate | | | 100 kS/s |
| Refresh interval | | | 160 us |

## Characteristics

Each figure names its bench and says where it comes from. "Extracted row" means the benches' copy of the drawn tile's extraction with only the benches' kit buffers as schematics, "extracted core" the drawn core's extraction with the latch as a schematic, "schematic" the leaf schematics, and "model" the real-number model. Corner figures come from `.ci/run` (which runs `signoff run` on the three configurations in `signoff/`) on a clean clone of commit 25e65ad, and the energy, window gain, kickback and noise from `make datasheet-runs` on the same commit. The crossings other than the far searches have not been run on the tile: they come from `make crossings` on commit 771ab2a, with the drawn core and the plate drivers and latch as schematics, and are marked so. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C), ff_hot (1.98 V, 70 C, low R and C) and fs_cold (fs, 1.62 V, 0 C).

| Parameter | Min | Typ (tt) | Max | Unit | Bench, source |
|---|---|---|---|---|---|
| Right decisions of 32 searches (D = R and R + 1, R = 0 to 15) | 32 | 32 | 32 | | search, extracted row, the four corners and 5 mismatch samples at ss_cold; 32 at every crossing on commit 771ab2a |
| Right decisions of 34 searches, each far miss (D = 2 to 16 at R = 0, D = 15 and 16 at R = 7) after a match at D = R | 34 | 34 | 34 | | search_far, extracted row, the four corners; 34 at the nine crossings and in 5 mismatch samples each at ss_cold and fs_cold, outside CI |
| sw4 rising to match valid | 6.9 (ff_hot) | 10.2 | 20.8 (ss_cold) | ns | search, extracted row, the four corners |
| sw4 rising to match valid, far misses after a match | 8.8 (ff_hot) | 12.7 | 27.2 (ss_cold) | ns | search_far, extracted row, the four corners; at most 27.6 ns at the nine crossings |
| Row power at 100 kS/s, auto-zero every 16 searches | 0.32 (ss_cold) | 0.45 | 0.77 (ff_hot) | uW | search, extracted row, the four corners |
| Row with the bench's phase buffers and output loads at 100 kS/s | 0.38 (ss_cold) | 0.53 | 0.87 (ff_hot) | uW | search, extracted row, the four corners |
| Row energy a search, auto-zero share included | | 4.58 | | pJ | energy, full extraction of the tile |
| Unit step at the end of equalize | 45.18 (ss_cold) | 49.08 to 49.48 | 49.48 | mV | threshold, extracted row, 30 samples |
| Threshold error, abs(mean) + 3 sigma of 30 samples | | 2.53 | 2.84 (ss_cold) | mV | threshold, extracted row |
| Window gain, inv_out minus inv_ref at the fire over dV | 18.6 (ss_cold) | 29.6 | | | kickback, extracted row |
| Latch kickback referred to fg | | 0.11 | 0.23 (ss_cold) | mV | kickback, extracted row |
| fg drift over 160 us at idle | | | +0.03 (ff_hot) | mV | drift, extracted row |
| Injection at release (fg after minus before) | +0.11 (ss_cold, fs_cold) | +0.18 | +0.41 (ff_hot) | mV | startup, extracted core, the four corners; +0.15 to +0.46 mV on the extracted row at tt, ss_cold and ff_hot (row_startup) |
| Auto-zero residual after the first auto-zero | | 0.0004 | 0.0026 (ss_cold, extracted row) | mV | startup, extracted core and extracted row |
| Auto-zero loop phase margin | 79.5 (fs_cold) | 88.6 | 88.6 | deg | stability, schematic leaves, the four corners |
| Inverter trip point | 0.735 (ss_cold) | 0.841 | 0.955 (ff_hot) | V | az_dc, schematic, the four corners |
| Main and replica inverter current at the trip point | 1.31 (ss_cold) | 3.39 | 6.46 (ff_hot) | uA | az_dc, schematic |
| Main inverter gain at the trip point | 105 (ff_hot) | 133 | 151 (ss_cold) | | az_dc, schematic |
| Capacitance the inverter adds to fg at equalize | 14.4 (fs_cold) | 14.8 | 14.8 | fF | az_dc, schematic |
| Current into fg at idle, gmin 1e-15 | -0.36 (ff_hot) | -0.006 | | pA | az_dc, schematic |
| StrongARM clock to output at 1 mV | 3.4 (ff_hot) | 5.4 | 12.1 (ss_cold) | ns | latch, schematic |
| Isolation gates off before the inverters' power-off, worst of 11 fires | 0.46 (ff_hot) | 0.73 | 1.24 (ss_cold) | ns | latch, schematic |
| Unit capacitor Cu (mean data unit, drawn) | | 10.76 | | fF | model, extracted core |
| Ctot on fg, Cpar | | 383.5, 44.4 | | fF | model, extracted core |
| Model step per bit minus the row's (worst of R = 0, 7, 15) | | -0.19 | | mV | model, extracted row against the model |
| Logic power at 100 kS/s | | 1.98 | | uW | flow, routed logic at tt |
| Logic setup and hold slack, 5 % derate | | | | ns | flow: 26.68 setup, 0.174 hold (worst of slow and fast) |

Min and max are taken over the four sign-off corners. At the nine crossings the far-search bench decided 34 of 34 on commit 25e65ad, extracted row, with sw4 to match from 8.3 ns (ff, 1.98 V, 0 C) to 27.6 ns (ss, 1.62 V, 0 C, low R and C). Over the nine crossings of `make crossings` on commit 771ab2a (ss, ff, sf and fs at the other ends of 1.62 to 1.98 V and 0 to 70 C, and ss and ff with the opposite R and C) every search decided 32 of 32 and every bench passed, with the trip point from 0.674 V (sf, 1.62 V, 0 C) to 1.015 V (fs, 1.98 V, 70 C), the inverter gain down to 96 (fs, 1.98 V, 70 C), the injection from +0.08 to +0.52 mV and sw4 to match from 4.7 to 12.4 ns on that commit's extracted core with a schematic latch. The threshold error, drift, window gain, kickback, energy and model lines are from the corners that their benches name.

## Error budget at 1.62 V

A decision is right as long as fg ends on its side of the trip point, so every error on fg is held against half a unit step. The margin is smallest at 1.62 V, where the step is smallest, so the budget is taken at ss_cold (1.62 V, 0 C). The threshold bench measures the decision threshold itself, node-referred, after a 4-tick auto-zero, so its figure already holds the injection of the reset switch, the latch's kickback, the slew residue after equalize and the mismatch of the array and the inverters. Noise and the drift over a whole refresh interval are outside it, because ngspice's devices are silent in transient and the measured search follows its auto-zero by 1 us. The lines that the threshold figure holds are listed first, for reference.

| Line | At 1.62 V | Source |
|---|---|---|
| Half of the unit step | 22.59 mV | threshold step_mv at ss_cold, extracted row, smallest of 30 samples, halved |
| Reset-switch injection after compensation | +0.11 mV (+0.15 mV on the extracted row; +0.40 mV at ff, 1.62 V, 70 C on commit 771ab2a) | startup inject_mv, extracted core |
| Latch kickback referred to fg through the window gain | 0.23 mV (0.11 mV at tt) | kickback bench, extracted row, `make datasheet-runs`: the fire moves inv_out by -4.22 mV against inv_ref where the two meet, and the inverter amplifies fg by 18.6 over the window at that moment |
| Threshold error, abs(mean) + 3 sigma of 30 samples (holds the two lines above and the mismatch) | 2.84 mV (mean +1.38 mV, sigma 0.49 mV) | threshold, extracted row, `.ci/run` |
| kT/C and inverter noise on fg, 3 sigma | 0.39 mV | noise bench (.noise at the auto-zero and amplify operating points), extracted core, `make datasheet-runs`. An estimate |
| Leakage over one 160 us refresh interval | 0.03 mV | drift at ff_hot, extracted row; leakage is largest there, so this bounds the 1.62 V corners too |
| Sum of the errors (threshold error, noise, drift) | 3.26 mV | |
| Margin left against half a step | 19.33 mV | |

The noise lines are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench freezes each phase at its operating point. The sampled noise is fg's output noise with the auto-zero loop closed, integrated from 1 kHz to 10 GHz (122.1 uV rms at tt, 105.6 uV at ss_cold), and the amplify noise is the inverter's noise referred to fg, integrated up to 2.5 MHz, the noise bandwidth of the 200 ns amplify window (68.5 uV and 78.7 uV). Three times their root sum of squares gives 0.42 mV at tt and 0.39 mV at ss_cold (`make datasheet-runs` on commit 25e65ad, extracted core with the latch as a schematic). The replica is unpowered in amplify, so the bench holds inv_ref at the replica's trip point, and the kT/C noise frozen on inv_ref when the replica turns off is left out (about 0.01 mV rms on fg through the window gain, a hand estimate).

At tt (1.8 V) the same sum is 2.98 mV (2.53 + 0.42 + 0.03 mV) against a half step of 24.54 mV.

## Threshold error at every code

The threshold bench takes R = 15, where every capacitor moves. `make threshold-codes` runs the same bench at R = 0, 7 and 15 with 10 fixed-seed mismatch samples each at tt and ss_cold (`signoff sim --samples 10 --at reference=R`), outside CI.

| R | Corner | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) | Worst sample (mV) |
|---|---|---|---|---|---|---|
| 0 | tt | 10 | +0.49 | 0.19 | 1.04 | +0.88 |
| 0 | ss_cold | 10 | +0.58 | 0.19 | 1.14 | +0.83 |
| 7 | tt | 10 | +0.40 | 0.48 | 1.83 | +1.34 |
| 7 | ss_cold | 10 | +0.45 | 0.45 | 1.80 | +1.29 |
| 15 | tt | 30 | +1.09 | 0.48 | 2.53 | +2.00 |
| 15 | ss_cold | 30 | +1.38 | 0.49 | 2.84 | +2.31 |

R = 15 takes the 30 samples of the threshold row in `.ci/run` (extracted row, trim grid of VDD / 128) in place of a run of its own. The R = 0 and 7 lines come from `make threshold-codes` on commit 771ab2a, on the extracted core with the plate drivers and the latch as schematics and with that commit's threshold deck, and have not been run on the tile. Every line of the table stays within 3 mV, so within the specification's 12 mV and the 6 mV stretch. At R = 15 the mean sits at +1.09 and +1.38 mV, from the charge that the equalize switch leaves on inv_out while the main inverter's PMOS powers up at the start of amplify (Design failures, far misses after a match). The R = 0 and 7 lines come from a circuit whose main inverter stayed powered in equalize.

## Area and power

| Block | Area | Source |
|---|---|---|
| Row tile (drivers, core and latch), 96.96 x 71.555 um | 6938.0 um2 | drawn, `signoff run signoff/orcham_row.toml` (orcham_row.area_um2), in the clean-clone `.ci/run` named under Characteristics |
| of which the core (capacitor array, fg, inverters, reset switch), 96.96 x 53.545 um | 5191.7 um2 | drawn, `signoff run signoff/orcham_core.toml` (orcham_core.area_um2), same run |
| orcham_logic | 5777 um2 of standard cells | routed by the flow (area_um2) |
| Row and logic | about 12715 um2 | sum of the tile and the logic |

| Power at 100 kS/s, auto-zero every 16 searches | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Row | 0.45 uW | 0.32 uW | 0.77 uW | search, extracted row |
| The bench's phase buffers and output loads | 0.08 uW | 0.06 uW | 0.10 uW | search, extracted row |
| orcham_logic | 1.98 uW | | | flow, routed logic with gate-level activity |

The row meets the specification's 2 uW at every corner. With its logic it draws 2.43 uW at tt, so the product's 2 uW holds for the row alone and not for the row with its own sequencer and registers. In an array the sequencer, the live word and the distance register are shared by every row, while each row keeps its stored register. The logic's budget was 0.5 uW, and the three attempts that brought it from 5.22 uW down are recorded in the design failure notes (logic flow, power over its budget).

A search takes 4.58 pJ of the row at tt (energy bench, full extraction of the tile): 1.86 pJ in the plate drivers, 1.82 pJ in the core and 0.89 pJ in the latch, against 1.97, 1.96 and 0.48 pJ with the drivers and latch as schematics. The array's plate lines were reordered for the tile, which took the coupling between data and reference lines in the core from 162 to 97.8 fF and the drivers' share down by 0.10 pJ, while the drawn latch's wiring added 0.41 pJ. Our aim of 4.0 pJ is open in the project's pending list.

## Plots

![fg and the latch outputs through a search at D = R and D = R + 1](datasheet_search.png)

The search at D = R moves fg half a step above the trip point and the one at D = R + 1 half a step below it, and match follows (search_waves bench at tt, extracted row, `make datasheet-runs` on commit 25e65ad).

![Threshold error of the 30 mismatch samples at tt and ss_cold](datasheet_threshold.png)

The 30 samples of the threshold bench at tt and ss_cold (extracted row, the `.ci/run` named under Characteristics), with the specification's 12 mV limit and the 6 mV stretch.

![fg over one refresh interval at ff_hot](datasheet_drift.png)

fg at idle over one 160 us refresh interval at ff_hot, with the 16 searches blanked (drift bench, extracted row, `make datasheet-runs` on commit 25e65ad, whose drift figures the run named under Characteristics repeats).

![Row tile](orcham_row_layout.png)

The row tile: the capacitor array at the top left, the inverter block at the top right, the latch under the inverter block, the two rows of plate drivers at the bottom and the shared buses on the right, running from the top edge to the bottom edge (`make layout-picture`).

![Drawn core](orcham_core_layout.png)

The drawn core: capacitor array on the left, inverter block on the right (`make layout-picture`).
