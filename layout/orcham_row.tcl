namespace eval orcham {variable library_only 1}
foreach script {orcham_core xor_driver ref_driver sa_latch} {
    source [file join [file dirname [info script]] $script.tcl]
}

namespace eval orcham::row_layout {

    # GEOMETRY HELPERS

    proc um {value} {
        return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # every port of the tile, for a level above that abuts tiles
    variable ports {}

    proc label_port {name layer x1 y1 x2 y2} {
        variable ports
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make
        dict set ports $name [list $layer $x1 $y1 $x2 $y2]
    }

    # a mirrored cell still takes the box from x to x + its width
    proc place {cell x y {width ""}} {
        box values 0 0 0 0
        if {$width eq ""} {
            set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
        } else {
            set instance [getcell $cell h child [um $width] 0 parent [um $x] [um $y]]
        }
        select clear
        return $instance
    }

    # Vias, each with the pads of the metals on either side
    proc via1 {x y} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    # The metal 3 pad is narrow, so that pads on neighbouring buses keep their
    # spacing, and long in y for the minimum area.
    proc via3 {x y} {
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.37}] [expr {$x + 0.165}] [expr {$y + 0.37}]
        rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    # TRACK ASSIGNMENT
    # First fit in the order given, going back when a line finds no track. A
    # track refuses a line that comes within 0.5 um of one already on it, and
    # a line whose via comes within 0.46 um of a via on a track less than 0.5 um
    # away, because their metal 2 pads would touch. Tracks flagged data-only
    # take the lines of data drivers alone.
    proc fits {feeder track tracks taken} {
        lassign $feeder net low high xs far ends
        lassign [lindex $tracks $track] y only
        if {$only && ![string match stored* $net] && ![string match live* $net]} {
            return 0
        }
        foreach other [lindex $taken $track] {
            lassign $other other_low other_high
            if {$low < $other_high + 0.5 && $high > $other_low - 0.5} {return 0}
        }
        for {set u 0} {$u < [llength $tracks]} {incr u} {
            if {$u == $track || abs([lindex $tracks $u 0] - $y) > 0.5} continue
            foreach other [lindex $taken $u] {
                foreach x [lindex $other 2] {
                    foreach mine $ends {
                        if {abs($x - $mine) < 0.46} {return 0}
                    }
                }
            }
        }
        return 1
    }

    proc assign_tracks {feeders tracks} {
        set taken [lrepeat [llength $tracks] {}]
        set chosen {}
        set next 0
        set steps 0
        while {[llength $chosen] < [llength $feeders]} {
            if {[incr steps] > 100000} {error "orcham_row: no track plan within 100000 steps"}
            set index [llength $chosen]
            set feeder [lindex $feeders $index]
            set placed 0
            for {set t $next} {$t < [llength $tracks]} {incr t} {
                if {[fits $feeder $t $tracks $taken]} {
                    lassign $feeder net low high xs far ends
                    lset taken $t [concat [lindex $taken $t] [list [list $low $high $ends]]]
                    lappend chosen $t
                    set next 0
                    set placed 1
                    break
                }
            }
            if {$placed} continue
            if {$index == 0} {error "orcham_row: no track plan for the input lines"}
            set last [lindex $chosen end]
            set chosen [lrange $chosen 0 end-1]
            lset taken $last [lrange [lindex $taken $last] 0 end-1]
            set next [expr {$last + 1}]
        }
        return $chosen
    }

    # metal 4 down to metal 2, or to metal 1
    proc stack {x y {bottom metal2}} {
        via3 $x $y
        via2 $x $y
        if {$bottom eq "metal1"} {
            via1 $x $y
        }
    }
}

proc orcham::draw_row {core xor ref latch} {
    set lib orcham::row_layout
    variable driver_width
    variable driver_pad

    # Every data driver is mirrored, so its stored strip lies left of its live
    # strip and the line from the left edge never overlaps the one from the
    # buses. The pin plan of the array must know where the pads then sit.
    set mirror {d 1 r 0}
    foreach {kind cell} [list d $xor r $ref] {
        set pad [dict get $cell pins plate x]
        if {[dict get $mirror $kind]} {
            set pad [expr {[dict get $cell width] - $pad}]
        }
        if {abs([dict get $cell width] - [dict get $driver_width $kind]) > 0.001
                || abs($pad - [dict get $driver_pad $kind]) > 0.001} {
            error "orcham_row: the pin plan of the array assumes another driver of kind $kind"
        }
    }

    # FLOOR PLAN
    # The drivers sit in two rows under the array, every other pin in the lower
    # row. Plate lines go straight up on metal 3 to the array's pins. Input
    # lines run on metal 2 over the drivers, stored from the left edge and the
    # rest from the shared buses, which run on metal 4 over the inverter block.
    set left [dict get $core left]
    set right [dict get $core right]
    set top [dict get $core top]
    # Both kinds of driver share each row, bottoms aligned. The shorter one's
    # VDD rail is carried up to the row's, and the n-well is filled across the
    # row from the higher of the two wells.
    set cell_height [expr {max([dict get $xor height], [dict get $ref height])}]
    set well_bottom [expr {max([dict get $xor nwell_bottom], [dict get $ref nwell_bottom])}]
    set pad_low [expr {min([dict get $xor pins plate y], [dict get $ref pins plate y])}]
    set row_gap 0.4
    set row_bottom [list [expr {-2 * $cell_height - $row_gap}] [expr {-$cell_height}]]
    set bottom [lindex $row_bottom 0]
    # input tracks span what every input strip of both drivers reaches
    set track_pitch 0.35
    set strip_low -1e9
    set strip_high 1e9
    foreach cell [list $xor $ref] {
        dict for {pin place} [dict get $cell pins] {
            if {[dict exists $place y0]} {
                set strip_low [expr {max($strip_low, [dict get $place y0])}]
                set strip_high [expr {min($strip_high, [dict get $place y1])}]
            }
        }
    }
    # and keep clear of the via stacks on the output pads. One more track runs
    # between the two kinds of pad, over the shorter driver's pad, and lands on
    # data drivers alone.
    set strip_high [expr {min($strip_high, $pad_low - $track_pitch + 0.13)}]
    # a via keeps 0.085 um of metal 1 beyond its cut towards a strip's end
    set tracks {}
    for {set y [expr {$strip_low + 0.16}]} {$y <= $strip_high - 0.16 + 1e-6} {set y [expr {$y + $track_pitch}]} {
        lappend tracks [list $y 0]
    }
    set pad_high [expr {max([dict get $xor pins plate y], [dict get $ref pins plate y])}]
    set y_extra [expr {$pad_low + $track_pitch}]
    if {$y_extra <= $pad_high - $track_pitch + 1e-6
            && $y_extra <= [dict get $xor pins live y1] - 0.13 && $y_extra <= [dict get $xor pins stored y1] - 0.13} {
        lappend tracks [list $y_extra 1]
    }

    # BUS LINES
    # The latch sits under the inverter block, right of the array's pins. The
    # VSS strap runs beside it, then the signal lines, then the VDD strap on the
    # right edge. sw1 and sw2 end over the inverter's own tracks.
    set pin_right -1e9
    foreach {centre net} [dict get $core pins] {
        set pin_right [expr {max($pin_right, $centre)}]
    }
    set latch_x [expr {$pin_right + 0.6}]
    set vss_strap [list [expr {$latch_x + [dict get $latch width] + 0.3}] [expr {$latch_x + [dict get $latch width] + 1.3}]]
    set bus_first [expr {[lindex $vss_strap 1] + 0.5}]
    set bus_pitch 0.64
    set bus_names {sw4 sw3}
    for {set j 0} {$j < 15} {incr j} {lappend bus_names "ref\[$j\]"}
    for {set i 0} {$i < 16} {incr i} {lappend bus_names "live\[$i\]"}
    lappend bus_names sw1 sw2
    set bus_x {}
    set k 0
    foreach net $bus_names {
        dict set bus_x $net [expr {$bus_first + $k * $bus_pitch}]
        incr k
    }
    set vdd_strap [list [expr {$bus_first + ($k - 1) * $bus_pitch + 0.5}] $right]
    if {$right - [lindex $vdd_strap 0] < 0.6} {error "orcham_row: no room for the VDD strap"}
    dict set bus_x VSS [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}]
    dict set bus_x VDD [expr {[lindex $vdd_strap 0] + 0.3}]

    load orcham_row
    ${lib}::place orcham_core 0 0

    # PLATE DRIVERS
    set pins {}
    foreach {centre net} [dict get $core pins] {
        lappend pins [list $centre $net]
    }
    set pins [lsort -real -index 0 $pins]
    set feeders {{} {}}
    set placed {{} {}}
    set index 0
    foreach item $pins {
        lassign $item centre net
        set row [expr {$index % 2}]
        set y0 [lindex $row_bottom $row]
        if {[string match bd* $net]} {
            set cell $xor
            set name xor_driver
            set bit [string trim [string range $net 2 end] {[]}]
            set inputs [list stored "stored\[$bit\]" live "live\[$bit\]" sw3 sw3]
        } else {
            set cell $ref
            set name ref_driver
            if {$net eq "bo"} {
                set inputs {code VDD sw3 sw3}
            } else {
                set bit [string trim [string range $net 2 end] {[]}]
                set inputs [list code "ref\[$bit\]" sw3 sw3]
            }
        }
        set kind [expr {$name eq "xor_driver" ? "d" : "r"}]
        set width [dict get $cell width]
        set x0 [expr {$centre - [dict get $driver_pad $kind]}]
        if {$x0 < $left - 0.001} {error "orcham_row: driver of $net leaves the tile"}
        if {[dict get $mirror $kind]} {
            ${lib}::place $name $x0 $y0 $width
        } else {
            ${lib}::place $name $x0 $y0
        }
        lset placed $row [concat [lindex $placed $row] [list [list $x0 [expr {$x0 + $width}] $cell]]]
        foreach {pin source} $inputs {
            set local [dict get $cell pins $pin x]
            if {[dict get $mirror $kind]} {
                set local [expr {$width - $local}]
            }
            set strip [expr {$x0 + $local}]
            lset feeders $row [concat [lindex $feeders $row] [list [list $source $strip]]]
        }

        # plate line straight up to the array's pin
        set pad_y [expr {$y0 + [dict get $cell pins plate y]}]
        ${lib}::via1 $centre $pad_y
        ${lib}::via2 $centre $pad_y
        ${lib}::rect metal3 [expr {$centre - 0.15}] $pad_y [expr {$centre + 0.15}] 0.8
        incr index
    }

    # RAILS AND WELLS
    # A shorter driver's VDD rail is carried up to the row's, together with
    # its own well, and across the gap to a shorter neighbour.
    foreach y0 $row_bottom cells $placed {
        set previous ""
        foreach item [lsort -real -index 0 $cells] {
            lassign $item x0 x1 cell
            set height [dict get $cell height]
            if {$height < $cell_height} {
                ${lib}::rect metal1 $x0 [expr {$y0 + $height - 0.48}] $x1 [expr {$y0 + $cell_height}]
                if {$previous ne "" && [lindex $previous 2] eq $cell && $x0 - [lindex $previous 1] < 1.0} {
                    ${lib}::rect metal1 [lindex $previous 1] [expr {$y0 + $height - 0.48}] $x0 [expr {$y0 + $cell_height}]
                    ${lib}::rect nwell [lindex $previous 1] [expr {$y0 + [dict get $cell nwell_bottom]}] $x0 [expr {$y0 + $cell_height}]
                }
            }
            set previous $item
        }
    }
    foreach y0 $row_bottom {
        ${lib}::rect metal1 $left $y0 $right [expr {$y0 + 0.48}]
        ${lib}::rect metal1 $left [expr {$y0 + $cell_height - 0.48}] $right [expr {$y0 + $cell_height}]
        ${lib}::rect nwell $left [expr {$y0 + $well_bottom}] [expr {[dict get $bus_x VSS] - 1.0}] \
            [expr {$y0 + $cell_height}]
        ${lib}::stack [dict get $bus_x VSS] [expr {$y0 + 0.24}] metal1
        ${lib}::stack [dict get $bus_x VDD] [expr {$y0 + $cell_height - 0.24}] metal1
    }

    # INPUT LINES
    # one line for each net in each row, with a via on every strip of that net
    foreach row {0 1} {
        set y0 [lindex $row_bottom $row]
        set strips {}
        foreach feeder [lindex $feeders $row] {
            lassign $feeder net strip
            dict lappend strips $net $strip
        }
        set wanted {}
        dict for {net xs} $strips {
            if {[string match stored* $net]} {
                set far $left
                set ends $xs
            } else {
                set far [dict get $bus_x $net]
                set ends [concat $xs [list $far]]
            }
            set low [tcl::mathfunc::min $far {*}$xs]
            set high [tcl::mathfunc::max $far {*}$xs]
            lappend wanted [list $net $low $high $xs $far $ends]
        }
        # longest lines first, so the short ones fill in around them
        set order [lsort -command {apply {{a b} {
            set difference [expr {([lindex $b 2] - [lindex $b 1]) - ([lindex $a 2] - [lindex $a 1])}]
            expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}
        }}} $wanted]
        set chosen [orcham::row_layout::assign_tracks $order $tracks]
        foreach feeder $order track $chosen {
            lassign $feeder net low high xs far ends
            set y [expr {$y0 + [lindex $tracks $track 0]}]
            ${lib}::rect metal2 [expr {max($low - 0.16, $left)}] [expr {$y - 0.07}] [expr {$high + 0.16}] [expr {$y + 0.07}]
            foreach strip $xs {
                ${lib}::via1 $strip $y
            }
            if {[string match stored* $net]} {
                ${lib}::rect metal2 $left [expr {$y - 0.07}] [expr {$left + 0.3}] [expr {$y + 0.07}]
                ${lib}::label_port $net metal2 $left [expr {$y - 0.07}] [expr {$left + 0.3}] [expr {$y + 0.07}]
            } else {
                ${lib}::stack $far $y
            }
        }
    }

    # LATCH
    # The latch sits under the inverter block, left of the buses. inv_out and
    # inv_ref are taken from the inverter's own tracks well clear of the end of
    # fg, and come down on metal 3.
    set inverter_y [dict get $core inverter_y]
    set latch_y [expr {$inverter_y - 1.5 - [dict get $latch height]}]
    ${lib}::place sa_latch $latch_x $latch_y
    set latch_pin {}
    dict for {pin place} [dict get $latch pins] {
        dict set latch_pin $pin [list [expr {$latch_x + [dict get $place x]}] [expr {$latch_y + [dict get $place y]}]]
    }
    # The left pad takes the left tap and jogs higher, so the two never cross.
    set tap_net {inp inv_ref inn inv_out}
    set jog_y [expr {$latch_y + [dict get $latch height] + 0.6}]
    set by_x [lsort -real -index 1 [list [list inp {*}[dict get $latch_pin inp]] [list inn {*}[dict get $latch_pin inn]]]]
    foreach item $by_x x_tap {66.6 68.0} rise {0.7 0.0} {
        lassign $item pin x y
        set y_tap [dict get $core edge [dict get $tap_net $pin]]
        set jog [expr {$jog_y + $rise}]
        ${lib}::via2 $x $y
        ${lib}::rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$jog + 0.15}]
        ${lib}::rect metal3 [expr {min($x, $x_tap) - 0.15}] [expr {$jog - 0.15}] [expr {max($x, $x_tap) + 0.15}] [expr {$jog + 0.15}]
        ${lib}::rect metal3 [expr {$x_tap - 0.15}] [expr {$jog - 0.15}] [expr {$x_tap + 0.15}] $y_tap
        ${lib}::via2 $x_tap $y_tap
    }

    # phase wires and VSS from the right edge of the latch on metal 3, VDD on
    # metal 2 under the sw3_core riser
    # metal 2 out of the latch first, clear of its own metal 3
    set x_out [expr {$latch_x + [dict get $latch width] + 0.4}]
    foreach {pin net} {clk sw4 sw3 sw3 VSS VSS} {
        lassign [dict get $latch_pin $pin] x y
        set x_bus [dict get $bus_x $net]
        ${lib}::rect metal2 $x [expr {$y - 0.13}] $x_out [expr {$y + 0.13}]
        ${lib}::via2 $x_out $y
        ${lib}::via3 $x_bus $y
        # the strap is close, so its two pads merge into one block
        set half [expr {$net eq "VSS" ? 0.37 : 0.15}]
        ${lib}::rect metal3 $x_out [expr {$y - $half}] $x_bus [expr {$y + $half}]
    }
    lassign [dict get $latch_pin VDD] x y
    ${lib}::rect metal2 $x [expr {$y - 0.13}] [dict get $bus_x VDD] [expr {$y + 0.13}]
    ${lib}::stack [dict get $bus_x VDD] $y

    # decisions out to the right edge on metal 2
    foreach pin {match match_b} {
        lassign [dict get $latch_pin $pin] x y
        ${lib}::rect metal2 $x [expr {$y - 0.13}] $right [expr {$y + 0.13}]
        ${lib}::label_port $pin metal2 [expr {$right - 0.3}] [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    }

    # sw3_core up the right edge to the core's sw3 pin
    set x_edge [expr {$right - 0.2}]
    lassign [dict get $latch_pin sw3_core] x y
    ${lib}::rect metal2 $x [expr {$y - 0.13}] [expr {$x_edge + 0.185}] [expr {$y + 0.13}]
    ${lib}::via2 $x_edge $y
    set y_core [dict get $core edge sw3]
    ${lib}::rect metal3 [expr {$x_edge - 0.15}] $y [expr {$x_edge + 0.15}] $y_core
    ${lib}::via2 $x_edge $y_core

    # sw1 and sw2 drop straight onto the inverter's own tracks, which run under
    # their buses to the core's right edge
    foreach net {sw1 sw2} {
        ${lib}::stack [dict get $bus_x $net] [dict get $core edge $net]
    }

    # BUSES AND STRAPS
    foreach net $bus_names {
        set x [dict get $bus_x $net]
        ${lib}::rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
        ${lib}::label_port $net metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.6}]
    }
    ${lib}::rect metal4 [lindex $vss_strap 0] $bottom [lindex $vss_strap 1] $top
    ${lib}::label_port VSS metal4 [lindex $vss_strap 0] $bottom [lindex $vss_strap 1] [expr {$bottom + 0.6}]
    ${lib}::rect metal4 [lindex $vdd_strap 0] $bottom [lindex $vdd_strap 1] $top
    ${lib}::label_port VDD metal4 [lindex $vdd_strap 0] $bottom [lindex $vdd_strap 1] [expr {$bottom + 0.6}]

    # the straps meet the core's own rails
    ${lib}::stack [dict get $bus_x VSS] [expr {$inverter_y + 0.315}]
    lassign [dict get $core vdd] x1 y1 x2 y2
    ${lib}::stack [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]

    select clear
    box values 0 0 0 0
    return [dict create bottom $bottom top $top left $left right $right ports $orcham::row_layout::ports]
}

# MAIN
# The script of two abutted tiles sources this file for its procedures alone.
if {![info exists orcham::row_library_only]} {
    set core [orcham::draw_core [orcham::draw_cap_array] [orcham::draw_az_inverter]]
    orcham::draw_row $core [orcham::draw_xor_driver] [orcham::draw_ref_driver] [orcham::draw_sa_latch]
    load orcham_row
    gds write build/layout/orcham_row.gds
    quit -noprompt
}
