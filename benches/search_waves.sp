Orcham search waveforms at D = R and D = R + 1

* SUPPLIES
vrow vdd_row 0 {vdd}
vio vdd_io 0 {vdd}

* PHASES
* 16-tick auto-zero, then two searches 1 us apart with no auto-zero between them
vsw1 d_sw1 0 pwl(0 0 100n 0 101n {vdd} 1900n {vdd} 1901n 0 2000n 0 2001n {vdd} 2100n {vdd} 2101n 0
+ 3000n 0 3001n {vdd} 3100n {vdd} 3101n 0)
vsw2 d_sw2 0 pwl(0 {vdd} 200n {vdd} 201n 0 1800n 0 1801n {vdd})
vsw3 d_sw3 0 pwl(0 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0 3000n 0 3001n {vdd} 3400n {vdd} 3401n 0)
vsw4 d_sw4 0 pwl(0 0 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0 3300n 0 3301n {vdd} 3400n {vdd} 3401n 0)

* PATTERN
* stored = 0, R = 7 and live with bits 6 to 0 set (D = 7). Bit 7 of live rises between
* the searches, while sw3 is low, so the second search has D = 8
vlow d_low 0 0
vhigh d_high 0 {vdd}
vlive7 d_live7 0 pwl(0 0 2600n 0 2601n {vdd})

* ROW, ITS INPUT BUFFERS AND ITS LOAD
.include $ROOT/benches/lib/row_drivers.spice
.include $ROOT/benches/lib/row_bench.spice
xbench
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low d_live7 d_high d_high d_high d_high d_high d_high d_high
+ d_low d_low d_low d_low d_low d_low d_low d_low d_high d_high d_high d_high d_high d_high d_high
+ d_sw1 d_sw2 d_sw3 d_sw4 sw1 sw2 sw3 sw4 match match_b vdd_row vdd_io 0 row_bench

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=7
save xbench.xrow.fg xbench.xrow.inv_out xbench.xrow.inv_ref sw1 sw2 sw3 sw4 match match_b vdd_row
tran 0.1n 3.7u 0 2n
let fg = v(xbench.xrow.fg)
let inv_out = v(xbench.xrow.inv_out)
let inv_ref = v(xbench.xrow.inv_ref)
let sw1 = v(sw1)
let sw2 = v(sw2)
let sw3 = v(sw3)
let sw4 = v(sw4)
let match = v(match)
let match_b = v(match_b)
wrdata search_waves.txt fg inv_out inv_ref sw1 sw2 sw3 sw4 match match_b

* FIGURES
* fg at the end of each equalize tick against its level at the end of the auto-zero. The
* idle level between searches is not the reference, because the unpowered inverter
* loads fg with a different gate capacitance
meas tran fg_az find fg at=1.79u
meas tran fg_search_equal find fg at=2.095u
meas tran fg_search_above find fg at=3.095u
meas tran match_equal find match at=2.39u
meas tran match_above find match at=3.39u
let move_equal_mv = (fg_search_equal - fg_az) * 1000
let move_above_mv = (fg_search_above - fg_az) * 1000
let half = v(vdd_row)[0] / 2
let decision_equal = match_equal gt half
let decision_above = match_above gt half
print move_equal_mv move_above_mv decision_equal decision_above
.endc
.end
