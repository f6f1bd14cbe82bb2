Orcham latch kickback on inv_out against inv_ref, referred to fg

.param fire=1 above=1

* ACCURACY
* the kick is the difference of two runs that differ only in sw4, so both must agree
* closely up to the fire
.option reltol=1e-4

* SUPPLIES
vrow vdd_row 0 {vdd}
vio vdd_io 0 {vdd}

* PHASES
* 16-tick auto-zero, a warm-up search, the 4-tick auto-zero, then the measured search,
* whose fire tick is left out when fire = 0
vsw1 d_sw1 0 pwl(0 0 100n 0 101n {vdd} 1900n {vdd} 1901n 0 2000n 0 2001n {vdd} 2100n {vdd} 2101n 0
+ 2500n 0 2501n {vdd} 3100n {vdd} 3101n 0 3200n 0 3201n {vdd} 3300n {vdd} 3301n 0)
vsw2 d_sw2 0 pwl(0 {vdd} 200n {vdd} 201n 0 1800n 0 1801n {vdd} 2600n {vdd} 2601n 0 3000n 0 3001n {vdd})
vsw3 d_sw3 0 pwl(0 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0 3200n 0 3201n {vdd} 3600n {vdd} 3601n 0)
vsw4 d_sw4 0 pwl(0 0 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0 3500n 0 3501n {fire*vdd} 3600n {fire*vdd} 3601n 0)

* PATTERN
* R = 15 and D = 15, so every capacitor moves as in the threshold bench
vstored d_low 0 0
vlive d_high 0 {vdd}

* TRIM
* one unit of kit capacitors on fg, its plate stepping down with sw3 of the measured
* search by 0.52 VDD (above = 1) or 0.64 VDD (above = 0). The trim unit lacks the plate-line
* coupling of a drawn unit, so it flips near 0.58 VDD, and fg then ends about 2.7 mV above
* or below its decision level, where inv_out is still in the inverter's linear range
vtrim trim 0 pwl(0 {vdd*(0.64-0.12*above)} 3200n {vdd*(0.64-0.12*above)} 3201n 0)
xtrim1 xbench.xrow.fg trim sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1
xtrim2 xbench.xrow.fg trim sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1

* ROW, ITS INPUT BUFFERS AND ITS LOAD
.include $ROOT/benches/lib/row_drivers.spice
.include $ROOT/benches/lib/row_bench.spice
xbench
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_low
+ d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high
+ d_sw1 d_sw2 d_sw3 d_sw4 sw1 sw2 sw3 sw4 match match_b vdd_row vdd_io 0 row_bench

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=9
save xbench.xrow.fg xbench.xrow.inv_out xbench.xrow.inv_ref xbench.xrow.xlatch_track sw1 sw4 match

* RUNS
* fg a little below and a little above its decision level, each without and with the fire.
* The post takes the fire's disturbance where inv_out meets inv_ref, between both sides, so
* the latch's load on the amplified signal does not count as kick
foreach side below above
  foreach shot hold fire
    strcmp other $side above
    if $other = 0
      alterparam above = 1
    else
      alterparam above = 0
    end
    strcmp other $shot fire
    if $other = 0
      alterparam fire = 1
    else
      alterparam fire = 0
    end
    reset
    tran 0.1n 3.7u 0 2n
    let fg = v(xbench.xrow.fg)
    let inv_out = v(xbench.xrow.inv_out)
    let inv_ref = v(xbench.xrow.inv_ref)
    let sw1 = v(sw1)
    let track = v(xbench.xrow.xlatch_track)
    let sw4 = v(sw4)
    let match = v(match)
    wrdata kick_{$side}_{$shot}.txt fg inv_out inv_ref track sw1 sw4 match
  end
end
.endc
.end
