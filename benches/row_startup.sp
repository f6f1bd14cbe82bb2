orcham_row tile first auto-zero after power-up, from fg at 0 V and at VDD

* ROW TILE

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

* DATA INPUTS
* all low through 1 kOhm, so the data plates idle at VDD and the others at VSS
rtie_stored15 stored[15] 0 1k
rtie_stored14 stored[14] 0 1k
rtie_stored13 stored[13] 0 1k
rtie_stored12 stored[12] 0 1k
rtie_stored11 stored[11] 0 1k
rtie_stored10 stored[10] 0 1k
rtie_stored9 stored[9] 0 1k
rtie_stored8 stored[8] 0 1k
rtie_stored7 stored[7] 0 1k
rtie_stored6 stored[6] 0 1k
rtie_stored5 stored[5] 0 1k
rtie_stored4 stored[4] 0 1k
rtie_stored3 stored[3] 0 1k
rtie_stored2 stored[2] 0 1k
rtie_stored1 stored[1] 0 1k
rtie_stored0 stored[0] 0 1k
rtie_live15 live[15] 0 1k
rtie_live14 live[14] 0 1k
rtie_live13 live[13] 0 1k
rtie_live12 live[12] 0 1k
rtie_live11 live[11] 0 1k
rtie_live10 live[10] 0 1k
rtie_live9 live[9] 0 1k
rtie_live8 live[8] 0 1k
rtie_live7 live[7] 0 1k
rtie_live6 live[6] 0 1k
rtie_live5 live[5] 0 1k
rtie_live4 live[4] 0 1k
rtie_live3 live[3] 0 1k
rtie_live2 live[2] 0 1k
rtie_live1 live[1] 0 1k
rtie_live0 live[0] 0 1k
rtie_ref14 ref[14] 0 1k
rtie_ref13 ref[13] 0 1k
rtie_ref12 ref[12] 0 1k
rtie_ref11 ref[11] 0 1k
rtie_ref10 ref[10] 0 1k
rtie_ref9 ref[9] 0 1k
rtie_ref8 ref[8] 0 1k
rtie_ref7 ref[7] 0 1k
rtie_ref6 ref[6] 0 1k
rtie_ref5 ref[5] 0 1k
rtie_ref4 ref[4] 0 1k
rtie_ref3 ref[3] 0 1k
rtie_ref2 ref[2] 0 1k
rtie_ref1 ref[1] 0 1k
rtie_ref0 ref[0] 0 1k

* NODE PRESET
* kit clamps hold fg at one rail through the ramp and let go 0.5 us before sw1 rises
Vpreset_low low_source 0 PWL(0 0 1u {preset} 1.5u {preset} 1.501u 0)
Vpreset_high high_source 0 PWL(0 0 1u {preset} 1.5u {preset} 1.501u {vdd})
Xbuf_low low_source 0 0 vdd_ramp vdd_ramp clamp_low sky130_fd_sc_hd__buf_2
Xbuf_high high_source 0 0 vdd_ramp vdd_ramp clamp_high_b sky130_fd_sc_hd__buf_2
Xclamp_low xrow.fg clamp_low 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclamp_high xrow.fg clamp_high_b vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEVICE UNDER TEST
xrow
+ stored[15] stored[14] stored[13] stored[12] stored[11] stored[10] stored[9] stored[8] stored[7] stored[6] stored[5] stored[4] stored[3] stored[2] stored[1] stored[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 match match_b vdd_ramp 0 orcham_row

* LOADS
Xload_match match 0 0 vdd_ramp vdd_ramp match_next sky130_fd_sc_hd__inv_1
Xload_match_b match_b 0 0 vdd_ramp vdd_ramp match_b_next sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
save xrow.fg

* FROM VSS
tran 0.5n 4u 0 20n
meas tran end_low find v(xrow.fg) at=3.698u

* FROM VDD
alterparam start=1
reset
tran 0.5n 4u 0 20n
meas tran end_high find v(xrow.fg) at=3.698u

* SETTLED
* the same auto-zero held for 60 more ticks gives the level that fg settles to
alterparam start=0
alterparam release=9.7u
reset
tran 0.5n 10u 0 20n
meas tran settled find v(xrow.fg) at=9.698u
meas tran released find v(xrow.fg) at=9.79u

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
