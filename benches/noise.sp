Orcham noise on fg, estimated by .noise at the auto-zero and amplify operating points

* ngspice has no periodic noise analysis and its devices are silent in transient, so
* each phase is frozen at its own operating point and its noise taken from .noise

* CORE, LATCH AND ESTIMATED WIRE LOADS
.include $ROOT/spice/orcham_core.spice
.include $ROOT/build/netlist/sa_latch.spice
.include $ROOT/spice/orcham_wires.spice

* PARAMETERS
.param level = 0.8         ; fg hold level in amplify, replaced by the auto-zero level
.param ref_level = 0.8     ; inv_ref hold level in amplify, replaced by the replica's trip point

* SUPPLIES
* vcore is also the noise input of the reset run, which needs a source with an AC value
vcore vdd_core 0 {vdd} ac 1
vdigital vdd_digital 0 {vdd}

* PHASE LEVELS
vlow low_source 0 0
vhigh high_source 0 {vdd}
xbuf_low low_source 0 0 vdd_digital vdd_digital phase_low sky130_fd_sc_hd__buf_2
xbuf_high high_source 0 0 vdd_digital vdd_digital phase_high sky130_fd_sc_hd__buf_2

* AUTO-ZERO
* sw1 = 1, sw2 = 0, sw3 = 0: inverter powered, reset switch closed. The plates sit at
* their idle levels on bench sources, because the floating node keeps charge, not voltage:
* driver noise above the loop's bandwidth moves fg without changing its charge, so
* none of it is sampled when the reset switch opens
xzero fg_zero
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ out_zero ref_zero phase_high phase_low phase_low vdd_core 0 orcham_core
xlatch_zero ref_zero out_zero phase_low phase_low match_zero match_b_zero sw3_core_zero vdd_core 0 sa_latch
xwires_zero fg_zero
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ out_zero ref_zero phase_high phase_low phase_low phase_low sw3_core_zero 0 orcham_wires

* AMPLIFY
* sw1 = 0, sw2 = 1, sw3 = 1: inverter powered, reset and equalize switches open. fg is
* held at the auto-zero level by vhold, which stands in for the charge that the floating
* node keeps and adds no noise of its own
xamplify fg_amplify
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ out_amplify ref_amplify phase_low phase_high phase_high vdd_core 0 orcham_core
xlatch_amplify ref_amplify out_amplify phase_low phase_high match_amplify match_b_amplify sw3_core_amplify vdd_core 0 sa_latch
xwires_amplify fg_amplify
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ out_amplify ref_amplify phase_low phase_high phase_high phase_low sw3_core_amplify 0 orcham_wires
vhold fg_amplify 0 {level} ac 1
* the replica is unpowered in amplify and the latch holds inv_ref, so vref_hold stands
* in for that held sample at the replica's trip point. The kT/C noise frozen with the
* sample is left out (about 0.01 mV on fg through the window gain, a hand estimate)
vref_hold ref_amplify 0 {ref_level}

.control
set num_threads=1

* OPERATING POINTS
* values that must outlive a plot are kept in variables, as every analysis opens a new one
op
let value = v(fg_zero)
set hold = "$&value"
let value = v(ref_zero)
set ref_hold = "$&value"
alterparam level = $hold
alterparam ref_level = $ref_hold
reset
op
let fg_az_v = $hold
let amplify_offset_mv = (v(out_amplify) - v(ref_amplify)) * 1000
print fg_az_v amplify_offset_mv

* RESET NOISE
* 1 kHz to 10 GHz: the auto-zero cancels what changes little over a 160 us refresh interval, and the loop has rolled off far below 10 GHz
noise v(fg_zero) vcore dec 20 1k 10g
let value = onoise_total * 1e6
set reset_uv = "$&value"

* AMPLIFY NOISE
* vcore loses its AC value so that vhold is the only input
alter @vcore[acmag] = 0
* 1 kHz to 2.5 MHz: the inverter integrates fg over the 200 ns amplify window, whose noise bandwidth is 1 / (2 * 200 ns)
noise v(out_amplify, ref_amplify) vhold dec 20 1k 2.5meg
let fg_reset_uv = $reset_uv
let fg_amplify_uv = inoise_total * 1e6
let amplify_out_uv = onoise_total * 1e6

* BUDGET FIGURE
let noise_3sigma_mv = 3 * sqrt(fg_reset_uv^2 + fg_amplify_uv^2) / 1000
print fg_reset_uv fg_amplify_uv amplify_out_uv noise_3sigma_mv
.endc
.end
