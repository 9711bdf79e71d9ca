# Top cell of albis_bias_ref

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval albis_bias_ref {
    # Outline, axis and tap rings
    # The rings keep 0.3 um inside the outline because their ThickGateOx reaches past the taps.
    variable width 75.6
    variable edge 0.3
    variable band 1.0
    variable well_gap 0.62

    # NMOS rows: active bottom, finger width and length, gate side
    # The mirror's gates face the cascodes' and both straps run in the gap between the rows.
    variable mirror_row {2.7 3.5 4 top}
    variable cascode_row {8.2 7 1 bottom}
    variable pring_top 17.6

    # Mirror pairs from the left, each two fingers about its own drain
    # MN1 (NBIAS) takes the middle pairs and MN2 and MN3 the outer ones, so that the three
    # share one centroid. A dummy finger on VSS closes each end.
    variable units {NSINK PCASC NBIAS NBIAS PCASC NSINK}

    # Cascode islands: drain contact from the axis, contacts from the left
    variable cascodes {
        mnc2 -18.9 {NSINK PBIAS NSINK}
        mnc1  18.9 {NBIAS IREF NBIAS}
    }

    # PMOS devices: name, active left edge from the axis, finger width, length, contacts, gates
    # MP1 has the finger shape, gate side and end dummies of MP2 to MP4 in albis_bias_out.
    variable pmos_y 21.84
    variable pmos {
        mp1  -32.19 4 4 {VDD VDD PREF VDD PREF VDD VDD} {VDD PBIAS PBIAS PBIAS PBIAS VDD}
        mpc1  15.22 8 1 {PREF PBIAS} {PCASC}
        mp0   17.9  2 4 {PCASC VDD} {PCASC}
    }
    variable nring_top 32.34

    # Capacitors: name, centre from the axis, top plate net
    # The bottom plates (VDD) cover the top band of the n-well ring, which ties them.
    variable cap_size 36.0
    variable caps {cd1 -18.9 PBIAS cd2 18.9 PCASC}

    # Metal3 risers, x from the axis
    variable risers {PBIAS -18.9 NSINK -15.8 NBIAS 15.7 IREF 18.9 PCASC 21.7}

    # Metal2 lanes over the rows, from each row's active bottom
    variable mirror_lanes {NSINK 0.3 PCASC 1.35 NBIAS 2.4}
    variable cascode_lanes {source 0.8 drain 4.8}
    variable pmos_lanes {PREF 0.8 PBIAS 6.5}

    # Via stacks from the n-well ring up to the capacitor plates, x from the axis
    variable plate_ties {-34.0 -28.0 -10.0 -4.0 4.0 10.0 30.0 35.0}

    variable ports {IREF PBIAS PCASC VDD VSS}
}

interp alias {} albis_bias_ref::rect {} layout::paint_box

interp alias {} albis_bias_ref::via {} layout::later

proc albis_bias_ref::axis {} {
    variable width
    return [expr {$width / 2.0}]
}

proc albis_bias_ref::height {} {
    variable nring_top
    variable cap_size
    return [expr {$nring_top - 1.0 + $cap_size + 1.2 + 2.0}]
}

# Every device: name, type, x, y, w, l, gate side, contacts, gates
proc albis_bias_ref::devices {} {
    variable mirror_row
    variable cascode_row
    variable units
    variable cascodes
    variable pmos_y
    variable pmos
    set axis [axis]

    lassign [layout::common_source $units VSS NBIAS] contacts gates
    lassign $mirror_row y w l side
    set x [expr {$axis - (0.3 + [llength $gates] * [layout::pitch $l]) / 2.0}]
    set list [list [list mirror nmos $x $y $w $l $side $contacts $gates]]

    lassign $cascode_row y w l side
    foreach {name offset contacts} $cascodes {
        set x [expr {$axis + $offset - 0.15 - [layout::pitch $l]}]
        lappend list [list $name nmos $x $y $w $l $side $contacts [lrepeat 2 IREF]]
    }

    foreach {name offset w l contacts gates} $pmos {
        lappend list [list $name pmos [expr {$axis + $offset}] $pmos_y $w $l bottom $contacts $gates]
    }
    return $list
}

proc albis_bias_ref::device {name} {
    foreach entry [devices] {
        if {[lindex $entry 0] eq $name} {
            return [lrange $entry 1 end]
        }
    }
    error "no device $name"
}

proc albis_bias_ref::strip_x {name k} {
    lassign [device $name] type x y w l
    return [layout::strip $x $l $k]
}

proc albis_bias_ref::riser_x {net} {
    variable risers
    return [expr {[axis] + [dict get $risers $net]}]
}

# Near edge of the gate pad row and the far edge of a 0.52 um strap over it
proc albis_bias_ref::pad_row {name} {
    lassign [device $name] type x y w l side
    set near [lindex [layout::gate_band $y $w $side] 0]
    set far [expr {$side eq "top" ? $near + 0.52 : $near - 0.52}]
    return [list $near $far]
}

# Metal1 strap over the gate pads of finger first of one device to finger last of another
# Returns the strap's middle height.
proc albis_bias_ref::strap {name first {last_name ""} {last ""}} {
    if {$last_name eq ""} {
        set last_name $name
    }
    lassign [device $name] type x y w l
    lassign [device $last_name] type2 x2 y2 w2 l2
    lassign [pad_row $name] near far
    set x1 [lindex [layout::gate_pad $x $l $first] 0]
    set x2 [lindex [layout::gate_pad $x2 $l2 $last] 1]
    rect m1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    return [expr {($near + $far) / 2.0}]
}

# Tie the gate pad of a finger to a contact beside it
proc albis_bias_ref::tie {name finger k} {
    lassign [device $name] type x y w l side
    lassign [pad_row $name] near
    lassign [layout::gate_pad $x $l $finger] p1 p2
    set sx [strip_x $name $k]
    set bar [expr {$side eq "top" ? $near + 0.32 : $near - 0.32}]
    set edge [expr {$side eq "top" ? $y + $w - 0.2 : $y + 0.2}]
    rect m1 [expr {min($p1, $sx - 0.13)}] [expr {min($near, $bar)}] [expr {max($p2, $sx + 0.13)}] [expr {max($near, $bar)}]
    rect m1 [expr {$sx - 0.13}] [expr {min($edge, $bar)}] [expr {$sx + 0.13}] [expr {max($edge, $bar)}]
}

# Tie the dummy and diode gates to the contacts beside them
# A tie runs up beside the next gate pad, so it is taken on the side where that pad, if any, is on the
# same net.
proc albis_bias_ref::tie_gates {name} {
    lassign [device $name] type x y w l side contacts gates
    foreach gate $gates finger [lsearch -all $gates *] {
        foreach k [list $finger [expr {$finger + 1}]] neighbour [list [expr {$finger - 1}] [expr {$finger + 1}]] {
            set next [lindex $gates $neighbour]
            if {[lindex $contacts $k] eq $gate && ($next eq "" || $next eq $gate)} {
                tie $name $finger $k
                break
            }
        }
    }
}

# Via1, Metal2, Via2 and Metal3 centred on (x, y)
proc albis_bias_ref::stack {x y} {
    layout::square m2 $x $y 0.35
    layout::square m3 $x $y 0.4
    via via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a 0.8 um Metal2 lane at y1 over the contacts of a net, on to x if given, and return its middle
proc albis_bias_ref::lane {name net y1 {reach ""}} {
    lassign [device $name] type x y w l side contacts
    set y2 [expr {$y1 + 0.8}]
    set xs {}
    foreach k [lsearch -all $contacts $net] {
        set sx [strip_x $name $k]
        lappend xs $sx
        via via1 [expr {$sx - 0.1}] [expr {$y1 + 0.2}] [expr {$sx + 0.1}] [expr {$y2 - 0.2}]
    }
    if {$reach ne ""} {
        lappend xs $reach
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.4}] $y1 [expr {[lindex $xs end] + 0.4}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Via2 from a lane onto a riser
proc albis_bias_ref::land {net y} {
    set x [riser_x $net]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc albis_bias_ref::riser {net y1 y2} {
    set x [riser_x $net]
    rect m3 [expr {$x - 0.4}] [expr {min($y1, $y2)}] [expr {$x + 0.4}] [expr {max($y1, $y2)}]
}

proc albis_bias_ref::pins_raw {} {
    variable width
    variable edge
    variable band
    variable pring_top
    variable nring_top
    variable well_gap
    set low [expr {$edge + $band / 2.0}]
    set high [expr {[height] - 0.9}]
    set pring_mid [expr {$pring_top / 2.0}]
    set nring_mid [expr {($pring_top + $nring_top) / 2.0}]
    set nring_x [expr {$edge + $well_gap + $band / 2.0}]
    return [dict create \
        IREF [list [list [riser_x IREF] $low]] \
        PBIAS [list [list [riser_x PBIAS] $high]] \
        PCASC [list [list [riser_x PCASC] $high]] \
        VDD [list [list $nring_x $nring_mid] [list [expr {$width - $nring_x}] $nring_mid]] \
        VSS [list [list $low $pring_mid] [list [expr {$width - $low}] $pring_mid] \
            [list 4.0 $low] [list [expr {$width - 4.0}] $low]]]
}

proc draw_albis_bias_ref {} {
    namespace eval albis_bias_ref {
        layout::clear albis_bias_ref
        set axis [axis]
        set height [height]
        set pins [pins_raw]
        set layout::ports $ports

        # Place the transistors
        foreach entry [devices] {
            lassign $entry name type x y w l side contacts gates
            layout::mos $name $type $x $y $w $l [llength $gates] $side
        }

        # Ring the NMOS rows with VSS
        set pring [list $edge $edge [expr {$width - $edge}] $pring_top]
        layout::ring {*}$pring $band hvpsd hvpsc

        # Draw the n-well, its VDD ring and the strip between MP1 and the other PMOS
        set well [list $edge [expr {$pring_top + $well_gap}] [expr {$width - $edge}] \
            [expr {$nring_top + $well_gap}]]
        rect nwell {*}$well
        lassign $well x1 y1 x2 y2
        set nring [list [expr {$x1 + $well_gap}] [expr {$y1 + $well_gap}] [expr {$x2 - $well_gap}] $nring_top]
        layout::ring {*}$nring $band hvnsd hvnsc
        layout::tap_band [expr {$axis - $band / 2.0}] [lindex $nring 1] [expr {$axis + $band / 2.0}] $nring_top \
            hvnsd hvnsc

        # Tie the sources to the rings
        foreach entry [devices] {
            lassign $entry name type x y w l side contacts
            set supply [expr {$type eq "nmos" ? "VSS" : "VDD"}]
            set target [expr {$type eq "nmos" ? $edge + $band - 0.1 : $nring_top - $band + 0.1}]
            foreach k [lsearch -all $contacts $supply] {
                set sx [strip_x $name $k]
                if {$target < $y} {
                    rect m1 [expr {$sx - 0.13}] $target [expr {$sx + 0.13}] [expr {$y + 0.2}]
                } else {
                    rect m1 [expr {$sx - 0.13}] [expr {$y + $w - 0.2}] [expr {$sx + 0.13}] $target
                }
            }
        }

        # Tie dummy and diode gates
        foreach name {mirror mp1 mp0} {
            tie_gates $name
        }

        # Strap the gates
        lassign [device mirror] type x y w l side contacts gates
        set nbias_y [strap mirror 1 mirror [expr {[llength $gates] - 2}]]
        set iref_y [strap mnc2 0 mnc1 1]
        set pbias_y [strap mp1 1 mp1 4]
        set pcasc_y [strap mpc1 0 mp0 0]

        # Draw the mirror drain lanes and rise to the cascodes
        lassign $cascode_row cascode_y
        foreach {net offset} $mirror_lanes {
            land $net [lane mirror $net [expr {$y + $offset}] [riser_x $net]]
        }
        set nsink_y [lane mnc2 NSINK [expr {$cascode_y + [dict get $cascode_lanes source]}] [riser_x NSINK]]
        set nbias_top [lane mnc1 NBIAS [expr {$cascode_y + [dict get $cascode_lanes source]}] [riser_x NBIAS]]
        land NSINK $nsink_y
        land NBIAS $nbias_top
        riser NSINK [expr {$y + [dict get $mirror_lanes NSINK]}] $nsink_y
        riser NBIAS [expr {$y + [dict get $mirror_lanes NBIAS]}] $nbias_top
        stack [riser_x NBIAS] $nbias_y

        # Take IREF from its pin to the cascode gates and the MNC1 drain
        set iref_top [lane mnc1 IREF [expr {$cascode_y + [dict get $cascode_lanes drain]}]]
        land IREF $iref_top
        riser IREF [lindex [dict get $pins IREF] 0 1] $iref_top
        stack [riser_x IREF] $iref_y

        # Join PREF from MP1 to the MPC1 source
        lane mp1 PREF [expr {$pmos_y + [dict get $pmos_lanes PREF]}] [strip_x mpc1 0]
        lane mpc1 PREF [expr {$pmos_y + [dict get $pmos_lanes PREF]}]

        # Run PBIAS from the MNC2 drain past the MP1 gates and the MPC1 drain to its pin
        set pbias_low [lane mnc2 PBIAS [expr {$cascode_y + [dict get $cascode_lanes drain]}]]
        land PBIAS $pbias_low
        set pbias_lane [lane mpc1 PBIAS [expr {$pmos_y + [dict get $pmos_lanes PBIAS]}] [riser_x PBIAS]]
        land PBIAS $pbias_lane
        stack [riser_x PBIAS] $pbias_y
        riser PBIAS $pbias_low [lindex [dict get $pins PBIAS] 0 1]

        # Run PCASC from the MN3 drains past the MPC1 and MP0 gates to its pin
        riser PCASC [expr {$y + [dict get $mirror_lanes PCASC]}] [lindex [dict get $pins PCASC] 0 1]
        stack [riser_x PCASC] $pcasc_y

        # Place the capacitors over the top band of the n-well ring, bottom plates joined
        set half [expr {$cap_size / 2.0 + 0.6}]
        set cap_y [expr {$nring_top - $band + $half}]
        foreach {name offset net} $caps {
            layout::place $name cap_cmim [expr {$axis + $offset}] $cap_y 0 \
                w $cap_size l $cap_size wmax $cap_size lmax $cap_size doports 0
        }
        rect m5 [expr {$axis - 1.0}] [expr {$cap_y - $half}] [expr {$axis + 1.0}] [expr {$cap_y + $half}]

        # Stack vias from the ring band up to the bottom plates
        foreach offset $plate_ties {
            set x [expr {$axis + $offset}]
            layout::stack [expr {$x - 0.3}] [expr {$nring_top - 0.8}] [expr {$x + 0.3}] [expr {$nring_top - 0.2}] 1 5
        }

        # Bring each top plate up a TopMetal1 tab past the bottom plate onto its pin
        foreach {name offset net} $caps {
            lassign [lindex [dict get $pins $net] 0] px py
            rect m5 [expr {$px - 0.6}] [expr {$py - 0.6}] [expr {$px + 0.6}] [expr {$py + 0.6}]
            via via5 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$py + 0.5}]
            via via4 [expr {$px - 0.4}] [expr {$py - 0.4}] [expr {$px + 0.4}] [expr {$py + 0.4}]
            rect m6 [expr {$px - 0.9}] [expr {$cap_y + $half - 2.0}] [expr {$px + 0.9}] [expr {$py + 0.8}]
        }

        # Stack the supply pads onto the rings
        foreach net {VDD VSS} {
            foreach point [dict get $pins $net] {
                lassign $point px py
                layout::stack [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}] 1 3
            }
        }

        # Label the gate lines on Metal4 over their risers, and the other ports on Metal3
        foreach net {PBIAS PCASC} {
            layout::port_pad $net [lindex [dict get $pins $net] 0] 1.2
        }
        layout::paint_later
        layout::label_pins [dict remove $pins PBIAS PCASC] $ports
        box values 0 0 0 0
    }
}

# Draw the cell
puts "albis_bias_ref: drawing"
draw_albis_bias_ref

# Write the layout
select top cell
puts "albis_bias_ref: cell [box values]"
gds write albis_bias_ref.gds
puts "albis_bias_ref: wrote albis_bias_ref.gds"
quit -noprompt
