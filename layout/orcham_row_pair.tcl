namespace eval orcham {variable row_library_only 1}
source [file join [file dirname [info script]] orcham_row.tcl]

# TWO TILES
# The second tile sits on the first with no wiring between them, so the shared
# buses, the supply straps and the rails meet by abutment.
set core [orcham::draw_core [orcham::draw_cap_array] [orcham::draw_az_inverter]]
set row [orcham::draw_row $core [orcham::draw_xor_driver] [orcham::draw_ref_driver] [orcham::draw_sa_latch]]
set height [expr {[dict get $row top] - [dict get $row bottom]}]

load orcham_row_pair
foreach index {0 1} {
    orcham::row_layout::place orcham_row 0 [expr {$index * $height}]
}

# PORTS
# stored and the decisions belong to each row, everything else to both
dict for {name place} [dict get $row ports] {
    lassign $place layer x1 y1 x2 y2
    foreach index {0 1} {
        set shift [expr {$index * $height}]
        if {[regexp {^stored(\[\d+\])$} $name -> bit]} {
            set port "stored_$index$bit"
        } elseif {$name in {match match_b}} {
            set port "${name}_$index"
        } elseif {$index == 1} {
            continue
        } else {
            set port $name
        }
        orcham::row_layout::label_port $port $layer $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]
    }
}

select clear
gds write build/layout/orcham_row_pair.gds
quit -noprompt
