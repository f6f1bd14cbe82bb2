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

* ROW, ITS INPUT BUFFERS AND ITS LOAD
.include $ROOT/benches/lib/row_drivers.spice
.include $ROOT/benches/lib/row_bench.spice
.include $ROOT/spice/orcham_wires.spice
.include $ROOT/spice/orcham_core.spice
.include $ROOT/spice/orcham_row.spice

* SEQUENCER AND HOST
* both rows get the reset auto-zero and then 16 searches at 100 kS/s with R = 0 and no
* refresh. fg swings down to its lowest level at D = 16 and stays at the trip point at
* D = 0, so junction forward bias and idle leakage show separately. d_cosim cannot take
* back a step, so its output delay is kept above the largest time step.
.model levels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
adigital null [ dsw1 dsw2 dsw3 dsw4
+ dst15 dst14 dst13 dst12 dst11 dst10 dst9 dst8 dst7 dst6 dst5 dst4 dst3 dst2 dst1 dst0
+ dfar15 dfar14 dfar13 dfar12 dfar11 dfar10 dfar9 dfar8 dfar7 dfar6 dfar5 dfar4 dfar3 dfar2 dfar1 dfar0
+ dnear15 dnear14 dnear13 dnear12 dnear11 dnear10 dnear9 dnear8 dnear7 dnear6 dnear5 dnear4 dnear3 dnear2 dnear1 dnear0
+ drf14 drf13 drf12 drf11 drf10 drf9 drf8 drf7 drf6 drf5 drf4 drf3 drf2 drf1 drf0 ] stimulus
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/digital/drift_stim.vvp"] delay=150n
abridge [ dsw1 dsw2 dsw3 dsw4
+ dst15 dst14 dst13 dst12 dst11 dst10 dst9 dst8 dst7 dst6 dst5 dst4 dst3 dst2 dst1 dst0
+ dfar15 dfar14 dfar13 dfar12 dfar11 dfar10 dfar9 dfar8 dfar7 dfar6 dfar5 dfar4 dfar3 dfar2 dfar1 dfar0
+ dnear15 dnear14 dnear13 dnear12 dnear11 dnear10 dnear9 dnear8 dnear7 dnear6 dnear5 dnear4 dnear3 dnear2 dnear1 dnear0
+ drf14 drf13 drf12 drf11 drf10 drf9 drf8 drf7 drf6 drf5 drf4 drf3 drf2 drf1 drf0 ]
+ [ d_sw1 d_sw2 d_sw3 d_sw4
+ d_st15 d_st14 d_st13 d_st12 d_st11 d_st10 d_st9 d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+ d_far15 d_far14 d_far13 d_far12 d_far11 d_far10 d_far9 d_far8 d_far7 d_far6 d_far5 d_far4 d_far3 d_far2 d_far1 d_far0
+ d_near15 d_near14 d_near13 d_near12 d_near11 d_near10 d_near9 d_near8 d_near7 d_near6 d_near5 d_near4 d_near3 d_near2 d_near1 d_near0
+ d_rf14 d_rf13 d_rf12 d_rf11 d_rf10 d_rf9 d_rf8 d_rf7 d_rf6 d_rf5 d_rf4 d_rf3 d_rf2 d_rf1 d_rf0 ] levels

* D = 16
xfar
+ d_st15 d_st14 d_st13 d_st12 d_st11 d_st10 d_st9 d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+ d_far15 d_far14 d_far13 d_far12 d_far11 d_far10 d_far9 d_far8 d_far7 d_far6 d_far5 d_far4 d_far3 d_far2 d_far1 d_far0
+ d_rf14 d_rf13 d_rf12 d_rf11 d_rf10 d_rf9 d_rf8 d_rf7 d_rf6 d_rf5 d_rf4 d_rf3 d_rf2 d_rf1 d_rf0
+ d_sw1 d_sw2 d_sw3 d_sw4 sw1_far sw2_far sw3_far sw4_far match_far match_b_far vdd_row vdd_io 0 row_bench

* D = 0
xnear
+ d_st15 d_st14 d_st13 d_st12 d_st11 d_st10 d_st9 d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+ d_near15 d_near14 d_near13 d_near12 d_near11 d_near10 d_near9 d_near8 d_near7 d_near6 d_near5 d_near4 d_near3 d_near2 d_near1 d_near0
+ d_rf14 d_rf13 d_rf12 d_rf11 d_rf10 d_rf9 d_rf8 d_rf7 d_rf6 d_rf5 d_rf4 d_rf3 d_rf2 d_rf1 d_rf0
+ d_sw1 d_sw2 d_sw3 d_sw4 sw1_near sw2_near sw3_near sw4_near match_near match_b_near vdd_row vdd_io 0 row_bench

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=9
save xfar.xrow.fg sw2_far sw3_far xnear.xrow.fg sw2_near sw3_near
tran 1n 163u 0 100n
let fg = v(xfar.xrow.fg)
let sw2 = v(sw2_far)
let sw3 = v(sw3_far)
wrdata drift_far.txt fg sw2 sw3
let fg = v(xnear.xrow.fg)
let sw2 = v(sw2_near)
let sw3 = v(sw3_near)
wrdata drift_near.txt fg sw2 sw3
.endc
.end
