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

    # Ports in schematic order
    variable ports {INP INN OUTP OUTN VCMS VCMREF IB VDD VSS}

    variable origins {}
    variable pins {}
}

interp alias {} albis_fda::fmt {} layout::um

interp alias {} albis_fda::rect {} layout::paint_box

interp alias {} albis_fda::via_box {} layout::later

proc albis_fda::via {layers x y {size 0.8}} {
    set half [expr {$size / 2.0}]
    foreach layer $layers {
        via_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc albis_fda::wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach from [lrange $args 0 end-1] to [lrange $args 1 end] {
        lassign $from x1 y1
        lassign $to x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Drop from a wire end onto a Metal3 pin, or onto the layer given as a third coordinate
proc albis_fda::land {point layer} {
    lassign $point x y target
    if {$target eq ""} {
        set target m3
    }
    if {$layer eq "m5" && $target eq "m3"} {
        via {via3 via4} $x $y
    } elseif {$layer eq "m5" && $target eq "m4"} {
        via via4 $x $y
    } elseif {$layer eq "m4" && $target eq "m3"} {
        via via3 $x $y
    }
}

# Route through points, each segment on the layer named before its end point
proc albis_fda::route {start args} {
    set points [list $start]
    set layers {}
    foreach {layer point} $args {
        lappend layers $layer
        lappend points $point
    }
    land $start [lindex $layers 0]
    foreach layer $layers from [lrange $points 0 end-1] to [lrange $points 1 end] {
        wire $layer 1.0 [lrange $from 0 1] [lrange $to 0 1]
    }
    foreach before [lrange $layers 0 end-1] after [lrange $layers 1 end] point [lrange $points 1 end-1] {
        if {$before ne $after} {
            via via4 {*}[lrange $point 0 1]
        }
    }
    land [lindex $points end] [lindex $layers end]
}

# Pin centres in top-cell coordinates
proc albis_fda::pins_of {inst net} {
    variable origins
    variable pins
    lassign [dict get $origins $inst] x0 y0
    set list {}
    foreach point [dict get $pins $inst $net] {
        lassign $point x y
        lappend list [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
    }
    return $list
}

proc albis_fda::pin {inst net} {
    return [lindex [pins_of $inst $net] 0]
}

proc albis_fda::highest {inst net} {
    return [lindex [lsort -real -index 1 [pins_of $inst $net]] end]
}

proc albis_fda::place {inst cell x y} {
    variable origins
    box values 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x]um [fmt $y]um
    identify $inst
    select clear
    dict set origins $inst [list $x $y]
}

proc albis_fda::port_pad {net point size} {
    lassign $point x y
    set half [expr {$size / 2.0}]
    via via3 $x $y [expr {$size - 0.4}]
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    port_label $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc albis_fda::port_label {net x1 y1 x2 y2} {
    variable ports
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $net c metal4
    select area label
    port make [expr {[lsearch -exact $ports $net] + 1}]
    select clear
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
set albis_fda::pins [dict create \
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
