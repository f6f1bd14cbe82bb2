# Drawing helpers of the plate drivers' leaf cells (xor_driver, ref_driver):
# rectangles on the 5 nm grid, li1 and metal1 wires, contacts, pins, and the
# kit's device generators placed lying or standing. Sourced by the two scripts.

namespace eval orcham {}

namespace eval orcham::leaf_layout {

    # GEOMETRY HELPERS

    proc um {value} {
        return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # li1 strip of minimum width along x or y, given its centre line
    proc hwire {y x1 x2} {
        rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    }

    proc vwire {x y1 y2} {
        rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    }

    # metal1 track of mcon landing width
    proc track {x y1 y2} {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }

    # li1 to metal1 contact, with the metal1 landing stretched along y
    proc mcon {x y} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }

    proc pin {name x1 y1 x2 y2 use} {
        rect metal1 $x1 $y1 $x2 $y2
        label $name c metal1
        port make
        port $name use $use
    }

    # DEVICE PLACEMENT

    proc generate {name model width length top bottom} {
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $width
        dict set params l $length
        dict set params nf 1
        dict set params guard 0
        dict set params topc $top
        dict set params botc $bottom
        dict set params viasrc 0
        dict set params viadrn 0
        dict set params viagate 0
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${model} $name {*}$params
        set definition [instance list celldef $name]
        select cell $name
        delete
        return $definition
    }

    proc place {name definition orient x y} {
        box values 0 0 0 0
        set instance [getcell $definition $orient child 0 0 parent [um $x] [um $y]]
        select cell $instance
        identify $name
        select clear
    }

    # The generators centre the poly, not the diffusion: the diffusion sits
    # 0.155 um (nfet) or 0.18 um (pfet) off centre, away from the gate
    # contact. All values below are in um from the cell origin.
    proc offset {model} {
        return [expr {[string match nfet* $model] ? 0.155 : 0.18}]
    }

    # A device on its side: gate horizontal at gate_y, diffusion from left
    # to left + width, one gate contact on the given side.
    proc lying {name model width length left gate_y side} {
        set definition [generate $name $model $width $length 1 0]
        set shift [offset $model]
        if {$side eq "right"} {
            place $name $definition 90 [expr {$left + $width / 2.0 + $shift}] $gate_y
        } else {
            place $name $definition 270 [expr {$left + $width / 2.0 - $shift}] $gate_y
        }
    }

    # An upright device: gate vertical at gate_x, diffusion from bottom to
    # bottom + width, gate contact below.
    proc standing {name model width length gate_x bottom} {
        set definition [generate $name $model $width $length 0 1]
        place $name $definition 0 $gate_x [expr {$bottom + $width / 2.0 - [offset $model]}]
    }
}
