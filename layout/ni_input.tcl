# Input pair and tail of albis_ni

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ni_input {
    # Outline and axis
    variable width 84.0
    variable height 34.2
    variable axis 42.0

    # Wells, and the outer edges of their tap rings
    variable band 0.6
    variable tail_well {0.0 0.0 84.0 13.92}
    variable tail_ring {0.62 0.62 83.38 13.3}
    variable vss_ring {0.62 14.54 83.38 33.91}
    variable pair_well {20.67 15.76 63.33 32.69}
    variable pair_ring {21.29 16.38 62.71 32.07}

    # Rows: active lower-left, finger width, length, fingers, gate side
    variable rows {
        tail  18.39  1.82 10  1   34 top
        lower 22.49 17.58  5.3 0.5 44 top
        upper 22.49 25.57  5.3 0.5 44 bottom
    }

    # Pair units of two fingers in the lower row, A for M1 and B for M2
    # The upper row swaps A and B, so that both centroids fall on the axis between the rows.
    variable units {A B B A A B B A A B B A A B B A A B B A}
    variable dummies 2

    # MB2 drain contact in the tail row, with 16 MT fingers left of it and 14 right
    variable diode 18

    # Metal2 gate lines, drain buses and tail bus (bottom and top edges)
    variable lines {INN {23.5 24.0} INP {24.45 24.95}}
    variable buses {
        lower {FN1 {17.98 19.88} FN2 {20.58 22.48}}
        upper {FN1 {25.97 27.87} FN2 {28.57 30.47}}
    }
    variable tail_bus {2.82 10.82}
    variable stub_offset 0.4

    # Metal3 risers: net, x, bottom, top
    variable risers {
        TAIL 42.0  2.82 16.98
        INN  38.0  0.4  24.95
        INP  46.0  0.4  24.95
        FN1  34.0 17.98 33.8
        FN2  50.0 17.98 33.8
        VBP   4.0 11.96 33.8
    }

    # Supply pad heights
    variable vdd_y {4.0 9.0}
    variable vss_y {20.0 28.0}

    # Port order of the schematic
    variable ports {INP INN FN1 FN2 VBP VDD VSS}
}

interp alias {} ni_input::rect {} layout::paint_box

interp alias {} ni_input::via {} layout::later

proc ni_input::row {name} {
    variable rows
    return [layout::lookup $rows 7 $name]
}

proc ni_input::riser_x {name} {
    variable risers
    foreach {net x y1 y2} $risers {
        if {$net eq $name} {
            return $x
        }
    }
    error "no riser $name"
}

proc ni_input::strip_x {name k} {
    lassign [row $name] x y w l
    return [layout::strip $x $l $k]
}

# Device of pair unit u
proc ni_input::device {name u} {
    variable units
    set device [lindex $units $u]
    if {$name eq "upper"} {
        return [expr {$device eq "A" ? "B" : "A"}]
    }
    return $device
}

proc ni_input::contact_net {name k} {
    variable dummies
    variable diode
    lassign [row $name] x y w l nf
    if {$name eq "tail"} {
        if {$k == $diode} {
            return VBP
        }
        return [expr {$k % 2 || $k == 0 || $k == $nf ? "VDD" : "TAIL"}]
    }
    set j [expr {$k - $dummies}]
    if {$j <= 0 || $k >= $nf - $dummies || $j % 2 == 0} {
        return TAIL
    }
    return [expr {[device $name [expr {$j / 2}]] eq "A" ? "FN1" : "FN2"}]
}

proc ni_input::finger_gate {name f} {
    variable dummies
    lassign [row $name] x y w l nf
    if {$name eq "tail"} {
        set ends 1
    } else {
        set ends $dummies
    }
    if {$f < $ends || $f >= $nf - $ends} {
        return dummy
    }
    if {$name eq "tail"} {
        return VBP
    }
    return [device $name [expr {($f - $dummies) / 2}]]
}

# Runs of fingers with one gate, as {gate first last}
proc ni_input::groups {name} {
    lassign [row $name] x y w l nf
    set groups {}
    set first 0
    for {set f 1} {$f <= $nf} {incr f} {
        set gate [finger_gate $name $first]
        if {$f == $nf || [finger_gate $name $f] ne $gate} {
            lappend groups [list $gate $first [expr {$f - 1}]]
            set first $f
        }
    }
    return $groups
}

# Extend contact strip k from the active edge to the far edge of the pad row, or beyond it
proc ni_input::strip_to_pads {name k {beyond 0}} {
    lassign [row $name] x y w l nf side
    lassign [layout::gate_band $y $w $side] near pad far
    set edge [expr {$beyond ? $far : $pad}]
    set sx [strip_x $name $k]
    if {$side eq "top"} {
        rect m1 [expr {$sx - 0.13}] [expr {$y + $w - 0.2}] [expr {$sx + 0.13}] $edge
    } else {
        rect m1 [expr {$sx - 0.13}] $edge [expr {$sx + 0.13}] [expr {$y + 0.2}]
    }
}

# Join the gate pads of fingers first to last, and return the strap's ends
proc ni_input::pad_strap {name first last {beyond 0}} {
    lassign [row $name] x y w l nf side
    lassign [layout::gate_band $y $w $side] near pad far
    set edge [expr {$beyond ? $far : $pad}]
    set x1 [lindex [layout::gate_pad $x $l $first] 0]
    set x2 [lindex [layout::gate_pad $x $l $last] 1]
    rect m1 $x1 [expr {min($near, $edge)}] $x2 [expr {max($near, $edge)}]
    return [list $x1 $x2]
}

# Tie dummy gates to the outer contact beside them
proc ni_input::tie_dummies {name first last} {
    lassign [row $name] x y w l nf side
    lassign [layout::gate_band $y $w $side] near pad
    set k [expr {$first == 0 ? 0 : $nf}]
    set sx [strip_x $name $k]
    lassign [pad_strap $name $first $last] x1 x2
    rect m1 [expr {min($sx - 0.13, $x1)}] [expr {min($near, $pad)}] \
        [expr {max($sx + 0.13, $x2)}] [expr {max($near, $pad)}]
    strip_to_pads $name $k
}

# Run the contacts of the given nets out to a ring band
proc ni_input::tie_contacts {name nets target} {
    lassign [row $name] x y w l nf side
    for {set k 0} {$k <= $nf} {incr k} {
        if {[contact_net $name $k] ni $nets} continue
        set sx [strip_x $name $k]
        if {$target < $y} {
            rect m1 [expr {$sx - 0.13}] $target [expr {$sx + 0.13}] [expr {$y + 0.2}]
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$y + $w - 0.2}] [expr {$sx + 0.13}] $target
        }
    }
}

# Drop Via1 from the contacts of a net onto a bus, and return their x
proc ni_input::drop_contacts {name net y1 y2} {
    lassign [row $name] x y w l nf
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {[contact_net $name $k] ne $net} continue
        set sx [strip_x $name $k]
        via via1 [expr {$sx - 0.1}] [expr {$y1 + 0.3}] [expr {$sx + 0.1}] [expr {$y2 - 0.3}]
        lappend xs $sx
    }
    return $xs
}

# Via2 from a Metal2 band onto the riser of its net
proc ni_input::land {net y1 y2} {
    set x [riser_x $net]
    via via2 [expr {$x - 0.25}] [expr {$y1 + 0.1}] [expr {$x + 0.25}] [expr {$y2 - 0.1}]
}

proc ni_input::draw_wells {} {
    variable band
    variable tail_well
    variable tail_ring
    variable vss_ring
    variable pair_well
    variable pair_ring

    # Draw both wells with their n-tap rings
    rect nwell {*}$tail_well
    rect nwell {*}$pair_well
    layout::ring {*}$tail_ring $band hvnsd hvnsc
    layout::ring {*}$pair_ring $band hvnsd hvnsc

    # Ring the pair well with VSS, which also separates it from the tail well
    layout::ring {*}$vss_ring $band hvpsd hvpsc

    # Tie sources and dummies to the rings
    tie_contacts tail VDD [expr {[lindex $tail_ring 1] + $band - 0.1}]
    tie_contacts lower TAIL [expr {[lindex $pair_ring 1] + $band - 0.1}]
    tie_contacts upper TAIL [expr {[lindex $pair_ring 3] - $band + 0.1}]
}

proc ni_input::draw_tail {} {
    variable diode
    variable tail_bus

    # Strap the MT and MB2 gates, and tie the dummies to VDD
    foreach group [groups tail] {
        lassign $group gate first last
        if {$gate eq "dummy"} {
            tie_dummies tail $first $last
        } else {
            set strap_left [lindex [pad_strap tail $first $last 1] 0]
        }
    }

    # Close the MB2 diode
    strip_to_pads tail $diode 1

    # Run VBP on Metal2 from the strap to its riser
    lassign [row tail] x y w
    lassign [layout::gate_band $y $w top] near pad far
    set riser [riser_x VBP]
    rect m2 [expr {$riser - 0.4}] $pad [expr {$strap_left + 0.5}] $far
    via via1 [expr {$strap_left + 0.1}] [expr {$pad + 0.06}] [expr {$strap_left + 0.4}] [expr {$far - 0.06}]
    via via2 [expr {$riser - 0.25}] [expr {$pad + 0.06}] [expr {$riser + 0.25}] [expr {$far - 0.06}]

    # Drop the MT drains onto the TAIL bus
    lassign $tail_bus y1 y2
    set xs [drop_contacts tail TAIL $y1 $y2]
    rect m2 [expr {[lindex $xs 0] - 0.3}] $y1 [expr {[lindex $xs end] + 0.3}] $y2
    land TAIL $y1 $y2
}

proc ni_input::draw_pair {} {
    variable buses
    variable lines
    variable stub_offset

    # Drop the drains onto the FN buses, both spanning the full row
    foreach name {lower upper} {
        set xs {}
        foreach {net edges} [dict get $buses $name] {
            lappend xs {*}[drop_contacts $name $net {*}$edges]
            land $net {*}$edges
        }
        set xs [lsort -real $xs]
        foreach {net edges} [dict get $buses $name] {
            rect m2 [expr {[lindex $xs 0] - 0.3}] [lindex $edges 0] [expr {[lindex $xs end] + 0.3}] [lindex $edges 1]
        }
    }

    # Strap each finger group and drop a stub onto its gate line
    # The upper stubs sit right of the group centre and the lower ones left of it, because
    # two stubs to the far line under one group would otherwise meet.
    set line_x {}
    foreach name {lower upper} sign {-1 1} {
        lassign [row $name] x y w l nf side
        set near [lindex [layout::gate_band $y $w $side] 0]
        foreach group [groups $name] {
            lassign $group gate first last
            if {$gate eq "dummy"} {
                tie_dummies $name $first $last
                continue
            }
            lassign [pad_strap $name $first $last] x1 x2
            lassign [dict get $lines [expr {$gate eq "A" ? "INN" : "INP"}]] l1 l2
            set xm [expr {($x1 + $x2) / 2.0 + $sign * $stub_offset}]
            rect m1 [expr {$xm - 0.2}] [expr {min($near, $l1)}] [expr {$xm + 0.2}] [expr {max($near, $l2)}]
            via via1 [expr {$xm - 0.1}] [expr {$l1 + 0.1}] [expr {$xm + 0.1}] [expr {$l2 - 0.1}]
            lappend line_x [expr {$xm - 0.3}] [expr {$xm + 0.3}]
        }
    }

    # Draw both lines over the same span
    set line_x [lsort -real $line_x]
    foreach {net edges} $lines {
        rect m2 [lindex $line_x 0] [lindex $edges 0] [lindex $line_x end] [lindex $edges 1]
        land $net {*}$edges
    }
}

proc ni_input::pins_raw {} {
    variable height
    variable vdd_y
    variable vss_y
    set top [expr {$height - 1.0}]
    set pins [dict create]
    foreach net {INP INN} {
        dict set pins $net [list [list [riser_x $net] 1.0]]
    }
    foreach net {FN1 FN2 VBP} {
        dict set pins $net [list [list [riser_x $net] $top]]
    }
    foreach y $vdd_y {
        dict lappend pins VDD [list 1.0 $y]
    }
    foreach y $vss_y {
        dict lappend pins VSS [list 83.0 $y]
    }
    return $pins
}

proc ni_input_pins {} {
    return [layout::snapped [ni_input::pins_raw]]
}

proc draw_ni_input {} {
    namespace eval ni_input {
        # Start from an empty cell
        layout::clear ni_input

        # Place the rows
        foreach {name x y w l nf side} $rows {
            layout::mos $name pmos $x $y $w $l $nf $side
        }

        draw_wells
        draw_tail
        draw_pair

        # Draw the risers
        foreach {net x y1 y2} $risers {
            rect m3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
        }

        # Land TAIL on the pair ring under the axis
        set ring_y [lindex $pair_ring 1]
        layout::stack [expr {$axis - 0.3}] [expr {$ring_y + 0.1}] [expr {$axis + 0.3}] [expr {$ring_y + 0.5}] 1 3

        # Stack the supply pads onto the rings
        foreach net {VDD VSS} {
            foreach point [dict get [pins_raw] $net] {
                lassign $point x y
                layout::stack [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 1 3
            }
        }

        layout::paint_later

        # Label the ports
        layout::label_pins [pins_raw] $ports
        box values 0 0 0 0
    }
}
