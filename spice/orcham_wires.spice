.subckt orcham_wires fg
+ bd[15] bd[14] bd[13] bd[12] bd[11] bd[10] bd[9] bd[8] bd[7] bd[6] bd[5] bd[4] bd[3] bd[2] bd[1] bd[0]
+ br[14] br[13] br[12] br[11] br[10] br[9] br[8] br[7] br[6] br[5] br[4] br[3] br[2] br[1] br[0] bo
+ inv_out inv_ref sw1 sw2 sw3 sw4 sw3_core VSS

* every value here is an estimate from the planned floorplan, not an extraction.
* fg and the lines inside the drawn core come from its extraction, so fg has no load here

* BOTTOM-PLATE LINES
* about 30 um of metal 3 from each driver to its pin on the core's edge
cbd15 bd[15] VSS 3f
cbd14 bd[14] VSS 3f
cbd13 bd[13] VSS 3f
cbd12 bd[12] VSS 3f
cbd11 bd[11] VSS 3f
cbd10 bd[10] VSS 3f
cbd9 bd[9] VSS 3f
cbd8 bd[8] VSS 3f
cbd7 bd[7] VSS 3f
cbd6 bd[6] VSS 3f
cbd5 bd[5] VSS 3f
cbd4 bd[4] VSS 3f
cbd3 bd[3] VSS 3f
cbd2 bd[2] VSS 3f
cbd1 bd[1] VSS 3f
cbd0 bd[0] VSS 3f
cbr14 br[14] VSS 3f
cbr13 br[13] VSS 3f
cbr12 br[12] VSS 3f
cbr11 br[11] VSS 3f
cbr10 br[10] VSS 3f
cbr9 br[9] VSS 3f
cbr8 br[8] VSS 3f
cbr7 br[7] VSS 3f
cbr6 br[6] VSS 3f
cbr5 br[5] VSS 3f
cbr4 br[4] VSS 3f
cbr3 br[3] VSS 3f
cbr2 br[2] VSS 3f
cbr1 br[1] VSS 3f
cbr0 br[0] VSS 3f
cbo bo VSS 3f

* INVERTER TO LATCH
cinv_out inv_out VSS 3f
cinv_ref inv_ref VSS 3f

* PHASE LINES
* about 150 um of metal 2 along the row
csw1 sw1 VSS 15f
csw2 sw2 VSS 15f
csw3 sw3 VSS 20f
csw4 sw4 VSS 15f

* LATCH TO CORE
* about 40 um of metal 2 from the latch's power-off gate to the core's sw3 pin
csw3_core sw3_core VSS 4f

.ends orcham_wires
