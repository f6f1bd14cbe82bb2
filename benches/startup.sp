orcham_core first auto-zero after power-up, from fg at 0 V and at VDD

* CORE, LATCH AND ESTIMATED WIRE LOADS
.include $ROOT/spice/orcham_core.spice
.include $ROOT/build/netlist/sa_latch.spice
.include $ROOT/spice/orcham_wires.spice

* PARAMETERS
.param start = 0           ; 0 presets fg to VSS, 1 to VDD
.param release = 3.7u      ; sw2 rises 16 ticks after it fell
.param preset = '(1-start)*vdd'

* OPTIONS
* residuals of a tenth of a millivolt need a tighter reltol than the default
.option reltol=1e-4

* SUPPLY RAMP
Vsupply vdd_ramp 0 PWL(0 0 1u {vdd})

* PHASES
* idle through the ramp, sw1 up at 2 us, sw2 down one tick later, sw2 up at release
* and sw1 down one tick after that
Vsw1 sw1_source 0 PWL(0 0 2u 0 2.001u {vdd} {release+100n} {vdd} {release+101n} 0)
Vsw2 sw2_source 0 PWL(0 0 1u {vdd} 2.1u {vdd} 2.101u 0 {release} 0 {release+1n} {vdd})
Vsw3 sw3_source 0 0
Vfire fire_source 0 0
Xbuf_sw1 sw1_source 0 0 vdd_ramp vdd_ramp sw1 sky130_fd_sc_hd__buf_2
Xbuf_sw2 sw2_source 0 0 vdd_ramp vdd_ramp sw2 sky130_fd_sc_hd__buf_2
Xbuf_sw3 sw3_source 0 0 vdd_ramp vdd_ramp sw3 sky130_fd_sc_hd__buf_2
Xbuf_fire fire_source 0 0 vdd_ramp vdd_ramp sw4 sky130_fd_sc_hd__buf_2

* NODE PRESET
* kit clamps hold fg at one rail through the ramp and let go 0.5 us before sw1 rises
Vpreset_low low_source 0 PWL(0 0 1u {preset} 1.5u {preset} 1.501u 0)
Vpreset_high high_source 0 PWL(0 0 1u {preset} 1.5u {preset} 1.501u {vdd})
Xbuf_low low_source 0 0 vdd_ramp vdd_ramp clamp_low sky130_fd_sc_hd__buf_2
Xbuf_high high_source 0 0 vdd_ramp vdd_ramp clamp_high_b sky130_fd_sc_hd__buf_2
Xclamp_low fg clamp_low 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclamp_high fg clamp_high_b vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEVICE UNDER TEST
* data plates at VDD, reference and offset plates at VSS, their idle levels
Xcore fg
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ inv_out inv_ref sw1 sw2 sw3 vdd_ramp 0 orcham_core

* LOADS
Xlatch inv_ref inv_out sw4 sw3 match match_b sw3_core vdd_ramp 0 sa_latch
Xwires fg
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ inv_out inv_ref sw1 sw2 sw3 sw4 sw3_core 0 orcham_wires

.control
set num_threads=1
save v(fg) v(inv_out)

* FROM VSS
tran 0.5n 4u 0 10n
meas tran preset_low find v(fg) at=1.9u
meas tran end_low find v(fg) at=3.698u

* FROM VDD
alterparam start=1
reset
tran 0.5n 4u 0 10n
meas tran preset_high find v(fg) at=1.9u
meas tran end_high find v(fg) at=3.698u

* SETTLED
* the same auto-zero held for 60 more ticks gives the level that fg settles to
alterparam start=0
alterparam release=9.7u
reset
tran 0.5n 10u 0 10n
meas tran settled find v(fg) at=9.698u
meas tran released find v(fg) at=9.79u

let residual_low = (tran1.end_low - settled)*1e3
let residual_high = (tran2.end_high - settled)*1e3
let residual_mv = residual_low
if abs(residual_high) gt abs(residual_low)
  let residual_mv = residual_high
end
let inject_mv = (released - settled)*1e3
print residual_low residual_high residual_mv inject_mv
.endc
.end
