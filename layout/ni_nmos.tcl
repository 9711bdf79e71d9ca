# NMOS half of albis_ni

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ni_nmos {
    # Outline, axis and tap rings (outer edges)
    # The rings keep 0.3 um inside the outline because their ThickGateOx reaches 0.27 um past
    # the taps.
    variable width 84.0
    variable height 33.6
    variable axis 42.0
    variable band 1.0
    variable rings {
        {0.3 0.3 83.7 23.9}
        {0.3 22.9 27.0 33.3}
        {26.0 22.9 58.0 33.3}
        {57.0 22.9 83.7 33.3}
    }

    # Rows: active bottom, finger width and length, gate side, height of the VSS ties
    variable sink_row {1.9 16 4 top 0.8}
    variable mirror_row {19.1 3.2 4 bottom 23.4}
    variable cascode_row {24.9 6.75 1 bottom 32.8}

    # Drain slots of the IB rows, sources and end dummies between them
    # Mirrored about the axis, the sink slots read the same with FN1 and FN2 swapped, which
    # gives M3 and M4 one centroid and equal spread.
    variable sink_slots {FN1 FN2 FN2 FN1 FN2 FN1 FN1 FN2}
    variable mirror_slots {VBP VCP IB VABP VBP}

    # Cascode islands from the left (A is M5, B is M6), with a dummy island at each end
    variable cascode_groups {A 2 B 4 A 2 B 2 A 4 B 2}
    variable island_gap 0.21

    # Small devices: name, active lower-left, finger width and length, contacts, gates
    variable small {
        m16  1.9  24.9  4    0.5 {VABN AN} {VABN}
        m17  3.41 24.9  1.44 0.5 {AN VSS} {AN}
        m23  8.0  24.9  2.2  4   {VSS CN} {VCN}
        m22 12.89 24.9  5.4  1   {CN VCN CN} {VCN VCN}
        m12 58.6  26.65 5    0.5 {GN GP GN} {VABN VABN}
        m14 63.0  25.65 6    0.5 {VSS OUT VSS OUT VSS OUT VSS} {GN GN GN GN GN GN}
    }

    # Metal1 joins between devices: net, x1 y1 x2 y2
    variable joins {
        VCN 29.895 24.24 54.105 24.76
        VCN  8.36 24.24 15.59 24.76
        GN  61.65 24.99 63.40 25.51
        AN   2.80 25.0   3.69 26.2
        CN  12.40 30.6  15.93 31.0
        CN  12.40 26.9  12.66 30.6
        CN  12.91 30.1  13.17 30.6
        CN  15.67 30.1  15.93 30.6
    }

    # Metal2 bands with Via1 onto the strips of their net: net, x1 x2 y1 y2
    # VBP and VABP run on to x = 50.3 to give the FN1 and FN2 risers the same crossings.
    variable bands {
        FN1  11.04  64.2   4.9  6.9
        FN2  19.8   72.96  9.9 11.9
        VBP   3.7   50.3  19.4 20.3
        VCP  15.7   20.4  21.0 21.9
        VABP 27.7   50.3  21.0 21.9
        VABN  2.05  59.93 23.0 23.8
        FN1  29.385 51.345 25.2 26.2
        FN2  32.655 54.615 26.6 27.6
        XL   30.765 49.965 28.5 29.5
        GN   34.035 62.3  29.9 30.9
        GP   57.7   59.93 27.6 28.6
        OUT  63.73  76.3  27.6 28.6
        VSS  62.85  83.26 29.9 30.9
    }

    # Metal2 wires without contacts: net, x1 y1 x2 y2
    variable wires {
        VCN  9.65 24.15 30.75 24.85
        VABN 2.05 23.0   2.65 24.5
        VABN 59.33 23.0 59.93 26.25
        GN  61.7 25.25 62.3 30.9
    }

    # Via1 from a Metal1 strap to Metal2: net, x, y
    variable taps {
        IB 74.0 18.5
        VCN 10.0 24.5
        VCN 30.4 24.5
        VABN 2.35 24.5
        VABN 59.63 26.25
        GN 62.0 25.25
    }

    # Metal3 risers: net, x, y1, y2
    # Each FN riser runs on over the other FN band, and each drain riser starts under the
    # other drain band, to give M5 and M6 the same crossings.
    variable risers {
        FN1 34  0.4 27.6
        FN2 50  0.4 27.6
        IB  74  0.4 18.85
        VBP  4 19.4 33.2
        VCP 16 21.0 33.2
        VABP 28 21.0 33.2
        VABN 22 23.0 33.2
        VCN 10 24.15 33.2
        XL  34 28.5 33.2
        GN  50 28.5 33.2
        GP  58 27.6 33.2
        OUT 76 27.6 33.2
    }

    # Pins on the bottom and top edges, x only
    variable bottom_pins {FN1 34 FN2 50 IB 74}
    variable top_pins {VBP 4 VCN 10 VCP 16 VABN 22 VABP 28 XL 34 GN 50 GP 58 OUT 76}
    variable supply_y {12.0 30.4}

    # Port order of the schematic
    variable ports {IB VBP FN1 FN2 XL GN GP VABN VABP VCN VCP OUT VSS}
}

interp alias {} ni_nmos::rect {} layout::paint_box

interp alias {} ni_nmos::via {} layout::later

# Cascode islands about the axis: name, x, contacts, gates
proc ni_nmos::cascode_islands {} {
    variable axis
    variable cascode_row
    variable cascode_groups
    variable island_gap
    lassign $cascode_row y w l
    set pitch [layout::pitch $l]
    set nets {A {FN1 XL} B {FN2 GN}}

    set groups [list D 1 {*}$cascode_groups D 1]
    set span [expr {-$island_gap}]
    foreach {device fingers} $groups {
        set span [expr {$span + 0.3 + $fingers * $pitch + $island_gap}]
    }

    set islands {}
    set x [expr {$axis - $span / 2.0}]
    set n 0
    foreach {device fingers} $groups {
        if {$device eq "D"} {
            set contacts {VSS VSS}
            set gates {VSS}
        } else {
            set contacts {}
            for {set k 0} {$k <= $fingers} {incr k} {
                lappend contacts [lindex [dict get $nets $device] [expr {$k % 2}]]
            }
            set gates [lrepeat $fingers VCN]
        }
        lappend islands [list cascode$n $x $contacts $gates]
        set x [expr {$x + 0.3 + $fingers * $pitch + $island_gap}]
        incr n
    }
    return $islands
}

# Every device: name, x, y, w, l, gate side, tie height, contacts, gates
proc ni_nmos::devices {} {
    variable axis
    variable sink_row
    variable mirror_row
    variable cascode_row
    variable sink_slots
    variable mirror_slots
    variable small

    lassign [layout::common_source $sink_slots VSS IB] contacts gates
    lassign $sink_row y w l side tie
    set x [expr {$axis - (0.3 + [llength $gates] * [layout::pitch $l]) / 2.0}]
    set list [list [list sinks $x $y $w $l $side $tie $contacts $gates]]

    lassign [layout::common_source $mirror_slots VSS IB] contacts gates
    lassign $mirror_row y w l side tie
    lappend list [list mirror $x $y $w $l $side $tie $contacts $gates]

    lassign $cascode_row y w l side tie
    foreach island [cascode_islands] {
        lassign $island name x contacts gates
        lappend list [list $name $x $y $w $l $side $tie $contacts $gates]
    }

    foreach {name x y w l contacts gates} $small {
        lappend list [list $name $x $y $w $l bottom [lindex $cascode_row 4] $contacts $gates]
    }
    return $list
}

# Place a device with its VSS ties, diode and dummy joins and gate straps
proc ni_nmos::draw_device {device} {
    lassign $device name x y w l side tie contacts gates
    set fingers [llength $gates]
    layout::mos $name nmos $x $y $w $l $fingers $side
    lassign [layout::gate_band $y $w $side] near far beyond

    # Tie VSS strips to the ring
    for {set k 0} {$k <= $fingers} {incr k} {
        if {[lindex $contacts $k] ne "VSS"} continue
        set sx [layout::strip $x $l $k]
        if {$side eq "top"} {
            rect m1 [expr {$sx - 0.13}] $tie [expr {$sx + 0.13}] [expr {$y + 0.2}]
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$y + $w - 0.2}] [expr {$sx + 0.13}] $tie
        }
    }

    # Join a strip to the gate pads beside it when they are all on its net
    for {set k 0} {$k <= $fingers} {incr k} {
        set first [expr {max($k - 1, 0)}]
        set last [expr {min($k, $fingers - 1)}]
        if {[lsort -unique [lrange $gates $first $last]] ne [lindex $contacts $k]} continue
        set sx [layout::strip $x $l $k]
        set x1 [expr {min($sx - 0.13, [lindex [layout::gate_pad $x $l $first] 0])}]
        set x2 [expr {max($sx + 0.13, [lindex [layout::gate_pad $x $l $last] 1])}]
        rect m1 $x1 $near $x2 $far
        set edge [expr {$side eq "top" ? $y + $w - 0.2 : $y + 0.2}]
        rect m1 [expr {$sx - 0.13}] $edge [expr {$sx + 0.13}] $far
    }

    # Strap the gates of each net other than VSS
    foreach net [lsort -unique $gates] {
        if {$net eq "VSS"} continue
        set first [lsearch -exact $gates $net]
        set last [lindex [lsearch -exact -all $gates $net] end]
        rect m1 [lindex [layout::gate_pad $x $l $first] 0] $near \
            [lindex [layout::gate_pad $x $l $last] 1] $beyond
    }
}

# Draw the Metal2 bands and drop Via1 onto the strips of their net
proc ni_nmos::draw_bands {} {
    variable bands
    set devices [devices]
    foreach {net x1 x2 y1 y2} $bands {
        rect m2 $x1 $y1 $x2 $y2
        foreach device $devices {
            lassign $device name x y w l side tie contacts
            if {$y1 < $y || $y2 > $y + $w} continue
            for {set k 0} {$k < [llength $contacts]} {incr k} {
                set sx [layout::strip $x $l $k]
                if {[lindex $contacts $k] ne $net || $sx < $x1 || $sx > $x2} continue
                via via1 [expr {$sx - 0.1}] [expr {$y1 + 0.2}] [expr {$sx + 0.1}] [expr {$y2 - 0.2}]
            }
        }
    }
}

# Draw the Metal3 risers and drop Via2 onto the bands of their net
proc ni_nmos::draw_risers {} {
    variable bands
    variable risers
    foreach {net x y1 y2} $risers {
        rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        foreach {band_net x1 x2 b1 b2} $bands {
            if {$band_net ne $net || $x < $x1 || $x > $x2 || $b2 < $y1 || $b1 > $y2} continue
            via via2 [expr {$x - 0.2}] [expr {$b1 + 0.2}] [expr {$x + 0.2}] [expr {$b2 - 0.2}]
        }
    }
}

# Stack Via1, and Via2 under a riser of the same net, onto a Metal1 strap
proc ni_nmos::draw_taps {} {
    variable taps
    variable risers
    foreach {net x y} $taps {
        rect m1 [expr {$x - 0.35}] [expr {$y - 0.26}] [expr {$x + 0.35}] [expr {$y + 0.26}]
        layout::square m2 $x $y 0.35
        via via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        foreach {riser_net rx y1 y2} $risers {
            if {$riser_net ne $net || $rx != $x || $y < $y1 || $y > $y2} continue
            layout::square m3 $x $y 0.35
            via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc ni_nmos::pins_raw {} {
    variable width
    variable height
    variable bottom_pins
    variable top_pins
    variable supply_y
    set pins [dict create]
    foreach {net x} $bottom_pins {
        dict lappend pins $net [list $x 1.0]
    }
    foreach {net x} $top_pins {
        dict lappend pins $net [list $x [expr {$height - 1.0}]]
    }
    foreach y $supply_y {
        dict lappend pins VSS [list [expr {$width - 1.0}] $y]
    }
    return $pins
}

proc ni_nmos_pins {} {
    return [layout::snapped [ni_nmos::pins_raw]]
}

proc draw_ni_nmos {} {
    namespace eval ni_nmos {
        layout::clear ni_nmos

        # Draw the tap rings
        foreach ring $rings {
            layout::ring {*}$ring $band hvpsd hvpsc
        }

        # Place the devices
        foreach device [devices] {
            draw_device $device
        }

        # Join straps and strips across devices
        foreach {net x1 y1 x2 y2} $joins {
            rect m1 $x1 $y1 $x2 $y2
        }

        # Draw the wiring
        draw_bands
        foreach {net x1 y1 x2 y2} $wires {
            rect m2 $x1 $y1 $x2 $y2
        }
        draw_taps
        draw_risers

        # Stack the supply pads onto the ring
        set x [expr {$width - 1.0}]
        foreach y $supply_y {
            layout::square m1 $x $y 0.26
            layout::square m2 $x $y 0.26
            via via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        layout::paint_later

        # Label the ports
        layout::label_pins [pins_raw] $ports
        box values 0 0 0 0
    }
}
