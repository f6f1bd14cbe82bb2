* BRIDGES
* edges of 100 ps instead of the 1 ns default, then kit buffers give the real ones
abridge [ dsw1 dsw2 dsw3 dsw4
+ dst15 dst14 dst13 dst12 dst11 dst10 dst9 dst8 dst7 dst6 dst5 dst4 dst3 dst2 dst1 dst0
+ dlv15 dlv14 dlv13 dlv12 dlv11 dlv10 dlv9 dlv8 dlv7 dlv6 dlv5 dlv4 dlv3 dlv2 dlv1 dlv0
+ drf14 drf13 drf12 drf11 drf10 drf9 drf8 drf7 drf6 drf5 drf4 drf3 drf2 drf1 drf0 ]
+ [ d_sw1 d_sw2 d_sw3 d_sw4
+ d_st15 d_st14 d_st13 d_st12 d_st11 d_st10 d_st9 d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+ d_lv15 d_lv14 d_lv13 d_lv12 d_lv11 d_lv10 d_lv9 d_lv8 d_lv7 d_lv6 d_lv5 d_lv4 d_lv3 d_lv2 d_lv1 d_lv0
+ d_rf14 d_rf13 d_rf12 d_rf11 d_rf10 d_rf9 d_rf8 d_rf7 d_rf6 d_rf5 d_rf4 d_rf3 d_rf2 d_rf1 d_rf0 ] levels
.model levels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ROW, ITS INPUT BUFFERS AND ITS LOAD
.include $ROOT/benches/lib/row_drivers.spice
.include $ROOT/benches/lib/row_bench.spice
xbench
+ d_st15 d_st14 d_st13 d_st12 d_st11 d_st10 d_st9 d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+ d_lv15 d_lv14 d_lv13 d_lv12 d_lv11 d_lv10 d_lv9 d_lv8 d_lv7 d_lv6 d_lv5 d_lv4 d_lv3 d_lv2 d_lv1 d_lv0
+ d_rf14 d_rf13 d_rf12 d_rf11 d_rf10 d_rf9 d_rf8 d_rf7 d_rf6 d_rf5 d_rf4 d_rf3 d_rf2 d_rf1 d_rf0
+ d_sw1 d_sw2 d_sw3 d_sw4 sw1 sw2 sw3 sw4 match match_b vdd_row vdd_io 0 row_bench

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=7
save sw3 sw4 match match_b vrow#branch vio#branch vdd_row

* STOP AT THE FIRST WRONG DECISION
* search k starts 5 us + k x 10 us in, and match holds its decision until the next
* fire, so each decision is read 1 us before the next search starts. A wrong one
* ends the run there and names the search in search_stopped.txt, and the
* measurement counts every search from it on as wrong, so a row that decides
* wrong costs the searches up to its first miss, not all of them. Even searches
* match and odd ones miss
let k = 0
let check = 14e-6
let stop_time = 6e-6 + $searches * 10e-6
stop when time > 14u
tran 1n $&stop_time 0 100n
let value = v(vdd_row)[0]
set supply = "$&value"
let stopped = 0
while k < $searches
  meas tran held find v(match) at=$&check
  let odd = k - 2 * floor(k / 2)
  if odd = 0 & held < $supply / 2
    let stopped = 1
  end
  if odd = 1 & held > $supply / 2
    let stopped = 1
  end
  unlet held
  if stopped = 1
    break
  end
  let k = k + 1
  let check = check + 10e-6
  delete all
  if k < $searches
    stop when time > $&check
  end
  resume
end
if stopped = 1
  echo "stopped_after = $&k" > search_stopped.txt
end
wrdata search.txt v(sw3) v(sw4) v(match) v(match_b) i(vrow) i(vio)
.endc
