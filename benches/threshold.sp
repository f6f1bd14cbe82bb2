Orcham threshold error after auto-zero, trim by charge

.param reference=15

* INTEGRATION
* trapezoidal integration rings fg by 1 to 2 mV in the equalize tick, where the
* step is read at one instant, so the deck integrates by gear
.option method=gear

* SUPPLIES
vrow vdd_row 0 {vdd}
vio vdd_io 0 {vdd}

* PHASES
* The run starts in the auto-zero state, so the operating point already holds
* fg at the trip point and a 4-tick auto-zero releases it. Then one 1.1 us block
* per trial from 0.6 us on, a 4-tick auto-zero and the measured search, repeated.
* The fire tick ends 1 ns early and the next block's auto-zero starts 1 ns after
* it, as when the sequencer serves an auto-zero right after a search
vsw1 d_sw1 0 pwl(0 {vdd} 500n {vdd} 501n 0
+ 600n 0 601n {vdd} 1200n {vdd} 1201n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0 1700n 0) r=600n
vsw2 d_sw2 0 pwl(0 0 400n 0 401n {vdd}
+ 600n {vdd} 700n {vdd} 701n 0 1100n 0 1101n {vdd} 1700n {vdd}) r=600n
vsw3 d_sw3 0 pwl(0 0 600n 0 1300n 0 1301n {vdd} 1699n {vdd} 1700n 0) r=600n
vsw4 d_sw4 0 pwl(0 0 600n 0 1600n 0 1601n {vdd} 1699n {vdd} 1700n 0) r=600n
xsw1 d_sw1 0 0 vdd_io vdd_io sw1 sky130_fd_sc_hd__buf_2
xsw2 d_sw2 0 0 vdd_io vdd_io sw2 sky130_fd_sc_hd__buf_2
xsw3 d_sw3 0 0 vdd_io vdd_io sw3 sky130_fd_sc_hd__buf_2
xsw4 d_sw4 0 0 vdd_io vdd_io sw4 sky130_fd_sc_hd__buf_2

* PATTERN
* distance R (reference) and D = R, or R + 1 while vstep is at VDD. The
* mismatched live bits fill from the top, so at R = 15 every capacitor moves and
* the ratio error of the array is at its largest. The data stay put during a
* search, so each bit comes from a DC level through a buffer's 1 kOhm, not
* from a kit buffer of its own, which would double the run time
vstep step 0 dc 0
vstored15 stored_src[15] 0 0
vstored14 stored_src[14] 0 0
vstored13 stored_src[13] 0 0
vstored12 stored_src[12] 0 0
vstored11 stored_src[11] 0 0
vstored10 stored_src[10] 0 0
vstored9 stored_src[9] 0 0
vstored8 stored_src[8] 0 0
vstored7 stored_src[7] 0 0
vstored6 stored_src[6] 0 0
vstored5 stored_src[5] 0 0
vstored4 stored_src[4] 0 0
vstored3 stored_src[3] 0 0
vstored2 stored_src[2] 0 0
vstored1 stored_src[1] 0 0
vstored0 stored_src[0] 0 0
vlive15 live_base[15] 0 {vdd * (15 > 15 - reference)}
vlive14 live_base[14] 0 {vdd * (14 > 15 - reference)}
vlive13 live_base[13] 0 {vdd * (13 > 15 - reference)}
vlive12 live_base[12] 0 {vdd * (12 > 15 - reference)}
vlive11 live_base[11] 0 {vdd * (11 > 15 - reference)}
vlive10 live_base[10] 0 {vdd * (10 > 15 - reference)}
vlive9 live_base[9] 0 {vdd * (9 > 15 - reference)}
vlive8 live_base[8] 0 {vdd * (8 > 15 - reference)}
vlive7 live_base[7] 0 {vdd * (7 > 15 - reference)}
vlive6 live_base[6] 0 {vdd * (6 > 15 - reference)}
vlive5 live_base[5] 0 {vdd * (5 > 15 - reference)}
vlive4 live_base[4] 0 {vdd * (4 > 15 - reference)}
vlive3 live_base[3] 0 {vdd * (3 > 15 - reference)}
vlive2 live_base[2] 0 {vdd * (2 > 15 - reference)}
vlive1 live_base[1] 0 {vdd * (1 > 15 - reference)}
vlive0 live_base[0] 0 {vdd * (0 > 15 - reference)}
elive15 live_src[15] live_base[15] step 0 {15 == 15 - reference}
elive14 live_src[14] live_base[14] step 0 {14 == 15 - reference}
elive13 live_src[13] live_base[13] step 0 {13 == 15 - reference}
elive12 live_src[12] live_base[12] step 0 {12 == 15 - reference}
elive11 live_src[11] live_base[11] step 0 {11 == 15 - reference}
elive10 live_src[10] live_base[10] step 0 {10 == 15 - reference}
elive9 live_src[9] live_base[9] step 0 {9 == 15 - reference}
elive8 live_src[8] live_base[8] step 0 {8 == 15 - reference}
elive7 live_src[7] live_base[7] step 0 {7 == 15 - reference}
elive6 live_src[6] live_base[6] step 0 {6 == 15 - reference}
elive5 live_src[5] live_base[5] step 0 {5 == 15 - reference}
elive4 live_src[4] live_base[4] step 0 {4 == 15 - reference}
elive3 live_src[3] live_base[3] step 0 {3 == 15 - reference}
elive2 live_src[2] live_base[2] step 0 {2 == 15 - reference}
elive1 live_src[1] live_base[1] step 0 {1 == 15 - reference}
elive0 live_src[0] live_base[0] step 0 {0 == 15 - reference}
vref14 ref_src[14] 0 {vdd * (14 < reference)}
vref13 ref_src[13] 0 {vdd * (13 < reference)}
vref12 ref_src[12] 0 {vdd * (12 < reference)}
vref11 ref_src[11] 0 {vdd * (11 < reference)}
vref10 ref_src[10] 0 {vdd * (10 < reference)}
vref9 ref_src[9] 0 {vdd * (9 < reference)}
vref8 ref_src[8] 0 {vdd * (8 < reference)}
vref7 ref_src[7] 0 {vdd * (7 < reference)}
vref6 ref_src[6] 0 {vdd * (6 < reference)}
vref5 ref_src[5] 0 {vdd * (5 < reference)}
vref4 ref_src[4] 0 {vdd * (4 < reference)}
vref3 ref_src[3] 0 {vdd * (3 < reference)}
vref2 ref_src[2] 0 {vdd * (2 < reference)}
vref1 ref_src[1] 0 {vdd * (1 < reference)}
vref0 ref_src[0] 0 {vdd * (0 < reference)}

* SOURCE IMPEDANCE
rs_stored15 stored_src[15] stored[15] 1k
rs_stored14 stored_src[14] stored[14] 1k
rs_stored13 stored_src[13] stored[13] 1k
rs_stored12 stored_src[12] stored[12] 1k
rs_stored11 stored_src[11] stored[11] 1k
rs_stored10 stored_src[10] stored[10] 1k
rs_stored9 stored_src[9] stored[9] 1k
rs_stored8 stored_src[8] stored[8] 1k
rs_stored7 stored_src[7] stored[7] 1k
rs_stored6 stored_src[6] stored[6] 1k
rs_stored5 stored_src[5] stored[5] 1k
rs_stored4 stored_src[4] stored[4] 1k
rs_stored3 stored_src[3] stored[3] 1k
rs_stored2 stored_src[2] stored[2] 1k
rs_stored1 stored_src[1] stored[1] 1k
rs_stored0 stored_src[0] stored[0] 1k
rs_live15 live_src[15] live[15] 1k
rs_live14 live_src[14] live[14] 1k
rs_live13 live_src[13] live[13] 1k
rs_live12 live_src[12] live[12] 1k
rs_live11 live_src[11] live[11] 1k
rs_live10 live_src[10] live[10] 1k
rs_live9 live_src[9] live[9] 1k
rs_live8 live_src[8] live[8] 1k
rs_live7 live_src[7] live[7] 1k
rs_live6 live_src[6] live[6] 1k
rs_live5 live_src[5] live[5] 1k
rs_live4 live_src[4] live[4] 1k
rs_live3 live_src[3] live[3] 1k
rs_live2 live_src[2] live[2] 1k
rs_live1 live_src[1] live[1] 1k
rs_live0 live_src[0] live[0] 1k
rs_ref14 ref_src[14] ref[14] 1k
rs_ref13 ref_src[13] ref[13] 1k
rs_ref12 ref_src[12] ref[12] 1k
rs_ref11 ref_src[11] ref[11] 1k
rs_ref10 ref_src[10] ref[10] 1k
rs_ref9 ref_src[9] ref[9] 1k
rs_ref8 ref_src[8] ref[8] 1k
rs_ref7 ref_src[7] ref[7] 1k
rs_ref6 ref_src[6] ref[6] 1k
rs_ref5 ref_src[5] ref[5] 1k
rs_ref4 ref_src[4] ref[4] 1k
rs_ref3 ref_src[3] ref[3] 1k
rs_ref2 ref_src[2] ref[2] 1k
rs_ref1 ref_src[1] ref[1] 1k
rs_ref0 ref_src[0] ref[0] 1k

* TRIM
* one unit of kit capacitors on fg. Its plate sits at the trial's level from
* the start of the block's auto-zero (at VDD from the start of the run) and
* steps to 0 V with sw3 of the measured search, and the decision turns near a
* level of VDD / 2. The level is the gain of etrim on a 0 or 1 V gate. It is
* changed between blocks while the gate holds the plate at 0 V, so the change
* never reaches fg by itself. A behavioural source in its place made the
* transient of the drawn core many times slower. The capacitors reach fg by its
* flattened name, as the row has no fg port. The trim unit lacks the plate-line
* coupling of a drawn unit, so its own step is measured at the full trim and
* the error is scaled by it
vgate gate 0 pwl(0 1 600n 1 1300n 1 1301n 0 1699n 0 1700n 1) r=600n
etrim trim 0 gate 0 {vdd}
xtrim1 xrow.fg trim sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1
xtrim2 xrow.fg trim sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1

* ROW AND ITS LOAD
xrow
+ stored[15] stored[14] stored[13] stored[12] stored[11] stored[10] stored[9] stored[8] stored[7] stored[6] stored[5] stored[4] stored[3] stored[2] stored[1] stored[0]
+ live[15] live[14] live[13] live[12] live[11] live[10] live[9] live[8] live[7] live[6] live[5] live[4] live[3] live[2] live[1] live[0]
+ ref[14] ref[13] ref[12] ref[11] ref[10] ref[9] ref[8] ref[7] ref[6] ref[5] ref[4] ref[3] ref[2] ref[1] ref[0]
+ sw1 sw2 sw3 sw4 match match_b vdd_row 0 orcham_row
xload_match match 0 0 vdd_io vdd_io load_match sky130_fd_sc_hd__inv_1
xload_match_b match_b 0 0 vdd_io vdd_io load_match_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
save xrow.fg match vdd_row

* FULL TRIM
* D = R with the trim plate at VDD from the start, for the trim step. fg is read
* at the end of the equalize tick, with inv_out held at inv_ref, and the
* decision 90 ns after sw4 rises. Each block ends at a stop 5 ns before the next
* one, after its search, where the next trial is set up. Blocks are ordered so that
* the trim level never rises by more than half a unit step between blocks,
* because fg then starts its 4-tick auto-zero that far above the trip point and
* at ss_cold keeps about 0.3 % of it
stop when time > 1.695u
* the last trial stops the run, and 26.3 us holds the longest search (23 blocks)
tran 1n 26.3u 0 20n
let value = v(vdd_row)[0]
set supply = "$&value"
meas tran fg_full find v(xrow.fg) at=1.395u
meas tran latched find v(match) at=1.69u
if latched > $supply / 2
  echo "trial $supply 1"
else
  echo "trial $supply 0"
end
unlet latched

* LATER TRIALS
* block 1 at D = R and no trim, block 2 at D = R + 1 for the unit step, then a
* bisection on a grid of VDD / 128, about 0.4 mV on fg, between the no-trim
* trial (1) and the full-trim trial (0). The decisions near the flip move by one
* to four cells of VDD / 256 with the trials before them, so a finer grid reads no
* truer figure. The bisection starts in a window of 8 cells about
* the trim of zero error and skips the trials outside it. A window edge that
* was never tried is tried once the window is used up, and a flip beyond it
* opens a window of twice the width on that side. Each sample ends in one cell
* of the grid, as a bisection over the whole range would
let low = 0
let high = 128
set block = 1
while high - low > 1
  set trim = 0
  if $block = 2
    alter vstep dc = $supply
  else
    alter vstep dc = 0
  end
  if $block > 2
    if top - bottom > 1
      let cell = floor((bottom + top) / 2)
    else
      if bottom > low
        let cell = bottom
      else
        let cell = top
      end
    end
    let value = cell * $supply / 128
    set trim = "$&value"
  end
  alter etrim gain = $trim
  let start = 0.6e-6 + 1.1e-6 * $block
  let value = start + 1.095e-6
  delete all
  stop when time > $&value
  resume
  let value = start + 0.795e-6
  meas tran fg_value find v(xrow.fg) at=$&value
  let value = start + 1.09e-6
  meas tran latched find v(match) at=$&value
  if $block = 1
    let fg_near = fg_value
    let trim_step = (fg_near - fg_full) * 1000
    echo "trim_step_mv = $&trim_step"
  end
  if $block = 2
    let step = (fg_near - fg_value) * 1000
    echo "step_mv = $&step"

    * first window
    let width = 8
    let centre = floor(64 * step / trim_step + 0.5)
    let bottom = centre - width / 2
    let top = centre + width / 2
    if bottom < low
      let bottom = low
    end
    if top > high
      let top = high
    end
  else
    if latched > $supply / 2
      set decision = 1
      if $block > 2
        let low = cell
        if cell = top
          let width = width * 2
          let top = cell + width
          if top > high
            let top = high
          end
        end
        let bottom = cell
      end
    else
      set decision = 0
      if $block > 2
        let high = cell
        if cell = bottom
          let width = width * 2
          let bottom = cell - width
          if bottom < low
            let bottom = low
          end
        end
        let top = cell
      end
    end
    echo "trial $trim $decision"
  end
  unlet fg_value latched
  let value = $block + 1
  set block = "$&value"
end
.endc
.end
