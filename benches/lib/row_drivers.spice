.subckt row_drivers
+ d_stored[15] d_stored[14] d_stored[13] d_stored[12] d_stored[11] d_stored[10] d_stored[9] d_stored[8] d_stored[7] d_stored[6] d_stored[5] d_stored[4] d_stored[3] d_stored[2] d_stored[1] d_stored[0]
+ d_live[15] d_live[14] d_live[13] d_live[12] d_live[11] d_live[10] d_live[9] d_live[8] d_live[7] d_live[6] d_live[5] d_live[4] d_live[3] d_live[2] d_live[1] d_live[0]
+ d_ref[14] d_ref[13] d_ref[12] d_ref[11] d_ref[10] d_ref[9] d_ref[8] d_ref[7] d_ref[6] d_ref[5] d_ref[4] d_ref[3] d_ref[2] d_ref[1] d_ref[0]
+ d_sw1 d_sw2 d_sw3 d_sw4
+ stored[15] stored[14] stored[13] stored[12] stored[11] stored[10] stored[9] stored[8] stored[7] stored[6] stored[5] stored[4] stored[3] stored[2] stored[1] stored[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 VIO VSS

* PHASE BUFFERS
xsw1 d_sw1 VSS VSS VIO VIO sw1 sky130_fd_sc_hd__buf_2
xsw2 d_sw2 VSS VSS VIO VIO sw2 sky130_fd_sc_hd__buf_2
xsw3 d_sw3 VSS VSS VIO VIO sw3 sky130_fd_sc_hd__buf_2
xsw4 d_sw4 VSS VSS VIO VIO sw4 sky130_fd_sc_hd__buf_2

* STORED SIGNATURE
* the data move only while sw3 is low, so each bit comes from its bridge's 100 ps
* edges through 1 kOhm; a kit buffer on each of the 47 bits took 40 % of a search run
rstored15 d_stored[15] stored[15] 1k
rstored14 d_stored[14] stored[14] 1k
rstored13 d_stored[13] stored[13] 1k
rstored12 d_stored[12] stored[12] 1k
rstored11 d_stored[11] stored[11] 1k
rstored10 d_stored[10] stored[10] 1k
rstored9 d_stored[9] stored[9] 1k
rstored8 d_stored[8] stored[8] 1k
rstored7 d_stored[7] stored[7] 1k
rstored6 d_stored[6] stored[6] 1k
rstored5 d_stored[5] stored[5] 1k
rstored4 d_stored[4] stored[4] 1k
rstored3 d_stored[3] stored[3] 1k
rstored2 d_stored[2] stored[2] 1k
rstored1 d_stored[1] stored[1] 1k
rstored0 d_stored[0] stored[0] 1k

* LIVE SIGNATURE
rlive15 d_live[15] live[15] 1k
rlive14 d_live[14] live[14] 1k
rlive13 d_live[13] live[13] 1k
rlive12 d_live[12] live[12] 1k
rlive11 d_live[11] live[11] 1k
rlive10 d_live[10] live[10] 1k
rlive9 d_live[9] live[9] 1k
rlive8 d_live[8] live[8] 1k
rlive7 d_live[7] live[7] 1k
rlive6 d_live[6] live[6] 1k
rlive5 d_live[5] live[5] 1k
rlive4 d_live[4] live[4] 1k
rlive3 d_live[3] live[3] 1k
rlive2 d_live[2] live[2] 1k
rlive1 d_live[1] live[1] 1k
rlive0 d_live[0] live[0] 1k

* REFERENCE CODE
rref14 d_ref[14] ref[14] 1k
rref13 d_ref[13] ref[13] 1k
rref12 d_ref[12] ref[12] 1k
rref11 d_ref[11] ref[11] 1k
rref10 d_ref[10] ref[10] 1k
rref9 d_ref[9] ref[9] 1k
rref8 d_ref[8] ref[8] 1k
rref7 d_ref[7] ref[7] 1k
rref6 d_ref[6] ref[6] 1k
rref5 d_ref[5] ref[5] 1k
rref4 d_ref[4] ref[4] 1k
rref3 d_ref[3] ref[3] 1k
rref2 d_ref[2] ref[2] 1k
rref1 d_ref[1] ref[1] 1k
rref0 d_ref[0] ref[0] 1k

.ends row_drivers
