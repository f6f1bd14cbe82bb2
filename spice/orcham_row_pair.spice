.subckt orcham_row_pair
+ stored_0[15] stored_0[14] stored_0[13] stored_0[12] stored_0[11] stored_0[10] stored_0[9] stored_0[8] stored_0[7] stored_0[6] stored_0[5] stored_0[4] stored_0[3] stored_0[2] stored_0[1] stored_0[0]
+ stored_1[15] stored_1[14] stored_1[13] stored_1[12] stored_1[11] stored_1[10] stored_1[9] stored_1[8] stored_1[7] stored_1[6] stored_1[5] stored_1[4] stored_1[3] stored_1[2] stored_1[1] stored_1[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 match_0 match_b_0 match_1 match_b_1 VDD VSS

* TWO ABUTTED TILES
* the buses and supplies run through both tiles, stored and match are per row
xrow0
+ stored_0[15] stored_0[14] stored_0[13] stored_0[12] stored_0[11] stored_0[10] stored_0[9] stored_0[8] stored_0[7] stored_0[6] stored_0[5] stored_0[4] stored_0[3] stored_0[2] stored_0[1] stored_0[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 match_0 match_b_0 VDD VSS orcham_row
xrow1
+ stored_1[15] stored_1[14] stored_1[13] stored_1[12] stored_1[11] stored_1[10] stored_1[9] stored_1[8] stored_1[7] stored_1[6] stored_1[5] stored_1[4] stored_1[3] stored_1[2] stored_1[1] stored_1[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 match_1 match_b_1 VDD VSS orcham_row

.ends orcham_row_pair
