namespace eval orcham {}

namespace eval orcham::latch_layout {

    # GEOMETRY HELPERS

    proc um {value} {
        return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc pin {name x1 y1 x2 y2 use} {
        rect metal2 $x1 $y1 $x2 $y2
        label $name c metal2
        port make
        port $name use $use
    }

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc via3 {x y} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    proc mcon {x y} {
        rect locali [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # Half width of the generated gate contact pad on metal 1
    proc pad_half {length} {
        return [expr {max(0.085, $length / 2.0 - 0.08) + 0.06}]
    }

    # Source and drain columns clear the gate pad by the metal 1 spacing
    proc column_offset {length} {
        return [expr {[pad_half $length] + 0.27}]
    }

    proc half_extent {length} {
        return [expr {[column_offset $length] + 0.13}]
    }

    # DEVICE PLACEMENT

    # The generators centre the poly, not the diffusion, so a one-sided gate
    # contact shifts the diffusion by the offsets below.
    proc place {name model width length x diffusion_bottom gate_side} {
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $width
        dict set params l $length
        dict set params nf 1
        dict set params guard 0
        dict set params topc [expr {$gate_side eq "top"}]
        dict set params botc [expr {$gate_side eq "bottom"}]
        if {[string match nfet* $model]} {
            set shift [expr {$gate_side eq "top" ? -0.155 : 0.155}]
        } else {
            set shift [expr {$gate_side eq "top" ? -0.18 : 0.18}]
        }

        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${model} $name {*}$params
        set definition [instance list celldef $name]
        select cell $name
        delete
        set y [expr {$diffusion_bottom + $width / 2.0 - $shift}]
        set instance [getcell $definition child 0 0 parent [um $x] [um $y]]
        select cell $instance
        identify $name
        select clear
    }

    # Capacitor with its centre at x y. The generator draws the metal 3 plate
    # 2.93 um either side of the centre for a 4 um side (1.93 um for 2 um).
    proc capacitor {name side x y} {
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $side
        dict set params l $side
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        set definition [instance list celldef $name]
        select cell $name
        delete
        set instance [getcell $definition child 0 0 parent [um $x] [um $y]]
        select cell $instance
        identify $name
        select clear
    }

    proc track_y {channel_y stripe level pitch} {
        return [expr {[dict get $channel_y $stripe] + $level * $pitch}]
    }

    # TRACK ASSIGNMENT
    # Constrained left-edge packing. Each level holds one metal 2 and one
    # local interconnect track. below is a list of pairs {low high}: where a
    # column of the lower row meets a column of another net from the upper
    # row, the lower row's net must sit on a lower level.
    proc assign_levels {spans below metal2_only} {
        set nets [lsort -command {apply {{a b} {
            upvar 1 spans spans
            set d [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
            expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}
        }}} [dict keys $spans]]
        set placed {}
        set level 0
        while {[llength $nets] > 0} {
            foreach layer {metal2 locali} {
                set right -1e9
                set waiting {}
                foreach net $nets {
                    lassign [dict get $spans $net] low high
                    set ready [expr {$low > $right + 0.5}]
                    if {$layer eq "locali" && [lsearch -exact $metal2_only $net] >= 0} {
                        set ready 0
                    }
                    foreach pair $below {
                        lassign $pair lower upper
                        if {$upper eq $net && ![dict exists $placed $lower]} {set ready 0}
                        if {$upper eq $net && [dict exists $placed $lower]
                                && [lindex [dict get $placed $lower] 0] >= $level} {set ready 0}
                    }
                    if {$ready} {
                        dict set placed $net [list $level $layer]
                        set right $high
                    } else {
                        lappend waiting $net
                    }
                }
                set nets $waiting
            }
            incr level
            if {$level > 40} {error "sa_latch: cyclic column constraints among $nets"}
        }
        return $placed
    }
}

# STRONGARM LATCH
# Three stripes, each two device rows around one routing channel, from the
# bottom: the clock and power-off logic, the input pair, and the StrongARM
# with its isolation gates, buffers and SR latch. Every channel level holds
# one metal 2 track and one local interconnect track. Nets that leave their
# channel rise on metal 3 lines. The four MIM capacitors sit over the logic
# with their bottom plates on VSS, and each top plate reaches the metal 3 line
# of its net on a metal 4 strap.
#
# SIZE AND PINS
# Cell 24.0 um wide and 21.365 um high, origin at the lower-left corner.
# Coordinates in um. The procedure returns the same figures.
#
#   pin       layer   edge    x               y
#   inp       metal2  top     1.93 to 2.33    20.965 to end
#   inn       metal2  top     4.43 to 4.83    20.965 to end
#   clk       metal2  right   22.585 to end   1.75 to 2.25
#   sw3       metal2  right   21.935 to end   4.925 to 5.425
#   sw3_core  metal2  right   21.285 to end   7.625 to 8.125
#   match     metal2  right   20.635 to end   12.035 to 12.535
#   match_b   metal2  right   19.985 to end   14.995 to 15.495
#   VSS       metal2  right   22.8 to end     0 to 1.0
#   VDD       metal2  right   22.8 to end     6.025 to 7.025

proc orcham::draw_sa_latch {} {
    set lib orcham::latch_layout

    # DEVICE STRIPES
    # Each stripe is a list of slots, a slot is the device of the lower row
    # and the device above it, both centred on one x. Fields are name, model,
    # W, L, left, gate, right. A device with all three terminals on the rail
    # is a dummy. Wide devices are split into parallel fingers, which LVS
    # merges.
    set logic {
        {{MCLKN    nfet_01v8 0.5  0.15 VSS         clk        clk_b}
         {MCLKP    pfet_01v8 1    0.15 VDD         clk        clk_b}}
        {{MLATEN   nfet_01v8 0.5  1    clk_late    clk_b      VSS}
         {MLATEP   pfet_01v8 1    1    clk_late    clk_b      VDD}}
        {{MFIREN2  nfet_01v8 1    0.15 VSS         clk_late   fire_stack}
         {MFIREP2  pfet_01v8 1    0.15 VDD         clk_late   fire_b}}
        {{MFIREN1  nfet_01v8 1    0.15 fire_stack  clk        fire_b}
         {MFIREP1  pfet_01v8 1    0.15 fire_b      clk        VDD}}
        {{MTRKN1   nfet_01v8 0.5  1    VSS         clk        track}
         {MTRKP1   pfet_01v8 1    0.15 VDD         clk        track_stack}}
        {{MTRKN2   nfet_01v8 0.5  1    track       clk_late   VSS}
         {MTRKP2   pfet_01v8 1    0.15 track_stack clk_late   track}}
        {{MTRKBN   nfet_01v8 0.5  0.15 VSS         track      track_b}
         {MTRKBP   pfet_01v8 1    0.5  VDD         track      track_b}}
        {{MOFFN    nfet_01v8 0.42 0.15 VSS         track_b    isolated_b}
         {MOFFP    pfet_01v8 0.42 0.15 VDD         track_b    isolated_b}}
        {{MCOREN2  nfet_01v8 0.84 0.15 VSS         isolated_b core_stack}
         {MCOREP2  pfet_01v8 0.42 1    VDD         isolated_b sw3_core_b}}
        {{MCOREN1  nfet_01v8 0.84 0.15 core_stack  sw3        sw3_core_b}
         {MCOREP1  pfet_01v8 0.42 0.15 sw3_core_b  sw3        VDD}}
        {{MCOREN   nfet_01v8 0.42 0.15 VSS         sw3_core_b sw3_core}
         {MCOREP   pfet_01v8 0.84 0.5  VDD         sw3_core_b sw3_core}}
    }
    # Input pair: four single fingers a side in two rows, common centroid,
    # with a dummy at each end of a row and a tail finger beyond it
    set pair {
        {{MTAIL_1  pfet_01v8     1   0.5  VDD  fire_b tail}
         {MTAIL_3  pfet_01v8     1   0.5  VDD  fire_b tail}}
        {{DUMMY_1  pfet_01v8_lvt 0.9 1.75 VDD  VDD    VDD}
         {DUMMY_3  pfet_01v8_lvt 0.9 1.75 VDD  VDD    VDD}}
        {{MINP_1   pfet_01v8_lvt 0.9 1.75 tail hold_p side_a}
         {MINN_3   pfet_01v8_lvt 0.9 1.75 tail hold_n side_b}}
        {{MINN_1   pfet_01v8_lvt 0.9 1.75 tail hold_n side_b}
         {MINP_3   pfet_01v8_lvt 0.9 1.75 tail hold_p side_a}}
        {{MINN_2   pfet_01v8_lvt 0.9 1.75 tail hold_n side_b}
         {MINP_4   pfet_01v8_lvt 0.9 1.75 tail hold_p side_a}}
        {{MINP_2   pfet_01v8_lvt 0.9 1.75 tail hold_p side_a}
         {MINN_4   pfet_01v8_lvt 0.9 1.75 tail hold_n side_b}}
        {{DUMMY_2  pfet_01v8_lvt 0.9 1.75 VDD  VDD    VDD}
         {DUMMY_4  pfet_01v8_lvt 0.9 1.75 VDD  VDD    VDD}}
        {{MTAIL_2  pfet_01v8     1   0.5  tail fire_b VDD}
         {MTAIL_4  pfet_01v8     1   0.5  tail fire_b VDD}}
    }
    set strongarm {
        {{MISOPP   pfet_01v8_lvt 0.42 0.35 inp    track_b hold_p}
         {MISOPN   nfet_01v8_lvt 0.42 0.15 inp    track   hold_p}}
        {{MISONP   pfet_01v8_lvt 0.42 0.35 hold_n track_b inn}
         {MISONN   nfet_01v8_lvt 0.42 0.15 hold_n track   inn}}
        {{}
         {MRSTSA   nfet_01v8     0.42 0.15 VSS    fire_b  side_a}}
        {{MLATPA_1 pfet_01v8     1.33 0.5  side_a out_b   out_a}
         {MRSTOA   nfet_01v8     0.42 0.15 VSS    fire_b  out_a}}
        {{MLATPA_2 pfet_01v8     1.33 0.5  out_a  out_b   side_a}
         {MLATNA_1 nfet_01v8     1    0.15 out_a  out_b   VSS}}
        {{MLATPA_3 pfet_01v8     1.33 0.5  side_a out_b   out_a}
         {MLATNA_2 nfet_01v8     1    0.15 VSS    out_b   out_a}}
        {{MLATPB_3 pfet_01v8     1.33 0.5  out_b  out_a   side_b}
         {MLATNB_2 nfet_01v8     1    0.15 out_b  out_a   VSS}}
        {{MLATPB_2 pfet_01v8     1.33 0.5  side_b out_a   out_b}
         {MLATNB_1 nfet_01v8     1    0.15 VSS    out_a   out_b}}
        {{MLATPB_1 pfet_01v8     1.33 0.5  out_b  out_a   side_b}
         {MRSTOB   nfet_01v8     0.42 0.15 out_b  fire_b  VSS}}
        {{}
         {MRSTSB   nfet_01v8     0.42 0.15 side_b fire_b  VSS}}
        {{MBUFPA   pfet_01v8     1.5  0.15 VDD    out_a   reset_b}
         {MBUFNA   nfet_01v8     0.42 0.15 VSS    out_a   reset_b}}
        {{MBUFPB   pfet_01v8     1.5  0.15 set_b  out_b   VDD}
         {MBUFNB   nfet_01v8     0.42 0.15 set_b  out_b   VSS}}
        {{MSETP1   pfet_01v8     0.84 0.5  VDD    set_b   match}
         {MSETN1   nfet_01v8     0.84 0.15 set_stack set_b match}}
        {{MSETP2   pfet_01v8     0.84 0.5  match  match_b VDD}
         {MSETN2   nfet_01v8     0.84 0.15 VSS    match_b set_stack}}
        {{MRESP2   pfet_01v8     0.84 0.5  VDD    match   match_b}
         {MRESN2   nfet_01v8     0.84 0.15 VSS    match   reset_stack}}
        {{MRESP1   pfet_01v8     0.84 0.5  match_b reset_b VDD}
         {MRESN1   nfet_01v8     0.84 0.15 reset_stack reset_b match_b}}
    }
    set stripes [list \
        [dict create slots $logic     lower n upper p shift 0.0] \
        [dict create slots $pair      lower p upper p shift 1.355] \
        [dict create slots $strongarm lower p upper n shift 0.0]]

    # The pair's gate columns sit off the finger centre, so that with the upper
    # row shifted by half a pitch no column of one row meets one of the other.
    # The pair channel is ordered by hand and mirrored about fire_b, so that
    # hold_p and hold_n see the same neighbours.
    set fixed_levels {
        1 {side_a {0 metal2} hold_p {1 metal2} fire_b {2 metal2} tail {2 locali} hold_n {3 metal2} side_b {4 metal2}}
    }

    set gate_offset {}
    foreach name {MINP_1 MINP_2 MINP_3 MINP_4 MINN_1 MINN_2 MINN_3 MINN_4} {
        dict set gate_offset $name 0.65
    }

    # FLOOR PLAN CONSTANTS
    set rail 0.42              ;# tap strip height
    set rail_gap 0.3           ;# tap strip to diffusion
    set dummy_gap 0.74         ;# tap strip to diffusion where a gate pad faces the strip
    set pad_reach 0.435        ;# gate pad beyond the diffusion
    set track_clear 0.3        ;# gate pad to the via of a track
    set pitch 0.46             ;# channel level pitch
    set device_gap 0.2
    set left_edge 0.9          ;# VSS spine and well margin on the left
    set vertical_pitch 0.65
    set pin_strip 1.2
    set cell_width 24.0

    # X PLACEMENT
    set devices {}
    set index 0
    foreach stripe $stripes {
        set cursor $left_edge
        foreach slot [dict get $stripe slots] {
            set extent 0.0
            foreach device $slot {
                if {[llength $device] > 0} {
                    set extent [expr {max($extent, [${lib}::half_extent [lindex $device 3]])}]
                }
            }
            foreach device $slot row {lower upper} {
                if {[llength $device] == 0} continue
                lassign $device name model width length left gate right
                set x [expr {$cursor + $extent + ($row eq "upper" ? [dict get $stripe shift] : 0.0)}]
                set type [dict get $stripe $row]
                set rail_net [expr {$type eq "n" ? "VSS" : "VDD"}]
                dict set devices $name [dict create stripe $index row $row model $model \
                    width $width length $length left $left gate $gate right $right x $x \
                    type $type dummy [expr {$left eq $rail_net && $gate eq $rail_net && $right eq $rail_net}]]
            }
            set cursor [expr {$cursor + 2 * $extent + $device_gap}]
        }
        incr index
    }

    # COLUMNS
    # Facing terminals of neighbouring devices on one net are joined on
    # metal 1 beside the diffusion, and the right one needs no column.
    set uses {}
    dict for {name device} $devices {
        if {[dict get $device dummy]} continue
        foreach terminal {left gate right} {
            dict incr uses [dict get $device $terminal]
        }
    }
    set columns {}
    set bridges {}
    set row_order {}
    dict for {name device} $devices {
        dict lappend row_order "[dict get $device stripe],[dict get $device row]" $name
    }
    dict for {key names} $row_order {
        set names [lsort -command {apply {{a b} {
            upvar 1 devices devices
            expr {[dict get $devices $a x] < [dict get $devices $b x] ? -1 : 1}
        }}} $names]
        dict set row_order $key $names
        set previous ""
        foreach name $names {
            set device [dict get $devices $name]
            set rail_net [expr {[dict get $device type] eq "n" ? "VSS" : "VDD"}]
            set skip_left 0
            if {$previous ne ""} {
                set before [dict get $devices $previous]
                set net [dict get $before right]
                if {$net eq [dict get $device left] && $net ne $rail_net
                        && ![dict get $device dummy]} {
                    lappend bridges [list $previous $name $net]
                    set skip_left 1
                    if {[dict get $uses $net] == 2} {
                        set columns [lrange $columns 0 end-1]
                    }
                }
            }
            if {![dict get $device dummy]} {
                set offset [${lib}::column_offset [dict get $device length]]
                set gate_x [expr {[dict get $device x] + [expr {[dict exists $gate_offset $name] ? [dict get $gate_offset $name] : 0.0}]}]
                foreach terminal {left gate right} x [list [expr {[dict get $device x] - $offset}] \
                        $gate_x [expr {[dict get $device x] + $offset}]] {
                    set net [dict get $device $terminal]
                    if {$net eq $rail_net} continue
                    if {$terminal eq "left" && $skip_left} continue
                    lappend columns [dict create stripe [dict get $device stripe] \
                        row [dict get $device row] device $name terminal $terminal net $net x $x]
                }
            }
            set previous $name
        }
    }

    # Nets in each channel, and those that leave it
    set channel_nets {}
    foreach column $columns {
        dict set channel_nets [dict get $column stripe] [dict get $column net] 1
    }
    set net_channels {}
    dict for {stripe nets} $channel_nets {
        foreach net [dict keys $nets] {
            dict lappend net_channels $net $stripe
        }
    }

    # CAPACITORS
    # CHOLDP and CHOLDN side by side on the bottom row, each with its side
    # capacitor above and to the right, so that the two groups are copies.
    # Each strap rises from its top plate to the net's metal 3 line.
    set hold_pitch 5.86
    set hold_x [expr {0.3 + 2.93}]
    set hold_y [expr {0.13 + 2.2}]
    set side_x [expr {$hold_x + 0.5}]
    set side_y [expr {$hold_y + 2.0 + 0.84 + 1.0}]
    set capacitors [list \
        CHOLDP 4 $hold_x $hold_y hold_p [expr {$hold_x - 2.0}] \
        CHOLDN 4 [expr {$hold_x + $hold_pitch}] $hold_y hold_n [expr {$hold_x + $hold_pitch - 2.0}] \
        CSIDEA 2 $side_x $side_y side_a [expr {$side_x - 0.7}] \
        CSIDEB 2 [expr {$side_x + $hold_pitch}] $side_y side_b [expr {$side_x + $hold_pitch - 0.7}]]
    # metal 3 other than the plates stays 1.34 um from the capacitor layer
    set plate_right [expr {$hold_x + $hold_pitch + 2.93}]
    set keep_right [expr {$plate_right + 0.4 + 0.165 + 0.05}]
    set keep_top [expr {$side_y + 1.0 + 1.34}]

    # METAL 3 LINES
    # Fixed lines first: straps of the capacitors, then the pins.
    set fixed {}
    foreach {name side x y net line_x} $capacitors {
        dict set fixed $net $line_x
    }
    set right_pins {clk sw3 sw3_core match match_b}
    set line_limit [expr {$cell_width - 1.0 - 0.165 - 0.05}]
    set k 0
    foreach net $right_pins {
        dict set fixed $net [expr {$line_limit - $k * $vertical_pitch}]
        incr k
    }
    set free_limit [expr {$line_limit - [llength $right_pins] * $vertical_pitch}]

    # Top pins drop from the pads beside the isolation gates
    set top_x [dict create \
        inp [expr {($hold_x - 2.0 + $side_x - 0.7) / 2.0}] \
        inn [expr {($hold_x - 2.0 + $side_x - 0.7) / 2.0 + 2.5}]]
    dict for {net x} $top_x {
        dict set fixed $net $x
    }

    # Remaining nets that span channels take the nearest free x to the
    # middle of their columns. Nets that reach the logic channel stay right
    # of the capacitors.
    set lines $fixed
    dict for {net stripes_of_net} $net_channels {
        if {$net in {VDD VSS}} continue
        if {[dict exists $lines $net]} continue
        if {[llength [lsort -unique $stripes_of_net]] < 2} continue
        set xs {}
        foreach column $columns {
            if {[dict get $column net] eq $net} {lappend xs [dict get $column x]}
        }
        set target [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 0.1) * 0.05}]
        set low_bound [expr {0 in $stripes_of_net ? $keep_right : 0.5}]
        set best ""
        for {set step 0} {$step < 400} {incr step} {
            foreach sign {1 -1} {
                set x [expr {$target + $sign * $step * 0.05}]
                if {$x < $low_bound || $x > $free_limit} continue
                set clear 1
                dict for {other other_x} $lines {
                    if {abs($other_x - $x) < $vertical_pitch} {set clear 0}
                }
                if {$clear} {set best $x; break}
            }
            if {$best ne ""} break
        }
        if {$best eq ""} {error "sa_latch: no metal 3 line for $net"}
        dict set lines $net $best
    }

    # TRACKS
    set levels {}
    set level_count {}
    foreach stripe {0 1 2} {
        set spans {}
        foreach column $columns {
            if {[dict get $column stripe] != $stripe} continue
            set net [dict get $column net]
            set x [dict get $column x]
            set low [expr {$x - 0.16}]
            set high [expr {$x + 0.16}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] old_low old_high
                set low [expr {min($low, $old_low)}]
                set high [expr {max($high, $old_high)}]
            }
            dict set spans $net [list $low $high]
        }
        set metal2_only {}
        dict for {net span} $spans {
            if {[dict exists $lines $net]} {
                lassign $span low high
                set x [dict get $lines $net]
                dict set spans $net [list [expr {min($low, $x - 0.14)}] [expr {max($high, $x + 0.14)}]]
                lappend metal2_only $net
            }
        }
        set below {}
        foreach a $columns {
            if {[dict get $a stripe] != $stripe || [dict get $a row] ne "lower"} continue
            foreach b $columns {
                if {[dict get $b stripe] != $stripe || [dict get $b row] ne "upper"} continue
                if {[dict get $a net] eq [dict get $b net]} continue
                if {abs([dict get $a x] - [dict get $b x]) < 0.40} {
                    lappend below [list [dict get $a net] [dict get $b net]]
                }
            }
        }
        if {[dict exists $fixed_levels $stripe]} {
            set placed [dict get $fixed_levels $stripe]
            if {[lsort [dict keys $placed]] ne [lsort [dict keys $spans]] || [llength $below] > 0} {
                error "sa_latch: fixed levels of channel $stripe do not fit its nets"
            }
        } else {
            set placed [${lib}::assign_levels $spans [lsort -unique $below] $metal2_only]
        }
        set count 0
        dict for {net place} $placed {
            set count [expr {max($count, [lindex $place 0] + 1)}]
        }
        dict set levels $stripe [dict create spans $spans placed $placed]
        dict set level_count $stripe $count
    }

    # Y PLACEMENT
    # Rows are aligned at their channel side. A stripe's lower row sits on
    # the strip below it, and the two p rows of neighbouring stripes share a
    # strip.
    set max_width {}
    set has_dummy {}
    dict for {name device} $devices {
        set key "[dict get $device stripe],[dict get $device row]"
        set width [dict get $device width]
        if {![dict exists $max_width $key] || [dict get $max_width $key] < $width} {
            dict set max_width $key $width
        }
        if {[dict get $device dummy]} {dict set has_dummy $key 1}
    }
    set rail_y {}
    set edge {}
    set channel_y {}
    set y 0.13
    lappend rail_y [list VSS $y]
    set y [expr {$y + $rail}]
    foreach stripe {0 1 2} {
        set key "$stripe,lower"
        set bottom [expr {$y + ([dict exists $has_dummy $key] ? $dummy_gap : $rail_gap)}]
        set channel_side [expr {$bottom + [dict get $max_width $key]}]
        dict set edge $key $channel_side
        set first [expr {$channel_side + $pad_reach + $track_clear}]
        dict set channel_y $stripe $first
        set last [expr {$first + ([dict get $level_count $stripe] - 1) * $pitch}]
        set key "$stripe,upper"
        set channel_side [expr {$last + $track_clear + $pad_reach}]
        dict set edge $key $channel_side
        set top [expr {$channel_side + [dict get $max_width $key]}]
        set y [expr {$top + ([dict exists $has_dummy $key] ? $dummy_gap : $rail_gap)}]
        # the straps meet their lines half a micron below the pair channel,
        # clear of the capacitors
        if {$stripe == 0} {
            set pair_channel [expr {$y + $rail + $dummy_gap + [dict get $max_width 1,lower] + $pad_reach + $track_clear}]
            set y [expr {$y + max(0.0, $keep_top + 0.7 - $pair_channel)}]
        }
        set net [expr {[dict get [lindex $stripes $stripe] upper] eq "n" ? "VSS" : "VDD"}]
        lappend rail_y [list $net $y]
        set y [expr {$y + $rail}]
    }
    # the p+ implant of the top strip stays inside the cell
    set cell_height [expr {[lindex [lindex $rail_y end] 1] + $rail + 0.13}]

    # PIN PADS
    # Right-edge pads sit beside the rows, clear of every channel, and the
    # top pads drop on metal 2 for 1 um before their metal 3 line starts.
    set pad_left [expr {$cell_width - $pin_strip}]
    set vss_pad [list 0.0 1.0]
    set vdd_rail [lindex [lindex $rail_y 1] 1]
    set vdd_pad [list [expr {$vdd_rail + $rail / 2.0 - 0.5}] [expr {$vdd_rail + $rail / 2.0 + 0.5}]]
    set pad_y [dict create \
        clk      [expr {[dict get $channel_y 0] - 0.185 - 0.15 - 0.25}] \
        sw3      [expr {[lindex $vdd_pad 0] - 0.6 - 0.25}] \
        sw3_core [expr {[lindex $vdd_pad 1] + 0.6 + 0.25}] \
        match    [expr {[dict get $edge 1,upper] + 0.5}] \
        match_b  [expr {[dict get $edge 2,lower] - 0.5}]]
    set pads [list $vss_pad $vdd_pad]
    dict for {net y} $pad_y {
        lappend pads [list [expr {$y - 0.25}] [expr {$y + 0.25}]]
    }
    foreach a $pads {
        foreach b $pads {
            if {$a eq $b} continue
            if {[lindex $a 1] + 0.6 > [lindex $b 0] && [lindex $b 1] + 0.6 > [lindex $a 0]} {
                error "sa_latch: right-edge pads $a and $b are too close"
            }
        }
    }
    set drop_y [expr {$cell_height - 0.4 - 1.0 - 0.165 - 0.05}]

    # LINE POINTS
    set points {}
    dict for {stripe level_info} $levels {
        dict for {net place} [dict get $level_info placed] {
            if {[dict exists $lines $net]} {
                dict lappend points $net [${lib}::track_y $channel_y $stripe [lindex $place 0] $pitch]
            }
        }
    }
    dict for {net y} $pad_y {
        dict lappend points $net $y
    }
    foreach net {inp inn} {
        dict lappend points $net $drop_y
    }
    set strap_y {}
    foreach {name side x y net line_x} $capacitors {
        set low [tcl::mathfunc::min {*}[dict get $points $net]]
        dict set strap_y $net [expr {$low - 0.5}]
        dict lappend points $net [expr {$low - 0.5}]
    }

    # CELL
    cellname create sa_latch
    load sa_latch

    # DEVICES
    set diffusion {}
    dict for {name device} $devices {
        set key "[dict get $device stripe],[dict get $device row]"
        set width [dict get $device width]
        if {[dict get $device row] eq "lower"} {
            set bottom [expr {[dict get $edge $key] - $width}]
            set side [expr {[dict get $device dummy] ? "bottom" : "top"}]
        } else {
            set bottom [dict get $edge $key]
            set side [expr {[dict get $device dummy] ? "top" : "bottom"}]
        }
        ${lib}::place $name [dict get $device model] $width [dict get $device length] \
            [dict get $device x] $bottom $side
        dict set diffusion $name [list $bottom [expr {$bottom + $width}]]
    }

    # TAP STRIPS
    foreach entry $rail_y {
        lassign $entry net y
        if {$net eq "VSS"} {
            set tap psubdiff
            set contact psubdiffcont
            set x1 0.13
        } else {
            set tap nsubdiff
            set contact nsubdiffcont
            set x1 0.6
        }
        set x2 [expr {$net eq "VSS" ? $cell_width - 0.13 : $cell_width - 0.2}]
        set y2 [expr {$y + $rail}]
        ${lib}::rect $tap $x1 $y $x2 $y2
        ${lib}::rect locali $x1 $y $x2 $y2
        set inset [expr {($rail - 0.17) / 2.0}]
        ${lib}::rect $contact [expr {$x1 + $inset}] [expr {$y + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        ${lib}::rect viali [expr {$x1 + $inset}] [expr {$y + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        ${lib}::rect metal1 $x1 $y $cell_width $y2
    }
    set bottom_rail [lindex [lindex $rail_y 0] 1]
    set top_rail [lindex [lindex $rail_y end] 1]
    set upper_vdd [lindex [lindex $rail_y 2] 1]
    ${lib}::rect metal1 0.0 $bottom_rail 0.4 [expr {$top_rail + $rail}]
    ${lib}::rect metal1 [expr {$cell_width - 0.4}] $vdd_rail $cell_width [expr {$upper_vdd + $rail}]
    ${lib}::rect nwell 0.0 [expr {[dict get $edge 0,upper] - 0.6}] $cell_width [expr {[dict get $edge 2,lower] + 0.6}]

    # RAIL CONNECTIONS
    dict for {name device} $devices {
        set key "[dict get $device stripe],[dict get $device row]"
        set row [dict get $device row]
        set type [dict get $device type]
        set rail_net [expr {$type eq "n" ? "VSS" : "VDD"}]
        lassign [dict get $diffusion $name] bottom top
        set length [dict get $device length]
        set x0 [dict get $device x]
        set offset [${lib}::column_offset $length]
        # rail centre on the far side of the row
        set index [expr {2 * [dict get $device stripe] + ($row eq "upper")}]
        set rail_centre [expr {[lindex [lindex $rail_y [expr {($index + 1) / 2}]] 1] + $rail / 2.0}]
        if {[dict get $device dummy]} {
            set extent [${lib}::half_extent $length]
            if {$row eq "lower"} {
                ${lib}::rect metal1 [expr {$x0 - $extent}] $rail_centre [expr {$x0 + $extent}] $top
            } else {
                ${lib}::rect metal1 [expr {$x0 - $extent}] $bottom [expr {$x0 + $extent}] $rail_centre
            }
            continue
        }
        foreach terminal {left right} sign {-1 1} {
            if {[dict get $device $terminal] ne $rail_net} continue
            set x [expr {$x0 + $sign * $offset}]
            set strip [expr {$x0 + $sign * ($length / 2.0 + 0.145)}]
            ${lib}::rect metal1 [expr {min($strip, $x)}] $bottom [expr {max($strip, $x)}] $top
            if {$row eq "lower"} {
                ${lib}::rect metal1 [expr {$x - 0.13}] $rail_centre [expr {$x + 0.13}] $top
            } else {
                ${lib}::rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $rail_centre
            }
        }
    }

    # BRIDGES
    foreach bridge $bridges {
        lassign $bridge left_name right_name net
        set left [dict get $devices $left_name]
        set right [dict get $devices $right_name]
        set x1 [expr {[dict get $left x] + [dict get $left length] / 2.0 + 0.145}]
        set x2 [expr {[dict get $right x] - [dict get $right length] / 2.0 - 0.145}]
        lassign [dict get $diffusion $left_name] b1 t1
        lassign [dict get $diffusion $right_name] b2 t2
        ${lib}::rect metal1 $x1 [expr {max($b1, $b2)}] $x2 [expr {min($t1, $t2)}]
    }

    # COLUMNS AND TRACKS
    foreach column $columns {
        set stripe [dict get $column stripe]
        set name [dict get $column device]
        set device [dict get $devices $name]
        set net [dict get $column net]
        set x [dict get $column x]
        lassign [dict get $diffusion $name] bottom top
        lassign [dict get [dict get $levels $stripe] placed $net] level layer
        set y [${lib}::track_y $channel_y $stripe $level $pitch]
        set length [dict get $device length]
        if {[dict get $column terminal] ne "gate"} {
            set strip [expr {[dict get $device x] + ($x > [dict get $device x] ? 1 : -1) * ($length / 2.0 + 0.145)}]
            ${lib}::rect metal1 [expr {min($strip, $x)}] $bottom [expr {max($strip, $x)}] $top
            set start [expr {[dict get $column row] eq "lower" ? $bottom : $top}]
        } else {
            set start [expr {[dict get $column row] eq "lower" ? $top + 0.16 : $bottom - 0.16}]
        }
        ${lib}::rect metal1 [expr {$x - 0.13}] [expr {min($start, $y - 0.16)}] [expr {$x + 0.13}] [expr {max($start, $y + 0.16)}]
        if {$layer eq "metal2"} {
            ${lib}::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            ${lib}::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    dict for {stripe level_info} $levels {
        dict for {net place} [dict get $level_info placed] {
            lassign $place level layer
            lassign [dict get [dict get $level_info spans] $net] low high
            set y [${lib}::track_y $channel_y $stripe $level $pitch]
            if {[lsearch -exact $right_pins $net] >= 0} {
                set high [expr {max($high, [dict get $lines $net] + 0.14)}]
            }
            ${lib}::rect $layer $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
        }
    }

    # METAL 3 LINES
    dict for {net x} $lines {
        set ys [dict get $points $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        ${lib}::rect metal3 [expr {$x - 0.165}] [expr {$low - 0.165}] [expr {$x + 0.165}] [expr {$high + 0.165}]
        foreach y $ys {
            if {[dict exists $strap_y $net] && $y == [dict get $strap_y $net]} {
                ${lib}::via3 $x $y
            } else {
                ${lib}::via2 $x $y
            }
        }
    }

    # CAPACITORS
    foreach {name side x y net line_x} $capacitors {
        ${lib}::capacitor $name $side $x $y
        ${lib}::rect metal4 [expr {$line_x - 0.2}] $y [expr {$line_x + 0.2}] [dict get $strap_y $net]
    }
    # side plates join the hold plates, and the hold plates reach the bottom strip
    ${lib}::rect metal3 [expr {$hold_x - 2.93}] [expr {$hold_y + 2.0}] [expr {$hold_x + $hold_pitch + 2.93}] [expr {$side_y - 1.0}]
    foreach x [list $hold_x [expr {$hold_x + $hold_pitch}]] {
        set via_x [expr {$x + 1.75}]
        ${lib}::via2 $via_x [expr {$bottom_rail + $rail / 2.0}]
        ${lib}::rect metal2 [expr {$via_x - 0.14}] [expr {$bottom_rail + 0.05}] [expr {$via_x + 0.6}] [expr {$bottom_rail + $rail - 0.05}]
        ${lib}::rect via1 [expr {$via_x + 0.2}] [expr {$bottom_rail + 0.08}] [expr {$via_x + 0.46}] [expr {$bottom_rail + 0.34}]
    }

    # PINS
    foreach net {inp inn} {
        set x [dict get $lines $net]
        ${lib}::rect metal2 [expr {$x - 0.14}] [expr {$drop_y - 0.185}] [expr {$x + 0.14}] $cell_height
        ${lib}::pin $net [expr {$x - 0.2}] [expr {$cell_height - 0.4}] [expr {$x + 0.2}] $cell_height signal
    }
    dict for {net y} $pad_y {
        set x [dict get $lines $net]
        ${lib}::pin $net [expr {$x - 0.2}] [expr {$y - 0.25}] $cell_width [expr {$y + 0.25}] signal
    }
    foreach {net span y} [list VSS $vss_pad $bottom_rail VDD $vdd_pad $vdd_rail] {
        lassign $span y1 y2
        for {set x [expr {$pad_left + 0.3}]} {$x < $cell_width - 0.2} {set x [expr {$x + 0.5}]} {
            ${lib}::rect via1 [expr {$x - 0.13}] [expr {$y + 0.08}] [expr {$x + 0.13}] [expr {$y + 0.34}]
        }
        ${lib}::pin $net $pad_left $y1 $cell_width $y2 [expr {$net eq "VSS" ? "ground" : "power"}]
    }

    # PAD CENTRES FOR THE TILE
    set centres {}
    foreach net {inp inn} {
        dict set centres $net [list [dict get $lines $net] [expr {$cell_height - 0.2}]]
    }
    dict for {net y} $pad_y {
        dict set centres $net [list [expr {($cell_width + [dict get $lines $net] - 0.2) / 2.0}] $y]
    }
    foreach {net span} [list VSS $vss_pad VDD $vdd_pad] {
        dict set centres $net [list [expr {$cell_width - $pin_strip / 2.0}] \
            [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]]
    }
    set pins {}
    dict for {net centre} $centres {
        lassign $centre x y
        dict set pins $net [dict create x [expr {round($x * 1e4) / 1e4}] y [expr {round($y * 1e4) / 1e4}]]
    }

    select clear
    box values 0 0 0 0
    return [dict create width [expr {round($cell_width * 1e4) / 1e4}] \
        height [expr {round($cell_height * 1e4) / 1e4}] pins $pins]
}
