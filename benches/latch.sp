sa_latch decisions around the replica trip point

* the latch's schematic, since the row is signed off as its drawn tile
.include $ROOT/build/netlist/sa_latch.spice

* PARAMETERS
.param vtrip = 0.55        ; replica trip point at ss_cold
.param rsource = 45        ; res_high_po_0p35 length in um, about 50 kOhm

* SUPPLIES
Vlatch vdd_latch 0 {vdd}
Vdigital vdd_digital 0 {vdd}

* CLOCK
* One 100 ns pulse every period, repeated from the first rising edge
Vclock clk_source 0 PWL(0 0 1u 0 1.0005u {vdd} 1.1u {vdd} 1.1005u 0 3u 0) r=1u
Xclock clk_source 0 0 vdd_digital vdd_digital clk sky130_fd_sc_hd__buf_2

* SW3
* high for the three ticks before each fire and through it, as in a search
Vsw3 sw3_source 0 PWL(0 0 0.7u 0 0.7005u {vdd} 1u {vdd} 1.1u {vdd} 1.1005u 0 2.7u 0 2.7005u {vdd} 3u {vdd}) r=1u
Xsw3 sw3_source 0 0 vdd_digital vdd_digital sw3 sky130_fd_sc_hd__buf_2

* INPUTS
* inn steps one period before each decision. The first decision presets match low,
* then every decision flips it so each one gives a measurable output edge.
Vinp inp_drive 0 {vtrip}
Vinn inn_drive 0 PWL(
+ 0     {vtrip+0.1}
+ 2u    {vtrip+0.1}    2.05u  {vtrip-0.1}
+ 4u    {vtrip-0.1}    4.05u  {vtrip+0.005}
+ 6u    {vtrip+0.005}  6.05u  {vtrip-0.005}
+ 8u    {vtrip-0.005}  8.05u  {vtrip+0.001}
+ 10u   {vtrip+0.001}  10.05u {vtrip-0.001}
+ 12u   {vtrip-0.001}  12.05u {vtrip+0.1}
+ 14u   {vtrip+0.1}    14.05u {vtrip-0.001}
+ 16u   {vtrip-0.001}  16.05u {vtrip+0.001}
+ 18u   {vtrip+0.001}  18.05u {vtrip-0.005}
+ 20u   {vtrip-0.005}  20.05u {vtrip+0.005})
Xsource_p inp_drive inp 0 sky130_fd_pr__res_high_po_0p35 L={rsource} mult=1
Xsource_n inn_drive inn 0 sky130_fd_pr__res_high_po_0p35 L={rsource} mult=1

* DEVICE UNDER TEST
Xdut inp inn clk sw3 match match_b sw3_core vdd_latch 0 sa_latch

* LOADS
Xload_p match 0 0 vdd_digital vdd_digital match_next sky130_fd_sc_hd__inv_1
Xload_n match_b 0 0 vdd_digital vdd_digital match_b_next sky130_fd_sc_hd__inv_1
Xload_core sw3_core 0 0 vdd_digital vdd_digital sw3_core_next sky130_fd_sc_hd__inv_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(inn) v(inn_drive) v(match) v(vdd_latch) i(Vlatch) i(Vinn) v(xdut.track) v(xdut.track_b) v(sw3_core)
tran 0.5n 23u 0 5n

* DECISIONS
* match must be 1 exactly when inp is above inn, so the expected level alternates 0, 1, 0, ...
* A delay is taken only where this decision and the one before are right, because only then
* must match toggle. With mismatch samples the small cases can fail without voiding the run.
meas tran supply find v(vdd_latch) at=100n
let half = supply/2
let cases = 11
let correct = 0
let timed = 0
let delay_worst = 0
let previous_right = 0
let k = 0
while k < cases
  let expected = k - 2*floor(k/2)
  let t_fire = 1u + k*2u
  let t_hold = t_fire + 1.9u
  let t_start = t_fire - 20n
  unlet level
  meas tran level find v(match) at=$&t_hold
  let right = (level gt half) eq expected
  let correct = correct + right
  if right * previous_right
    unlet delay
    if expected eq 1
      meas tran delay trig v(clk) val=$&half rise=1 td=$&t_start targ v(match) val=$&half rise=1 td=$&t_start
    else
      meas tran delay trig v(clk) val=$&half rise=1 td=$&t_start targ v(match) val=$&half fall=1 td=$&t_start
    end
    let timed = timed + 1
    if delay gt delay_worst
      let delay_worst = delay
    end
  end
  let previous_right = right
  let k = k + 1
end

* KICKBACK
* Taken only while clk is high, so the input steps between decisions do not count.
* kick_fc is the net charge that inn takes from its source in one decision, which a
* high-impedance inv_out would keep.
let window = v(clk) gt half
let excursion = abs(v(inn) - v(inn_drive)) * window
let kick = vecmax(excursion)
let charge_worst = 0
let k = 0
while k < cases
  let t_fire = 1u + k*2u
  let t_end = t_fire + 100n
  unlet charge
  meas tran charge integ i(Vinn) from=$&t_fire to=$&t_end
  if abs(charge) gt charge_worst
    let charge_worst = abs(charge)
  end
  let k = k + 1
end

* POWER-OFF
* The inverters must stay powered until both isolation gates are off. A gate
* counts as off once its control is within 10 % of the supply from its off
* rail (track low for the NMOS, track_b high for the PMOS), and the margin is timed
* from the later of the two to sw3_core falling through half the supply.
let lead_worst = 1
let low = supply/10
let high = supply - low
let k = 0
while k < cases
  let t_start = 1u + k*2u - 20n
  unlet off_n
  unlet off_p
  unlet unpowered
  meas tran off_n when v(xdut.track)=$&low fall=1 td=$&t_start
  meas tran off_p when v(xdut.track_b)=$&high rise=1 td=$&t_start
  meas tran unpowered when v(sw3_core)=$&half fall=1 td=$&t_start
  let isolated = off_n
  if off_p gt off_n
    let isolated = off_p
  end
  let lead = unpowered - isolated
  if lead lt lead_worst
    let lead_worst = lead
  end
  let k = k + 1
end

* IDLE CURRENT
* between sw3 falling after one fire and rising before the next
meas tran idle avg i(Vlatch) from=21.5u to=22.5u

* A run with no timed decision leaves delay_ns undefined, so its print fails
if timed gt 0
  let delay_ns = delay_worst*1e9
end
let kick_mv = kick*1e3
let kick_fc = charge_worst*1e15
let poweroff_ns = lead_worst*1e9
let idle_na = -idle*1e9
print correct delay_ns kick_mv kick_fc poweroff_ns idle_na
.endc
.end
