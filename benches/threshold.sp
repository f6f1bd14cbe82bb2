Orcham threshold error after auto-zero, trim by charge

.param live0=0 vtrim=0

* SUPPLIES
vrow vdd_row 0 {vdd}
vio vdd_io 0 {vdd}

* PHASES
* 16-tick auto-zero, a warm-up search, the 4-tick auto-zero, then the measured search
vsw1 d_sw1 0 pwl(0 0 100n 0 101n {vdd} 1900n {vdd} 1901n 0 2000n 0 2001n {vdd} 2100n {vdd} 2101n 0
+ 2500n 0 2501n {vdd} 3100n {vdd} 3101n 0 3200n 0 3201n {vdd} 3300n {vdd} 3301n 0)
vsw2 d_sw2 0 pwl(0 {vdd} 200n {vdd} 201n 0 1800n 0 1801n {vdd} 2600n {vdd} 2601n 0 3000n 0 3001n {vdd})
vsw3 d_sw3 0 pwl(0 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0 3200n 0 3201n {vdd} 3600n {vdd} 3601n 0)
vsw4 d_sw4 0 pwl(0 0 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0 3500n 0 3501n {vdd} 3600n {vdd} 3601n 0)

* PATTERN
* R = 15 and D = 15 (live0 = 0) or 16 (live0 = 1): every capacitor moves, so
* the ratio error of the array is at its largest
vstored d_low 0 0
vlive d_high 0 {vdd}
vlive0 d_live0 0 {live0 * vdd}

* TRIM
* one unit of kit capacitors on fg, its plate stepping down by vtrim with sw3
* of the measured search; the decision turns near vtrim = VDD / 2. The
* capacitors reach fg by its flattened name, as the row has no fg port. The
* trim unit lacks the plate-line coupling of a drawn unit, so its own step is
* measured at the full trim (second trial) and the error is scaled by it
vtrim trim 0 pwl(0 {vtrim} 3200n {vtrim} 3201n 0)
xtrim1 xbench.xrow.fg trim sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1
xtrim2 xbench.xrow.fg trim sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1

* ROW, ITS INPUT BUFFERS AND ITS LOAD
.include $ROOT/benches/lib/row_drivers.spice
.include $ROOT/benches/lib/row_bench.spice
.include $ROOT/spice/orcham_wires.spice
.include $ROOT/spice/orcham_core.spice
.include $ROOT/spice/orcham_row.spice
xbench
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_live0
+ d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high
+ d_sw1 d_sw2 d_sw3 d_sw4 sw1 sw2 sw3 sw4 match match_b vdd_row vdd_io 0 row_bench

.control
set num_threads=1
option klu
save xbench.xrow.fg match vdd_row

* UNIT STEP
* fg at the end of the equalize tick, with inv_out held at inv_ref. Values that
* must outlive a plot are kept in variables, because every tran opens a new plot
alterparam live0 = 0
alterparam vtrim = 0
reset
tran 1n 3.7u 0 20n
let value = v(vdd_row)[0]
set supply = "$&value"
meas tran fg_value find v(xbench.xrow.fg) at=3.295u
set fg_d15 = "$&fg_value"
alterparam live0 = 1
reset
tran 1n 3.7u 0 20n
meas tran fg_value find v(xbench.xrow.fg) at=3.295u
let step = ($fg_d15 - fg_value) * 1000
echo "step_mv = $&step"
alterparam live0 = 0

* TRIM SEARCH
* the two ends first, then bisection over VDD / 2 plus or minus VDD / 2, half a
* unit step each way, to about 0.2 mV on fg
set low = 0
set high = "$supply"
set count = 0
repeat 10
  if $count = 0
    set trim = "$low"
  else
    if $count = 1
      set trim = "$high"
    else
      let value = ($low + $high) / 2
      set trim = "$&value"
    end
  end
  alterparam vtrim = $trim
  reset
  tran 1n 3.7u 0 20n
  meas tran latched find v(match) at=3.59u
  if $count = 1
    meas tran fg_trimmed find v(xbench.xrow.fg) at=3.295u
    let value = ($fg_d15 - fg_trimmed) * 1000
    echo "trim_step_mv = $&value"
  end
  if latched > $supply / 2
    set decision = 1
    if $count > 1
      set low = "$trim"
    end
  else
    set decision = 0
    if $count > 1
      set high = "$trim"
    end
  end
  echo "trial $trim $decision"
  let value = $count + 1
  set count = "$&value"
end

* REPEAT CHECK
* the first trial again, after every reset, must see the same devices
alterparam vtrim = 0
reset
tran 1n 3.7u 0 20n
meas tran fg_value find v(xbench.xrow.fg) at=3.295u
let value = abs($fg_d15 - fg_value) * 1e6
echo "repeat_uv = $&value"
.endc
.end
