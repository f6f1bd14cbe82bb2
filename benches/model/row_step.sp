Orcham model bench: fg step per mismatched bit of the row

* trapezoidal integration rings on fg by 1 to 2 mV, and the step is read at one
* instant, so the deck integrates by gear
.option method=gear

.param live0=0 reference=15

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
xsw1 d_sw1 0 0 vdd_io vdd_io sw1 sky130_fd_sc_hd__buf_2
xsw2 d_sw2 0 0 vdd_io vdd_io sw2 sky130_fd_sc_hd__buf_2
xsw3 d_sw3 0 0 vdd_io vdd_io sw3 sky130_fd_sc_hd__buf_2
xsw4 d_sw4 0 0 vdd_io vdd_io sw4 sky130_fd_sc_hd__buf_2

* PATTERN
* distance R (reference) and D = R (live0 = 0) or R + 1 (live0 = 1). The
* mismatched live bits fill from the top, so at R = 15 every capacitor moves and
* the ratio error of the array is at its largest. The data stay put for the
* whole run, so each bit comes from a DC level through a buffer's 1 kOhm, not
* from a kit buffer of its own, which would double the run time
vstored15 stored_src[15] 0 0
vstored14 stored_src[14] 0 0
vstored13 stored_src[13] 0 0
vstored12 stored_src[12] 0 0
vstored11 stored_src[11] 0 0
vstored10 stored_src[10] 0 0
vstored9 stored_src[9] 0 0
vstored8 stored_src[8] 0 0
vstored7 stored_src[7] 0 0
vstored6 stored_src[6] 0 0
vstored5 stored_src[5] 0 0
vstored4 stored_src[4] 0 0
vstored3 stored_src[3] 0 0
vstored2 stored_src[2] 0 0
vstored1 stored_src[1] 0 0
vstored0 stored_src[0] 0 0
vlive15 live_src[15] 0 {vdd * ((15 > 15 - reference) + (15 == 15 - reference) * live0)}
vlive14 live_src[14] 0 {vdd * ((14 > 15 - reference) + (14 == 15 - reference) * live0)}
vlive13 live_src[13] 0 {vdd * ((13 > 15 - reference) + (13 == 15 - reference) * live0)}
vlive12 live_src[12] 0 {vdd * ((12 > 15 - reference) + (12 == 15 - reference) * live0)}
vlive11 live_src[11] 0 {vdd * ((11 > 15 - reference) + (11 == 15 - reference) * live0)}
vlive10 live_src[10] 0 {vdd * ((10 > 15 - reference) + (10 == 15 - reference) * live0)}
vlive9 live_src[9] 0 {vdd * ((9 > 15 - reference) + (9 == 15 - reference) * live0)}
vlive8 live_src[8] 0 {vdd * ((8 > 15 - reference) + (8 == 15 - reference) * live0)}
vlive7 live_src[7] 0 {vdd * ((7 > 15 - reference) + (7 == 15 - reference) * live0)}
vlive6 live_src[6] 0 {vdd * ((6 > 15 - reference) + (6 == 15 - reference) * live0)}
vlive5 live_src[5] 0 {vdd * ((5 > 15 - reference) + (5 == 15 - reference) * live0)}
vlive4 live_src[4] 0 {vdd * ((4 > 15 - reference) + (4 == 15 - reference) * live0)}
vlive3 live_src[3] 0 {vdd * ((3 > 15 - reference) + (3 == 15 - reference) * live0)}
vlive2 live_src[2] 0 {vdd * ((2 > 15 - reference) + (2 == 15 - reference) * live0)}
vlive1 live_src[1] 0 {vdd * ((1 > 15 - reference) + (1 == 15 - reference) * live0)}
vlive0 live_src[0] 0 {vdd * ((0 > 15 - reference) + (0 == 15 - reference) * live0)}
vref14 ref_src[14] 0 {vdd * (14 < reference)}
vref13 ref_src[13] 0 {vdd * (13 < reference)}
vref12 ref_src[12] 0 {vdd * (12 < reference)}
vref11 ref_src[11] 0 {vdd * (11 < reference)}
vref10 ref_src[10] 0 {vdd * (10 < reference)}
vref9 ref_src[9] 0 {vdd * (9 < reference)}
vref8 ref_src[8] 0 {vdd * (8 < reference)}
vref7 ref_src[7] 0 {vdd * (7 < reference)}
vref6 ref_src[6] 0 {vdd * (6 < reference)}
vref5 ref_src[5] 0 {vdd * (5 < reference)}
vref4 ref_src[4] 0 {vdd * (4 < reference)}
vref3 ref_src[3] 0 {vdd * (3 < reference)}
vref2 ref_src[2] 0 {vdd * (2 < reference)}
vref1 ref_src[1] 0 {vdd * (1 < reference)}
vref0 ref_src[0] 0 {vdd * (0 < reference)}

* SOURCE IMPEDANCE
rs_stored15 stored_src[15] stored[15] 1k
rs_stored14 stored_src[14] stored[14] 1k
rs_stored13 stored_src[13] stored[13] 1k
rs_stored12 stored_src[12] stored[12] 1k
rs_stored11 stored_src[11] stored[11] 1k
rs_stored10 stored_src[10] stored[10] 1k
rs_stored9 stored_src[9] stored[9] 1k
rs_stored8 stored_src[8] stored[8] 1k
rs_stored7 stored_src[7] stored[7] 1k
rs_stored6 stored_src[6] stored[6] 1k
rs_stored5 stored_src[5] stored[5] 1k
rs_stored4 stored_src[4] stored[4] 1k
rs_stored3 stored_src[3] stored[3] 1k
rs_stored2 stored_src[2] stored[2] 1k
rs_stored1 stored_src[1] stored[1] 1k
rs_stored0 stored_src[0] stored[0] 1k
rs_live15 live_src[15] live[15] 1k
rs_live14 live_src[14] live[14] 1k
rs_live13 live_src[13] live[13] 1k
rs_live12 live_src[12] live[12] 1k
rs_live11 live_src[11] live[11] 1k
rs_live10 live_src[10] live[10] 1k
rs_live9 live_src[9] live[9] 1k
rs_live8 live_src[8] live[8] 1k
rs_live7 live_src[7] live[7] 1k
rs_live6 live_src[6] live[6] 1k
rs_live5 live_src[5] live[5] 1k
rs_live4 live_src[4] live[4] 1k
rs_live3 live_src[3] live[3] 1k
rs_live2 live_src[2] live[2] 1k
rs_live1 live_src[1] live[1] 1k
rs_live0 live_src[0] live[0] 1k
rs_ref14 ref_src[14] ref[14] 1k
rs_ref13 ref_src[13] ref[13] 1k
rs_ref12 ref_src[12] ref[12] 1k
rs_ref11 ref_src[11] ref[11] 1k
rs_ref10 ref_src[10] ref[10] 1k
rs_ref9 ref_src[9] ref[9] 1k
rs_ref8 ref_src[8] ref[8] 1k
rs_ref7 ref_src[7] ref[7] 1k
rs_ref6 ref_src[6] ref[6] 1k
rs_ref5 ref_src[5] ref[5] 1k
rs_ref4 ref_src[4] ref[4] 1k
rs_ref3 ref_src[3] ref[3] 1k
rs_ref2 ref_src[2] ref[2] 1k
rs_ref1 ref_src[1] ref[1] 1k
rs_ref0 ref_src[0] ref[0] 1k

* ROW AND ITS LOAD
xrow
+ stored[15] stored[14] stored[13] stored[12] stored[11] stored[10] stored[9] stored[8] stored[7] stored[6] stored[5] stored[4] stored[3] stored[2] stored[1] stored[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 match match_b vdd_row 0 orcham_row
xload_match match 0 0 vdd_io vdd_io load_match sky130_fd_sc_hd__inv_1
xload_match_b match_b 0 0 vdd_io vdd_io load_match_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
save xrow.fg

* STEP PER BIT
* fg at the end of the equalize tick of the measured search, with inv_out held at
* inv_ref, at D = R and D = R + 1 for three reference distances
foreach distance 0 7 15
  alterparam reference = $distance
  alterparam live0 = 0
  reset
  tran 1n 3.3u 0 20n
  meas tran fg_near find v(xrow.fg) at=3.295u
  let value = fg_near
  set near = "$&value"
  alterparam live0 = 1
  reset
  tran 1n 3.3u 0 20n
  meas tran fg_far find v(xrow.fg) at=3.295u
  let value = ($near - fg_far) * 1000
  echo "row_step_mv $distance = $&value"
end
.endc
.end
