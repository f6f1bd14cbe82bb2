# Orcham

Orcham is a 16-bit Hamming-distance match row for an always-on image sensor, on SKY130 at 1.8 V. At up to 100 kS/s it tells the wake-up logic whether a stored binary signature lies within a programmable distance R (0 to 15) of the live one. The decision is made in the voltage domain by a clocked, auto-zeroed neuron CMOS inverter: sixteen unit capacitors driven by XOR gates, fifteen thermometer-coded reference capacitors and a half-unit offset capacitor share a floating node (fg), and the inverter compares fg with its own auto-zeroed trip point. A PMOS-input StrongARM latch then resolves the inverter output against a replica's trip point.

A search moves fg by (R - D + 0.5) steps, where D is the Hamming distance and one step is VDD Cu / Ctot, so D <= R gives match = 1 and D >= R + 1 gives match = 0.

Each search starts with an equalize tick that shorts inv_out to inv_ref while the replica drives them to its trip point. The main inverter's PMOS is cut from VDD in that tick, so a search far above R cannot pull the two up to where the latch's PMOS input pair no longer decides.

```
 stored[15:0]  live[15:0]        ref[14:0]               VDD
      |            |                 |                     |
 16 x xor_driver (sw3)        15 x ref_driver (sw3)   ref_driver (sw3)
      | bd[15:0]                     | br[14:0]            | bo
      +------------------------------+---------------------+
      |  cap_array: 63 sub-units of 5 fF, Cu = 10 fF, top plates on fg
      fg
      |
  az_inverter (sw1, sw2, sw3): main and replica lvt inverters,
      |                          reset switch, equalize switch
   inv_out        inv_ref
      |              |
  sa_latch (sw4): PMOS StrongARM with input isolation, NAND SR latch
      |
  match, match_b
```

The phase wires sw1 to sw4 come from the sequencer `orcham_seq` (a 100 ns tick from a gated 10 MHz clock): an auto-zero before a search every 16 searches and at each refresh pulse, then per search one equalize tick, two amplify ticks and one 100 ns fire tick.

The whole row is drawn as one tile of 96.96 x 71.555 um (Row tile), whose buses and supply straps run straight through it, so that rows placed one above the other form a match array with no wiring between them.

## Results

The figures below come from `.ci/run` on a clean clone of commit 25e65ad with an empty HOME, which runs `signoff run` on `signoff/orcham.toml`, `signoff/orcham_core.toml` and `signoff/orcham_row.toml`. All three ended in SIGNOFF PASS. Every bench that places the whole row (search, search_far, threshold, drift, the row's startup and the row step of the model bench) simulated the benches' copy of the drawn tile's extraction (Row tile), with only the kit buffers of the benches as schematics. The startup bench of `signoff/orcham.toml` and of `signoff/orcham_core.toml`, and the AC, release and idle decks of the model bench, simulated the extraction of the drawn core with the sa_latch schematic. The stability and az_dc benches simulate the cap_array, az_inverter and sa_latch schematics, because the drawn core joins fg and fgr into one net and the auto-zero loop can only be opened between the leaves, and the latch bench the sa_latch schematic. signoff's own table marks every analog row "met on the schematic", also those of the benches that place the tile. We counted the capacitors in the cell netlist of one run folder of each bench that places the tile or the core (search, search_far, threshold, drift, startup in both configurations, the row's startup and model), and each holds the extraction named above: the search, search_far, threshold and drift folders hold the 1709 capacitors of the benches' copy of the tile, the row's startup folder the same with the kit buffers as signoff extracted them (1745), the startup folder of `signoff/orcham.toml` the 786 capacitors of the extracted core (807 in `signoff/orcham_core.toml`, with the kit buffers extracted), and the model folder both.

| Row of the specification | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| decide_tt: right decisions of 32 searches | 32 of 32 | 32 | tt | extracted row |
| decide_corners: the same at every corner | 32 of 32 | 32, 32, 32, 32 | tt, ss_cold, ff_hot, fs_cold | extracted row |
| decision_delay: sw4 rising to latched output | at most 100 ns | 20.8 ns | ss_cold | extracted row |
| supply_power at 100 kS/s, auto-zero every 16 searches | at most 2 uW | 0.531 uW | tt | extracted row |
| threshold_error, abs(mean) + 3 sigma of 30 samples | at most 12 mV | 2.53 mV, 2.84 mV | tt, ss_cold | extracted row |
| threshold_error_stretch | at most 6 mV | met, as above | tt, ss_cold | extracted row |
| node_drift over 160 us | at most 5 mV | +0.028 mV | ff_hot | extracted row |
| az_phase_margin of the auto-zero loop | at least 45 deg | 79.5 deg (fs_cold), 88.5 to 88.6 deg elsewhere | all four | schematic leaves |
| az_startup residual after the first auto-zero | at most 1 mV | within 0.0006 mV | all four | extracted core |
| core_startup, the drawn core alone | at most 1 mV | -0.0006 to +0.0003 mV | tt, ss_cold, ff_hot | extracted core |
| row_startup, the drawn tile alone | at most 1 mV | -0.0026 to +0.0020 mV | tt, ss_cold, ff_hot | extracted row |
| model_step: model step per bit against the transistors | within 2 mV | -0.19 mV | tt | model against extracted row |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 26.68 ns, 0.174 ns | slow and fast (own) | routed logic, see Logic flow |
| logic_bench, logic_bench_searches, logic_reset | 0 failures, at least 1000 searches, 0 unknown outputs | 0, 1125, 0 | own | RTL and model, see Logic and model |

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C, low R and C) and fs_cold (fs, 1.62 V, 0 C), where the corner crossings found the auto-zero loop's lowest phase margin. The threshold error is +1.09 mV mean with 0.48 mV sigma at tt and +1.38 mV with 0.49 mV sigma at ss_cold, on unit steps of 49.08 to 49.48 mV and 45.18 to 45.54 mV. The mean sits about 1 mV above zero, from the charge that the equalize switch leaves on inv_out as the main inverter's PMOS powers up (Design failures, far misses after a match). The drift figure is the larger of two rows run side by side, at D = 0 (+0.028 mV) and at D = 16 (+0.004 mV), both with R = 0.

The decision delay at ss_cold is 20.8 ns on the tile against 13.3 ns with the latch as a schematic (`.ci/run` of commit f791351), because the drawn latch's regeneration and output nets carry their wiring. It stays well inside the 100 ns of the specification and the fire tick.

The row's schematic now holds the leaves alone, without the estimated wire loads that it carried before the tile was drawn, and the search bench has not been run on it since, so no schematic figure of the whole row is given.

The project adds rows of its own, all met in the same run:

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| supply_power_hot | at most 2 uW | 0.870 uW | ff_hot | extracted row |
| row_power_hot, the row alone | at most 1 uW | 0.773 uW | ff_hot | extracted row |
| threshold_error_aim, abs(mean) + 3 sigma of 30 samples | at most 3 mV | 2.53 mV, 2.84 mV | tt, ss_cold | extracted row |
| decide_far, 34 searches, each far miss (D = 2 to 16 at R = 0, D = 15 and 16 at R = 7) after a match at D = R | 34 of 34 | 34, 34, 34, 34 | tt, ss_cold, ff_hot, fs_cold | extracted row |
| decision_delay_far, sw4 rising to latched output over the same searches | at most 100 ns | 27.2 ns | ss_cold | extracted row |
| decide_mismatch, 5 fixed-seed mismatch samples | 32 of 32 in each | 32 in each | ss_cold | extracted row |
| latch_decisions, 100 mV down to 1 mV either way | 11 of 11 | 11 | all four | schematic |
| latch_delay at 1 mV | at most 100 ns | 12.1 ns | ss_cold | schematic |
| latch_poweroff, isolation gates off before the inverters' power-off, worst of 11 fires | at least 0.3 ns | 0.46 ns | ff_hot | schematic |
| inverter_input_capacitance | at most 50 fF | 14.4 to 14.8 fF | all four | schematic |
| inverter_current | at most 6 uA | 3.39 uA | tt | schematic |
| node_leakage, gmin 1e-15 | within 5 pA | -0.36 pA | ff_hot | schematic |
| fg_coupling (orcham_row), fg to the inputs, sw4, the outputs and the latch's inner nets | at most 0.1 fF | 0.0111 fF | no corner | tile extraction (Row tile) |
| tile_area (orcham_row) | at most 7000 um2 | 6938.0 um2 | no corner | drawn tile |

The search bench splits the power between the row and the bench's phase buffers with the output loads (same run, extracted row):

| Corner | Row (uW) | Phase buffers and loads (uW) | Total (uW) |
|---|---|---|---|
| tt | 0.453 | 0.078 | 0.531 |
| ss_cold | 0.316 | 0.063 | 0.378 |
| ff_hot | 0.773 | 0.097 | 0.870 |
| fs_cold | 0.348 | 0.062 | 0.410 |

On the drawn core with the drivers and latch as schematics the row drew 0.440 uW at tt and 0.752 uW at ff_hot, and the buffers 0.043 and 0.055 uW (`.ci/run` of commit f791351). The tile adds the wiring of the plate lines, the buses and the latch, and the buffers now drive the buses and the sw3 lines with their wiring. The row's aim of 1.0 uW at ff_hot is held by row_power_hot. Our aim of 4.0 pJ a search at tt is missed after four attempts, and stands in `signoff/pending` with the best figure (Energy of a search).

Open rows and parts are listed in `signoff/pending`, which CI prints.

To reproduce the typical search on a fresh machine, from the project's top folder:

```
make typical
make check
```

`make typical` installs the Python packages, builds the netlists, the layouts and the extractions (`make all`) and runs the search bench at tt into `build/typical`. `make check` runs what CI runs.

### Energy of a search

The energy bench (`benches/energy.sp`, `datasheet/datasheet.toml`) plays the search bench's 32 searches through a copy of the extracted tile in which the plate drivers, the core and the latch each have their own supply. `make energy-row` writes that copy from Magic's full extraction of the tile with `python3 -m orcham_meas split-row`, which gives each device and capacitor on VDD to the block that its other nets belong to. `python3 -m orcham_meas energy` integrates each supply over the search bench's power window and splits the charge by tick, from the phase wires at the row. The first 100 ns after a fire, when the plates return to their idle levels, is counted as return. Every figure is in pJ per search at tt, auto-zero share included.

| Tick | Plate drivers, core | tile | Core, core | tile | Latch, core | tile | Row, core | tile |
|---|---|---|---|---|---|---|---|---|
| auto-zero share | 0.003 | -0.043 | 0.246 | 0.313 | 0.003 | 0.002 | 0.252 | 0.272 |
| equalize | 0.878 | 0.865 | 0.743 | 0.506 | 0.085 | 0.101 | 1.706 | 1.472 |
| amplify | 0.023 | 0.055 | 0.741 | 0.762 | 0.008 | 0.040 | 0.772 | 0.857 |
| fire | 0.010 | 0.016 | 0.111 | 0.119 | 0.275 | 0.511 | 0.396 | 0.646 |
| return | 1.043 | 0.971 | 0.080 | 0.108 | 0.112 | 0.239 | 1.235 | 1.318 |
| idle | 0.009 | -0.003 | 0.041 | 0.016 | -0.004 | 0.001 | 0.046 | 0.014 |
| total | 1.967 | 1.861 | 1.963 | 1.823 | 0.479 | 0.894 | 4.409 | 4.579 |

"Core" is the design of commit f401480 with only the core drawn and the drivers and latch as schematics (`signoff sim datasheet/datasheet.toml energy --corner tt --samples 0` on that commit), "tile" the drawn row of this release (the same command, full extraction, in `make datasheet-runs` on commit 25e65ad). The bench's phase buffers take 0.76 pJ more on the tile, against 0.42 pJ, because the buses and the sw3 lines of the tile now carry their wiring. The negative entries are charge that the drivers' supply takes back at the auto-zero's edges.

- Reordering the array's plate lines took the plate drivers from 1.97 to 1.86 pJ, although each plate line of the tile now also holds its driver's wiring and its vertical to the array (21.1 fF of wiring a line against 17.6 fF in the core).
- The drawn latch takes 0.89 pJ against 0.48 pJ on its schematic, most of it in the fire and return ticks (0.51 and 0.24 pJ), where its clock, isolation and regeneration nets swing with their wiring.
- In the equalize tick the core takes 0.51 pJ, because the main inverter's PMOS is cut from VDD there.
- The row takes 4.58 pJ a search on the extracted tile against our aim of 4.0 pJ, which stands in `signoff/pending` with four recorded attempts (Design failures, search energy over our aim). The next cut is the drawn latch's wiring.

### Drawn core

![Drawn core: capacitor array on the left, inverter block on the right](doc/orcham_core_layout.png)

`layout/orcham_core.tcl`, run by `make layout`, draws the core with the kit's Magic device generators and writes `build/layout/orcham_core.gds`. The tile's script draws the same core with the same procedures. The picture is made by `make layout-picture` (`layout/plot_layout.py`, with KLayout's Python module).

- The 63 sub-units sit on a 7 by 9 grid at a 4.5 um by 3.0 um pitch, inside one ring of dummy sub-units whose plates are on VSS. The offset sub-unit is at the centre, and the two sub-units of every unit are point-symmetric about it, with data and reference units alternating as a checkerboard.
- fg runs on metal 4 in the column gaps with a finger to each top plate, so every plate sees the same fg surroundings. The bottom-plate lines run on metal 2 under the plates, which shield them, and join per net in a channel below the array. No bottom-plate line passes under fg metal 4.
- In every column the even rows, which hold one kind of unit, keep their lines to one end of the slot range and the odd rows to the other, so only three neighbouring pairs of lines swing against each other, all of them short. The array's fan-out places its pins where the plate drivers of the tile sit, with its jogs on metal 1 across the metal 2 lines.
- The inverter block has an NMOS row and a PMOS row in their own guard rings, with the nets on fixed metal 2 tracks between them. The reset switch, its compensation device and the device's gate inverter sit at the left edge, where fg enters, and the main and replica inverters sit side by side in the same orientation between dummy devices. A VSS track runs between the reset track and inv_out along the whole reset track, and another under fg up to the main inverter. A PMOS in series with the main inverter's header, which opens in the equalize tick, sits beside the header, and the gates that enable the replica sit at the right end. The equalize switch's PMOS is 0.5 um long, because an off lvt PMOS at the 0.35 um minimum leaks 0.1 to 0.24 uA at ff and fs, 70 C.

| Figure | Value | Run |
|---|---|---|
| orcham_core.area_um2 | 5191.7 um2, 96.96 x 53.545 um (4974.2 um2 before the tile) | `signoff run signoff/orcham_core.toml` in the `.ci/run` named under Results |
| orcham_core.wiring_fF | 515.8 fF | same |
| DRC (Magic full rules and the kit's KLayout deck), LVS | clean, 105 devices and 40 ports match | same |
| core_startup residual after the first auto-zero | -0.0006 to +0.0003 mV at tt, ss_cold and ff_hot | same |
| Coupling between data and reference plate lines | 97.8 fF in the core (162 fF before the lines were reordered) | `signoff extract signoff/orcham_core.toml orcham_core` |

Each plate line couples 1.1 to 1.2 fF to fg outside its own capacitors (0.57 fF for the offset line), about 11 % of a unit for every line, so the weights keep their ratios and the step grows with them.

### Row tile

![Row tile: the array at the top left, the inverter block at the top right, the latch under it, the driver rows at the bottom and the buses on the right](doc/orcham_row_layout.png)

`layout/orcham_row.tcl`, run by `make layout`, draws the whole row as one tile and writes `build/layout/orcham_row.gds`. It sources the core's script and the short scripts of the three other leaves (`layout/xor_driver.tcl`, `layout/ref_driver.tcl`, `layout/sa_latch.tcl`; the two drivers share their drawing helpers in `layout/leaf_layout.tcl`), draws each leaf once with the kit's device generators, and places them around its own copy of the core. The picture is made by `make layout-picture`.

- The 32 plate drivers sit in two rows under the array, every other pin of the array in the lower row, each driver right under its pin, so every plate line runs straight up on metal 3. The array's fan-out sets its pins at the drivers' pitch. All 16 data drivers are one cell in one orientation (mirrored, so that the stored strip lies left of the live strip), and all 16 reference and offset drivers another, unmirrored.
- The drivers' input lines run on metal 2 over the rows: stored from the left edge, live, ref and sw3 from the buses. The offset driver's code is tied to the VDD strap.
- live[15:0], ref[14:0] and sw1 to sw4 run as buses on metal 4 from the top edge to the bottom edge over the right half of the inverter block and past the driver rows, with a VSS strap on their left and a VDD strap on the tile's right edge. sw1 and sw2 drop onto the inverter's own tracks. No line but fg and the plate lines passes over the array.
- The latch sits under the inverter block, right of the array's pins. inv_out and inv_ref come down on metal 3 from the inverter's own tracks, more than 4 um past the end of fg. match and match_b leave on metal 2 at the right edge, and sw3_core, the inverters' power enable, rises on metal 3 along that edge to the core's sw3 pin.
- The latch is mirrored about its axis from the isolation gates to the output inverters. Its input pair is common-centroid, four single fingers a side in two rows with dummies at the ends, and its hold and side capacitors are mirror images of each other.

| Port | Edge | Layer |
|---|---|---|
| live[15:0], ref[14:0], sw1 to sw4 | top and bottom, same x, 74.03 to 95.79 um from the left edge at a 0.64 um pitch | metal 4 |
| VSS, VDD | top and bottom, straps at 72.53 to 73.53 um and 96.29 to 96.96 um from the left edge | metal 4 |
| stored[15:0] | left | metal 2 |
| match, match_b | right | metal 2 |

| Figure | Value | Run |
|---|---|---|
| orcham_row.area_um2 | 6938.0 um2, 96.96 x 71.555 um (the core alone 5191.7 um2) | `signoff run signoff/orcham_row.toml` in the `.ci/run` named under Results |
| DRC (Magic's full rules and the kit's KLayout deck), LVS | clean, 446 devices and 55 ports match | same |
| row_startup residual after the first auto-zero | -0.0026 to +0.0020 mV at tt, ss_cold and ff_hot | same, extracted row |
| Capacitance from fg to live, stored, ref, sw4, match, match_b and the latch's inner nets | 0.0111 fF: 0.0070 fF to the latch's out_b, 0.0040 fF to its out_a, and no capacitor of 1 aF or more to the others | same (fg_coupling, own row, at most 0.1 fF) |
| The same with a second tile abutted on top, for the lower tile's fg | 0.0638 fF: 0.0561 fF to live[10] of the upper tile's lines, 0.0039 and 0.0026 fF to its own latch | `make row-pair`, then `signoff extract layout/orcham_row_pair.toml orcham_row_pair` and `python3 -m orcham_meas coupling`, on a working tree whose layout scripts are those of commit f12f685 |
| Two tiles abutted one above the other | DRC clean, LVS matches as two rows (13863 um2) | `make row-pair`, same tree |

The upper tile's fg sees nothing of the lower tile above 1 aF. The 0.0561 fF to live[10] of the tile above is the lowest input track of its lower driver row, about 2.5 um from the lower tile's fg bar, past the core's VSS route on metal 4. At 1.8 V it moves fg by 0.26 mV when that bit of the live word changes, within the half step's margin, and the total stays under the 0.1 fF of our row.

The row benches simulate a copy of Magic's extraction of the tile (`make extraction`), in which each coupling capacitor between an input line (live, stored, ref) or a driver's inner node and another net is moved to ground at both ends, unless it also touches fg, inv_out, inv_ref or a net of the core or the latch. Every net keeps its total capacitance, and the input lines are held by their sources in every bench. It keeps CI within its budget (Design failures, CI time on the extracted tile): with it a threshold sample at tt reads -0.12935 mV against -0.12914 mV on the full extraction, and the search's row power 0.4723 against 0.4758 uW. signoff checks that the copy matches the schematic and holds at least half of Magic's capacitance (orcham_row's pex item, 2307 fF). The energy bench and the coupling figures above take the full extraction.

### Block benches

These figures back findings R1 to R3 and G1 of the design review (`doc/design_review.rst`). They come from the az_dc and latch benches in the same `.ci/run`, on the schematic leaves.

| Figure | tt | ss_cold | ff_hot | fs_cold |
|---|---|---|---|---|
| inverter trip point (V) | 0.841 | 0.735 | 0.955 | 0.818 |
| both inverters' current at the trip point (uA) | 3.39 | 1.31 | 6.46 | 2.48 |
| main inverter gain at the trip point | 132.5 | 150.9 | 104.7 | 127.7 |
| capacitance added to fg, equalize state (fF) | 14.8 | 14.7 | 14.7 | 14.4 |
| latch: cases right of 11, inputs at 0.55 V | 11 | 11 | 11 | 11 |
| latch: clock to output at 1 mV (ns) | 5.4 | 12.1 | 3.4 | 9.1 |
| latch: lead of both isolation gates off over the inverters' power-off, worst of 11 fires (ns) | 0.73 | 1.24 | 0.46 | 0.97 |

The latch's power-off now takes a fresh inverter of track_b, the isolation gates' own control, so the inverters cannot lose power before both isolation gates are off (finding G1). Over 10 fixed-seed mismatch samples at ff_hot, the corner of the smallest lead, the isolation gates' lead was 0.44 to 0.49 ns (0.46 ns nominal), above the 0.3 ns of latch_poweroff in every sample (`signoff sim -j 8 signoff/orcham.toml latch --corner ff_hot --samples 10` on commit f12f685, schematic, once, outside CI). In those samples the latch decided 7, 9 or 11 of its 11 cases. The deck has four cases of 1 mV, so the counts fit an input-pair offset above 1 mV in some samples, but which cases were missed was not read. latch_decisions judges the latch without mismatch, and in the row the latch's offset reaches fg divided by the window gain, where the threshold bench's mismatch samples hold it.

The latch holds inv_out and inv_ref on 4 x 4 um MIM capacitors (about 38 fF) behind its isolation gates, and its PMOS input pair is W 3.6 um, L 1.75 um. With them the window gain (inv_out minus inv_ref at the fire, over the step on fg) is 18.6 at ss_cold and 29.6 at tt, and the latch's kickback is 0.23 and 0.11 mV on fg (kickback bench of `make datasheet-runs` on commit 25e65ad, extracted row). The extracted core with the latch as a schematic gave 23.0 and 36.6 and 0.04 and 0.03 mV (commit 771ab2a), and most of the difference is the drawn latch's wiring (Design failures, far misses after a match). With the earlier 7 x 7 um capacitors and 7.2 um pair the window gain at ss_cold was 12.7.

### Corner crossings

The sign-off corners pair slow with cold and low supply, and fast with hot and high supply. `make crossings` runs the search, search_far, az_dc, latch, stability and startup benches at the other crossings of the specification's ranges (1.62 to 1.98 V, 0 to 70 C) with `signoff sim` and `crossings/crossings.toml`, which includes `signoff/orcham.toml` and adds the corners below. CI does not run it. Every run of the benches other than search_far passed (`make crossings` on commit 771ab2a, before the tile was drawn, so search and startup are on the extracted core with the plate drivers and the latch as schematics and the rest on the schematic leaves of that commit). Power is the row with the bench's phase buffers and output loads:

| Crossing | Process, VDD, temperature, R and C | Decisions of 32 | sw4 to match (ns) | Power (uW) | Trip point (V) | Inverter current (uA) | Gain | Latch at 1 mV (ns) | Phase margin (deg) | Injection (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_hot | ss, 1.62 V, 70 C, high | 32 | 11.2 | 0.35 | 0.768 | 1.74 | 138.9 | 8.9 | 88.3 | 0.13 |
| ff_low_hot | ff, 1.62 V, 70 C, low | 32 | 7.4 | 0.45 | 0.791 | 3.35 | 107.2 | 6.4 | 87.3 | 0.40 |
| ff_high_cold | ff, 1.98 V, 0 C, low | 32 | 4.7 | 0.71 | 0.919 | 6.43 | 125.5 | 3.4 | 88.5 | 0.20 |
| ss_cold_lowrc | ss, 1.62 V, 0 C, low | 32 | 12.4 | 0.31 | 0.735 | 1.32 | 151.0 | 12.1 | 88.1 | 0.20 |
| ff_hot_highrc | ff, 1.98 V, 70 C, high | 32 | 5.0 | 0.84 | 0.955 | 6.52 | 104.3 | 3.5 | 88.9 | 0.31 |
| sf_low_cold | sf, 1.62 V, 0 C, nominal | 32 | 11.1 | 0.32 | 0.674 | 1.52 | 146.7 | 10.9 | 89.1 | 0.16 |
| sf_high_hot | sf, 1.98 V, 70 C, nominal | 32 | 5.7 | 0.62 | 0.872 | 4.46 | 127.2 | 4.0 | 89.1 | 0.08 |
| fs_high_hot | fs, 1.98 V, 70 C, nominal | 32 | 5.8 | 0.80 | 1.015 | 5.67 | 96.0 | 3.8 | 87.9 | 0.52 |
| fs_cold | fs, 1.62 V, 0 C, nominal | 32 | 9.2 | 0.38 | 0.818 | 2.50 | 127.6 | 9.2 | 78.7 | 0.12 |

The startup residual was 0.0005 mV or less at every crossing, and the injection spread over the crossings and the sign-off corners is 0.44 mV. The first run of the crossings, before the reset switch was widened, found 40.7 degrees of phase margin at fs, 1.62 V, 0 C, so that corner (fs_cold) joined the sign-off configuration, where every row that holds at every corner is judged. The inverter current row (6 uA at tt) reads up to 6.5 uA at the high-supply crossings, where it does not apply.

The crossings have not been run on the drawn tile, nor on the latch of its G1 repair (the power-off gate now follows the isolation control). Their drivers and latch were schematics, and the tile's figures at the four corners are those under Results.

The far-search bench was run alone at the nine crossings on the extracted tile of commit 25e65ad, with the same `signoff sim` lines and `crossings/table.py` as `make crossings`, outside CI. Every crossing decided 34 of 34:

| Crossing | Decisions of 34 | sw4 to match (ns) |
|---|---|---|
| ss_low_hot | 34 | 20.9 |
| ff_low_hot | 34 | 13.5 |
| ff_high_cold | 34 | 8.3 |
| ss_cold_lowrc | 34 | 27.6 |
| ff_hot_highrc | 34 | 8.4 |
| sf_low_cold | 34 | 24.4 |
| sf_high_hot | 34 | 10.3 |
| fs_high_hot | 34 | 10.9 |
| fs_cold | 34 | 16.6 |

On the same commit the bench decided 34 of 34 in each of five fixed-seed mismatch samples at ss_cold and at fs_cold, with sw4 to match up to 28.9 ns (a configuration outside the project that gave decide_far five samples there, run once). Searches far below R after a miss (R = 15 with D = 0 to 13 after D = 16, and R = 8 with D = 0 after D = 9) decided 32 of 32 at the four corners, worst 21.1 ns at ss_cold, in a stimulus variant outside the project, run once.

Each run gets its own `--out` folder, because `signoff sim` keeps one folder for each bench of a configuration and refuses a second run while the first holds it. The target fails when a run printed no figures, ended in an error or could not be read, or when a row that holds at every corner is missed. The 45 runs took about 20 minutes on 4 cores, beside other runs.

## Logic and model

`rtl/orcham_logic.sv` is the digital block of a row, the one that the OpenROAD flow hardens. It holds the phase sequencer (`orcham_phases`) and the host registers (`orcham_ctrl`) behind one latch-based clock gate (`orcham_clock_gate`). Each of the two blocks gives its own enable term, and the gate runs for the ticks of a search or an auto-zero, for a host write and for the tick that ends done. In 10 ms of refresh with no search the gated clock gave exactly 7 edges per auto-zero.

Six more gates of the same kind sit behind the block's gate. Each passes only the edges at which its group can change, so the wide registers are clocked once a search or not at all. Yosys counts 96 flops (19 in the sequencer, 77 in the registers) and 7 latches, one in each gate. The 13 flops left on the block's gated clock are the sequencer's phase, tick, held, sw1, sw2, sw4 and done (Yosys merges sw3 into phase), and live_waiting. busy is decoded as held or sw3, which it equals at every edge.

| Gate | Flops | Open in |
|---|---|---|
| phases.schedule_gate | search_count, count_due, refresh_due, first_az (7) | ticks with refresh or a pending refresh, the first auto-zero, the tick that starts an auto-zero and the fire tick |
| registers.stored_gate | stored, stored_held, stored_waiting (33) | a write of stored, and while a held write waits |
| registers.distance_gate | distance, distance_held, distance_waiting (9) | a write of the distance, and while a held write waits |
| registers.live_gate | live (16) | start or a waiting live word, with sw3 low |
| registers.live_held_gate | live_held (16) | start with sw3 high |
| registers.match_gate | match, done (2) | the tick after fire and the done tick |

`rtl/orcham_seq.sv` keeps the sequencer alone with its own gate for the d_cosim image of the search bench, whose wires are unchanged by the split. The drift bench plays the same ticks from PWL sources.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 10 MHz clock, one tick is 100 ns |
| rst_n | in | 1 | asynchronous reset, active low; clears every register and starts the 16-tick auto-zero |
| start | in | 1 | search request for one tick; live_in is sampled in the same tick |
| refresh | in | 1 | auto-zero request for one tick, at least every 160 us while the row is in use |
| write_stored, stored_in | in | 1, 16 | host write of the stored signature |
| write_distance, distance_in | in | 1, 4 | host write of the reference distance R (0 to 15) |
| live_in | in | 16 | live word from the sensor |
| match_in | in | 1 | the row's latched match |
| sw1, sw2, sw3, sw4 | out | 4 | phase wires of the row |
| stored, live | out | 16, 16 | the row's stored[15:0] and live[15:0] |
| reference | out | 15 | the row's ref[14:0] (ref is a SystemVerilog keyword), ref[i] = 1 for i < R |
| busy | out | 1 | a request is waiting or its search is under way |
| done | out | 1 | high for one tick, the first in which match holds the new decision |
| match | out | 1 | decision of the last search |

Every input is synchronous to clk, because start, refresh and the write strobes enter the gate enable. The host follows these rules:

- A search uses the stored signature and distance that had landed before its start tick, and the live word of that tick.
- A write lands at the end of its own tick unless start or busy is high in it. It is then held and lands at the end of the first tick with neither, which is the tick after sw3 falls at the earliest. A write in the start tick is held too, and during a back-to-back burst a write lands after the last search.
- start is raised again no earlier than the fire tick of the search it asked for. When it comes in the fire tick, the live word reaches the row one tick later, with sw3 low.
- match is loaded from match_in at the end of the tick after fire, 200 ns after sw4 rises, and done rises at the same edge.
- rst_n also clears stored and the distance, so the host writes them again after the reset that follows a pause of more than 160 us.

`model/orcham_model.sv` is a real-number model of the row with the ports of orcham_row (sw1 to sw4, stored, live, reference, match, match_b). fg is a public real in volts from the auto-zeroed trip point. fg is 0 while the reset switch is closed (sw1 high and sw2 low) and Voff when it opens, and then drifts by Ileak t / Ctot, with Ctot = 31.5 Cu + Cpar. While sw3 is high the plates add (R - D + 0.5) VDD Cu / Ctot, with D = popcount(stored ^ live) and R = popcount(reference). sw4 rising sets match = (fg > 0), held until the next fire. A change of stored, live or reference while sw3 is high, other than in the time step where sw3 moves, gives an $error and counts in plate_moves.

| Parameter | Default | Plusarg |
|---|---|---|
| CU | 8.5e-15 F | +orcham_cu= |
| CPAR | 39e-15 F | +orcham_cpar= |
| VOFF | 1e-3 V | +orcham_voff= |
| ILEAK | -0.3e-12 A | +orcham_ileak= |
| VDD | 1.8 V | +orcham_vdd= |

A plusarg that does not read as one number stops the run. Another testbench can call `unit_step()`, `total_capacitance()`, `node_voltage()` (fg with the leakage up to the current time) and `set_leakage(amps)`, and read `plate_moves`.

### Model bench

The model takes its four parameters from block benches of the drawn core at the bench's corner, never from the row's own step. `python3 -m orcham_meas model` is the command bench `model` of `signoff/orcham.toml`. It writes three decks around signoff's models and cells (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, which hold the extracted core and the extracted row), runs them in ngspice and then runs the model in Icarus with what they gave.

| Parameter | Bench (`benches/model/`) | How it is taken |
|---|---|---|
| Cu | core_ac.sp | core in the equalize state with fg forced to its trip point and 1 V of AC on fg at 1 MHz; each plate source is an AC ground, so the current it takes gives that plate's capacitance to fg, plate-line coupling included. Cu is the mean of the 16 data units |
| Cpar | core_ac.sp | the AC current into fg gives Ctot, and Cpar = Ctot - 31.5 Cu |
| Voff | core_release.sp | fg 90 ns after the reset switch opens minus fg at the end of a 16-tick auto-zero, with the inverter still powered |
| Ileak | core_ac.sp | current into fg in the idle state with fg held at the trip point, averaged over the last 1 us of a 3 us transient, gmin 1e-15 |

`row_step.sp` runs the extracted row as the threshold bench does, integrating by gear, and takes fg at the end of the equalize tick at D = R and D = R + 1 for R = 0, 7 and 15. `benches/model/model_step_tb.sv` drives the model through the same phases. step_error_mv is the model's step minus the row's at the R where the two differ most, with its sign.

| Figure at tt | Value |
|---|---|
| trip point | 0.838 V |
| Cu (mean data unit, drawn) | 10.76 fF |
| Ctot, Cpar | 383.5 fF, 44.4 fF |
| Voff | +0.18 mV |
| Ileak | -0.11 pA |
| row step at R = 0, 7, 15 | 50.38, 50.71, 50.52 mV |
| model step | 50.52 mV |
| step_error_mv (model_step, within 2 mV) | -0.19 mV |

Cpar is measured in the equalize state, where the main inverter's PMOS is cut from VDD, so it holds less of the inverter's gate than the powered states do. The row's step is taken in the same state.

These come from the model bench in the `.ci/run` named under Results (extracted core with the sa_latch schematic for the parameters, the benches' copy of the extracted tile for the steps). The row's deck integrated by the trapezoidal rule until this release. On the same netlists (drawn core, schematic drivers and latch) gear took step_error_mv from 0.314 to 0.163 mV, with the row's steps at 49.52, 50.01 and 50.04 mV by trapezoid and 49.67, 50.00 and 49.81 mV by gear (`signoff sim signoff/orcham.toml model --corner tt`). The planted fault unit_undersized draws bit 0's two sub-units at 1.2 um. The model's unit is the mean of the 16 data units, so it hardly moves, while the row's step on bit 0 falls, and step_error_mv reads 11.3 mV on the faulted copy (the fault's rerun in the `.ci/run` named under Results).

### Logic bench and reset test

`benches/logic/logic.sh` runs orcham_logic with orcham_model as its row in Icarus, with a fixed seed. The model's leakage is 5 pA, the bound of the node_leakage row, with its sign changed between parts of the run. Every decision is checked against match = (D <= R), and the row's words are checked against the host's view after every change. The run contains these parts:

- R from 0 to 15 against D from R - 2 to R + 2, 0 and 16, then 500 random isolated searches with refresh every 150 us.
- 12 bursts of 20 to 40 back-to-back searches, each requested in the fire tick or in the done tick of the one before, with random writes during the burst.
- Writes of stored, of the distance and of both at every tick from two ticks before start to past done, for a plain search and for one after an auto-zero. The bench checks that the search used the old words and that the write landed one tick after sw3 fell, or at the end of its own tick if that was later.
- Gaps of 30, 60 and 90 ms with refresh running, then searches at D = R and D = R + 1.
- 10 ms of refresh with no search, where the auto-zeros must equal the refresh pulses and no search may start.
- A 5 ms pause with no refresh, after which a search without a reset must decide wrong, so the leakage is shown to matter. A reset and 20 more searches follow.

`benches/logic/reset.sh` starts every input of orcham_logic unknown, drives them to known levels, asserts reset and counts the output bits that are X or Z at any falling clock edge from then on, over 5 ticks in reset, the first auto-zero and one search.

| Figure | Value | Run |
|---|---|---|
| logic.searches (logic_bench_searches, at least 1000) | 1125 | `signoff sim signoff/orcham.toml logic --out ...` |
| logic.failures (logic_bench, at most 0) | 0 | same |
| logic.plate_moves | 0 | same |
| reset.unknown_outputs (logic_reset, at most 0) | 0 | `signoff sim signoff/orcham.toml reset --out ...` |
| logic.failures with thermometer_off_by_one applied | 2125 | `benches/logic/logic.sh` on a patched copy |

These runs were made on the RTL of commit 764d37c, outside `.ci/run`, and the patched copy was taken from the same RTL. Both benches compile the RTL themselves, so `make all` builds nothing for them and `make rtl-test` runs only the sequencer's own test.

### Logic flow

The logic (`orcham_logic`, which holds the sequencer and the host registers behind their clock gates) is hardened by the kit's stock OpenROAD-flow-scripts. `flow/orcham_logic.sh`, run by `make flow` or by the `flow` bench of `signoff/orcham.toml`, takes every file in `rtl/` from RTL to a routed GDS and then:

- runs the flow's KLayout DRC on the GDS;
- simulates the routed netlist in Icarus with the kit's cell models, at 100 kS/s (a search every 10 us, a refresh every 160 us, so an auto-zero every 16 searches), for ten refresh intervals after one of warm-up, and fails unless all 160 searches decide right with no unknown output;
- reads the routed design, its extracted parasitics and the SDC in one OpenROAD session for each corner, and the activity of that simulation at typical for the power;
- prints the figures below as `name = number`, and exits non-zero when a step fails or a figure cannot be read.

Everything is written under `$SIGNOFF_DIR/flow` in signoff and under `build/flow` otherwise. The flow's own `make lvs` fails as installed and is not used.

| Setting | Value |
|---|---|
| Flow and platform | OpenROAD-flow-scripts in `$FLOW_HOME`, sky130hd, Yosys with its slang front end |
| Clock | clk, 100 ns |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Input delay | 20 ns max, 0.2 ns min, driven by sky130_fd_sc_hd__buf_2 |
| Output delay | 20 ns max, 0 ns min, 50 fF load |
| Timing corners (CORNERS) | slow: ss, 1.60 V, -40 C; fast: ff, 1.95 V, -40 C |
| Power corner | tt, 1.80 V, 25 C |
| HOLD_SLACK_MARGIN | 0.1 ns |
| Floorplan | CORE_UTILIZATION 50 %, aspect ratio 1, PLACE_DENSITY 0.65 |
| Clock tree | the seven gated clocks only, one tree each of clkbuf_1, no dummy loads |
| NUM_CORES | 2 |

The kit has no Liberty at 1.62 V, 0 C or at 1.98 V, so the timing corners lie just beyond the specification's range. Cold is the slow side at 1.60 V because of temperature inversion. Both port budgets assume a host and a row on the same clock, and the row's decision on match_in comes at most 27.2 ns after sw4 at ss_cold (far-search bench, extracted row), within the 100 ns of its tick and the 200 ns before orcham_logic loads it.

The figures come from `signoff sim signoff/orcham.toml flow` on commit 2a2cc33, and are those of the routed logic at the slow and fast corners (power and area at typical).

| Figure | Value | Corner |
|---|---|---|
| violations: routing DRC, GDS DRC, antennas, slew, capacitance, fanout | 0 (0, 0, 0, 0, 0, 0) | slow and fast |
| setup_slack_ns | 26.68 ns | slow (28.99 ns fast) |
| hold_slack_ns | 0.174 ns | fast (0.283 ns slow) |
| power_uw at 100 kS/s | 1.98 uW | tt |
| area_um2, standard cells without fill and taps | 5777 um2 | |

OpenSTA splits the power into 1.05 uW of flops and latches, 0.33 uW of clock tree and 0.60 uW of other cells. That is still far above the 0.5 uW that the energy budget of Orcham architecture (section Budgets) gives the logic, and with the row's 0.45 uW (search row_power_uw at tt, extracted row, `.ci/run` named under Results) the two draw 2.43 uW, above the product's 2 uW. OpenSTA's power per instance, on the same routed design and activity, gives 0.30 uW to the block gate's latch, which sees every edge of the free 10 MHz clock, and 0.21 uW to the output buffers, which drive the SDC's 50 fF loads. The 12 sequencer flops clocked at every gated tick take 0.42 uW. Before the group gates, all 97 flops shared one gated clock and the logic drew 5.22 uW. doc/failures.md records the three attempts, and the item stands in `signoff/pending`.

The run took 534 s in `signoff sim` on a shared machine, of which the flow's own steps took 208 s. The runs of the first two attempts took 278 s and 317 s.

## Running it

The project needs these tools, all present on the development machines (the project installs only its Python packages): `signoff` (the sign-off command, which runs Magic, Netgen and KLayout for the drawn core and the drawn tile), ngspice 45 with XSPICE and d_cosim, xschem, Magic, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, the sky130A kit under `$PDK_ROOT`, and Python 3.11 with KLayout's Python module for the layout picture. `signoff` judges every row, and only a run whose last line is SIGNOFF PASS is signed off.

`make typical` (see Results) runs `make install` (the Python packages of `requirements.txt`) and `make all`, then `signoff sim signoff/orcham.toml search --corner tt --samples 0` into `build/typical`. `make all` netlists the five leaf schematics into `build/netlist/` (with `orcham_core.spice`, the drawn core's schematic that holds cap_array and az_inverter, and `orcham_row.spice`, the row tile's schematic with every leaf), draws the core and the tile into `build/layout/`, writes the tile's extraction and the benches' copy of it into `build/extracted/` (`make extraction`) and compiles the sequencer image for d_cosim into `build/digital/`. `make check` runs the measurement tests (pytest), the sequencer test (Icarus), `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI runs `.ci/run`, which checks the tools, runs `make install` and calls `make check`. `make crossings`, `make threshold-codes`, `make flow`, `make row-pair`, `make layout-picture` and the datasheet targets below run outside CI.

The datasheet's own runs are kept outside CI in `datasheet/datasheet.toml`, which includes `signoff/orcham.toml` and adds three benches: noise (the .noise estimate of the noise on fg at the auto-zero and amplify operating points), kickback (the latch's kick on inv_out against inv_ref, referred to fg) and search_waves (one search at D = R and one at D = R + 1). `make datasheet-runs` runs them and the drift bench at their corners and writes `build/datasheet/figures.md`, `make datasheet-threshold` runs the 30 threshold samples at tt and ss_cold, and `make datasheet-plots THRESHOLD_RUN=build/datasheet/threshold` draws the pictures in `doc/` with `doc/plot_datasheet.py`. matplotlib is not installed on the development machines, so that script draws with KLayout's Python module.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: xor_driver, ref_driver, cap_array, az_inverter, sa_latch |
| `spice/` | orcham_core, orcham_row, two abutted rows and the estimated wire loads of the block benches, hand-written SPICE |
| `rtl/` | orcham_logic with the sequencer (orcham_seq is the sequencer alone with its own gate, for d_cosim), orcham_ctrl and the clock gate |
| `model/` | orcham_model, the real-number model of the row (its bench is in `benches/model/`) |
| `flow/` | OpenROAD flow script, its configuration and SDC, the activity testbench of the routed logic |
| `benches/` | ngspice testbenches; `benches/lib/` has the bench-side input buffers, `benches/digital/` the d_cosim stimulus, `benches/logic/` the logic bench and the reset test, `benches/model/` the model bench's decks and its model testbench |
| `orcham_meas/` | waveform measurements that the benches call after each run |
| `tests/` | pytest tests of the measurements; `tests/rtl/` the sequencer test; `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations (the row's benches, the drawn core, the drawn row tile), their locked limits and the pending list |
| `layout/` | the Magic scripts that draw orcham_core, the three other leaves and the row tile, two abutted tiles with their configuration, and the script that pictures a layout |
| `crossings/` | configuration of the corner crossings and the script that tables their runs |
| `datasheet/` | configuration of the datasheet's own benches and the script that tables their runs |
| `doc/` | design review, design failures, the datasheet pictures and the script that draws them |

## Testbenches

| Bench | What it runs | Prints |
|---|---|---|
| search | extracted row, sequencer in d_cosim, 32 searches over 326 us; the run stops at the first wrong decision, and the searches not run count as wrong | correct_decisions, delay_ns, power_uw, row_power_uw |
| search_far | the same with 34 searches over 346 us, each far miss (D = 2 to 16 at R = 0, D = 15 and 16 at R = 7) after a match at D = R | correct_decisions, delay_ns |
| threshold | extracted row, phases from PWL sources through kit buffers, static data from DC levels through 1 kOhm, gear integration, one transient a sample: the operating point in the auto-zero state and a 4-tick release, then one 1.1 us block a trial (a 4-tick auto-zero and the measured search), with the next trim set between blocks by stop, alter and resume; a bisection of a trim charge on fg on a grid of VDD / 128 (about 0.4 mV on fg) that starts in a window of 8 cells about the trim of zero error, reference distance R as a parameter (15 in the row) | error_mv, step_mv, trim_step_mv |
| drift | two extracted rows, phases from PWL sources through kit buffers, static data through 1 kOhm, 16 searches and 160 us of idle, reltol = 1e-4 | drift_mv |
| stability | cap_array, az_inverter and sa_latch schematics, .ac loop gain through a Tian probe between fgr and fg | phase_margin_deg |
| startup | extracted core with the sa_latch schematic, supply ramp, fg preset to 0 V and to VDD, 16-tick auto-zero, reltol = 1e-4 (also orcham_core's core_startup) | residual_mv, inject_mv |
| startup (orcham_row) | the extracted row alone, the same phases, reltol = 1e-4 (row_startup) | residual_mv, inject_mv |
| coupling (orcham_row) | command: the tile's extraction, no corners | fg_coupling_ff and its three largest terms |
| model | command: AC, release and idle decks of the extracted core, the extracted row's step at R = 0, 7 and 15 (gear), and the model in Icarus | cu_ff, cpar_ff, voff_mv, ileak_pa, step_error_mv |
| az_dc | az_inverter, cap_array and sa_latch schematics | trip_v, idd_ua, gain, cin_ff, leak_pa |
| latch | sa_latch schematic from 50 kOhm sources | correct, delay_ns, kick_mv, poweroff_ns |
| logic | orcham_logic and orcham_model in Icarus, 198 ms of simulated time | searches, plate_moves, failures |
| reset | orcham_logic in Icarus from unknown inputs | unknown_outputs |
| flow | command, the logic through OpenROAD, no corners | violations, setup_slack_ns, hold_slack_ns, power_uw, area_um2 |
| energy (outside CI) | the search bench's searches through a copy of the extracted tile with one supply for each block | pJ a search by block and by tick |

### CI time

CI is bound by throughput, and a machine of this kind may have 2 cores, so the whole of `.ci/run` stays within 120 core-minutes, user plus sys of `time .ci/run`, and within 20 minutes on 8 cores. Each bench has a budget in core-seconds for all of its runs in CI, planted-fault reruns included. The figures are from the `.ci/run` named under Results, on 8 cores, with the row's configuration on every core and the two short ones (drawn core, drawn tile) on two cores each beside it (`make signoff`). A run's time is that of its folder, from its first file to its last, and since every ngspice run has one thread it stands for the run's core-seconds, somewhat above them while the machine is full.

| Bench | Runs in CI | Wall time a run (s) | Core-seconds, all runs | Budget (core-seconds) |
|---|---|---|---|---|
| threshold | 60 | 15.5 | 887 | 980 |
| search | 10 | 64.7 (9 runs), 4.0 (the planted fault's) | 559 | 620 |
| search_far | 4 | 61.7 | 235 | 260 |
| flow | 1 | 123.1 | 117 | 130 |
| drift | 1 | 60.1 | 57 | 65 |
| model | 2 | 27.2, 24.3 (the planted fault's) | 49 | 55 |
| startup (orcham_row) | 3 | 16.5 | 47 | 55 |
| startup (orcham_core) | 3 | 5.5 | 16 | 20 |
| latch | 4 | 3.3 | 13 | 15 |
| startup | 4 | 3.1 | 12 | 15 |
| logic | 2 | 4.5 | 9 | 10 |
| az_dc | 4 | 2.1 | 8 | 10 |
| stability | 4 | 0.4 | 2 | 5 |
| coupling (orcham_row) | 1 | 0.4 | 0 | 5 |
| reset | 1 | 0.0 | 0 | 5 |
| make all (with the tile's extraction), pytest, the sequencer test, DRC, LVS and extraction of the core and the tile, the faults' builds, signoff itself | | | 100 | 110 |
| Total | | | 2111 | 2370 |

The searches count the four corners, the five mismatch samples of decide_mismatch at ss_cold and the rerun of latch_inputs_swapped, which stops after its first search, and the model and logic lines the reruns of their planted faults. The wall times of the runs add up to 2109 s, while user plus sys of the whole `.ci/run` was 2111 s. The core-seconds above are the wall times scaled by 0.953, so that they add up to that total with about 100 s left for the steps that are not benches, which is our estimate of those steps. They are estimates for each bench, not separate measurements. Each budget is about a tenth above its figure, and the total stays within the 7200 core-seconds of 120 core-minutes.

The run of commit 25e65ad took 5.8 minutes on 8 cores, with 34.3 minutes of user time and 0.9 minutes of sys time, 35.2 core-minutes against the 120 of the budget. This machine ran the same benches 3.0 to 4.6 times faster than the one of the earlier runs (a search 64.7 s against 297.5 s, a threshold sample 15.5 s against 57.8 s, the flow 123.1 s against 366.7 s in the run of commit b70b6f3, which took 18.7 minutes and 119.3 core-minutes), so the budgets above hold for this machine's speed. At the speeds of that run, the far-search bench's four runs would add about 1090 core-seconds, and the whole run would take about 137 core-minutes, over the budget. The earlier runs with the tile's extraction took 126.7 core-minutes (commit 178cc9b), 121.7 (4628bac), 109.2 (f12f685) and 119.3 (b70b6f3) on that slower machine (Design failures, CI time on the extracted tile), the last run on the drawn core alone 118.5 core-minutes (commit f791351), and the run before the repairs of the circuits 171 core-minutes.

Five planted faults live in `tests/faults/` as patches that signoff applies to a copy of the project. latch_inputs_swapped swaps the latch inputs where orcham_row places the latch, in the row's schematic and in the tile's script alike, so LVS still matches, every decision of the extracted row inverts and decide_tt must fail. The search then stops after its first search. unit_undersized draws the two sub-units of bit 0 at 1.2 um instead of 1.4 um, in cap_array's schematic and in the core's script alike, so the row's step for that bit falls away from the model's and model_step must fail. plate_lines_joined joins the plate lines of the tile's first two drivers, and LVS of orcham_row must fail. fgr_pin_missed moves the metal 3 bar that joins fg and fgr in the core's script off the fgr pin, and LVS of orcham_core must fail. thermometer_off_by_one sets one reference plate too many in orcham_ctrl, and logic_bench must fail. The earlier weak_plate_pulldown, a plate pull-down stack at L = 20 um, cannot be drawn in the 3 um wide driver, and any length that fits settles within the equalize tick (Design failures, planted model fault in the drawn row).

Every bench drives the row's phase wires through sky130_fd_sc_hd__buf_2 buffers on their own supply and loads match and match_b with a kit inverter. The data bits move only while sw3 is low, so no bench gives them a kit buffer. The search bench takes each bit from its d_cosim bridge (100 ps edges) through 1 kOhm, and the threshold, drift and model benches hold the data still for the whole run, each bit from a DC level through 1 kOhm (doc/failures.md, CI time on the extracted core and CI time of the search bench). The d_cosim output delay is 150 ns, above the 100 ns largest time step, because d_cosim cannot take back a step (see `doc/failures.md`); every wire therefore moves 150 ns after the sequencer's clock edge.
