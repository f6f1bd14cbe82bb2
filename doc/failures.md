# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that gave them; all are schematic simulations unless marked otherwise.

## Search bench voided by d_cosim time reversal

The first whole-row search run at tt decided all 32 searches right, but ngspice logged 96 `time reversal ... in Icarus Shim VPI` errors and the sign-off command voided the run.

- Cause: d_cosim cannot take back a time step. When one analog step spans a change of a digital output by more than the model's output delay (100 ps), d_cosim cuts the step short, and the Icarus side, already past that time, refuses to go back.
- Fix: the output delay is 150 ns and the transient's largest step 100 ns, so no step can span an output change by more than the delay. Every wire then moves 150 ns after the sequencer's edge, which the measurements do not depend on. The rerun gave no error (`signoff sim signoff/orcham.toml search --corner tt`).

## Drift bench with two sequencers

The first drift deck had one d_cosim instance for each of its two rows (D = 16 and D = 0). The second instance reported `mismatched XSPICE/co-simulator output counts: 51/0` and drove nothing.

- Cause: Icarus can be loaded only once in an ngspice process.
- Fix: one stimulus image plays both rows, which share the sequencer, the stored signature and the reference and differ only in the live signature.

## Drift measure took power-up for a release

The drift measure read the first rising edge of sw2 as the auto-zero release and then rejected the run, because the real release came later.

- Cause: d_cosim outputs start at 0, so sw2 rises once at power-up, before any auto-zero.
- Fix: a release is a rise of sw2 that follows a fall. A test case with a power-up rise was added.

## Threshold trim search lost its state

The first threshold run printed `RHS ... invalid` for every step after the first transient and gave no figure.

- Cause: every `tran` opens a new plot, and vectors made by `let` or `meas` in the previous plot are no longer visible.
- Fix: values that must outlive a transient (supply, fg at D = 15, the bisection bounds and the trial count) are kept in control variables.

## Threshold run time

A trim trial took about 40 s of CPU, so one sample of 15 trials took 10 minutes and the 60 samples of CI would have taken hours.

- Cause: `tran 0.5n 3.7u` without a largest step lets ngspice take the print step, 0.5 ns, as its largest step.
- Fix: the largest step is 20 ns, and the bisection spans half a unit step each way instead of one. A sample now takes about 85 s of CPU.

## StrongARM kickback on inv_out

The first sa_latch, with the PMOS pair's gates on the inputs, kicked both inputs by about 520 mV at each decision (latch bench, tt). With the bench's matched 50 kOhm sources the decision stayed right, but in the row inv_out is a high-impedance node and the kick would have set the result (design review R11).

- First attempt: floating pair gates with no hold capacitors. The pair shrank the held input difference to about 0.3 of its value.
- Second attempt: pair source tied to VDD, switches in the drains. The pair ran in triode and the latch devices' mismatch reached the input almost unreduced.
- Fix: clocked transmission gates isolate the pair at the clock edge, and 110 fF MIM capacitors hold the sampled inputs. The pair's kick no longer reaches the inputs. What is left is a 0.3 ns feedthrough spike of the isolation gates (kick_mv 39 to 48 mV behind 50 kOhm, 0.17 fC net), and a deck outside the project, not kept, decided 1 mV cases right behind 1 MOhm at tt and ss_cold.

## Latch input capacitance and the auto-zero loop

One intermediate sa_latch had a 36 um by 3.5 um input pair, about 1 pF on inv_out and inv_ref while tracking. With it the auto-zero loop's unity-gain frequency fell about three times at ss_cold (1.7 MHz, stability bench), which would have stretched the 4-tick auto-zero past its 300 ns settling target.

- Cause: inv_out is the output of the auto-zero loop, so whatever the latch puts on it is part of the loop.
- Fix: the pair was narrowed to 7.2 um by 1.75 um behind the isolation switches. With the final latch (about 125 fF while tracking) the stability bench gives 75 to 77 degrees and the search bench decides right at every corner.

## Reset-switch injection compensation

A compensation device of half the reset switch's length (L = 0.5 um) left +0.39 mV at tt and +0.82 mV at ff_hot on fg at release (startup bench, inject_mv).

- Cause: the dummy has two overlap capacitances against the switch's one, so at half the channel it over-compensates the overlap part.
- Fix: L = 0.4 um, which gives 0.07 to 0.36 mV over the three corners.

## Idle current of the latch at ff_hot

The first NAND SR latch and track inverter drew about 80 nA at idle at ff_hot.

- Cause: an off pfet_01v8 at L = 0.15 um leaks about 25 nA per um of width at ff_hot.
- Fix: those PMOS devices are 0.5 um long; idle current is now 0.38 nA at ff_hot. The plate drivers kept 0.15 um PMOS at first (see plate-driver leakage below).

## Latch decisions at the default tolerance

Sweeps of near-threshold latch decisions came out non-monotonic by up to 5 mV.

- Cause: simulator error at the default reltol on a regenerative node.
- Fix: the latch bench runs with gear integration and reltol = 1e-4.

## Sequencer stimulus in Icarus

- The Icarus side of d_cosim carries at most 32 bits a Verilog port, so the stimulus modules keep stored, live and ref as separate ports and the SPICE side lists one output vector.
- `ref` is a SystemVerilog keyword, so the stimulus port is named `reference`.
- Two Icarus 13 faults showed in the sequencer test: `$isunknown` passed as a function argument and `$countones` of an expression gave wrong answers. The test avoids both forms.

## False drift at the default tolerance

The drift bench read -2.49 mV at ff_hot (limit 5 mV, design target 2 mV, schematic, `signoff run`), and the D = 0 row fell by 0.1 to 0.2 mV at each search. We took the reset switch for the cause, on the reasoning that amplify drives inv_out low and leaves the switch at zero gate-source voltage.

- A current probe disproved it. A copy of the ff_hot drift deck that saved the reset switch's drain current over the first 45 us (four searches) gave at most 3e-17 A while sw3 was high, and 9e-24 C in all, against the 0.16 fC that fg lost at each search. inv_out never falls below 0.35 V, so the switch stays at negative gate-source voltage.
- The same copy at reltol = 1e-5 showed fg dipping by 0.4 to 0.7 mV after each search and recovering within about 4 us, with no net change (0.98572 V at 5 us, 0.98579 V at 44 us). At reltol = 1e-4 the figures agreed within 0.07 mV. At the default 1e-3, with the 100 ns largest step, the recovery was lost at every search.
- Cause: integration error of the deck, not leakage.
- Fix: the drift deck runs at reltol = 1e-4. The whole bench at ff_hot gave +0.49 mV (D = 16) and +0.47 mV (D = 0) at 1e-5 with the first reset switch, and +0.40 mV and +0.01 mV at 1e-4 with the final one (`signoff sim signoff/orcham.toml drift --corner ff_hot`, schematic). No T-switch was built, because no switch current was found to cut. The section on capacitive settling below qualifies these figures.

The startup deck's preset clamps are kit transistors that stay on fg after they let go. At ff_hot they leak enough to move fg by 350 mV over 160 us, so that deck must not be reused for leakage work.

## Plate-driver leakage at the hot corner

The row drew 1.88 uW at ff_hot and the bench's input buffers 0.09 uW (search bench, `signoff sim signoff/orcham.toml search --corner ff_hot`, schematic), so the 2 uW of the product held at typical only.

- Cause: the plate pull-up of ref_driver (pfet_01v8, W = 0.84 um, L = 0.15 um) is off at idle with the plate low, and the 0.84 um width bin leaks 21 nA at ff, 1.98 V, 70 C, ten times the 2 nA of the 0.42 um bin at the same length (operating point of one device, kit models). Sixteen such drivers draw 0.67 uW.
- Fix: that device and the two input-inverter PMOS of xor_driver, which are off at idle when their input is high, are 0.25 um long. At L = 0.25 um the 0.84 um device leaks 1 pA and still drives 44 uA at ss, 1.62 V, 0 C, half of the 0.15 um device, which lifts a plate in about 0.5 ns.
- Result: the row draws 1.18 uW at ff_hot and the input buffers 0.09 uW (power_uw 1.27 uW, same command). The project's row supply_power_hot now holds power_uw to 2 uW at ff_hot.

We aimed at 1.0 uW for the row at ff_hot and missed it with this one attempt. What is left is almost all the two inverters' bias. They draw 10.5 uA together at ff_hot (az_dc bench) for the four powered ticks of a search, which is 0.83 uW at 100 kS/s, and the auto-zero adds 0.08 uW. Less would need the inverters unpowered through the fire tick, which takes sw4 into az_inverter, or weaker inverters, which cost speed at ss_cold. The first was not done, and the second is recorded under inverter bias at the hot corner below. On the extracted core, whose wiring adds switched capacitance, the row draws 1.35 uW at ff_hot and 0.72 uW at tt (search bench in `.ci/run`).

## Inverter bias at the hot corner

With the plate drivers mended, the row still drew 1.17 uW at ff_hot on the schematic and 1.35 uW on the extracted core, against our aim of 1.0 uW. Most of it is the bias of the main and replica inverters while they are powered, so we lengthened their channels at the same widths (pfet_01v8_lvt W = 0.6 um, nfet_01v8_lvt W = 0.42 um). The table lists the three attempts on the row's power at ff_hot (search bench, row_power_uw).

| Attempt | Change | Row at ff_hot | Run |
|---|---|---|---|
| 1 | plate-driver PMOS that are off at idle at L = 0.25 um (plate-driver leakage above) | 1.88 to 1.18 uW, schematic | `signoff sim signoff/orcham.toml search --corner ff_hot` |
| 2 | replica inverter alone at twice its length (PMOS 3.0 um, NMOS 5.0 um) | 0.929 uW, schematic | `signoff sim signoff/orcham.toml search --schematic --samples 0 --corner ff_hot` |
| 3 | both inverters at 1.5 times their length (PMOS 2.25 um, NMOS 3.75 um) | 0.836 uW, schematic (1.172 uW before it, same command) | same |
| 3 | as above, drawn | 1.004 uW, extracted core | `signoff sim signoff/orcham.toml search --samples 0 --corner ff_hot` |

- Attempts 2 and 3 both decided all 32 searches right at ss_cold on the schematic, with 8.07 ns and 8.18 ns from sw4 to match.
- We kept attempt 3. It saves more, and the replica keeps the main inverter's sizes, whose trip point it must track.
- The two inverters now draw 6.52 uA together at the trip point at ff_hot, against 10.52 uA before (az_dc bench, schematic). The extracted core adds 0.17 uW to the schematic's figure at ff_hot, about as much as before (0.18 uW).
- The aim is still missed on the extracted core, by 3.5 nW (1.0035 uW). The longer gates add 5.2 to 5.5 fF to fg (cin_ff 17.8 to 18.4 fF, az_dc bench, schematic), and the unit step at tt is 48.7 to 49.3 mV over 30 mismatch samples (threshold bench, extracted core), against 49.5 to 50.0 mV before.
- The threshold error at ss_cold grew from 2.09 mV to 3.65 mV as abs(mean) + 3 sigma of 30 samples (mean -1.21 mV, sigma 0.81 mV, `signoff sim signoff/orcham.toml threshold --samples 30 --corner ss_cold`, extracted core), which is inside the stretch limit of 6 mV. Its cause was not looked into. At tt it fell from 4.06 mV to 3.78 mV (mean +0.46 mV, sigma 1.10 mV, same command at tt).

## Core pins after the inverter block widened

The first draw of attempt 3 above passed DRC but failed LVS. In the layout, port VDD lacked 13 pfet_01v8 bodies, 12 pfet_01v8 sources or drains and 3 pfet_01v8_lvt bodies, and a net named well@(46.86,34.125) matched nothing.

- Cause: the n-well of the inverter block is one rectangle and was not split. The core placed its right-edge pins at a fixed block width of 37.27 um, and the longer devices widened the block to 42.27 um. The core's VDD label then landed inside the block with no metal 2 under it, so the block's VDD net (n-well, n+ tap ring and every PMOS body) had no name, and Netgen named it after the lower-left corner of the well.
- Fix: draw_az_inverter returns its width, and draw_core places the right-edge pins from it. DRC and LVS are clean (96 devices and 40 ports match), and `signoff run signoff/orcham_core.toml` passes with core_startup at -0.0003 mV and fgr_pin_missed caught.

## Auto-zero phase margin at fs, 1.62 V, 0 C

The crossing run (`make crossings`, schematic) gave 40.7 degrees of phase margin at fs, 1.62 V, 0 C against the limit of 45. Every other crossing gave 67.8 degrees or more.

- Cause: the second pole of the loop is the reset switch's resistance against fg. At fs the fast PMOS lifts the trip point to about 0.84 V, so at 1.62 V the slow NMOS switch has little overdrive, and its 0.42 um width bin has the highest threshold.
- Attempts at fs, 1.62 V, 0 C (stability bench, `signoff sim crossings/crossings.toml stability --corner fs_low_cold`): L = 0.5 um at W = 0.42 um gave 39.5 degrees, W = 0.84 um gave 52.7 at L = 1 um and 51.6 at L = 0.5 um, W = 1 um at L = 0.5 um gave 54.0, W = 1.26 um 59.5 and W = 1.68 um 66.0.
- Fix: W = 1.26 um, L = 0.5 um, whose channel area is 1.5 times that of the first switch. The stability bench gives 87 to 88 degrees at tt, ss_cold and ff_hot.
- The compensation device was sized again with the startup bench's inject_mv at tt, ss_cold, ff_hot and fs, 1.62 V, 0 C. At L = 0.15 um a width of 1.26 um gave +0.63, +0.55, +0.99 and +1.07 mV, 0.84 um gave -0.78, -0.38, -1.15 and -0.04 mV, and 1 um gave -0.26, -0.04, -0.35 and +0.37 mV, which we kept until the core was drawn (see injection on the drawn core).

## Injection on the drawn core

The first extraction of the drawn core moved fg by +3.1, +3.2, +3.3 and +1.8 mV at release (startup bench inject_mv at tt, ss_cold, ff_hot and fs_cold, extracted core), against -0.26 to +0.37 mV on the schematic.

- Cause: we zeroed groups of extracted wiring capacitors in copies of the tt startup deck. Without any wiring the figure was the schematic's. The reset_b track ran beside inv_out along the whole channel of the inverter block (2.6 fF). reset_b rises while the reset switch is still on, so its kick on inv_out reached fg, and zeroing that one capacitor alone gave +0.66 mV. The compensation device's own gate column between its fgr columns added 0.49 fF from reset_b to fg.
- First fix: reset_b moved to the top track of the channel, away from inv_out (0.29 fF left). This gave +1.7, +1.6, +2.0 and +2.0 mV.
- Second fix: the compensation device was sized for the drawn core, whose wiring on reset and reset_b also slows their edges. At W = 0.6 um, L = 0.15 um the startup bench gives +0.76, +1.00, +0.66 and +1.31 mV on the extracted core. W = 0.84 um gave +1.2 to +1.7 mV in a copy of the extracted deck.

## Threshold error scaled by the wrong unit on the drawn core

The threshold bench read +7.06 mV at tt on the first extracted core, against -0.10 mV on the schematic (one nominal run, no mismatch).

- Part of it was the injection above. The rest came from the bench. A drawn unit couples 1.15 fF to fg through its plate line besides its 10 fF (extraction), and the offset sub-unit 0.57 fF, so every weight grows by the same 11 % and the threshold still sits half a drawn step from D = R. The bench's trim unit is two bare kit sub-units without that coupling, so its flip sat 11 % above VDD / 2 and read as about +3 mV of error. Zeroing the plate-line capacitors to fg in a copy of the deck took 3.3 mV off the figure.
- Fix: the deck measures the trim unit's own step at full swing in its second trial, and the error is the flip voltage over VDD times that step, minus half the unit step. With both injection fixes the extracted core reads +0.98 mV at tt and +0.39 mV at ss_cold (`signoff sim signoff/orcham.toml threshold --samples 0`, extracted core).

## Drift figure partly capacitive settling

A review of the drift deck found that fg still rises by about 0.66 mV over some 10 us after sw1 falls, as the unpowered inverter settles. The drift window starts 300 ns after release, so the figure holds that settling (+0.39 mV with no search at all), which reverses at the next power-up. In the review's own decks, fg taken at the end of equalize, first search against the sixteenth, moved -0.24 mV at D = 16 and -0.25 mV at D = 0 (reltol = 1e-6, schematic).

The D = 0 row also depends on the tolerance: +0.01 mV at 1e-4 and +0.38 mV at 1e-6 (review runs of the committed deck at ff_hot, schematic). The D = 16 row, which set the printed figure there, read +0.38, +0.40 and +0.40 mV at 1e-3, 1e-4 and 1e-6. We kept reltol = 1e-4, because 1e-6 takes 26 minutes of CPU against 6.5, and the window as it was. Both leave the figure more than ten times inside its limit, and the model's leakage must not be taken from it.

- Fix: the window now opens at idle just before the first search, at least 1 us after the release, so both ends sit in the unpowered state after the settling, and the change is scaled from the slightly shorter window (157 us) to the 160 us interval. On the waveforms of the last clean-clone CI run (extracted core, ff_hot, reltol = 1e-4) the two rows read -0.35 mV (D = 16) and -0.39 mV (D = 0), against +0.45 and +0.40 mV with the old window. A run of the same deck at reltol = 1e-5 (`signoff sim signoff/orcham.toml drift --corner ff_hot` on a copy with the tolerance changed, extracted core) read -0.336 mV in both rows, so the D = 0 row now agrees with the tighter tolerance to 0.06 mV and the deck stays at 1e-4.

## Planted latch fault read as a crash

The first CI run with the planted fault that swaps the latch inputs failed its faults check. With the fault every decision inverts, so no fire reached the right state, the search measurement raised "no fire changed the latch" and exited with an error, and signoff counts a crashed run as no catch.

- Cause: the measurement stopped at the delay, before the decision count could be judged.
- Fix: the search measurement prints correct_decisions and timed_fires first and leaves delay_ns out when no fire can be timed, so a row on delay_ns fails for want of a value. The second CI run caught the fault through decide_tt (0 of 32).

## CI time on the extracted core

`.ci/run` took 2577 s and 2405 s on a clean clone (8 cores), against our aim of 30 minutes, where it had taken 12 to 14 minutes on the schematic.

- Cause: each threshold sample (13 transients) takes about 166 s of wall time on the extracted core with eight runs side by side, about three times its schematic time, and there are 60. The drift run (559 s) starts only after the threshold samples, and the fault rerun of the search bench (258 s) comes after the whole run. Listing the drift bench first in the configuration did not change the order in which signoff starts runs.
- Not fixed at first. Fewer bisection trials would coarsen the threshold figure, and the samples are the specification's.
- A profile of one threshold transient on the extracted core showed that the 47 kit buffers that drive the static data inputs took half of the device evaluation time (12.5 s of analysis against 6.0 s without them). The threshold deck now drives each data bit from a DC level through 1 kOhm, keeps the kit buffers on the four phase wires, and takes its first trim trial from the unit-step run (12 transients in place of 13). With the mismatch off, fg at the end of equalize moved by 2 uV between the two decks and the flip stayed within one bisection step (0.98 mV against 0.81 mV of error at tt, one step being 0.17 mV). With mismatch on, a sample draws its devices in netlist order, so removing the buffers gives every sample a new draw of the row. One threshold run now takes about 94 s at tt.
- Fixed: with this deck, the model bench and the flow added, `.ci/run` took 1733 s on a clean clone of commit bf0bf9f with nothing else on the machine (79 to 153 s for a threshold sample with eight runs side by side). The two configurations now run side by side in `make signoff`. A run of commit 044901c took 2975 s while other simulations shared the 8 cores.

## Logic bench hung on its first run

The first run of the logic bench printed nothing for 10 minutes and had to be stopped.

- Cause: the distance picker gave D = R + 2 also at R = 15, and the word generator looked for ever for a word 17 bits away from a 16-bit signature.
- Fix: D is clamped to 16, and the generator stops the run for a distance outside 0 to 16.

## Logic bench run time

The logic bench took 73 s in Icarus, of which about 69 s were the 180 ms of gaps.

- Cause: the register check ran at every falling clock edge and called the thermometer decoder function each time, which costs Icarus about 30 us per call.
- Fix: the expected reference is kept in a variable, and the register check runs in the tick after any change of the row's words or of the expected ones. The run takes 11 s.

## Icarus quirks in the benches

- `$countones` of the XOR of two members of a packed struct gave wrong counts (19 for two words 6 bits apart in a small test, D = 21 in a failure message). The logic bench copies the XOR into a plain 16-bit variable before it counts.
- A conditional operator between a string variable and `$sformatf` returned an empty string in the reset test's bit names. The test uses two `if` statements.

## Decision check of the logic bench never ran

A scratch copy of orcham_ctrl that loaded match at start instead of at done gave only one failure, the search after the pause.

- Cause: the check was a macro that expanded to an `if`, and it stood in both branches of an `if ... else` on the stale flag. The `else` bound to the macro's own `if`, so the ordinary decisions were never compared. The runs before the fix reported 0 failures on the same design.
- Fix: the check is a function, so a call is one statement. With it the bench fails on scratch copies with match loaded at start (383 failures), on a half step of the wrong sign in the model (254), on the off-by-one decoder (2125), on writes not held (693), on writes released as sw3 falls (667, 125 plate moves) and on a sequencer that ignores refresh (14). The design still gives 0 failures.

## Logic flow: clock tree power

The first routed orcham_logic drew 24 uW at 100 kS/s at tt (flow power_uw), and 20 uW of it was the clock network.

- Cause: the stock clock tree synthesis buffered the free-running clock, which only feeds the gate's latch and AND gate, with nine sky130_fd_sc_hd__clkbuf_16 and delay cells. It also added dummy loads and balanced that branch's latency against the gated tree. Each of those buffers draws about 2 uW at 10 MHz.
- First attempt: clkbuf_2 and clkbuf_4 only. The balancing buffers stayed, and the power fell to 10.1 uW.
- Fix: the tree is built for the gated clock alone (`-clk_nets`), with no dummy loads, and the clock port drives the gate directly. The power fell to 5.22 uW, with 1.16 uW in the clock network. Setup and hold slack stayed positive at both corners.

## Logic flow: power over its budget

The first routed logic with the clock tree fixed drew 5.22 uW at tt against the 0.5 uW of the energy budget, and with the row's 0.77 uW the specification's 2 uW was missed. It now draws 1.98 uW, and with the row (0.56 uW at tt after the inverters were lengthened) the total is 2.54 uW.

- Cause: all 97 flip-flops shared one gated clock, which runs for 7.4 % of the ticks (a search takes six ticks of a hundred). A clock edge costs a sky130_fd_sc_hd__dfrtp_1 about 41 fJ at its clock pin, so the flip-flops took 3.31 uW, the gated clock tree 1.16 uW and the other cells 0.75 uW. The stored, live and distance registers (70 flip-flops) load at most once a search but were clocked at every tick of it.
- First attempt: each register group of orcham_ctrl got its own orcham_clock_gate behind the block's gate, enabled only in the ticks where it can load. The stored and distance groups open at a write or while a held write waits, the live word at start (its held copy only at a start with sw3 high) and match at the done tick. The flow builds a small tree for each gated net. The power fell to 2.27 uW (flip-flops and latches 1.25 uW, clock tree 0.43 uW, other cells 0.59 uW) with 0 violations, 26.63 ns of setup slack (slow) and 0.112 ns of hold slack (slow, 0.151 ns fast), in 5624 um2 (`signoff sim signoff/orcham.toml flow`, commit f6b1ce2).
- Second attempt: in the first attempt's routed design, OpenSTA's power per instance (same activity) gave 0.67 uW to the 20 sequencer flip-flops on the block's gated clock, 0.37 uW to the clock buffers and 0.30 uW to the block gate's latch, which is clocked at the full 10 MHz. The sequencer's search count, count_due, refresh_due and first_az (7 flip-flops) moved behind a gate of their own, which opens only when a refresh is pending, in the long first auto-zero, at the start of an auto-zero and in the fire tick. busy equals held or sw3 at every edge, so its flip-flop was removed and it is decoded. done moved behind match's gate, which now opens in the two ticks where done changes. The power fell to 2.06 uW (sequential 1.04 uW, clock tree 0.43 uW, other cells 0.58 uW) with 0 violations, 27.84 ns of setup slack (slow) and 0.155 ns of hold slack (slow, 0.164 ns fast), in 5625 um2 (`signoff sim signoff/orcham.toml flow`, commit 764d37c).
- Third attempt: the clock buffers still took 0.36 uW of the second attempt's figure, by the same per-instance report. The tree builder puts at least a root and two leaf buffers on every net, and the gated nets hold 2 to 33 sinks, so each tree was rebuilt of sky130_fd_sc_hd__clkbuf_1 instead of clkbuf_2 and clkbuf_4. The power fell to 1.98 uW (sequential 1.05 uW, clock tree 0.33 uW, other cells 0.60 uW) with 0 violations, 26.68 ns of setup slack (slow) and 0.174 ns of hold slack (fast, 0.283 ns slow). Hold repair added 23 buffers, and the area grew to 5777 um2 (`signoff sim signoff/orcham.toml flow`, commit 2a2cc33).
- Not fixed: in the third attempt's routed design the block gate's latch takes 0.30 uW on the free clock and the output buffers 0.21 uW into the SDC's 50 fF loads, which together exceed the budget before any flip-flop is clocked. The 12 sequencer flip-flops that run at every gated tick take 0.42 uW. The kit's integrated gate (sky130_fd_sc_hd__dlclkp_1) costs about the same at its clock pin by the typical Liberty (26 fJ a cycle against 28 fJ), so a change of cell will not close the gap. The item stands in `signoff/pending`.

## Logic flow: fanout count crashed OpenSTA

The OpenROAD session that reads the routed design stopped with a segmentation fault in `sta::max_fanout_violation_count`.

- Cause: the sky130hd Liberty sets no fanout limit, and the count crashes where there is none.
- Fix: the count runs only where a limit is set. With no limit no fanout can be violated, so the figure is 0.

## Logic flow: every tick unknown in the gate-level run

The first activity run of the routed netlist counted every one of its 16000 ticks as having an unknown output, although each output showed 0 or 1.

- Cause: Icarus 13 gives a wrong `$isunknown` of a concatenation, like the faults recorded under Sequencer stimulus in Icarus.
- Fix: the testbench tests the XOR reduction of the outputs against x instead.

## Model bench first runs

- The first core_ac deck stopped with "indexing a scalar": a one-point AC run gives scalar vectors, so `i(vfg)[0]` fails. The deck divides the scalars directly.
- The first model command then stopped on "fg_near is given twice", because ngspice's own measure lines have the same "name = value" form as the deck's echoes. The reader keeps every value under its name and refuses only a figure that it needs and that appears other than once.
- The planted weak pull-down was first tried at L = 15 um in one stack device (step error 0.42 mV, not caught) and in both (1.67 mV, not caught), then at L = 30 um, which lies outside the kit's nfet_01v8 model bins and stopped ngspice. L = 20 um in both devices gives +6.0 mV and is caught.

## Threshold code table found no samples

The first `make threshold-codes` ran every sample and then failed with "no tt samples". Under `--at reference=R` signoff names a run folder CORNER_reference_R_sample_N, not CORNER_sample_N. The table now accepts parameter parts between the corner and the sample number, and a test covers both names.


## Reset-switch injection over the crossings

The compensation device of the reset switch (W 0.6 um, L 0.15 um) held far less channel than half of the switch (W 1.26 um, L 0.5 um), and its gate rose one gate delay before the switch's gate fell. Startup inject_mv spread from -0.50 to +1.49 mV over the corners and crossings on the extracted core, and reset ran beside inv_out for 3.2 fF.

- First cut: the device at half the switch's channel (W 0.63 um, L 0.5 um), driven by a new inverter from reset so that it turns on only after the switch is off, and a VSS shield track between reset and inv_out (0.45 fF left). The device's gate line ran on the top track beside reset_b and over-compensated, +1.57 to +2.78 mV (1.21 mV spread).
- Attempt 1: the gate line one track lower and W 0.52 um. -0.03 to +0.76 mV (0.79 mV spread).
- Attempt 2: the device's inverter placed beside the switch, so its gate is a short stub below the fg shield (0.30 fF to fg), the device's columns spread out, W 0.69 um and the reset inverter's NMOS at W 1 um for a faster edge. +0.07 to +0.50 mV over the four corners and eight crossings, a spread of 0.43 mV.
- Cause of the first misses: the gate wiring of the device couples to fg, and that term grows with the supply while the channel charges of switch and device track each other. Copies of the startup deck split the injection at every corner into the switch alone (-2.9 to -6.3 mV), the gate wiring (+2.5 to +4.3 mV) and the device (+2.0 to +4.6 mV).
- Without the device (its gate wiring kept), inject_mv reads -3.21, -2.10, -4.50 and -1.99 mV at tt, ss_cold, ff_hot and fs_cold, against +0.18, +0.14, +0.41 and +0.12 mV with it.
- The runs were `signoff sim crossings/crossings.toml startup --corner C --samples 0` on the extracted core. With the replica's enable added later (Search energy, below), the same runs read +0.08 to +0.52 mV, a spread of 0.44 mV.

## Equalize settling at ss_cold

The threshold mean moved by about -2 mV from tt to ss_cold at every code, with the same sigma.

- Runs: copies of the threshold deck that save inv_out and inv_ref at the end of the equalize tick, and a copy with a two-tick equalize, with 10 samples each on the extracted core (HEAD's core and latch). One tick gave -1.51 mV mean at ss_cold, two ticks +1.35 mV at ss_cold and +0.81 mV at tt.
- The suspected cause holds, but the residue is about 40 mV, not 10 mV. The difference inv_out minus inv_ref at the end of equalize shows only the switch's drop (-0.8 mV at ss_cold). The common level does not settle, 0.755 V after one tick and 0.716 V after two, against about 0.71 V settled. At tt one tick settles (0.818 V).
- Fix: the latch's hold capacitors went from 7 x 7 um to 4 x 4 um (about 38 fF) and its input pair from W 7.2 um (8 fingers) to W 3.6 um (4 fingers), both at L 1.75 um. One tick now ends within about 1 mV of the two-tick level. The window gain at ss_cold rose from 12.7 to 24.5 (kickback bench) and the kickback fell from 0.26 to 0.12 mV on fg.
- Attempts at abs(mean) of 0.5 mV, nominal ss_cold error with gear integration on HEAD's core: the lighter node alone +2.00 mV, with the inverters' power-off +1.84 mV, a lighter node still (3 x 3 um, W 2.4 um) +1.68 mV, within one bisection step. The part left was common to tt and ss_cold, and most of it was the reset-switch injection of HEAD's core. With the mended injection and the replica's enable it reads +0.23 mV at tt and +0.55 mV at ss_cold (nominal, gear). The 30-sample figures are in the README.

## Threshold deck rings under trapezoidal integration

With the lighter hold node, fg rang by 1 to 2 mV in the equalize tick of the threshold deck (about 0.2 mV before). The deck reads fg at one instant, so the unit and trim steps were disturbed, and sigma at ss_cold doubled (0.73 against 0.37 mV over 10 samples).

- Cause: trapezoidal integration of the lighter inv_out node.
- Fix: `.option method=gear` in the deck's netlist part. The same option in the control part had no effect. A sample takes about 54 s of CPU instead of 45 s.

## Threshold trials near the flip at ss_cold

At ss_cold the latch's decision does not change steadily with the trim close to the flip. On HEAD's design, fresh trials of one sample gave 1, 0, 1, 0, 1, 0 over 0.55 mV on fg, where inv_out minus inv_ref 5 ns before the fire is only -8 to +2 mV. Any trial sequence lands inside that window, so threshold_error at ss_cold carries about 0.5 mV of jitter from the trials. Two samples out of three moved by 0.32 and 0.48 mV between the old and the new threshold deck for that reason. This is recorded, not mended. The lighter hold node doubled the window gain since.

## Threshold deck with one transient a sample

Every trim trial was a transient of its own, 12 a sample, each repeating the 2.5 us of start-up before its measured search.

- Fix: one transient holds the start-up once and then one 1.2 us block a trial (a 4-tick auto-zero and the measured search), and the control script stops before each block, sets the next trim from the decisions so far and resumes. The trim plate follows an E source whose gain is the trim level. A B source there made the transient stall, more than 3.5 minutes of CPU for the first 0.6 us.
- The full-trim block comes first, at the same history as the old deck's full-trim trial. The 4-tick auto-zero keeps about 0.27 % of an upward trim jump at ss_cold, so a full trim measured after the trim-0 block read 0.1 mV high.
- Old against new deck on HEAD's design: nominal and four samples agree within 0.5 uV, two ss_cold samples moved by 0.32 and 0.48 mV (above). A sample took 83 s of CPU and takes about 45 s (before gear integration, above).

## CI time of the search bench

A search run took 264 s of CPU at tt, and the ten runs of CI were the largest share of CI's time after the threshold samples.

- Cause: each of the 47 data bits had its own kit buffer, which is 40 % of the run's devices.
- Fix: the data move only while sw3 is low, so each bit comes from its d_cosim bridge (100 ps edges) through 1 kOhm, as the threshold deck's static bits do. The phase wires keep their kit buffers. A run takes 154 s at tt, and the row's power is unchanged (0.5584 against 0.5590 uW); the input buffers' power no longer holds the data buffers (0.042 against 0.052 uW).
- A longer d_cosim delay and largest step (450 ns and 400 ns) saved 12 % but moved the power figure by 2 %, so it was not kept.

## Search energy over our aim

The row took 5.59 pJ a search at tt on the extracted core (energy bench on commit eb6da82), against our aim of 4.0 pJ (0.40 uW at 100 kS/s). The split by tick and block is in the README (Energy of a search). Three attempts:

- First attempt: the lighter latch hold node of the equalize repair (above). The row drew 0.538 uW against 0.559 uW (search row_power_uw at tt, on the core of eb6da82).
- Second attempt: the inverters unpowered in the fire tick, from the latch's fire_b once its inputs are isolated. 0.486 uW on the same core.
- Third attempt: the replica unpowered from the end of equalize, with inv_ref held by the latch. A first version gated the replica with sw1 directly and took the row to 0.427 uW (energy bench, 4.27 pJ), but its footer turned off before the equalize switch had opened, and the nominal threshold error at ss_cold rose from +1.06 to +1.51 mV (trapezoidal deck). The version kept turns the replica off through a NOR of sw1 and equalize, after the switch has opened. The row draws 0.440 uW (4.41 pJ), and the nominal errors with gear integration read +0.23 and +0.55 mV at tt and ss_cold against +0.57 and +0.87 mV without the change.
- Not met: the largest term left is the plate drivers' 1.97 pJ, of which about 1.1 pJ is the coupling between neighbouring plate lines in the drawn core (0.86 pJ on the schematic). The aim stands in `signoff/pending`.
- The row at ff_hot fell from 1.004 to 0.752 uW in the same steps (search at ff_hot in `.ci/run`, extracted core), so the earlier aim there is met and is now the project's row row_power_hot.
- Fourth attempt, with the row drawn whole: the plate lines of the array were reordered so that few neighbours swing against each other (Plate-line coupling in the drawn core, below). On the extracted tile the plate drivers take 1.86 pJ against 1.97 pJ on the old core with schematic drivers, but the tile's own wiring and the drawn latch add more than that saves: 4.76 pJ a search at tt in all (energy bench on the extracted tile, full extraction), of which the latch takes 0.89 pJ against 0.48 pJ on the schematic. The aim stays in `signoff/pending` with that figure, and the next cut is the drawn latch's wiring (fire 0.51 pJ and return 0.24 pJ of its share).
- Not an attempt at the aim, but it moved the figure: the repair of the far misses (below) cut the main inverter's PMOS from VDD in the equalize tick and lengthened the equalize PMOS, which took the core from 2.00 to 1.82 pJ and the row to 4.58 pJ (energy bench in `make datasheet-runs` on commit 25e65ad, full extraction).

## CI time over 120 core-minutes

The first clean-clone `.ci/run` with the repairs above (commit f401480) passed in 19.8 minutes on 8 cores but took 120.6 minutes of user time and 1.3 of sys, 122.0 core-minutes against the 120 of our budget. Its 60 threshold samples took about 80 s each of wall time, with eight runs side by side.

- Cause: gear integration made a threshold sample about 20 % slower than the trapezoidal rule, and the deck still carried a warm-up search before its first block and a repeat of its first block at the end.
- Fix: the blocks follow the 16-tick auto-zero directly, and the repeat block is gone, so a sample runs 15.2 us instead of 16.9 us. On four ss_cold samples the errors agree with the longer deck within 0.7 uV and the CPU time fell by about a quarter. At tt the nominal error moved by one bisection step (0.567 to 0.397 mV). The repeat block had read 0.1 to 12 uV on the samples it was run on (history of earlier trials, fg at the end of equalize).
- A largest step of 50 ns instead of 20 ns would have saved 15 % more but moved every error by one or two bisection steps, so it was not kept.

## Plate-line coupling in the drawn core

Each plate line of the drawn core held 4.3 to 5.3 fF to a neighbouring line of the other kind, 162 fF between data and reference lines in all (`signoff extract signoff/orcham_core.toml orcham_core` on commit 51d11c5), and at equalize and at return those neighbours swing in opposite directions.

- Cause: in every column of the array the bottom-plate lines of the nine rows lie side by side under the plates, and the rows alternate between data and reference units, so seven of the eight neighbouring slots held lines of opposite kinds.
- Fix: the even rows keep to one end of the slot range and the odd rows to the other (slots 5 4 3 6 2 7 1 8 0 for rows 0 to 8), which leaves three neighbouring pairs of opposite kinds, all of them short. A search over every order that lets each via jog clear of the higher rows' lines found none with fewer. Two lines on neighbouring slots of one net now share one via on the channel track. The data-to-reference coupling fell to 97.8 fF (same extraction, drawn core of the tile), and the plate drivers' share of a search on the extracted tile is 1.86 pJ against 1.97 pJ on the old core (energy bench at tt), although the tile adds the drivers' own wiring.

## Pin plan of the plate drivers

The first plan for the tile put the data drivers in one row and the reference drivers in the row above, under the array's pins. With a pin of each kind at least a driver's width from the last of its kind, the pins spread over 55.7 um, the array's fan-out needed 16 jog levels, and the tile came to about 7150 um2, over the plan's 7000 um2.

- Fix: every other pin goes to the lower row, whatever its kind, so both rows hold data and reference drivers. The pins then span 46 um, the fan-out's jogs run on metal 1 across the metal 2 lines (a jog waits only for jogs that overlap it and for a drop to a pin beside its own line), and the tile is 96.96 x 71.555 um (6938 um2, `make layout`). The data drivers are all mirrored, so that each data driver's stored strip lies left of its live strip and the line from the left edge never overlaps the line from the buses.
- The core grew from 50.265 to 53.545 um in height with the deeper fan-out, and its width fell from 98.96 to 96.96 um, as the VSS route beside the array moved from 3 um to 1 um from it (5191.7 against 4974.2 um2).

## Input lines of the driver rows

The first track plan of the tile, first fit by the left end of each line, found no track for some lines in both rows, although no point of a row is crossed by more lines than it has tracks.

- Cause: a via on a strip and a via on the neighbouring track, closer than 0.46 um in x, have metal 2 pads that touch, and the live and stored strips of a data driver are 0.4 um apart, as are the strips of two drivers that abut.
- Fix: the pin plan keeps 0.1 um between drivers, the track plan goes back on a dead end (longest lines first), and one more track runs between the two kinds of output pad for the data drivers' lines alone.

## Via 3 with no cut

LVS of the first tile found every live and reference line cut off from its driver, with 40 nets too many.

- Cause: the tile drew via 3 as a 0.2 um square, which Magic accepts but writes to GDS with no cut.
- Fix: via 3 is drawn 0.32 um square, as in the core, and its metal 4 pad stays 0.34 um wide so that pads on neighbouring buses 0.64 um apart keep their spacing.

## Latch hold nodes of the first drawn latch

The first drawn latch was DRC and LVS clean, but its extraction decided only 7 of the 11 latch cases at tt, ss_cold and fs_cold, with an input offset above 5 mV towards match = 1 (latch bench decks on the extracted cell, outside CI).

- Cause: the hold nodes saw different couplings to the nets that switch after isolation, for example 3.11 against 2.61 fF to their own side nodes and 0.31 against 0.87 fF to track, because the capacitor groups were translated rather than mirrored and the two hold lines ran over different devices. A millivolt of offset allows only about 0.03 fF of difference for each volt of swing on a 52 fF hold node.
- Fix: the latch is mirrored about its axis, from the isolation gates to the output inverters, with the hold and side nodes crossing over on metal 2 bars between VDD bars. The hold nodes now differ by at most 0.006 fF to any switching net, and the extraction decides 11 of 11 at the four corners (delay 8.4 ns at tt, 20.3 ns at ss_cold). Balancing the hold nodes alone was not enough: side_a carried 0.43 fF more than side_b from the bar stack until a VDD bar above it evened them out.
- The drawn latch takes 0.89 pJ a search at tt against 0.48 pJ on the schematic (energy bench on the extracted tile), and its kickback charge on inn is about 2.5 times the schematic's (0.42 against 0.18 fC at tt, latch bench on the extracted cell).

## Latch power-off race

The inverters were unpowered in the fire tick from the latch's fire_b, which reached sw3_core through its own chain from the clock, while the isolation gates were driven from track and track_b. The latch bench printed a lead of only 0.37 ns at ff_hot, and no row held it.

- Fix: the NAND that makes sw3_core_b takes a fresh inverter of track_b in place of fire_b, so the power-off cannot start before both isolation gates are off. Its pull-up is 1 um long, because the new chain alone left a lead of 0.06 ns at ff_hot. The bench now measures from the later of track falling to 10 % and track_b rising to 90 % of the supply to sw3_core falling through half of it.
- The isolation gates' lead is 0.73, 1.24, 0.46 and 0.97 ns at tt, ss_cold, ff_hot and fs_cold (latch bench, schematic), and 0.44 to 0.49 ns over 10 fixed-seed mismatch samples at ff_hot (mean 0.469 ns) against 0.36 to 0.38 ns before. The project's row latch_poweroff holds it to at least 0.3 ns at the four corners.

## Planted model fault in the drawn row

weak_plate_pulldown drew the plate pull-down stack of xor_driver at L = 20 um in the schematic. Once the row is simulated from its drawn tile, the patch must change the driver's layout too, and a 20 um channel does not fit the 3 um wide driver. Any length that fits settles the plate within the equalize tick, so model_step cannot see it.

- Fix: the planted fault that must move the model's figure is now unit_undersized, which draws the two sub-units of bit 0 at 1.2 um instead of 1.4 um in cap_array's schematic and in the core's script alike. LVS still matches, and model_step reads 11.2 mV against its 2 mV limit (model bench at tt on the faulted copy), because the model's unit is the mean of the 16 data units while the row's step is taken on one of bit 0's searches.

## Model bench row deck by trapezoid

The row_step deck of the model bench integrated by trapezoid, which had rung 1 to 2 mV on fg in the threshold deck. Run by gear on the same netlists (drawn core with the reordered slots, drivers and latch as schematics), model_step went from 0.314 to 0.163 mV, with the row's steps at R = 0, 7 and 15 at 49.52, 50.01 and 50.04 mV by trapezoid and 49.67, 50.00 and 49.81 mV by gear (`signoff sim signoff/orcham.toml model --corner tt`). On the extracted tile it reads 0.18 mV.

## CI time on the extracted tile

Every row bench now simulates the tile's extraction, with 4636 capacitors against 774 for the core alone. A threshold sample took 317 s of CPU at tt, against about 61 s in the last CI run on the core, and a search run 244 s against 182 s.

- Cause: under gear integration KLU needed three times the Newton iterations of the default solver on the full extraction (10003 against 3473 for the first 4 us of the threshold deck), and most of the extraction's coupling capacitors join the input lines and the drivers' inner nodes to their neighbours, which fills the matrix.
- Fix: the benches simulate a copy of Magic's extraction in which every coupling capacitor between an input line (live, stored, ref) or a driver's inner node and another net is moved to ground at both ends, unless it also touches fg, inv_out, inv_ref or a net of the core or the latch (`make extraction`, `python3 -m orcham_meas reduce`, 3146 of 4636 moved). Every net keeps its total capacitance, and the input lines are held by their sources in every bench. With it KLU is the faster solver again (53 s against 68 s for the threshold deck at tt, same trials). The threshold error at tt moved from -0.12914 to -0.12935 mV and the step from 48.4665 to 48.467 mV, and the search at tt moved its row power from 0.47578 to 0.47231 uW and its delay from 12.587 to 12.56 ns.
- The threshold deck starts in the auto-zero state, so its operating point already holds fg at the trip point and a 4-tick auto-zero releases it, in place of the 16-tick auto-zero after power-up (error -0.12929 against -0.12935 mV at tt). Its blocks are 1.1 us, with the next auto-zero 1 ns after the fire tick. Its bisection ends on a grid of VDD / 128 (about 0.4 mV on fg) instead of VDD / 256, starting in a window of 8 cells about the trim of zero error, which widens when the flip lies outside it. The flip of a sample moves by one to four cells of VDD / 256 with the trials before it (one cell with a 19 ns largest step instead of 20 ns, two cells between two trial orders on one sample, four cells at tt when the full-trim block was dropped from the start), so the finer grid read no truer figure. On four samples at tt the errors moved by at most 0.42 mV (-0.45, -0.16, -1.24 and +1.47 mV against -0.03, -0.07, -1.15 and +1.39 mV), and the nominal errors read -0.05 and -0.24 mV at tt and ss_cold against -0.13 and -0.00 mV.
- First CI run on the tile (commit 178cc9b, clean clone, empty HOME): 21.3 minutes on 8 cores and 126.7 core-minutes, over the budget. The threshold samples took 3882 s of it (64.7 s each), the ten searches 2476 s and the tile's start-up runs 293 s. The coarser threshold grid above came after it, and the start-up decks of the core and of the tile moved from reltol = 1e-5 to 1e-4, which still resolves their residuals of a few microvolts (the tile at ss_cold: -0.0001 against +0.0064 mV, and the core at tt: -0.0005 mV at both) in 40 % of the time.
- Dropping the full-trim block from the threshold deck's start, with the trim unit's step taken from the first bisection trial, would have saved one block in seven, but it moved the nominal error at tt by 0.68 mV (four cells, above), which our 3 mV aim row could not absorb, so it was not kept.
- Tried and dropped: taking the search's decisions from 16 searches at 1.5 us before 16 at 100 kS/s for the power saved nothing (201.7 against 204.2 s of CPU at tt), because the idle time between searches costs about 10 time points a microsecond against 250 in a search, and the power of the last 16 searches alone was 17 % higher (0.552 against 0.472 uW), as they hold the larger distances. Slower data edges (2 ns) and a looser trtol changed nothing, and the trapezoidal rule on the threshold deck saved 35 % but moved the flip by one or two bisection cells.
- The drift deck's largest step went from 100 ns to 5 us, which saved about 10 % and moved drift_mv by 0.003 mV (schematic runs). Steps of 1 to 2 us in the search deck saved about 30 % but moved its power by 3 to 12 %, because the supply current rings at idle under the trapezoidal rule, so they were not kept.
- Second CI run on the tile (commit 4628bac, clean clone, empty HOME): 20.1 minutes on 8 cores, 120.2 minutes of user time and 1.5 of sys, 121.7 core-minutes, still over the budget. The threshold samples took 60.0 s each by their folders' times, the ten searches 2698 s.
- Runs side by side contend for the machine's cores. The same 8 threshold samples at tt took 431.6 s of user time with eight runs side by side (`signoff sim -j 8 signoff/orcham.toml threshold --corner tt --samples 8`) and 347.4 s with four (`-j 4`), 24 % more for the same figures, which were equal to the last digit. Four runs at a time for the row's configuration would bring the run within 120 core-minutes, but the row's benches alone would then take about 25 minutes on the clock, over the 20 minutes of the budget on 8 cores, so it was not kept. The two short configurations now take two cores each, so that at the start of CI their runs do not crowd the row's.
- Gear integration on the start-up, search and drift decks made the tile's start-up run slower (45.8 against 36.4 s at tt), so it was not kept. A largest step of 50 ns in the threshold deck saved nothing (94.8 against 94.0 s for two samples at tt), and abstol = 1e-10 in the search deck saved 3.5 % (208.5 against 216.1 s at tt) and moved the row power by 0.2 %, and a largest step of 100 ns in the tile's start-up deck saved 20 % (30.2 against 37.8 s at tt) but moved its residual from -0.0002 to +0.0027 mV, so none of them was kept. Of a threshold sample's 47 s at tt, 7.5 s go to reading the netlist before the first time point, nearly all of it in the kit's transistor subcircuits of the tile's 410 transistors (0.35 s without them).
- Fix: the planted fault latch_inputs_swapped reran the whole search, about 210 s on the clock after the other benches had ended. The search deck now reads each decision 1 us before the next search starts and ends the run at the first wrong one, and the measurement then counts the searches not run as wrong and gives neither delay nor power, so every row on them fails for want of a value. With the fault applied the run stops after search 0 and takes 16.6 s of user time, and decide_tt reads 0 (`signoff sim signoff/orcham.toml search --corner tt` on a patched copy). The stops moved the time steps of a run that decides right: at tt the power read 0.549948 against 0.550207 uW, the row power 0.47237 against 0.472605 uW and the delay 12.586 against 12.5714 ns.
- Runs after the fix, each on a clean clone with an empty HOME: commit f12f685 took 16.7 minutes on 8 cores and 109.2 core-minutes, and commit b70b6f3, with the same benches and an unchanged extraction, 18.7 minutes and 119.3 core-minutes, every bench about 9 % slower. Both are within the budget, but the machine's speed varies by about a tenth between runs, so a slow run leaves under a core-minute; the next cut would have to come from the benches themselves, where the kit's transistor subcircuits cost 7.5 s of reading a run.

## Far misses after a match at ss_cold

On the extracted tile at ss_cold, a search whose distance lay eight or more steps above R decided match when the search before it had matched. The far-search bench (34 searches, each far miss after a match at D = R) stopped at the wrong decision of search 13, D = 8 at R = 0, so 13 of 34 (`signoff sim signoff/orcham.toml search_far --corner ss_cold --samples 0` on the tile of commit ac89580 with the bench added). The leaf schematics at ss_cold stopped at D = 9 (15 of 34). At tt the tile decided all 34, but the far misses took up to 46.3 ns from sw4 to match.

- Cause: in the equalize tick the main inverter was powered while fg already carried the search's step. With fg many steps below its trip point, its PMOS pulled the shorted inv_out and inv_ref up against the diode-connected replica. The latch held that level on inv_ref once the replica turned off, inv_out went to VDD, and the PMOS input pair, with both gates near VDD, did not regenerate within the fire tick, so the SR latch kept the previous match.
- First cut: a PMOS in series with the main inverter's header (gated by equalize) and an NMOS in series with its footer (gated by equalize_b), so the main inverter is unpowered in the equalize tick and the replica alone sets the shorted outputs. The far bench decided 34 of 34 at the four corners, but the threshold mean moved. On the tile, 30 samples each, threshold_error read 2.88 mV at tt (mean +0.71 mV) and 1.87 mV at ss_cold (+0.26 mV), against 2.49 and 1.90 mV before, and inject_mv at tt rose from +0.18 to +0.32 mV. When the inverter powers up at the start of amplify, its source nodes return to the rails from where they floated in equalize (main_top 1.33 V, main_bottom 0.39 V at tt), and inv_out takes about -11 mV more than inv_ref in the first 5 ns (tt, D = R, a deck outside the project that saved the nodes).
- Second cut, kept in part: the header's series PMOS alone. The footer stays on, because the NMOS side can only pull the shorted outputs low, where the PMOS pair works. 2.52 mV at tt (mean +0.58 mV) and 2.44 mV at ss_cold (+0.93 mV), with inject_mv and Voff as before (+0.18 mV at tt).
- The far misses then decided right at every crossing of `make crossings`, but at fs, 1.98 V, 70 C sw4 to match grew with the distance to 44.5 ns, against 8 ns at D = 2, and the schematic there stopped at D = 9. inv_ref rose from 1.02 to 1.51 V through amplify while inv_out sat at VDD. The cause is the equalize PMOS: an off pfet_01v8_lvt of 0.42 by 0.35 um with 0.96 V across it leaks 0.24 uA at fs, 70 C and 0.11 uA at ff, 70 C (a one-device deck outside the project), against 20 nA and 6 nA at L = 0.5 um and 1.9 nA at 1.0 um. A 0.35 um equalize NMOS changed nothing there.
- Third cut, kept: the equalize PMOS at L = 0.5 um, with the equalize NMOS's columns moved out to the PMOS's. The far misses took 10.9 ns at fs, 1.98 V, 70 C and 8.8 ns at ff_hot. threshold_error read 2.53 mV at tt and 2.84 mV at ss_cold (means +1.09 and +1.38 mV). Tried and dropped: L = 1.0 um gave 3.02 and 3.37 mV, over our aim, and a standard-Vt PMOS at 0.35 um 2.85 and 2.89 mV.
- The threshold mean now sits about +1 mV off zero at both corners. With more channel on the equalize switch it moved further up (an NMOS at L = 0.35 um gave +0.97 and +1.23 mV with the 0.35 um PMOS), so it follows the charge that the switch leaves on inv_out when it opens while the inverter powers up. It was not trimmed.
- DRC failed on the first layout with the 1.0 um equalize PMOS (Magic met1.2 and KLayout m1.2, metal 1 spacing under 0.14 um, 16 and 2 places). The slot's NMOS keeps its 0.15 um columns 0.415 um from the gate while the long PMOS puts its columns of the same nets 0.75 um out, so each pair of columns left a 0.075 um notch. Fix: the equalize NMOS's columns move out to the PMOS's (its spread in the core's script), 0.085 um at the kept 0.5 um length. DRC and LVS of the core and the tile were then clean.
- The kickback deck of `make datasheet-runs` stopped on the tile with "no such vector xbench.xrow.xlatch.track", because it probed the latch's track net by its schematic path while the tile's flat extraction names it xlatch_track. Fix: the deck probes xbench.xrow.xlatch_track, and the bench ran at tt and ss_cold.
- The inverter block gained one slot (1.29 um) and the wider equalize PMOS 0.15 um, and the gap between the array and the inverter block shrank from 5.0 to 3.56 um, so the core and the tile keep their widths.
- The kickback bench, run on the tile for the first time with its latch probe on the tile's flat net name, gave a window gain of 18.6 at ss_cold and 29.6 at tt with the repair, against 19.2 and 30.6 on the tile of commit ac89580, so the repair costs little of it. Both stay above the plan's 15.
- Side effects on the tile: drift_mv at ff_hot went from -0.356 mV with the 0.35 um PMOS to +0.028 mV with the 0.5 um one, with only that device and its slot changed, so most of the earlier drift came through that device; the path was not traced further. The row's energy at tt fell from 4.76 to 4.58 pJ (energy bench in `make datasheet-runs` on commit 25e65ad, full extraction), the core's share in equalize from 0.68 to 0.51 pJ.
- Checked once outside CI on commit 25e65ad: far matches (R = 15 with D = 0 to 13 after a miss at D = 16, and R = 8 with D = 0 after D = 9) decided 32 of 32 at the four corners, worst 21.1 ns at ss_cold, and five fixed-seed mismatch samples each at ss_cold and fs_cold decided 34 of 34 in the far bench, up to 28.9 ns. The far bench decided 34 of 34 at the nine crossings of `make crossings` (README, Corner crossings).
