# Top cell of albis_bias_out

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval albis_bias_out {
    # Tap rings and the gaps around the rows
    # The VSS ring keeps 0.3 um inside the outline because its ThickGateOx reaches past the taps.
    variable edge 0.3
    variable band 1.0
    variable well_gap 0.62
    variable side_gap 1.5
    variable gate_gap 2.0
    variable drain_gap 1.4

    # Mirror row: finger width and length, and the drain of each pair of fingers from the left
    # MP2 (PFDA) takes the middle pairs and MP3 and MP4 the outer ones, so that the three share
    # one centroid. A dummy finger with every terminal on VDD closes each end.
    variable mirror {4 4}
    variable units {PNIP PNIN PFDA PFDA PNIN PNIP}

    # Cascode row: finger width and length, then each cascode's active left edge from the axis
    # and its contacts from the left. The outer drains face the edges they are taken out on.
    variable cascode {8 1}
    variable cascodes {
        mpc3 -21.85 {IB_NIP PNIP}
        mpc2  -1.53 {PFDA IB_FDA}
        mpc4  20.17 {PNIN IB_NIN}
    }

    # Metal2 drain buses over the mirror row, from its bottom edge
    variable lanes {PNIP 0 PNIN 1 PFDA 2}

    # Bottom pins from the axis
    variable inputs {PBIAS -3.0 PCASC 3.0}

    variable ports {PBIAS PCASC IB_FDA IB_NIP IB_NIN VDD VSS}
}

interp alias {} albis_bias_out::rect {} layout::paint_box

interp alias {} albis_bias_out::via {} layout::later

# Every device: name, x, y, w, l, gate side, contacts, gates
proc albis_bias_out::devices {} {
    variable geometry
    variable mirror
    variable units
    variable cascode
    variable cascodes
    set axis [dict get $geometry axis]

    lassign [layout::common_source $units VDD PBIAS] contacts gates
    lassign $mirror w l
    set list [list [list mirror [dict get $geometry mirror_x] [dict get $geometry mirror_y] \
        $w $l bottom $contacts $gates]]

    lassign $cascode w l
    foreach {name offset contacts} $cascodes {
        lappend list [list $name [expr {$axis + $offset}] [dict get $geometry cascode_y] $w $l bottom \
            $contacts [lrepeat [expr {[llength $contacts] - 1}] PCASC]]
    }
    return $list
}

proc albis_bias_out::device {name} {
    foreach entry [devices] {
        if {[lindex $entry 0] eq $name} {
            return [lrange $entry 1 end]
        }
    }
    error "no device $name"
}

proc albis_bias_out::strip_x {name k} {
    lassign [device $name] x y w l
    return [layout::strip $x $l $k]
}

# Outline, rows and rings from the tables
proc albis_bias_out::layout_geometry {} {
    variable edge
    variable band
    variable well_gap
    variable side_gap
    variable gate_gap
    variable drain_gap
    variable mirror
    variable units
    variable cascode

    lassign $mirror w l
    set fingers [expr {2 * [llength $units] + 2}]
    set length [expr {0.3 + $fingers * [layout::pitch $l]}]

    set well [expr {$edge + $band + $well_gap}]
    set ring [expr {$well + $well_gap}]
    set x [expr {$ring + $band + $side_gap}]
    set width [expr {2 * $x + $length}]

    set mirror_y [expr {$ring + $band + $gate_gap}]
    set tap_y [expr {$mirror_y + $w + $drain_gap}]
    set cascode_y [expr {$tap_y + $band + $gate_gap}]
    set height [expr {$cascode_y + [lindex $cascode 0] + $side_gap + $band + 2 * $well_gap + $band + $edge}]

    return [dict create width $width height $height axis [expr {$width / 2.0}] \
        mirror_x $x mirror_y $mirror_y tap_y $tap_y cascode_y $cascode_y \
        vss_ring [list $edge $edge [expr {$width - $edge}] [expr {$height - $edge}]] \
        nwell [list $well $well [expr {$width - $well}] [expr {$height - $well}]] \
        vdd_ring [list $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]]]
}

# Strap the gate pads of fingers first to last on Metal1 and return the strap's middle height
proc albis_bias_out::strap {name first last} {
    lassign [device $name] x y w l
    lassign [layout::gate_band $y $w bottom] near
    set far [expr {$near - 0.52}]
    rect m1 [lindex [layout::gate_pad $x $l $first] 0] $far [lindex [layout::gate_pad $x $l $last] 1] $near
    return [expr {($near + $far) / 2.0}]
}

# Tie the gate pad of a finger to the source strip beside it
proc albis_bias_out::tie {name finger k} {
    lassign [device $name] x y w l
    lassign [layout::gate_band $y $w bottom] near
    lassign [layout::gate_pad $x $l $finger] p1 p2
    set sx [strip_x $name $k]
    set bar [expr {$near - 0.32}]
    rect m1 [expr {min($p1, $sx - 0.13)}] $bar [expr {max($p2, $sx + 0.13)}] $near
    rect m1 [expr {$sx - 0.13}] $bar [expr {$sx + 0.13}] [expr {$y + 0.2}]
}

# Via1, Metal2, Via2 and Metal3 centred on (x, y)
proc albis_bias_out::stack {x y} {
    layout::square m2 $x $y 0.35
    layout::square m3 $x $y 0.4
    via via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc albis_bias_out::pins_raw {} {
    variable geometry
    variable edge
    variable band
    variable inputs
    variable cascode
    dict with geometry {}
    set low [expr {$edge + $band / 2.0}]
    set high [expr {$height - $low}]
    set out_y [expr {$cascode_y + [lindex $cascode 0] - 1.0}]

    set pins [dict create]
    foreach {net offset} $inputs {
        dict set pins $net [list [list [expr {$axis + $offset}] $low]]
    }
    dict set pins IB_FDA [list [list $axis $high]]
    dict set pins IB_NIP [list [list $low $out_y]]
    dict set pins IB_NIN [list [list [expr {$width - $low}] $out_y]]

    # Put VDD on the corners of its ring and VSS 8 um in from the corners of its own
    set ring [expr {[lindex $vdd_ring 0] + $band / 2.0}]
    foreach {x y} [list $ring $ring [expr {$width - $ring}] $ring $ring [expr {$height - $ring}]             [expr {$width - $ring}] [expr {$height - $ring}]] {
        dict lappend pins VDD [list $x $y]
    }
    foreach {x y} [list 8.0 $low [expr {$width - 8.0}] $low 8.0 $high [expr {$width - 8.0}] $high] {
        dict lappend pins VSS [list $x $y]
    }
    return $pins
}

namespace eval albis_bias_out {
    variable geometry [layout_geometry]
}

proc draw_albis_bias_out {} {
    namespace eval albis_bias_out {
        layout::clear albis_bias_out
        dict with geometry {}

        # Place the transistors
        foreach entry [devices] {
            lassign $entry name x y w l side contacts gates
            layout::mos $name pmos $x $y $w $l [llength $gates] $side
        }

        # Draw the n-well with its VDD ring and the tap strip between the rows
        rect nwell {*}$nwell
        layout::ring {*}$vdd_ring $band hvnsd hvnsc
        lassign $vdd_ring x1 y1 x2 y2
        layout::tap_band $x1 $tap_y $x2 [expr {$tap_y + $band}] hvnsd hvnsc

        # Ring the well with VSS
        layout::ring {*}$vss_ring $band hvpsd hvpsc

        # Run the mirror sources up to the tap strip
        lassign [device mirror] x y w l side contacts gates
        foreach net $contacts k [lsearch -all $contacts *] {
            if {$net ne "VDD"} continue
            set sx [strip_x mirror $k]
            rect m1 [expr {$sx - 0.13}] [expr {$y + $w - 0.2}] [expr {$sx + 0.13}] [expr {$tap_y + 0.1}]
        }

        # Tie the dummy gates and strap the mirror gates
        set last [expr {[llength $gates] - 1}]
        tie mirror 0 0
        tie mirror $last [expr {$last + 1}]
        set pbias_y [strap mirror 1 [expr {$last - 1}]]

        # Strap the cascode gates from the first to the last
        set first [lindex [devices] 1 0]
        set end [lindex [devices] end 0]
        lassign [device $first] x y w l
        lassign [layout::gate_band $y $w bottom] near
        set far [expr {$near - 0.52}]
        lassign [device $end] x_end
        rect m1 [lindex [layout::gate_pad $x $l 0] 0] $far [lindex [layout::gate_pad $x_end $l 0] 1] $near
        set pcasc_y [expr {($near + $far) / 2.0}]

        # Draw the drain buses and drop Via1 onto their strips
        lassign [device mirror] x y w l side contacts
        set risers {}
        foreach entry [lrange [devices] 1 end] {
            lassign $entry name cx cy cw cl cside ccontacts
            foreach net $ccontacts k [lsearch -all $ccontacts *] {
                if {[dict exists $lanes $net]} {
                    dict set risers $net [list [strip_x $name $k] [expr {$cy + 1.0}]]
                }
            }
        }
        dict for {net lane} $lanes {
            set y1 [expr {$y + 0.3 + 1.2 * $lane}]
            set y2 [expr {$y1 + 0.8}]
            set xs [list [lindex [dict get $risers $net] 0]]
            foreach k [lsearch -all $contacts $net] {
                set sx [strip_x mirror $k]
                lappend xs $sx
                via via1 [expr {$sx - 0.1}] [expr {$y1 + 0.2}] [expr {$sx + 0.1}] [expr {$y2 - 0.2}]
            }
            set xs [lsort -real $xs]
            rect m2 [expr {[lindex $xs 0] - 0.4}] $y1 [expr {[lindex $xs end] + 0.4}] $y2

            # Rise to the cascode source
            lassign [dict get $risers $net] rx ry
            rect m3 [expr {$rx - 0.4}] $y1 [expr {$rx + 0.4}] [expr {$ry + 0.4}]
            via via2 [expr {$rx - 0.2}] [expr {$y1 + 0.2}] [expr {$rx + 0.2}] [expr {$y2 - 0.2}]
            stack $rx $ry
        }

        # Take the cascode drains out to their pins
        set pins [pins_raw]
        foreach entry [lrange [devices] 1 end] {
            lassign $entry name cx cy cw cl cside ccontacts
            foreach net $ccontacts k [lsearch -all $ccontacts *] {
                if {![dict exists $pins $net]} continue
                set sx [strip_x $name $k]
                lassign [lindex [dict get $pins $net] 0] px py
                set dy [expr {$cy + $cw - 1.0}]
                stack $sx $dy
                if {abs($py - $dy) < 0.01} {
                    rect m2 [expr {min($px, $sx) - 0.35}] [expr {$dy - 0.35}] [expr {max($px, $sx) + 0.35}] [expr {$dy + 0.35}]
                    via via2 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
                } else {
                    rect m3 [expr {$sx - 0.4}] [expr {min($py, $dy)}] [expr {$sx + 0.4}] [expr {max($py, $dy)}]
                }
            }
        }

        # Bring the gate lines down to their pins on the bottom edge
        foreach {net offset} $inputs {
            set strap_y [expr {$net eq "PBIAS" ? $pbias_y : $pcasc_y}]
            lassign [lindex [dict get $pins $net] 0] px py
            stack $px $strap_y
            rect m3 [expr {$px - 0.4}] $py [expr {$px + 0.4}] $strap_y
        }

        # Stack the supply pads onto the rings
        foreach net {VDD VSS} {
            foreach point [dict get $pins $net] {
                lassign $point px py
                layout::stack [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}] 1 3
            }
        }

        layout::paint_later

        # Label the ports
        layout::label_pins $pins $ports
        box values 0 0 0 0
    }
}

# Draw the cell
puts "albis_bias_out: drawing"
draw_albis_bias_out

# Write the layout
select top cell
puts "albis_bias_out: cell [box values]"
gds write albis_bias_out.gds
puts "albis_bias_out: wrote albis_bias_out.gds"
quit -noprompt
