az_inverter auto-zero loop gain through a probe between fgr and fg

* LEAVES
* the drawn core holds the array and the inverter with fg and fgr as one net, so the
* leaves' own schematics are simulated here, where the loop is opened between them
.include $ROOT/build/netlist/cap_array.spice
.include $ROOT/build/netlist/az_inverter.spice
.include $ROOT/build/netlist/sa_latch.spice

* ESTIMATED WIRE LOADS
.include $ROOT/spice/orcham_wires.spice

* FG STRAP
* the leaves are simulated alone here, so the metal 4 strap that the drawn core
* puts on fg is added as its planned 15 fF
cstrap fg 0 15f

* SUPPLIES
Vcell vdd_cell 0 {vdd}
Vdigital vdd_digital 0 {vdd}

* PHASES
* auto-zero with the reset switch closed: sw1 = 1, sw2 = 0, sw3 = 0
Vsw1 sw1_source 0 {vdd}
Vsw2 sw2_source 0 0
Vsw3 sw3_source 0 0
Vfire fire_source 0 0
Xbuf_sw1 sw1_source 0 0 vdd_digital vdd_digital sw1 sky130_fd_sc_hd__buf_2
Xbuf_sw2 sw2_source 0 0 vdd_digital vdd_digital sw2 sky130_fd_sc_hd__buf_2
Xbuf_sw3 sw3_source 0 0 vdd_digital vdd_digital sw3 sky130_fd_sc_hd__buf_2
Xbuf_fire fire_source 0 0 vdd_digital vdd_digital sw4 sky130_fd_sc_hd__buf_2

* ARRAY
* orcham_core with its fg and fgr ports apart, the array plates at their idle levels
Xarray fg
+ vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital
+ vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cap_array

* DEVICE UNDER TEST
Xdut fg fgr inv_out inv_ref sw1 sw2 sw3 vdd_cell 0 az_inverter

* LOOP PROBE
* voltage injection in series from fgr to fg, current injection into fg
Vprobe fg fgr dc 0 ac 1
Iprobe 0 fg dc 0 ac 0

* LOADS
Xlatch inv_ref inv_out sw4 sw3 match match_b sw3_core vdd_digital 0 sa_latch
Xwires fg
+ vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital
+ vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital vdd_digital
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ inv_out inv_ref sw1 sw2 sw3 sw4 sw3_core 0 orcham_wires

.control
set num_threads=1
save v(fg) v(fgr) i(Vprobe)

* VOLTAGE INJECTION
ac dec 20 1k 10g
let voltage_ratio = -v(fgr)/v(fg)

* CURRENT INJECTION
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 20 1k 10g
let current_ratio = i(Vprobe)/(1 - i(Vprobe))

* LOOP GAIN
let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/(2 + ac1.voltage_ratio + current_ratio)
let magnitude = abs(loop_gain)
let phase = 180/pi*cph(loop_gain)
meas ac dc_gain find magnitude at=1k
meas ac unity when magnitude=1 fall=1
meas ac phase_unity find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity/1e6
print phase_margin_deg unity_gain_mhz
.endc
.end
