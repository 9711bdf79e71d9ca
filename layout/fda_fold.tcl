# Fold sinks and cascodes of albis_fda

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fda_fold {
    # Outline and axis
    variable width 91.1
    variable height 67.8
    variable xc 45.55

    # Tap strips between the rows
    variable taps {{15.5 16.5} {38.5 39.5}}

    # Vertical straps on Metal3, x from the axis
    variable straps {
        {FOLDP -41 3.0 52.5} {FOLDN 41 3.0 52.5}
        {CMX1 -30 31.9 43.75} {CMX2 30 33.3 55.75}
        {CMCTL -20 34.7 40.1} {CMDUM 20 36.1 40.85}
        {FDX 8 6.75 30.5} {FD 14 14.9 29.1}
    }

    # Port pads, x from the axis
    # The FD pad sits high on its strap, clear of the height between the GNP and GNN pads
    # where the top cell turns both.
    variable pads {
        {FOLDP -41 3.75} {FOLDP -41 51.75} {FOLDN 41 3.75} {FOLDN 41 51.75}
        {GNP -5 18.1} {GNN 5 22.9} {FD 14 26.0} {VBNC 0 37.9}
        {CMCTL -20 37.0} {CMDUM 20 38.0} {SV 0 27.9}
    }
    variable supply_x {-30 -10 10 30}
    variable port_order {VSS FOLDP FOLDN GNP GNN FD VBNC CMCTL CMDUM SV}
}


interp alias {} fda_fold::rect {} layout::paint_box

interp alias {} fda_fold::square {} layout::square

# Build a 21-contact sink row from its drain slots, sources on odd contacts
proc fda_fold::slot_island {pitch width length slots gate_of} {
    set contacts {}
    for {set k -10} {$k <= 10} {incr k} {
        lappend contacts [expr {$k % 2 ? "VSS" : [dict get $slots $k]}]
    }
    set gates {}
    for {set k -10} {$k < 10} {incr k} {
        set drain [lindex $contacts [expr {$k % 2 ? $k + 11 : $k + 10}]]
        lappend gates [dict get $gate_of $drain]
    }
    return [list [expr {-10 * $pitch}] $width $length $contacts $gates]
}

# Mirror the right cascode islands onto the left, P and N swapped, MB15 facing a dummy
proc fda_fold::cascode_islands {} {
    set right {
        {FDX FD} {FOLDN GNN FOLDN GNN} {CMX1 CMCTL} {CMX2 CMDUM CMX2}
        {CMCTL CMX1} {FOLDP GNP FOLDP} {VSS VSS}
    }
    set swap {
        FOLDP FOLDN FOLDN FOLDP GNP GNN GNN GNP CMX1 CMX2 CMX2 CMX1
        CMCTL CMDUM CMDUM CMCTL FDX VSS FD VSS VSS VSS
    }
    set islands [list {-10.38 10 10 {FOLDP VSS FOLDN} {SV SV}}]
    set x 11.68
    foreach nets $right {
        set fingers [expr {[llength $nets] - 1}]
        set mirrored {}
        foreach net [lreverse $nets] {
            lappend mirrored [dict get $swap $net]
        }
        foreach side [list $nets $mirrored] x0 [list $x [expr {-$x - $fingers * 0.88}]] {
            set gate [expr {[lindex $side 0] eq "VSS" ? "VSS" : "VBNC"}]
            lappend islands [list $x0 20 0.5 $side [lrepeat $fingers $gate]]
        }
        set x [expr {$x + $fingers * 0.88 + 0.51}]
    }
    return $islands
}

# Rows bottom to top, each with its gate straps and drain bands
proc fda_fold::rows {} {
    # Lay out drain slots about the row centre
    # MF1 and MF2, like MF3 and MF4, have three drain pairs each, which share a centroid only
    # when the row centres on a drain. The centre pair is therefore a dummy.
    set sink_slots {-10 VSS -8 FOLDP -6 FOLDN -4 FDX -2 FOLDN 0 VSS 2 FOLDP 4 FDX 6 FOLDP 8 FOLDN 10 VSS}
    set cmfb_slots {-10 CMX1 -8 FOLDP -6 FOLDN -4 CMX2 -2 FOLDN 0 VSS 2 FOLDP 4 CMX1 6 FOLDP 8 FOLDN 10 CMX2}
    set cmfb [fda_fold::slot_island 3.38 25 3 $cmfb_slots \
        {FOLDP CMCTL FOLDN CMCTL CMX1 CMCTL CMX2 CMDUM VSS VSS}]

    # Set the CMFB end dummies on their own diffusion, because the row ends on MM3 and MM4 drains
    set dummy_left {-37.69 25 3 {VSS VSS} VSS}
    set dummy_right {34.31 25 3 {VSS VSS} VSS}

    return [list \
        [dict create name sink y 1.6 side top tie 0.5 \
            islands [list [fda_fold::slot_island 4.38 12.5 4 $sink_slots \
                {FOLDP FD FOLDN FD FDX FD VSS VSS}]] \
            straps {{FD m1 14.65 15.25}} \
            bands {{FOLDP 3.0 4.5} {FDX 6.0 7.5} {FOLDN 9.0 10.5}}] \
        [dict create name cascode y 17.1 side top tie 16.0 \
            islands [fda_fold::cascode_islands] \
            straps {{VBNC m1 37.65 38.25} {SV m1 27.65 28.25}} \
            bands {{GNP 17.6 18.6} {FOLDP 19.2 20.2} {FOLDN 20.8 21.8} {GNN 22.4 23.4}
                {FD 28.6 29.6} {FDX 30.0 31.0} {CMX1 31.4 32.4} {CMX2 32.8 33.8}
                {CMCTL 34.2 35.2} {CMDUM 35.6 36.6}}] \
        [dict create name cmfb y 41.2 side bottom tie 67.3 \
            islands [list $dummy_left $cmfb $dummy_right] \
            straps {{CMCTL m1 39.8 40.4} {CMDUM m2 40.68 41.02}} \
            bands {{CMX1 43.0 44.5} {FOLDP 47.0 48.5} {FOLDN 51.0 52.5} {CMX2 55.0 56.5}}]]
}

# Every place where Metal3 meets a net, as {net x y1 y2}
proc fda_fold::drops {} {
    variable straps
    variable pads
    set drops $straps
    foreach pad $pads {
        lassign $pad net x y
        lappend drops [list $net $x [expr {$y - 0.6}] [expr {$y + 0.6}]]
    }
    return $drops
}

proc fda_fold::place {name x y width length fingers side} {
    layout::mos $name nmos $x $y $width $length $fingers $side
}

# Stack Via1 and Via2 onto a Metal1 strap
proc fda_fold::m1_drop {x y1 y2} {
    rect via1 [expr {$x - 0.4}] [expr {$y1 + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 0.2}]
    rect m2 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
    rect via2 [expr {$x - 0.4}] [expr {$y1 + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 0.2}]
}

proc fda_fold::draw_row {row} {
    variable xc
    set y [dict get $row y]
    set side [dict get $row side]
    set tie [dict get $row tie]
    set contacts {}
    set gates {}

    # Place the islands and list their contacts and gates
    set n 0
    foreach island [dict get $row islands] {
        lassign $island x0 width length nets gate_nets
        set pitch [expr {$length + 0.38}]
        set fingers [llength $gate_nets]
        set left [expr {$xc + $x0}]
        place [dict get $row name]$n [expr {$left - 0.15}] $y $width $length $fingers $side
        incr n
        set top [expr {$y + $width}]
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend contacts [list [expr {$left + $i * $pitch}] [lindex $nets $i] $top]
        }
        for {set i 0} {$i < $fingers} {incr i} {
            set net [lindex $gate_nets $i]
            set x1 [expr {$left + $i * $pitch + 0.21}]
            set x2 [expr {$x1 + $length - 0.04}]
            if {$side eq "top"} {
                set g1 [expr {$top + 0.14}]
                set g2 [expr {$top + 0.30}]
            } else {
                set g1 [expr {$y - 0.30}]
                set g2 [expr {$y - 0.14}]
            }
            lappend gates [list $x1 $x2 $g1 $g2 $net $left $pitch $i $gate_nets]
        }
    }

    # Tie sources down or up to the taps, drop drains onto their bands
    set bands [dict get $row bands]
    set band_x {}
    foreach contact $contacts {
        lassign $contact x net top
        if {$net eq "VSS"} {
            if {$side eq "top"} {
                rect m1 [expr {$x - 0.13}] $tie [expr {$x + 0.13}] [expr {$y + 0.2}]
            } else {
                rect m1 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] $tie
            }
            continue
        }
        foreach band $bands {
            lassign $band band_net b1 b2
            if {$band_net eq $net} {
                rect via1 [expr {$x - 0.1}] [expr {$b1 + 0.2}] [expr {$x + 0.1}] [expr {$b2 - 0.2}]
                dict lappend band_x $net [expr {$x - 0.3}] [expr {$x + 0.3}]
            }
        }
    }

    # Tie dummy gates to a VSS contact whose other neighbour is a dummy too
    set strap_x {}
    foreach gate $gates {
        lassign $gate x1 x2 g1 g2 net left pitch i gate_nets
        if {$net eq "VSS"} {
            foreach j [list [expr {$i + 1}] $i] other [list [expr {$i + 1}] [expr {$i - 1}]] {
                set outer [expr {$other < 0 || $other >= [llength $gate_nets]}]
                if {$outer || [lindex $gate_nets $other] eq "VSS"} break
            }
            set x [expr {$left + $j * $pitch}]
            rect m1 [expr {min($x - 0.13, $x1)}] $g1 [expr {max($x + 0.13, $x2)}] $g2
            if {$side eq "top"} {
                rect m1 [expr {$x - 0.13}] [expr {$g1 - 0.3}] [expr {$x + 0.13}] $g2
            } else {
                rect m1 [expr {$x - 0.13}] $g1 [expr {$x + 0.13}] [expr {$g2 + 0.3}]
            }
            continue
        }

        # Run a stub to a Metal1 strap, or a pad and Via1 to a Metal2 strap
        foreach strap [dict get $row straps] {
            lassign $strap strap_net layer s1 s2
            if {$strap_net ne $net} continue
            dict lappend strap_x $net $x1 $x2
            if {$layer eq "m1"} {
                if {$side eq "top"} {
                    rect m1 $x1 $g1 $x2 [expr {$s1 + 0.1}]
                } else {
                    rect m1 $x1 [expr {$s2 - 0.1}] $x2 $g2
                }
            } else {
                set xm [expr {($x1 + $x2) / 2.0}]
                rect m1 $x1 [expr {min($s1 - 0.04, $g1)}] $x2 [expr {max($s2 + 0.04, $g2)}]
                rect via1 [expr {$xm - 0.4}] [expr {$s1 + 0.07}] [expr {$xm + 0.4}] [expr {$s2 - 0.07}]
            }
        }
    }

    # Drop Metal3 onto the bands and straps of its own net
    foreach drop [drops] {
        lassign $drop net dx d1 d2
        set x [expr {$xc + $dx}]
        foreach band $bands {
            lassign $band band_net b1 b2
            if {$band_net ne $net || $b2 <= $d1 || $b1 >= $d2} continue
            rect via2 [expr {$x - 0.4}] [expr {$b1 + 0.2}] [expr {$x + 0.4}] [expr {$b2 - 0.2}]
            dict lappend band_x $net [expr {$x - 0.6}] [expr {$x + 0.6}]
        }
        foreach strap [dict get $row straps] {
            lassign $strap strap_net layer s1 s2
            if {$strap_net ne $net || $s2 <= $d1 || $s1 >= $d2} continue
            if {$layer eq "m1"} {
                m1_drop $x $s1 $s2
            } else {
                rect via2 [expr {$x - 0.4}] [expr {$s1 + 0.07}] [expr {$x + 0.4}] [expr {$s2 - 0.07}]
            }
            dict lappend strap_x $net [expr {$x - 0.6}] [expr {$x + 0.6}]
        }
    }

    # Draw the bands and straps over their reach
    foreach band $bands {
        lassign $band net b1 b2
        set xs [lsort -real [dict get $band_x $net]]
        rect m2 [lindex $xs 0] $b1 [lindex $xs end] $b2
    }
    foreach strap [dict get $row straps] {
        lassign $strap net layer s1 s2
        set xs [lsort -real [dict get $strap_x $net]]
        rect $layer [lindex $xs 0] $s1 [lindex $xs end] $s2
    }
}

proc fda_fold::pins_raw {} {
    variable xc
    variable height
    variable pads
    variable supply_x
    set pins [dict create]
    foreach x $supply_x {
        dict lappend pins VSS [list [expr {$xc + $x}] 0.6] [list [expr {$xc + $x}] [expr {$height - 0.6}]]
    }
    foreach pad $pads {
        lassign $pad net x y
        dict lappend pins $net [list [expr {$xc + $x}] $y]
    }
    return $pins
}

proc fda_fold_pins {} {
    return [layout::snapped [fda_fold::pins_raw]]
}

proc draw_fda_fold {} {
    namespace upvar fda_fold xc xc width width height height taps taps \
        straps straps port_order port_order

    layout::clear fda_fold

    # Draw the p-tap ring and the strips between rows
    set bands [list [list 0 0 $width 1.0] [list 0 [expr {$height - 1.0}] $width $height] \
        [list 0 0 1.0 $height] [list [expr {$width - 1.0}] 0 $width $height]]
    foreach tap $taps {
        lappend bands [list 0 [lindex $tap 0] $width [lindex $tap 1]]
    }
    foreach band $bands {
        lassign $band x1 y1 x2 y2
        fda_fold::rect hvpsd $x1 $y1 $x2 $y2
        fda_fold::rect hvpsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        fda_fold::rect m1 $x1 $y1 $x2 $y2
    }

    # Draw the rows
    foreach row [fda_fold::rows] {
        fda_fold::draw_row $row
    }

    # Draw the Metal3 straps
    foreach strap $straps {
        lassign $strap net x y1 y2
        set x [expr {$xc + $x}]
        fda_fold::rect m3 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
    }

    # Stack the supply pads onto the ring
    set pins [fda_fold::pins_raw]
    foreach point [dict get $pins VSS] {
        lassign $point x y
        fda_fold::square via1 $x $y 0.2
        fda_fold::square m2 $x $y 0.6
        fda_fold::square via2 $x $y 0.2
    }

    # Label the ports
    foreach net $port_order {
        foreach point [dict get $pins $net] {
            lassign $point x y
            layout::pad $net $x $y
        }
    }
    box values 0 0 0 0
}
