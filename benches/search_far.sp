Orcham far search: 34 searches at 100 kS/s, each far miss after a match

* SUPPLIES
* the row and the drivers of its inputs have separate sources, so power is split
vrow vdd_row 0 {vdd}
vio vdd_io 0 {vdd}

* SEQUENCER AND HOST
* d_cosim cannot take back a step, so its output delay is kept above the largest
* time step: no analog step then spans a digital event, and every wire moves 150 ns late
* even searches match at D = R, and odd ones miss at D = 2 to 16 with R = 0, then at
* D = 15 and 16 with R = 7, so the latch holds match before every far miss
adigital null [ dsw1 dsw2 dsw3 dsw4
+ dst15 dst14 dst13 dst12 dst11 dst10 dst9 dst8 dst7 dst6 dst5 dst4 dst3 dst2 dst1 dst0
+ dlv15 dlv14 dlv13 dlv12 dlv11 dlv10 dlv9 dlv8 dlv7 dlv6 dlv5 dlv4 dlv3 dlv2 dlv1 dlv0
+ drf14 drf13 drf12 drf11 drf10 drf9 drf8 drf7 drf6 drf5 drf4 drf3 drf2 drf1 drf0 ] stimulus
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/digital/search_far_stim.vvp"] delay=150n

* SEARCH COUNT
.control
set searches = 34
.endc

* BRIDGES, ROW, ITS INPUT BUFFERS AND ITS LOAD, AND THE RUN
.include $ROOT/benches/lib/search_run.spice
.end
