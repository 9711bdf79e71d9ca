# Output stage of albis_fda

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fda_out {
    # Outline width (the height follows from the capacitors)
    variable width 94.62

    # Tap rings (diffusion edges)
    variable ring 0.6
    variable well 0.62
    variable ring_top 31.9
    variable nwell_right 72.44
    variable pring_left 73.44

    # Metal3 bands (bottom and top edges)
    variable rail {0.3 1.6}
    variable load_a {9.0 11.0}
    variable vdd_strap {15.0 17.0}
    variable load_b {20.0 22.0}
    variable gpp_track {28.5 29.5}
    variable gnp_track {30.0 31.0}
    variable outp_bus {33.0 36.0}

    # Nulling resistors and Miller capacitors
    variable res_y 36.3
    variable cap_bottom 38.05
    variable cap_size 45.2

    # TopVia1 of each top-plate tab: offset left of its resistor, bottom and top edges
    variable tab_offset 2.6
    variable tab_via {36.5 37.5}

    # Devices: name, type, fingers, finger width, length, centre
    variable devices {
        ML1A pmos 10 10 2   14.27  7.62
        ML1B pmos 10 10 2   14.27 18.84
        MC3  pmos 10 20 0.5 33.07 17.62
        MO1  pmos 15 20 1   50.32 17.62
        MA1  pmos  5 10 1   66.62 22.62
        MA2  nmos  5  5 1   78.64 25.12
        MO2  nmos  6 25 1   88.73 15.12
    }
    # Resistors over source strip 3 of the output device they feed
    variable resistors {RZ1 MO1 RZ2 MO2}

    # Port order of the schematic
    variable ports {VDD VSS OUTP GNP VABP VABN VBPC VBP}

    # Names on side N
    variable twins {
        OUTP OUTN GNP GNN MA1 MA3 MA2 MA4 MC3 MC4 ML1A ML2A ML1B ML2B
        MO1 MO3 MO2 MO4 CC1 CC3 CC2 CC4 RZ1 RZ3 RZ2 RZ4
    }

    variable side P
}

interp alias {} fda_out::fmt {} layout::um

proc fda_out::name {text} {
    variable side
    variable twins
    if {$side eq "N"} {
        return [string map $twins $text]
    }
    return $text
}

# Mirror x on side N
proc fda_out::xmap {x} {
    variable side
    variable width
    if {$side eq "N"} {
        return [expr {$width - $x}]
    }
    return $x
}

proc fda_out::to_box {x1 y1 x2 y2} {
    set a [xmap $x1]
    set b [xmap $x2]
    if {$a > $b} {
        lassign [list $b $a] a b
    }
    box values [fmt $a]um [fmt $y1]um [fmt $b]um [fmt $y2]um
}

proc fda_out::rect {layer x1 y1 x2 y2} {
    to_box $x1 $y1 $x2 $y2
    paint $layer
}

# Stack vias from metal lo to metal hi, with a pad on every level
proc fda_out::stack {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect m$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Place a generated device with its origin at (x, y)
proc fda_out::place {inst generator x y args} {
    variable side
    set inst [name $inst]
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $inst {*}$args
    set def [instance list celldef $inst]
    select cell $inst
    delete
    getcell $def child 0 0 parent [fmt [xmap $x]]um [fmt $y]um
    identify $inst
    if {$side eq "N"} {
        select cell $inst
        sideways
    }
    select clear
}

proc fda_out::device {name} {
    variable devices
    return [layout::lookup $devices 7 $name]
}

# Centre of source/drain strip k (even strips are drains)
proc fda_out::strip {name k} {
    lassign [device $name] type nf w l x
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc fda_out::strips {name parity} {
    lassign [device $name] type nf
    set list {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend list [strip $name $k]
    }
    return $list
}

# Metal1 gate bar that the generator draws above or below the fingers
proc fda_out::gate_bar {name edge} {
    lassign [device $name] type nf w l x y
    if {$edge eq "top"} {
        return [list [expr {$y + $w / 2.0 + 0.14}] [expr {$y + $w / 2.0 + 0.30}]]
    }
    return [list [expr {$y - $w / 2.0 - 0.30}] [expr {$y - $w / 2.0 - 0.14}]]
}

# Extend the strips of one parity on metal2, up or down to y_end
proc fda_out::extend {name parity y_end {width 0.4}} {
    lassign [device $name] type nf w l x y
    set top [expr {$y + $w / 2.0 - 0.03}]
    set bottom [expr {$y - $w / 2.0 + 0.03}]
    set half [expr {$width / 2.0}]
    foreach xs [strips $name $parity] {
        if {$y_end > $top} {
            rect m2 [expr {$xs - $half}] $top [expr {$xs + $half}] $y_end
        } else {
            rect m2 [expr {$xs - $half}] $y_end [expr {$xs + $half}] $bottom
        }
    }
}

# Drop via2 from a metal3 band onto the strips of one parity
proc fda_out::tap_strips {name parity band {width 0.2}} {
    lassign $band y1 y2
    set half [expr {$width / 2.0}]
    foreach x [strips $name $parity] {
        rect via2 [expr {$x - $half}] [expr {$y1 + 0.1}] [expr {$x + $half}] [expr {$y2 - 0.1}]
    }
}

# Tie the top gate bar to a metal3 track
proc fda_out::gate_taps {name track xs} {
    lassign [gate_bar $name top] bar_bottom
    lassign $track y1 y2
    foreach x $xs {
        rect m1 [expr {$x - 0.3}] $bar_bottom [expr {$x + 0.3}] [expr {$y2 + 0.06}]
        stack [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}] 1 3
    }
}

# Draw a tap ring: diffusion, a contact line and metal1
proc fda_out::ring {x1 y1 x2 y2 diff contact} {
    variable ring
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring}]] \
        [list $x1 [expr {$y2 - $ring}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring}] $y2] \
        [list [expr {$x2 - $ring}] $y1 $x2 $y2]]
    set inset [expr {($ring - 0.16) / 2.0}]
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] \
            [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# Run a supply rail on metal1 to metal3 along the bottom of a ring
proc fda_out::rail {x1 x2} {
    variable rail
    lassign $rail y1 y2
    foreach layer {m1 m2 m3} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via1 via2} {
        rect $layer [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]
    }
}

# Centres of the gate pins, next to the gate bars they serve
proc fda_out::gate_pins {} {
    set gap_x [expr {([strip ML1A 10] + [strip MC3 0]) / 2.0}]
    set vbp_y [expr {([lindex [gate_bar ML1A top] 0] + [lindex [gate_bar ML1B bottom] 1]) / 2.0}]
    set vbpc_y [expr {[lindex [gate_bar MC3 bottom] 1] - 0.42}]
    set vabp_y [expr {[lindex [gate_bar MA1 bottom] 0] - 0.72}]
    set vabn_y [expr {[lindex [gate_bar MA2 bottom] 0] - 0.72}]
    return [list \
        VBP [list $gap_x $vbp_y] \
        VBPC [list $gap_x $vbpc_y] \
        VABP [list [lindex [device MA1] 4] $vabp_y] \
        VABN [list [lindex [device MA2] 4] $vabn_y]]
}

# Metal3 pins of side P: net, then the pad's corners
proc fda_out::pins {} {
    variable rail
    variable gnp_track
    variable outp_bus
    variable width
    lassign $rail y1 y2
    set list {}
    foreach x {6 24 42 60} {
        lappend list [list VDD [expr {$x - 0.65}] $y1 [expr {$x + 0.65}] $y2]
    }
    foreach x {79 90} {
        lappend list [list VSS [expr {$x - 0.65}] $y1 [expr {$x + 0.65}] $y2]
    }
    set x [expr {$width / 2.0}]
    lassign $outp_bus y1 y2
    lappend list [list OUTP [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2]
    set x [expr {[strip MO2 5] + 0.41}]
    lassign $gnp_track y1 y2
    lappend list [list GNP [expr {$x - 1.0}] $y1 $x $y2]
    foreach {net centre} [gate_pins] {
        lassign $centre x y
        lappend list [list $net [expr {$x - 0.6}] [expr {$y - 0.6}] \
            [expr {$x + 0.6}] [expr {$y + 0.6}]]
    }
    return $list
}

interp alias {} fda_out::clear {} layout::clear

proc draw_fda_out {side} {
    if {$side ni {P N}} {
        error "side must be P or N"
    }
    set fda_out::side $side
    namespace eval fda_out {
        clear fda_out_[string tolower $side]
        lassign $rail rail_bottom rail_top
        lassign $gpp_track gpp_bottom gpp_top
        lassign $gnp_track gnp_bottom gnp_top
        lassign $outp_bus bus_bottom bus_top

        # Place transistors and resistors
        foreach {inst type nf w l x y} $devices {
            place $inst sg13_hv_$type $x $y w $w l $l nf $nf m 1 \
                conn_gates 1 viagate 0 topc 1 botc 1
        }
        foreach {inst gate} $resistors {
            place $inst rppd [strip $gate 3] $res_y w 1 l 3.62 m 1 bar 0 guard 0
        }

        # Place capacitors
        # The generator stops at 30 um while the deck (MIM.g) allows 75 um, so its limit is raised.
        set cap_y [expr {$cap_bottom + $cap_size / 2.0}]
        foreach {inst x} [list CC1 [expr {$cap_size / 2.0}] \
                CC2 [expr {$width - $cap_size / 2.0}]] {
            place $inst cap_cmim $x $cap_y w 44 l 44 wmax 44 lmax 44
        }

        # Draw n-well with its VDD ring
        rect nwell 0 0 $nwell_right [expr {$ring_top + $ring + $well}]
        ring $well $well [expr {$nwell_right - $well}] [expr {$ring_top + $ring}] \
            hvnsd hvnsc

        # Draw VSS ring
        ring $pring_left $well $width [expr {$ring_top + $ring}] hvpsd hvpsc

        # Run supply rails
        rail 0.3 [expr {$nwell_right - 0.44}]
        rail [expr {$pring_left - 0.3}] $width

        # Drop sources onto the rails
        foreach {inst strip_width} {ML1A 0.4 MO1 0.6 MO2 0.8} {
            extend $inst 1 [expr {$rail_top - 0.1}] $strip_width
        }

        # Join drains of ML1 to sources of MC3
        foreach band [list $load_a $load_b] {
            rect m3 [expr {[strip ML1A 0] - 0.3}] [lindex $band 0] \
                [expr {[strip MC3 10] + 0.3}] [lindex $band 1]
            tap_strips MC3 1 $band
        }
        tap_strips ML1A 0 $load_a
        tap_strips ML1B 0 $load_b

        # Return upper ML1 sources along the left ring
        rect m3 0.3 [lindex $vdd_strap 0] [expr {[strip ML1B 9] + 0.3}] [lindex $vdd_strap 1]
        rect m3 0.3 $rail_bottom 1.5 [lindex $vdd_strap 1]
        tap_strips ML1B 1 $vdd_strap

        # Bring gate bars to the gate pins
        array set pin [gate_pins]
        lassign $pin(VBP) x y
        rect m1 [strip ML1A 0] [lindex [gate_bar ML1A top] 0] [expr {$x + 0.42}] \
            [lindex [gate_bar ML1B bottom] 1]
        lassign $pin(VBPC) x y
        rect m1 [expr {$x - 0.42}] [lindex [gate_bar MC3 bottom] 0] [strip MC3 0] \
            [lindex [gate_bar MC3 bottom] 1]
        rect m1 [expr {$x - 0.42}] [expr {$y - 0.36}] [expr {$x + 0.42}] \
            [lindex [gate_bar MC3 bottom] 1]
        foreach inst {MA1 MA2} net {VABP VABN} {
            lassign $pin($net) x y
            rect m1 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] \
                [lindex [gate_bar $inst bottom] 1]
        }
        foreach net {VBP VBPC VABP VABN} {
            lassign $pin($net) x y
            stack [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] 1 3
            rect m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        }

        # Run gate tracks GPP and GNP above the devices
        rect m3 [expr {[strip MC3 0] - 0.3}] $gpp_bottom [expr {[strip MA2 4] + 0.3}] $gpp_top
        rect m3 [expr {[strip MA1 0] - 0.3}] $gnp_bottom [expr {[strip MO2 5] + 0.41}] $gnp_top

        # Raise cascode and class-AB strips
        foreach {inst parity track} [list MC3 0 $gpp_track MA1 1 $gpp_track \
                MA1 0 $gnp_track MA2 0 $gpp_track MA2 1 $gnp_track] {
            extend $inst $parity [expr {[lindex $track 1] - 0.05}]
            tap_strips $inst $parity $track
        }

        # Tie output gates to the tracks
        # Taps sit over source strips, clear of the drains that rise to the OUTP bus.
        gate_taps MO1 $gpp_track [list [strip MO1 3] [strip MO1 7] [strip MO1 11]]
        gate_taps MO2 $gnp_track [list [strip MO2 1] [strip MO2 3] [strip MO2 5]]

        # Raise output drains to the OUTP bus
        rect m3 [expr {[strip MO1 0] - 0.3}] $bus_bottom [expr {[strip MO2 6] + 0.3}] $bus_top
        foreach {inst strip_width} {MO1 0.6 MO2 0.8} {
            extend $inst 0 [expr {$bus_top - 0.05}] $strip_width
            tap_strips $inst 0 $outp_bus [expr {$strip_width - 0.1}]
        }

        # Tie resistors to gate tracks, and their upper heads to the top plates
        # The bottom plate covers the head, so the top plate comes down through a TopMetal1 tab
        # that reaches below the bottom plate's edge, left of the resistor.
        foreach {inst gate} $resistors track [list $gpp_track $gnp_track] {
            set x [strip $gate 3]
            set low [expr {$res_y - 2.05}]
            set high [expr {$res_y + 2.05}]
            rect m2 [expr {$x - 0.2}] [expr {[lindex $track 0] + 0.04}] \
                [expr {$x + 0.2}] [expr {$low + 0.185}]
            stack [expr {$x - 0.315}] [expr {$high - 0.1}] [expr {$x + 0.315}] \
                [expr {$high + 0.1}] 2 3
            set tab [expr {$x - $tab_offset}]
            lassign $tab_via y1 y2
            rect m3 [expr {$tab - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.375}] [expr {$y2 - 0.1}]
            rect m3 [expr {$x - 0.375}] [expr {$y1 + 0.1}] [expr {$x + 0.375}] [expr {$high + 0.16}]
            stack [expr {$tab - 0.3}] [expr {$y1 + 0.2}] [expr {$tab + 0.3}] [expr {$y2 - 0.2}] 3 5
            rect m5 [expr {$tab - 0.6}] [expr {$y1 - 0.1}] [expr {$tab + 0.6}] [expr {$y2 + 0.1}]
            rect via5 [expr {$tab - 0.5}] $y1 [expr {$tab + 0.5}] $y2
            rect m6 [expr {$tab - 0.9}] [expr {$y1 - 0.3}] [expr {$tab + 0.9}] [expr {$cap_bottom + 1.6}]
        }

        # Join the bottom plates across the gap and drop them to the OUTP bus
        set gap_left [expr {$cap_size + 0.6}]
        set gap_right [expr {$width - $cap_size - 0.6}]
        rect m5 [expr {$cap_size - 0.3}] $cap_bottom [expr {$width - $cap_size + 0.3}] \
            [expr {$cap_bottom + 3.7}]
        stack [expr {$gap_left + 0.2}] [expr {$cap_bottom + 0.2}] \
            [expr {$gap_right - 0.2}] [expr {$cap_bottom + 1.0}] 3 5
        rect m3 [expr {$gap_left + 0.14}] $bus_bottom [expr {$gap_right - 0.14}] \
            [expr {$cap_bottom + 1.06}]

        # Label pins
        foreach entry [pins] {
            lassign $entry net x1 y1 x2 y2
            to_box $x1 $y1 $x2 $y2
            label [name $net] c m3
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
        select clear
    }
}

proc fda_out_pins {side} {
    set fda_out::side $side
    set result [dict create]
    foreach entry [fda_out::pins] {
        lassign $entry net x1 y1 x2 y2
        set x [fda_out::fmt [fda_out::xmap [expr {($x1 + $x2) / 2.0}]]]
        set y [fda_out::fmt [expr {($y1 + $y2) / 2.0}]]
        dict lappend result [fda_out::name $net] [list $x $y]
    }
    return $result
}
