.subckt orcham_row
+ stored[15] stored[14] stored[13] stored[12] stored[11] stored[10] stored[9] stored[8] stored[7] stored[6] stored[5] stored[4] stored[3] stored[2] stored[1] stored[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 match match_b VDD VSS

* DATA PLATE DRIVERS
xdata15 stored[15] live[15] sw3 bd[15] VDD VSS xor_driver
xdata14 stored[14] live[14] sw3 bd[14] VDD VSS xor_driver
xdata13 stored[13] live[13] sw3 bd[13] VDD VSS xor_driver
xdata12 stored[12] live[12] sw3 bd[12] VDD VSS xor_driver
xdata11 stored[11] live[11] sw3 bd[11] VDD VSS xor_driver
xdata10 stored[10] live[10] sw3 bd[10] VDD VSS xor_driver
xdata9 stored[9] live[9] sw3 bd[9] VDD VSS xor_driver
xdata8 stored[8] live[8] sw3 bd[8] VDD VSS xor_driver
xdata7 stored[7] live[7] sw3 bd[7] VDD VSS xor_driver
xdata6 stored[6] live[6] sw3 bd[6] VDD VSS xor_driver
xdata5 stored[5] live[5] sw3 bd[5] VDD VSS xor_driver
xdata4 stored[4] live[4] sw3 bd[4] VDD VSS xor_driver
xdata3 stored[3] live[3] sw3 bd[3] VDD VSS xor_driver
xdata2 stored[2] live[2] sw3 bd[2] VDD VSS xor_driver
xdata1 stored[1] live[1] sw3 bd[1] VDD VSS xor_driver
xdata0 stored[0] live[0] sw3 bd[0] VDD VSS xor_driver

* REFERENCE PLATE DRIVERS
xref14 ref[14] sw3 br[14] VDD VSS ref_driver
xref13 ref[13] sw3 br[13] VDD VSS ref_driver
xref12 ref[12] sw3 br[12] VDD VSS ref_driver
xref11 ref[11] sw3 br[11] VDD VSS ref_driver
xref10 ref[10] sw3 br[10] VDD VSS ref_driver
xref9 ref[9] sw3 br[9] VDD VSS ref_driver
xref8 ref[8] sw3 br[8] VDD VSS ref_driver
xref7 ref[7] sw3 br[7] VDD VSS ref_driver
xref6 ref[6] sw3 br[6] VDD VSS ref_driver
xref5 ref[5] sw3 br[5] VDD VSS ref_driver
xref4 ref[4] sw3 br[4] VDD VSS ref_driver
xref3 ref[3] sw3 br[3] VDD VSS ref_driver
xref2 ref[2] sw3 br[2] VDD VSS ref_driver
xref1 ref[1] sw3 br[1] VDD VSS ref_driver
xref0 ref[0] sw3 br[0] VDD VSS ref_driver

* OFFSET PLATE DRIVER
* code tied high, so the half-unit plate rises with every search
xoffset VDD sw3 bo VDD VSS ref_driver

* CORE
* the inverters' power and equalize take sw3 through the latch, which drops it
* in the fire tick once its inputs are isolated
xcore fg
+ bd[15] bd[14] bd[13] bd[12] bd[11] bd[10] bd[9] bd[8] bd[7] bd[6] bd[5] bd[4] bd[3] bd[2] bd[1] bd[0]
+ br[14] br[13] br[12] br[11] br[10] br[9] br[8] br[7] br[6] br[5] br[4] br[3] br[2] br[1] br[0] bo
+ inv_out inv_ref sw1 sw2 sw3_core VDD VSS orcham_core

* LATCH
* match is high when fg ends above its auto-zero level, so inv_out below inv_ref
xlatch inv_ref inv_out sw4 sw3 match match_b sw3_core VDD VSS sa_latch

.ends orcham_row
