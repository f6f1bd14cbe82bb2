Orcham drift: floating-node drift over one refresh interval

* LEAKAGE
* gmin is lowered from 1e-12 so that it adds about 1 fA, not 1 pA, to each junction on fg
.option gmin=1e-15

* ACCURACY
* fg settles by about 0.5 mV for a few microseconds after each search, and at the
* default reltol that recovery is lost, so 16 searches read as -2.5 mV of false drift
.option reltol=1e-4

* SUPPLIES
vrow vdd_row 0 {vdd}
vio vdd_io 0 {vdd}

* PHASES
* the wires of orcham_seq after reset, 150 ns after its clock edges as in the
* search bench: the 16-tick auto-zero, then a search every 10 us from 5.2 us on
* (one equalize tick, two amplify ticks and the fire tick). No refresh follows,
* so the node floats from the last search onwards
vsw1 d_sw1 0 pwl(0 0 400n 0 401n {vdd} 2200n {vdd} 2201n 0
+ 5000n 0 5200n 0 5201n {vdd} 5300n {vdd} 5301n 0 15000n 0) r=5000n
vsw2 d_sw2 0 pwl(0 {vdd} 500n {vdd} 501n 0 2100n 0 2101n {vdd} 5000n {vdd} 15000n {vdd}) r=5000n
vsw3 d_sw3 0 pwl(0 0 5000n 0 5200n 0 5201n {vdd} 5600n {vdd} 5601n 0 15000n 0) r=5000n
vsw4 d_sw4 0 pwl(0 0 5000n 0 5500n 0 5501n {vdd} 5600n {vdd} 5601n 0 15000n 0) r=5000n

* PATTERN
* stored signature B4E1, live at its complement (D = 16) in the far row and
* equal to it (D = 0) in the near row, R = 0 in both. The data stay put for the
* whole run, so each bit comes from a DC level through a buffer's 1 kOhm
vstored15 stored_src[15] 0 {vdd}
vstored14 stored_src[14] 0 0
vstored13 stored_src[13] 0 {vdd}
vstored12 stored_src[12] 0 {vdd}
vstored11 stored_src[11] 0 0
vstored10 stored_src[10] 0 {vdd}
vstored9 stored_src[9] 0 0
vstored8 stored_src[8] 0 0
vstored7 stored_src[7] 0 {vdd}
vstored6 stored_src[6] 0 {vdd}
vstored5 stored_src[5] 0 {vdd}
vstored4 stored_src[4] 0 0
vstored3 stored_src[3] 0 0
vstored2 stored_src[2] 0 0
vstored1 stored_src[1] 0 0
vstored0 stored_src[0] 0 {vdd}
vfar15 far_src[15] 0 0
vfar14 far_src[14] 0 {vdd}
vfar13 far_src[13] 0 0
vfar12 far_src[12] 0 0
vfar11 far_src[11] 0 {vdd}
vfar10 far_src[10] 0 0
vfar9 far_src[9] 0 {vdd}
vfar8 far_src[8] 0 {vdd}
vfar7 far_src[7] 0 0
vfar6 far_src[6] 0 0
vfar5 far_src[5] 0 0
vfar4 far_src[4] 0 {vdd}
vfar3 far_src[3] 0 {vdd}
vfar2 far_src[2] 0 {vdd}
vfar1 far_src[1] 0 {vdd}
vfar0 far_src[0] 0 0

* ROWS, THEIR PHASE BUFFERS AND THEIR LOADS

* D = 16
xsw1_far d_sw1 0 0 vdd_io vdd_io sw1_far sky130_fd_sc_hd__buf_2
xsw2_far d_sw2 0 0 vdd_io vdd_io sw2_far sky130_fd_sc_hd__buf_2
xsw3_far d_sw3 0 0 vdd_io vdd_io sw3_far sky130_fd_sc_hd__buf_2
xsw4_far d_sw4 0 0 vdd_io vdd_io sw4_far sky130_fd_sc_hd__buf_2
rs_stored_far15 stored_src[15] stored_far[15] 1k
rs_stored_far14 stored_src[14] stored_far[14] 1k
rs_stored_far13 stored_src[13] stored_far[13] 1k
rs_stored_far12 stored_src[12] stored_far[12] 1k
rs_stored_far11 stored_src[11] stored_far[11] 1k
rs_stored_far10 stored_src[10] stored_far[10] 1k
rs_stored_far9 stored_src[9] stored_far[9] 1k
rs_stored_far8 stored_src[8] stored_far[8] 1k
rs_stored_far7 stored_src[7] stored_far[7] 1k
rs_stored_far6 stored_src[6] stored_far[6] 1k
rs_stored_far5 stored_src[5] stored_far[5] 1k
rs_stored_far4 stored_src[4] stored_far[4] 1k
rs_stored_far3 stored_src[3] stored_far[3] 1k
rs_stored_far2 stored_src[2] stored_far[2] 1k
rs_stored_far1 stored_src[1] stored_far[1] 1k
rs_stored_far0 stored_src[0] stored_far[0] 1k
rs_live_far15 far_src[15] live_far[15] 1k
rs_live_far14 far_src[14] live_far[14] 1k
rs_live_far13 far_src[13] live_far[13] 1k
rs_live_far12 far_src[12] live_far[12] 1k
rs_live_far11 far_src[11] live_far[11] 1k
rs_live_far10 far_src[10] live_far[10] 1k
rs_live_far9 far_src[9] live_far[9] 1k
rs_live_far8 far_src[8] live_far[8] 1k
rs_live_far7 far_src[7] live_far[7] 1k
rs_live_far6 far_src[6] live_far[6] 1k
rs_live_far5 far_src[5] live_far[5] 1k
rs_live_far4 far_src[4] live_far[4] 1k
rs_live_far3 far_src[3] live_far[3] 1k
rs_live_far2 far_src[2] live_far[2] 1k
rs_live_far1 far_src[1] live_far[1] 1k
rs_live_far0 far_src[0] live_far[0] 1k
rs_ref_far14 0 ref_far[14] 1k
rs_ref_far13 0 ref_far[13] 1k
rs_ref_far12 0 ref_far[12] 1k
rs_ref_far11 0 ref_far[11] 1k
rs_ref_far10 0 ref_far[10] 1k
rs_ref_far9 0 ref_far[9] 1k
rs_ref_far8 0 ref_far[8] 1k
rs_ref_far7 0 ref_far[7] 1k
rs_ref_far6 0 ref_far[6] 1k
rs_ref_far5 0 ref_far[5] 1k
rs_ref_far4 0 ref_far[4] 1k
rs_ref_far3 0 ref_far[3] 1k
rs_ref_far2 0 ref_far[2] 1k
rs_ref_far1 0 ref_far[1] 1k
rs_ref_far0 0 ref_far[0] 1k
xfar
+ stored_far[15] stored_far[14] stored_far[13] stored_far[12] stored_far[11] stored_far[10] stored_far[9] stored_far[8] stored_far[7] stored_far[6] stored_far[5] stored_far[4] stored_far[3] stored_far[2] stored_far[1] stored_far[0]
+ live_far[15] live_far[14] live_far[13] live_far[12] live_far[11] live_far[10] live_far[9] live_far[8] live_far[7] live_far[6] live_far[5] live_far[4] live_far[3] live_far[2] live_far[1] live_far[0]
+ ref_far[14] ref_far[13] ref_far[12] ref_far[11] ref_far[10] ref_far[9] ref_far[8] ref_far[7] ref_far[6] ref_far[5] ref_far[4] ref_far[3] ref_far[2] ref_far[1] ref_far[0]
+ sw1_far sw2_far sw3_far sw4_far match_far match_b_far vdd_row 0 orcham_row
xload_match_far match_far 0 0 vdd_io vdd_io load_match_far sky130_fd_sc_hd__inv_1
xload_match_b_far match_b_far 0 0 vdd_io vdd_io load_match_b_far sky130_fd_sc_hd__inv_1

* D = 0
xsw1_near d_sw1 0 0 vdd_io vdd_io sw1_near sky130_fd_sc_hd__buf_2
xsw2_near d_sw2 0 0 vdd_io vdd_io sw2_near sky130_fd_sc_hd__buf_2
xsw3_near d_sw3 0 0 vdd_io vdd_io sw3_near sky130_fd_sc_hd__buf_2
xsw4_near d_sw4 0 0 vdd_io vdd_io sw4_near sky130_fd_sc_hd__buf_2
rs_stored_near15 stored_src[15] stored_near[15] 1k
rs_stored_near14 stored_src[14] stored_near[14] 1k
rs_stored_near13 stored_src[13] stored_near[13] 1k
rs_stored_near12 stored_src[12] stored_near[12] 1k
rs_stored_near11 stored_src[11] stored_near[11] 1k
rs_stored_near10 stored_src[10] stored_near[10] 1k
rs_stored_near9 stored_src[9] stored_near[9] 1k
rs_stored_near8 stored_src[8] stored_near[8] 1k
rs_stored_near7 stored_src[7] stored_near[7] 1k
rs_stored_near6 stored_src[6] stored_near[6] 1k
rs_stored_near5 stored_src[5] stored_near[5] 1k
rs_stored_near4 stored_src[4] stored_near[4] 1k
rs_stored_near3 stored_src[3] stored_near[3] 1k
rs_stored_near2 stored_src[2] stored_near[2] 1k
rs_stored_near1 stored_src[1] stored_near[1] 1k
rs_stored_near0 stored_src[0] stored_near[0] 1k
rs_live_near15 stored_src[15] live_near[15] 1k
rs_live_near14 stored_src[14] live_near[14] 1k
rs_live_near13 stored_src[13] live_near[13] 1k
rs_live_near12 stored_src[12] live_near[12] 1k
rs_live_near11 stored_src[11] live_near[11] 1k
rs_live_near10 stored_src[10] live_near[10] 1k
rs_live_near9 stored_src[9] live_near[9] 1k
rs_live_near8 stored_src[8] live_near[8] 1k
rs_live_near7 stored_src[7] live_near[7] 1k
rs_live_near6 stored_src[6] live_near[6] 1k
rs_live_near5 stored_src[5] live_near[5] 1k
rs_live_near4 stored_src[4] live_near[4] 1k
rs_live_near3 stored_src[3] live_near[3] 1k
rs_live_near2 stored_src[2] live_near[2] 1k
rs_live_near1 stored_src[1] live_near[1] 1k
rs_live_near0 stored_src[0] live_near[0] 1k
rs_ref_near14 0 ref_near[14] 1k
rs_ref_near13 0 ref_near[13] 1k
rs_ref_near12 0 ref_near[12] 1k
rs_ref_near11 0 ref_near[11] 1k
rs_ref_near10 0 ref_near[10] 1k
rs_ref_near9 0 ref_near[9] 1k
rs_ref_near8 0 ref_near[8] 1k
rs_ref_near7 0 ref_near[7] 1k
rs_ref_near6 0 ref_near[6] 1k
rs_ref_near5 0 ref_near[5] 1k
rs_ref_near4 0 ref_near[4] 1k
rs_ref_near3 0 ref_near[3] 1k
rs_ref_near2 0 ref_near[2] 1k
rs_ref_near1 0 ref_near[1] 1k
rs_ref_near0 0 ref_near[0] 1k
xnear
+ stored_near[15] stored_near[14] stored_near[13] stored_near[12] stored_near[11] stored_near[10] stored_near[9] stored_near[8] stored_near[7] stored_near[6] stored_near[5] stored_near[4] stored_near[3] stored_near[2] stored_near[1] stored_near[0]
+ live_near[15] live_near[14] live_near[13] live_near[12] live_near[11] live_near[10] live_near[9] live_near[8] live_near[7] live_near[6] live_near[5] live_near[4] live_near[3] live_near[2] live_near[1] live_near[0]
+ ref_near[14] ref_near[13] ref_near[12] ref_near[11] ref_near[10] ref_near[9] ref_near[8] ref_near[7] ref_near[6] ref_near[5] ref_near[4] ref_near[3] ref_near[2] ref_near[1] ref_near[0]
+ sw1_near sw2_near sw3_near sw4_near match_near match_b_near vdd_row 0 orcham_row
xload_match_near match_near 0 0 vdd_io vdd_io load_match_near sky130_fd_sc_hd__inv_1
xload_match_b_near match_b_near 0 0 vdd_io vdd_io load_match_b_near sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=9
save xfar.fg sw2_far sw3_far xnear.fg sw2_near sw3_near

* no d_cosim holds the step here, so the idle ticks run on steps of up to 5 us
tran 1n 163u 0 5u
let fg = v(xfar.fg)
let sw2 = v(sw2_far)
let sw3 = v(sw3_far)
wrdata drift_far.txt fg sw2 sw3
let fg = v(xnear.fg)
let sw2 = v(sw2_near)
let sw3 = v(sw3_near)
wrdata drift_near.txt fg sw2 sw3
.endc
.end
