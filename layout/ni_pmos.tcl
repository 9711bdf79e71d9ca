# PMOS half of albis_ni

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ni_pmos {
    # Outline and ring
    variable width 84.0
    variable height 33.17
    variable ring 0.62
    variable band 1.0

    # Tap strips: bias, pair and output groups side by side, mirror below the cascodes
    # Each strip runs across the bands it meets, so that their contacts merge.
    variable taps {
        {27.0 0.62 28.0 32.55}
        {55.8 0.62 56.8 32.55}
        {27.0 16.9 56.8 17.9}
    }

    # Devices: name, active lower-left, finger width, length, fingers, gate side
    # M15 and M21 share one diffusion. The mirror and the cascodes are split into 8 fingers
    # per device, since two devices of 5 fingers cannot share a centroid in one row.
    variable devices {
        bias     2.9   3.0  10    1    2  top
        m26      8.0   3.0   8    4    1  top
        m25     13.18  3.0  18    0.5  1  top
        m20     17.0   3.0   6.4  0.5  1  top
        m19     18.68  3.0  18    0.5  1  top
        mirror  29.43  3.0  12.5  1   18  top
        dummyl  31.53 19.1  11.25 0.5  1  bottom
        cas1    33.21 19.1  11.25 0.5  2  bottom
        cas2    35.77 19.1  11.25 0.5  4  bottom
        cas3    40.09 19.1  11.25 0.5  4  bottom
        cas4    44.41 19.1  11.25 0.5  4  bottom
        cas5    48.73 19.1  11.25 0.5  2  bottom
        dummyr  51.29 19.1  11.25 0.5  1  bottom
        m11     59.5  15.0  15    0.5  3  bottom
        m13     72.33  3.0  20    0.5  8  top
    }

    # Nets of the source and drain strips, left to right
    # Drain pairs of the mirror run ABBAABBA (A is M7 on ML, B is M8 on MR) between end
    # dummies, and the cascode islands follow the same order.
    variable strips {
        bias   {VCN VDD VABN}
        m26    {VDD CP}
        m25    {CP VCP}
        m20    {VDD AP}
        m19    {AP VABP}
        mirror {VDD VDD ML VDD MR VDD MR VDD ML VDD ML VDD MR VDD MR VDD ML VDD VDD}
        dummyl {VDD VDD}
        cas1   {ML XL ML}
        cas2   {MR GP MR GP MR}
        cas3   {ML XL ML XL ML}
        cas4   {MR GP MR GP MR}
        cas5   {ML XL ML}
        dummyr {VDD VDD}
        m11    {GP GN GP GN}
        m13    {VDD OUT VDD OUT VDD OUT VDD OUT VDD}
    }

    # Metal2 bands: net, x1, x2, y1, y2
    variable bands {
        VCN   2.75 10.6   5.0  6.0
        VABN  5.5  22.6   7.0  8.0
        ML   29.3  54.7   6.5  7.7
        MR   29.3  54.7  10.0 11.2
        VABP 19.4  57.7  16.9 17.5
        VCP   9.5  34.1  18.4 19.0
        GN   49.4  62.6  18.4 19.0
        ML   31.4  52.6  20.2 21.2
        MR   31.4  52.6  21.8 22.8
        XL   31.4  52.6  24.6 25.6
        GP   31.4  58.6  27.4 28.4
        GP   57.4  79.4  23.2 24.0
        OUT  72.2  79.8   8.5 10.5
        OUT  72.2  79.8  15.5 17.5
    }

    # Metal3 straps: net, x, y1, y2
    # ML and MR span the same heights, so that both carry equal wire.
    variable straps {
        VBP   4   0.4 14.0
        VCN  10   0.4  6.0
        VCP  16   0.4 19.0
        VABN 22   0.4  8.0
        VABP 28   0.4 17.5
        XL   34   0.4 25.6
        ML   38   6.5 22.8
        MR   46   6.5 22.8
        GN   50   0.4 19.0
        GP   58   0.4 32.77
        OUT  76   0.4 32.77
    }

    # Port order of the schematic
    variable ports {VBP XL GN GP VABN VABP VCN VCP OUT VDD}
}

interp alias {} ni_pmos::rect {} layout::paint_box

interp alias {} ni_pmos::via {} layout::later

proc ni_pmos::device {name} {
    variable devices
    return [layout::lookup $devices 7 $name]
}

proc ni_pmos::strip_x {name k} {
    lassign [device $name] x y w l
    return [layout::strip $x $l $k]
}

proc ni_pmos::pad {name k} {
    lassign [device $name] x y w l
    return [layout::gate_pad $x $l $k]
}

# Near edge of the gate pad row and far edge of a 0.6 um strap over it
proc ni_pmos::pad_row {name} {
    lassign [device $name] x y w l nf side
    set near [lindex [layout::gate_band $y $w $side] 0]
    set edge [expr {$side eq "top" ? $near + 0.6 : $near - 0.6}]
    return [list $near $edge]
}

# Strap the gate pads of fingers first to last, from x1 or x2 if given
proc ni_pmos::strap {name first last {x1 ""} {x2 ""}} {
    lassign [pad_row $name] near edge
    if {$x1 eq ""} {
        set x1 [lindex [pad $name $first] 0]
    }
    if {$x2 eq ""} {
        set x2 [lindex [pad $name $last] 1]
    }
    rect m1 $x1 $near $x2 $edge
    return [expr {($near + $edge) / 2.0}]
}

# Tie a gate pad to a source or drain strip beside it
proc ni_pmos::tie {name finger k} {
    lassign [device $name] x y w l nf side
    lassign [pad_row $name] near
    lassign [pad $name $finger] p1 p2
    set sx [strip_x $name $k]
    set bar [expr {$side eq "top" ? $near + 0.32 : $near - 0.32}]
    set edge [expr {$side eq "top" ? $y + $w - 0.2 : $y + 0.2}]
    rect m1 [expr {min($p1, $sx - 0.13)}] $near [expr {max($p2, $sx + 0.13)}] $bar
    rect m1 [expr {$sx - 0.13}] $edge [expr {$sx + 0.13}] $bar
}

# Via1, Metal2 and Via2 from a Metal1 strap up to a Metal3 strap
proc ni_pmos::drop {x y} {
    layout::square m2 $x $y 0.36
    via via1 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc ni_pmos::pins_raw {} {
    variable height
    set top [expr {$height - 1.0}]
    set vdd {}
    foreach y [list 1.12 [expr {$height / 2.0}] [expr {$height - 1.12}]] {
        lappend vdd [list 1.0 $y]
    }
    return [dict create \
        VDD $vdd \
        VBP {{4 1.0}} VCN {{10 1.0}} VCP {{16 1.0}} VABN {{22 1.0}} VABP {{28 1.0}} \
        XL {{34 1.0}} GN {{50 1.0}} \
        GP [list {58 1.0} [list 58 $top]] \
        OUT [list {76 1.0} [list 76 $top]]]
}

proc ni_pmos_pins {} {
    return [layout::snapped [ni_pmos::pins_raw]]
}

proc draw_ni_pmos {} {
    namespace eval ni_pmos {
        layout::clear ni_pmos

        # Place the transistors
        foreach {inst x y w l nf side} $devices {
            layout::mos $inst pmos $x $y $w $l $nf $side
        }

        # Draw the n-well, its VDD ring and the tap strips
        rect nwell 0 0 $width $height
        layout::ring $ring $ring [expr {$width - $ring}] [expr {$height - $ring}] $band hvnsd hvnsc
        foreach tap $taps {
            layout::tap_band {*}$tap hvnsd hvnsc
        }

        # Run a VDD rail on Metal2 along the bottom ring
        rect m2 $ring $ring [expr {$width - $ring}] 2.4
        via via1 [expr {$ring + 0.2}] [expr {$ring + 0.2}] [expr {$width - $ring - 0.2}] [expr {$ring + $band - 0.2}]

        # Widen the output sources into a plate on the rail
        rect m1 72.2 1.5 79.8 2.85
        via via1 72.4 1.8 79.6 2.2

        # Tie sources down to the ring
        foreach {inst x y w l nf side} $devices {
            if {$side ne "top"} continue
            foreach net [dict get $strips $inst] k [lsearch -all [dict get $strips $inst] *] {
                if {$net ne "VDD"} continue
                set sx [strip_x $inst $k]
                rect m1 [expr {$sx - 0.13}] 1.5 [expr {$sx + 0.13}] [expr {$y + 0.2}]
            }
        }

        # Tie the cascode dummies to the tap strip below
        # One block covers both strips and the gate pad, to leave no notch between them.
        foreach inst {dummyl dummyr} {
            lassign [device $inst] x y
            rect m1 [expr {[strip_x $inst 0] - 0.13}] 17.8 [expr {[strip_x $inst 1] + 0.13}] [expr {$y + 0.2}]
        }

        # Join CP and AP across the diffusion gaps
        foreach {left k right j} {m26 1 m25 0 m20 1 m19 0} {
            rect m1 [expr {[strip_x $left $k] - 0.13}] 4.0 [expr {[strip_x $right $j] + 0.13}] 4.6
        }

        # Tie mirror dummies and diodes
        tie mirror 0 0
        tie mirror 17 18
        tie m25 0 1
        tie m20 0 1
        tie m19 0 1

        # Strap the gates and drop them onto their nets
        drop 4.0 [strap bias 0 1]
        drop 34.0 [strap mirror 1 16]
        set y [strap m13 0 7]
        foreach k {0 2 4 6} {
            set x [expr {([lindex [pad m13 $k] 1] + [lindex [pad m13 [expr {$k + 1}]] 0]) / 2.0}]
            via via1 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        }

        # Strap the cascode gates across their islands and take VCP off the left end
        set y [strap cas1 0 0 "" [lindex [pad cas5 1] 1]]
        set x [lindex [pad cas1 0] 0]
        via via1 [expr {$x + 0.08}] [expr {$y - 0.15}] [expr {$x + 0.43}] [expr {$y + 0.15}]

        # Bring the M26 gate up to the VCP band
        set y [strap m26 0 0]
        rect m1 9.5 $y 10.1 19.0
        via via1 9.7 18.55 9.9 18.85

        # Bring the M11 gate out left and up to the VABP band
        set y [strap m11 0 2 57.05]
        rect m2 57.1 [expr {$y - 0.3}] 57.7 17.5
        via via1 57.2 [expr {$y - 0.1}] 57.6 [expr {$y + 0.1}]

        # Draw the bands and drop Via1 onto strips of their own nets
        foreach {net x1 x2 y1 y2} $bands {
            rect m2 $x1 $y1 $x2 $y2
            foreach {inst x y w l nf side} $devices {
                if {$y1 < $y || $y2 > $y + $w} continue
                foreach strip_net [dict get $strips $inst] k [lsearch -all [dict get $strips $inst] *] {
                    set sx [strip_x $inst $k]
                    if {$strip_net ne $net || $sx < $x1 || $sx > $x2} continue
                    via via1 [expr {$sx - 0.1}] [expr {$y1 + 0.2}] [expr {$sx + 0.1}] [expr {$y2 - 0.2}]
                }
            }
        }

        # Draw the straps and drop Via2 onto bands of their own nets
        foreach {net x s1 s2} $straps {
            rect m3 [expr {$x - 0.6}] $s1 [expr {$x + 0.6}] $s2
            foreach {band_net x1 x2 y1 y2} $bands {
                if {$band_net ne $net || $x < $x1 || $x > $x2 || $y2 < $s1 || $y1 > $s2} continue
                via via2 [expr {$x - 0.3}] [expr {$y1 + 0.2}] [expr {$x + 0.3}] [expr {$y2 - 0.2}]
            }
        }

        # Stack the VDD pads onto the ring
        foreach point [dict get [pins_raw] VDD] {
            lassign $point x y
            layout::square m2 $x $y 0.6
            via via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            via via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }

        layout::paint_later

        # Label the ports
        layout::label_pins [pins_raw] $ports
        box values 0 0 0 0
    }
}
