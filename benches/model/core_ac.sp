Orcham model parameters from the drawn core: capacitances, trip point and node leakage

* OPTIONS
* gmin is lowered from 1e-12 so that it adds about 1 fA per junction on fg, not 1 pA
.option gmin=1e-15

* PARAMETERS
.param phase1=1 phase2=0 phase3=0   ; switch levels, auto-zero first
.param rforce=1e12                  ; fg left to the loop, then forced
.param vforce=0.8                   ; forced fg level, set to the trip point

* SUPPLIES
vcore vdd_core 0 {vdd}
vio vdd_io 0 {vdd}

* PHASES
vsw1 d_sw1 0 {phase1 * vdd}
vsw2 d_sw2 0 {phase2 * vdd}
vsw3 d_sw3 0 {phase3 * vdd}
vsw4 d_sw4 0 0
xsw1 d_sw1 0 0 vdd_io vdd_io sw1 sky130_fd_sc_hd__buf_2
xsw2 d_sw2 0 0 vdd_io vdd_io sw2 sky130_fd_sc_hd__buf_2
xsw3 d_sw3 0 0 vdd_io vdd_io sw3 sky130_fd_sc_hd__buf_2
xsw4 d_sw4 0 0 vdd_io vdd_io sw4 sky130_fd_sc_hd__buf_2

* PLATES
* data plates at VDD and the others at VSS, their idle levels. Each source is an
* AC ground, so the current it takes while fg moves gives that plate's capacitance
vbd15 bd[15] 0 {vdd}
vbd14 bd[14] 0 {vdd}
vbd13 bd[13] 0 {vdd}
vbd12 bd[12] 0 {vdd}
vbd11 bd[11] 0 {vdd}
vbd10 bd[10] 0 {vdd}
vbd9 bd[9] 0 {vdd}
vbd8 bd[8] 0 {vdd}
vbd7 bd[7] 0 {vdd}
vbd6 bd[6] 0 {vdd}
vbd5 bd[5] 0 {vdd}
vbd4 bd[4] 0 {vdd}
vbd3 bd[3] 0 {vdd}
vbd2 bd[2] 0 {vdd}
vbd1 bd[1] 0 {vdd}
vbd0 bd[0] 0 {vdd}
vbr14 br[14] 0 0
vbr13 br[13] 0 0
vbr12 br[12] 0 0
vbr11 br[11] 0 0
vbr10 br[10] 0 0
vbr9 br[9] 0 0
vbr8 br[8] 0 0
vbr7 br[7] 0 0
vbr6 br[6] 0 0
vbr5 br[5] 0 0
vbr4 br[4] 0 0
vbr3 br[3] 0 0
vbr2 br[2] 0 0
vbr1 br[1] 0 0
vbr0 br[0] 0 0
vbo bo 0 0

* NODE
rforce fg fg_force {rforce}
vfg fg_force 0 {vforce} ac 1

* CORE AND ITS LOAD
xcore fg
+ bd[15] bd[14] bd[13] bd[12] bd[11] bd[10] bd[9] bd[8] bd[7] bd[6] bd[5] bd[4] bd[3] bd[2] bd[1] bd[0]
+ br[14] br[13] br[12] br[11] br[10] br[9] br[8] br[7] br[6] br[5] br[4] br[3] br[2] br[1] br[0]
+ bo inv_out inv_ref sw1 sw2 sw3 vdd_core 0 orcham_core
.include $ROOT/build/netlist/sa_latch.spice
xlatch inv_ref inv_out sw4 sw3 match match_b sw3_core vdd_io 0 sa_latch

.control
set num_threads=1

* TRIP POINT
* auto-zero with the reset switch closed and fg free
op
let value = v(fg)
set trip = "$&value"
echo "trip_v = $trip"

* CAPACITANCE
* equalize state (sw1 = sw3 = 1, sw2 = 1) with fg forced to the trip point, so the
* inverter's input capacitance is the one that the unit step sees
alterparam phase2 = 1
alterparam phase3 = 1
alterparam rforce = 1e-3
alterparam vforce = $trip
reset
ac lin 1 1meg 1meg
let c_total = -imag(i(vfg)) / (2 * pi * frequency) * 1e15
echo "total_ff = $&c_total"
let c_bd15 = imag(i(vbd15)) / (2 * pi * frequency) * 1e15
let c_bd14 = imag(i(vbd14)) / (2 * pi * frequency) * 1e15
let c_bd13 = imag(i(vbd13)) / (2 * pi * frequency) * 1e15
let c_bd12 = imag(i(vbd12)) / (2 * pi * frequency) * 1e15
let c_bd11 = imag(i(vbd11)) / (2 * pi * frequency) * 1e15
let c_bd10 = imag(i(vbd10)) / (2 * pi * frequency) * 1e15
let c_bd9 = imag(i(vbd9)) / (2 * pi * frequency) * 1e15
let c_bd8 = imag(i(vbd8)) / (2 * pi * frequency) * 1e15
let c_bd7 = imag(i(vbd7)) / (2 * pi * frequency) * 1e15
let c_bd6 = imag(i(vbd6)) / (2 * pi * frequency) * 1e15
let c_bd5 = imag(i(vbd5)) / (2 * pi * frequency) * 1e15
let c_bd4 = imag(i(vbd4)) / (2 * pi * frequency) * 1e15
let c_bd3 = imag(i(vbd3)) / (2 * pi * frequency) * 1e15
let c_bd2 = imag(i(vbd2)) / (2 * pi * frequency) * 1e15
let c_bd1 = imag(i(vbd1)) / (2 * pi * frequency) * 1e15
let c_bd0 = imag(i(vbd0)) / (2 * pi * frequency) * 1e15
let c_data = c_bd15 + c_bd14 + c_bd13 + c_bd12 + c_bd11 + c_bd10 + c_bd9 + c_bd8 + c_bd7 + c_bd6 + c_bd5 + c_bd4 + c_bd3 + c_bd2 + c_bd1 + c_bd0
echo "data_ff = $&c_data"
let value = c_bd15
echo "unit_ff 15 = $&value"
let value = c_bd8
echo "unit_ff 8 = $&value"
let value = c_bd0
echo "unit_ff 0 = $&value"

* LEAKAGE
* idle state (sw1 = 0, sw2 = 1, sw3 = 0) with fg held at the trip point; the
* current is taken from a transient, as the idle operating point may not hold
alterparam phase1 = 0
alterparam phase3 = 0
reset
tran 10n 3u
meas tran leak avg i(vfg) from=2u to=3u
let value = leak * 1e12
echo "leak_pa = $&value"
.endc
.end
