Orcham model parameters from the drawn core: node offset after auto-zero

* OPTIONS
.option gmin=1e-15
.option reltol=1e-5

* SUPPLIES
vcore vdd_core 0 {vdd}
vio vdd_io 0 {vdd}

* PHASES
* a 16-tick auto-zero after power-up, released at 1.8 us while sw1 still powers
* the inverter, as the sequencer does
vsw1 d_sw1 0 pwl(0 0 100n 0 101n {vdd} 1900n {vdd} 1901n 0)
vsw2 d_sw2 0 pwl(0 {vdd} 200n {vdd} 201n 0 1800n 0 1801n {vdd})
vsw3 d_sw3 0 0
vsw4 d_sw4 0 0
xsw1 d_sw1 0 0 vdd_io vdd_io sw1 sky130_fd_sc_hd__buf_2
xsw2 d_sw2 0 0 vdd_io vdd_io sw2 sky130_fd_sc_hd__buf_2
xsw3 d_sw3 0 0 vdd_io vdd_io sw3 sky130_fd_sc_hd__buf_2
xsw4 d_sw4 0 0 vdd_io vdd_io sw4 sky130_fd_sc_hd__buf_2

* PLATES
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

* CORE AND ITS LOAD
xcore fg
+ bd[15] bd[14] bd[13] bd[12] bd[11] bd[10] bd[9] bd[8] bd[7] bd[6] bd[5] bd[4] bd[3] bd[2] bd[1] bd[0]
+ br[14] br[13] br[12] br[11] br[10] br[9] br[8] br[7] br[6] br[5] br[4] br[3] br[2] br[1] br[0]
+ bo inv_out inv_ref sw1 sw2 sw3 vdd_core 0 orcham_core
.include $ROOT/build/netlist/sa_latch.spice
xlatch inv_ref inv_out sw4 sw3 match match_b sw3_core vdd_io 0 sa_latch

.control
set num_threads=1
save fg
tran 1n 2u 0 10n
meas tran settled find v(fg) at=1.79u
meas tran released find v(fg) at=1.89u
let value = (released - settled) * 1000
echo "offset_mv = $&value"
.endc
.end
