# Orcham

Orcham is a 16-bit Hamming-distance match row for an always-on image sensor, on SKY130 at 1.8 V. At up to 100 kS/s it tells the wake-up logic whether a stored binary signature lies within a programmable distance R (0 to 15) of the live one. The decision is made in the voltage domain by a clocked, auto-zeroed neuron CMOS inverter: sixteen unit capacitors driven by XOR gates, fifteen thermometer-coded reference capacitors and a half-unit offset capacitor share a floating node (fg), and the inverter compares fg with its own auto-zeroed trip point. A PMOS-input StrongARM latch then resolves the inverter output against a replica's trip point.

A search moves fg by (R - D + 0.5) steps, where D is the Hamming distance and one step is VDD Cu / Ctot, so D <= R gives match = 1 and D >= R + 1 gives match = 0.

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

## Results

Every figure below is from the schematic (leaf netlists from xschem, estimated wire loads in `spice/orcham_wires.spice`), from one run of `signoff run signoff/orcham.toml`. No layout is drawn yet, so no figure comes from an extracted netlist, and the model does not exist yet.

| Row of the specification | Limit | Figure | Corner |
|---|---|---|---|
| decide_tt: right decisions of 32 searches | 32 of 32 | 32 | tt |
| decide_corners: the same at every corner | 32 of 32 | 32, 32, 32 | tt, ss_cold, ff_hot |
| decision_delay: sw4 rising to latched output | at most 100 ns | 8.4 ns | ss_cold |
| supply_power at 100 kS/s, auto-zero every 16 searches | at most 2 uW | 0.64 uW | tt |
| threshold_error, abs(mean) + 3 sigma of 30 samples | at most 12 mV | 2.3 mV, 2.4 mV | tt, ss_cold |
| threshold_error_stretch | at most 6 mV | met, as above | tt, ss_cold |
| node_drift over 160 us | at most 5 mV | -2.5 mV | ff_hot |
| az_phase_margin of the auto-zero loop | at least 45 deg | 75 to 77 deg | all three |
| az_startup residual after the first auto-zero | at most 1 mV | 0.0002 mV | all three |
| model_step, logic and flow rows | | not built yet | |

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C, low R and C). The search bench also prints the power split: at tt the row draws 0.59 uW and the kit buffers that drive its inputs 0.05 uW. The drift figure is the larger of two rows run side by side, at D = 16 (0.50 mV) and at D = 0 (-2.49 mV), both with R = 0.

Open rows and parts are listed in `signoff/pending`, which CI prints. The rows marked "extracted core" in the specification (decide_corners, decision_delay, node_drift) are met only on the schematic until the core is drawn.

### Block benches

These figures back findings R1 to R3 of the design review (`doc/design_review.rst`). They come from the az_dc and latch benches of the same `signoff run`, schematic, except the column at ff_hot and 1.62 V, which is from `signoff sim signoff/orcham.toml az_dc --corner ff_hot --at vdd=1.62`.

| Figure | tt | ss_cold | ff_hot | ff_hot at 1.62 V |
|---|---|---|---|---|
| inverter trip point (V) | 0.856 | 0.747 | 0.971 | 0.807 |
| both inverters' current at the trip point (uA) | 5.50 | 2.11 | 10.52 | 5.49 |
| main inverter gain at the trip point | 72.6 | 83.0 | 55.6 | 57.4 |
| capacitance added to fg, equalize state (fF) | 12.8 | 12.4 | 12.9 | 12.7 |
| fg leakage at idle, gmin 1e-15 (pA) | -0.005 | -0.002 | -0.22 | -0.22 |
| latch: cases right of 11, inputs at 0.55 V | 11 | 11 | 11 | |
| latch: clock to output at 1 mV (ns) | 4.6 | 10.1 | 3.0 | |

At ss_cold the inverters carry 1.05 uA each and still gain 83, and the StrongARM resolves a 1 mV input at a 0.55 V common mode in 10 ns. In the row at ss_cold the whole decision takes 8.4 ns from sw4 (search bench).

## Running it

The project needs these tools, all present on the development machines (the project installs only its Python packages): `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, the sky130A kit under `$PDK_ROOT`, and Python 3.11. `signoff` judges every row; only a run whose last line is SIGNOFF PASS is signed off.

Set up, then run the row at typical and every test:

```
python3 -m pip install -r requirements.txt && make all
signoff sim signoff/orcham.toml search --corner tt && make check
```

`make all` netlists the five leaf schematics into `build/netlist/` and compiles the sequencer images for d_cosim into `build/digital/`. `make check` runs the measurement tests (pytest), the sequencer test (Icarus), `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI runs `.ci/run`, which checks the tools, installs the Python packages and calls `make check`.

### Corner crossings

The three sign-off corners pair slow with cold and low supply, and fast with hot and high supply. We also run the row at the other crossings of the specification's ranges (1.62 to 1.98 V, 0 to 70 C). `crossings/crossings.toml` includes `signoff/orcham.toml` and adds these corners:

| Corner | Process | VDD (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| ss_low_hot | ss | 1.62 | 70 | high |
| ff_low_hot | ff | 1.62 | 70 | low |
| ff_high_cold | ff | 1.98 | 0 | low |
| ss_cold_lowrc | ss | 1.62 | 0 | low |
| ff_hot_highrc | ff | 1.98 | 70 | high |
| sf_low_cold | sf | 1.62 | 0 | nominal |
| sf_high_hot | sf | 1.98 | 70 | nominal |
| fs_low_cold | fs | 1.62 | 0 | nominal |
| fs_high_hot | fs | 1.98 | 70 | nominal |

`make crossings` runs the search, az_dc, latch, stability and startup benches at each of them with `signoff sim`, eight runs at a time. It keeps each run's output in `build/crossings/BENCH.CORNER.log`, and `crossings/table.py` then writes `build/crossings/table.md` from the logs. The 45 runs take about 10 minutes on 8 cores, most of it the search bench. The configuration is kept out of `signoff/` so that CI does not run it.

Each run is given its own `--out` folder. Without one, `signoff sim` uses `build/signoff/crossings.sim.BENCH` for every corner of a bench and refuses a second run while the first one holds it.

The target fails when a run printed no figures, ended in an error or could not be read (FAILED in the table), or when a row that holds at every corner is missed (MISSED). Note that `signoff sim --corner` judges every row that the bench feeds, including the rows that the specification holds at named corners only (inverter_current at tt, for example). The table shows such a row's status with its corners, and a miss there does not fail the target.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: xor_driver, ref_driver, cap_array, az_inverter, sa_latch |
| `spice/` | orcham_core, orcham_row and the estimated wire loads, hand-written SPICE |
| `rtl/` | orcham_seq, the phase sequencer |
| `benches/` | ngspice testbenches; `benches/lib/` has the bench-side input buffers, `benches/digital/` the d_cosim stimulus |
| `orcham_meas/` | waveform measurements that the benches call after each run |
| `tests/` | pytest tests of the measurements; `tests/rtl/` the sequencer test |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `crossings/` | configuration of the corner crossings and the script that tables their runs |
| `doc/` | design review and design failures |

## Testbenches

| Bench | What it runs | Prints | CPU time of one run |
|---|---|---|---|
| search | whole row, sequencer in d_cosim, 32 searches over 326 us | correct_decisions, delay_ns, power_uw | 96 s at tt |
| threshold | whole row, phases from PWL sources, bisection of a trim charge on fg (13 transients) | error_mv, step_mv, repeat_uv | 61 s at tt, for each of 30 samples |
| drift | two rows, sequencer in d_cosim, 16 searches and 160 us of idle | drift_mv | 102 s at ff_hot |
| stability | cap_array and az_inverter, .ac loop gain through a Tian probe | phase_margin_deg | 2 s at tt |
| startup | core, supply ramp, fg preset to 0 V and to VDD, 16-tick auto-zero | residual_mv, inject_mv | 22 s at tt |
| az_dc | az_inverter with the array | trip_v, idd_ua, gain, cin_ff, leak_pa | 16 s at tt |
| latch | sa_latch from 50 kOhm sources | correct, delay_ns, kick_mv | 13 s at tt |

CPU times are user time of `signoff sim` at one corner on one core. On 8 cores the whole `signoff run` took 704 s and 817 s in two runs, most of it the 60 threshold samples, and `.ci/run` on a clean clone took 12 and 14 minutes.

Every bench drives the row's digital inputs through sky130_fd_sc_hd__buf_2 buffers on their own supply and loads match and match_b with a kit inverter. The d_cosim output delay is 150 ns, above the 100 ns largest time step, because d_cosim cannot take back a step (see `doc/failures.md`); every wire therefore moves 150 ns after the sequencer's clock edge.
