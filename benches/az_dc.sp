az_inverter trip point, current, gain, input capacitance and node leakage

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

* PARAMETERS
.param vfg = 0.8           ; forced node level, replaced by the auto-zero level before the second pass

* OPTIONS
* gmin is lowered from 1e-12 so that it adds about 1 fA per junction on fg, not 1 pA
.option gmin=1e-15

* SUPPLIES
Vcell vdd_cell 0 {vdd}
Vdigital vdd_digital 0 {vdd}
Vcap vdd_cap 0 {vdd}
Vequalize vdd_cin 0 {vdd}
Vgain_supply vdd_gain 0 {vdd}
Vleakage vdd_leak 0 {vdd}

* PHASES
* idle, then sw1 up and sw2 down one tick later for a 20-tick auto-zero
Vsw1 sw1_source 0 PWL(0 0 2.9u 0 2.901u {vdd})
Vsw2 sw2_source 0 PWL(0 {vdd} 3u {vdd} 3.001u 0)
Vsw3 sw3_source 0 0
Vfire fire_source 0 0
Xbuf_sw1 sw1_source 0 0 vdd_digital vdd_digital sw1 sky130_fd_sc_hd__buf_2
Xbuf_sw2 sw2_source 0 0 vdd_digital vdd_digital sw2 sky130_fd_sc_hd__buf_2
Xbuf_sw3 sw3_source 0 0 vdd_digital vdd_digital sw3 sky130_fd_sc_hd__buf_2
Xbuf_fire fire_source 0 0 vdd_digital vdd_digital sw4 sky130_fd_sc_hd__buf_2

* ARRAY
* data plates at VDD and reference plates at VSS, their idle levels
Xarray fg
+ vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap
+ vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cap_array

* DEVICE UNDER TEST
Xdut fg fg inv_out inv_ref sw1 sw2 sw3 vdd_cell 0 az_inverter

* LOADS
Xlatch inv_ref inv_out sw4 sw3 match match_b sw3_core vdd_digital 0 sa_latch
Xwires fg
+ vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap
+ vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap vdd_cap
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ inv_out inv_ref sw1 sw2 sw3 sw4 sw3_core 0 orcham_wires

* INPUT CAPACITANCE
* equalize state (sw1 = sw3 = 1, sw2 = 1) with fg held at the auto-zero level by Vcin
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Xbuf_high high_source 0 0 vdd_digital vdd_digital phase_high sky130_fd_sc_hd__buf_2
Xbuf_low low_source 0 0 vdd_digital vdd_digital phase_low sky130_fd_sc_hd__buf_2
Vcin fg_cin 0 {vfg} ac 1
Xcin fg_cin fg_cin cin_out cin_ref phase_high phase_high phase_high vdd_cin 0 az_inverter
Xcin_latch cin_ref cin_out phase_low phase_high cin_match cin_match_b cin_sw3_core vdd_digital 0 sa_latch

* GAIN
* powered with the reset switch open (sw1 = 1, sw2 = 1, sw3 = 0) and fg held at the
* auto-zero level by Vgain, so inv_out sits at the trip point
Vgain fg_gain 0 {vfg} ac 1
Xgain fg_gain fg_gain gain_out gain_ref phase_high phase_high phase_low vdd_gain 0 az_inverter
Xgain_latch gain_ref gain_out phase_low phase_low gain_match gain_match_b gain_sw3_core vdd_digital 0 sa_latch

* LEAKAGE
* idle state (sw1 = 0, sw2 = 1, sw3 = 0) with fg held at the auto-zero level by Vleak
Vleak fg_leak 0 {vfg}
Xleak fg_leak fg_leak leak_out leak_ref phase_low phase_high phase_low vdd_leak 0 az_inverter
Xleak_latch leak_ref leak_out phase_low phase_low leak_match leak_match_b leak_sw3_core vdd_digital 0 sa_latch

.control
set num_threads=1
save v(fg) v(inv_ref) v(gain_out) i(Vcell) i(Vleak) i(Vcin)
tran 1n 5u 0 20n

* TRIP POINT AND CURRENT
meas tran trip find v(inv_ref) at=4.9u
meas tran level_az find v(fg) at=4.9u
meas tran idd avg i(Vcell) from=4.5u to=4.9u
let trip_v = trip
let idd_ua = -idd*1e6
print trip_v idd_ua

* SECOND PASS AT THE AUTO-ZERO LEVEL
alter @Vcin[dc] = $&level_az
alter @Vgain[dc] = $&level_az
alter @Vleak[dc] = $&level_az
tran 1n 3u 0 20n
meas tran leak avg i(Vleak) from=2u to=3u
let leak_pa = leak*1e12
print leak_pa

* gain read at 100 Hz, below the output pole even with the latch input pair on inv_out
ac dec 1 100 1meg
let gain_response = abs(v(gain_out))
let cin_response = -imag(i(Vcin))/(2*pi*frequency)*1e15
meas ac gain find gain_response at=100
meas ac cin_ff find cin_response at=1meg
print gain cin_ff
.endc
.end
