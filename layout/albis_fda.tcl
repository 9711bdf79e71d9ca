# Top cell of albis_fda

set layout_dir [file dirname [file normalize [info script]]]
foreach part {fda_input fda_fold fda_out fda_bias} {
    source [file join $layout_dir $part.tcl]
}

namespace eval albis_fda {
    # Cell widths
    variable input_width 105.9
    variable fold_width 91.1
    variable out_width 94.62
    variable bias_width 143.9

    # Axis and rows
    # The gaps of 2 um above the bias and 1 um above the fold hold the supply straps and keep
    # the ThickGateOx and tap spacings. The output cells abut the input, which they meet only
    # with their capacitors.
    variable axis [expr {$out_width + $input_width / 2.0}]
    variable row_y 77.0
    variable input_y 145.8

    # Supply risers beside the fold, x from the axis
    variable vdd_riser 50.5
    variable vss_riser 47.5

    # Bias trunks to both output cells, run over the bias
    # On the left they pass under the servo capacitor, whose Metal5 plate is VSS.
    variable trunk_y {VBPC 62.0 VBP 64.5 VABN 67.0 VABP 69.5}

    # Risers into fda_out_p, x from the pin (fda_out_n mirrors them)
    # VBP steps aside from VBPC, which shares its x, and VABN from the edge of the servo capacitor.
    variable riser_offset {VBPC 0 VBP 3.0 VABP 0 VABN -5.64}
}

set layout::ports {INP INN OUTP OUTN VCMS VCMREF IB VDD VSS}

foreach name {via wire route pins_of pin highest port_pad} {
    interp alias {} albis_fda::$name {} layout::$name
}
interp alias {} albis_fda::rect {} layout::paint_box
interp alias {} albis_fda::via_box {} layout::later
interp alias {} albis_fda::place {} layout::subcell

proc albis_fda::port_label {net x1 y1 x2 y2} {
    layout::label_port $net metal4 $x1 $y1 $x2 $y2 $layout::ports
}

# Box across the axis
proc albis_fda::span {half y1 y2} {
    variable axis
    return [list [expr {$axis - $half}] $y1 [expr {$axis + $half}] $y2]
}

proc albis_fda::supplies {} {
    variable axis
    variable row_y
    variable input_y
    variable vdd_riser
    variable vss_riser

    # Draw the Metal4 straps
    # VDD runs along the top of the bias and VSS along the foot of the fold and output cells.
    set out_vdd [lsort -real -index 0 [pins_of out_p VDD]]
    set out_vss [lsort -real -index 0 [pins_of out_p VSS]]
    set bias_vss [lsort -real -index 0 [pins_of bias VSS]]
    set vdd_bias [span [expr {$axis - [lindex $out_vdd 0 0] + 1.6}] 72.3 76.45]
    set vss_row [span [expr {$axis - [lindex $out_vss 0 0] + 1.6}] 76.95 [expr {$row_y + 2.6}]]
    set vss_bias [list [expr {[lindex $bias_vss 0 0] - 1.0}] 0.0 [expr {[lindex $bias_vss end 0] + 1.0}] 3.0]
    set vss_fold [span [expr {$vss_riser + 1.0}] [expr {$row_y + 65.9}] [expr {$row_y + 68.2}]]
    set vdd_input [span [expr {$vdd_riser + 1.0}] [expr {$input_y - 0.3}] [expr {$input_y + 2.0}]]
    set vdd_top [span [expr {$vdd_riser + 1.0}] [expr {$input_y + 62.3}] [expr {$input_y + 64.62}]]
    foreach strap [list $vdd_bias $vss_row $vss_bias $vss_fold $vdd_input $vdd_top] {
        rect m4 {*}$strap
    }

    # Drop onto every supply pad
    foreach {inst net} {input VDD fold VSS out_p VDD out_p VSS out_n VDD out_n VSS bias VDD bias VSS} {
        foreach point [pins_of $inst $net] {
            via via3 {*}$point 1.0
        }
    }

    # Reach the output-stage VDD rails over the VSS strap
    foreach inst {out_p out_n} {
        foreach point [pins_of $inst VDD] {
            lassign $point x y
            rect m4 [expr {$x - 1.0}] 76.0 [expr {$x + 1.0}] [expr {$y + 0.85}]
        }
    }

    # Tie the bias VSS strap to the row with a Metal5 spine on the axis
    rect m5 [expr {$axis - 4.0}] 0.0 [expr {$axis + 4.0}] [lindex $vss_row 3]
    via_box via4 [expr {$axis - 3.8}] 0.2 [expr {$axis + 3.8}] 2.8
    via_box via4 [expr {$axis - 3.8}] [expr {[lindex $vss_row 1] + 0.2}] \
        [expr {$axis + 3.8}] [expr {[lindex $vss_row 3] - 0.2}]

    # Raise VDD and VSS beside the fold
    # The VDD risers start above y = 75.01 to clear the Metal5 plate of the servo capacitor below.
    foreach side {-1 1} {
        set x [expr {$axis + $vdd_riser * $side}]
        rect m5 [expr {$x - 1.0}] 75.1 [expr {$x + 1.0}] [lindex $vdd_top 3]
        foreach strap [list $vdd_bias $vdd_input $vdd_top] {
            set y1 [expr {max([lindex $strap 1], 75.1) + 0.2}]
            via_box via4 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] [expr {[lindex $strap 3] - 0.2}]
        }
        set x [expr {$axis + $vss_riser * $side}]
        rect m5 [expr {$x - 1.0}] [lindex $vss_row 1] [expr {$x + 1.0}] [lindex $vss_fold 3]
        foreach strap [list $vss_row $vss_fold] {
            via_box via4 [expr {$x - 0.8}] [expr {[lindex $strap 1] + 0.2}] \
                [expr {$x + 0.8}] [expr {[lindex $strap 3] - 0.2}]
        }
    }

    port_label VDD {*}$vdd_bias
    port_label VSS {*}$vss_bias
}

proc albis_fda::signals {} {
    variable axis
    variable row_y
    variable trunk_y
    variable riser_offset

    # Run GNP and GNN as mirror images, both turning at the height midway between the fold pads
    set turn_y [expr {([lindex [pin fold GNP] 1] + [lindex [pin fold GNN] 1]) / 2.0}]
    foreach {net out} {GNP out_p GNN out_n} {
        lassign [pin fold $net] x1 y1
        lassign [pin $out $net] x2 y2
        route [list $x1 $y1] m4 [list $x1 $turn_y] m4 [list $x2 $turn_y] m4 [list $x2 $y2]
    }

    # Run FOLDP and FOLDN from the fold up to the input pair
    foreach net {FOLDP FOLDN} {
        lassign [highest fold $net] x1 y1
        lassign [pin input $net] x2 y2
        route [list $x1 $y1] m4 [list $x2 $y1] m5 [list $x2 $y2]
    }

    # Bring SV and VBNC up beside the servo capacitor, then across to the axis
    foreach net {SV VBNC} {
        lassign [pin bias $net] x1 y1
        lassign [pin fold $net] x2 y2
        route [list $x1 $y1] m5 [list $x1 $y2] m4 [list $x2 $y2]
    }

    # Carry FD across the bias, then up
    lassign [pin bias FD] x1 y1
    lassign [pin fold FD] x2 y2
    route [list $x1 $y1] m4 [list $x2 $y1] m5 [list $x2 $y2]

    # Bring CMCTL up and across below the VBNC pad
    lassign [pin bias CMCTL] x1 y1
    lassign [pin fold CMCTL] x2 y2
    set cross_y [expr {$row_y + 33.0}]
    route [list $x1 $y1] m5 [list $x1 $cross_y] m4 [list $x2 $cross_y] m4 [list $x2 $y2]

    # Carry CMDUM across the bias before it rises
    # Straight up from its pin it would reach the fold pad's height over the plates of fda_out_n.
    lassign [pin bias CMDUM] x1 y1
    lassign [pin fold CMDUM] x2 y2
    set riser_x [expr {$axis + 30.0}]
    route [list $x1 $y1] m4 [list $riser_x $y1] m5 [list $riser_x $y2] m4 [list $x2 $y2]

    # Run VBP up to the tail of the input pair
    lassign [pin bias VBP] vbp_x
    lassign [pins_of input VBP] left right
    set vbp_y [lindex $left 1]
    route [pin bias VBP] m5 [list $vbp_x $vbp_y] m4 $left
    route [list $vbp_x $vbp_y m4] m4 $right

    # Draw the trunks to the output stages and tap the bias onto them
    foreach {net y} $trunk_y {
        set offset [dict get $riser_offset $net]
        lassign [pin out_p $net] left_x
        set left_x [expr {$left_x + $offset}]
        set right_x [expr {2 * $axis - $left_x}]
        wire m4 1.0 [list $left_x $y] [list $right_x $y]
        foreach inst {out_p out_n} x [list $left_x $right_x] {
            lassign [pin $inst $net] pin_x pin_y
            if {$offset == 0} {
                route [list $x $y m4] m5 [list $x $pin_y]
            } else {
                route [list $x $y m4] m5 [list $x $pin_y] m4 [list $pin_x $pin_y]
            }
        }
    }
    # Tap VBPC beside its pin, which lies straight below the FD pin
    lassign [pin bias VBPC] x y
    set riser_x [expr {$axis - 10.5}]
    route [list $x $y] m4 [list $riser_x $y] m5 [list $riser_x [dict get $trunk_y VBPC] m4]
    via via4 $vbp_x [dict get $trunk_y VBP]
    foreach net {VABN VABP} {
        lassign [pin bias $net] x y
        route [list $x $y] m5 [list $x [dict get $trunk_y $net] m4]
    }

    # Label the signal ports on their pins
    port_pad INP [pin input INP] 1.2
    port_pad INN [pin input INN] 1.2
    port_pad OUTP [pin out_p OUTP] 2.4
    port_pad OUTN [pin out_n OUTN] 2.4
    foreach net {VCMS VCMREF IB} {
        port_pad $net [pin bias $net] 1.2
    }
}

# Draw the subcells
puts "albis_fda: drawing subcells"
draw_fda_input
draw_fda_fold
draw_fda_out P
draw_fda_out N
draw_fda_bias
set layout::pins [dict create \
    input [fda_input_pins] fold [fda_fold_pins] out_p [fda_out_pins P] out_n [fda_out_pins N] \
    bias [fda_bias_pins]]

# Place them about the axis
puts "albis_fda: placing subcells"
load albis_fda
namespace eval albis_fda {
    set half_input [expr {$input_width / 2.0}]
    place out_p fda_out_p [expr {$axis - $half_input - $out_width}] $row_y
    place out_n fda_out_n [expr {$axis + $half_input}] $row_y
    place input fda_input [expr {$axis - $half_input}] $input_y
    place fold fda_fold [expr {$axis - $fold_width / 2.0}] $row_y
    place bias fda_bias [expr {$axis - $bias_width / 2.0}] 0.0
}

# Wire supplies and signals
puts "albis_fda: wiring"
albis_fda::supplies
albis_fda::signals
layout::paint_later

# Write the layout
select top cell
puts "albis_fda: cell [box values]"
gds write albis_fda.gds
puts "albis_fda: wrote albis_fda.gds"
quit -noprompt
