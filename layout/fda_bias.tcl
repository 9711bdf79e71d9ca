# Bias and common-mode servo of albis_fda

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fda_bias {
    # Outline, wells and tap rings
    variable width 143.9
    variable height 75.0
    variable nwell {56.0 28.0 143.46 74.92}
    variable pring {0.4 0.4 143.46 27.0}
    variable band 1.0
    variable strip_y {45.3 46.3}

    # Devices: name, type, active lower-left, finger width, length, fingers, gate side
    variable devices {
        mt2    pmos  59.12 61.8  10   2   34 bottom
        mir    pmos  59.12 47.8  10   2   18 top
        mmdl   pmos 102.66 52.8   5   2    1 top
        mm     pmos 105.74 52.8   5   2   12 top
        mmdr   pmos 135.0  52.8   5   2    1 top
        mb7    pmos  59.12 33.8  10   0.5  2 bottom
        mb17   pmos  62.68 33.8  10   0.5  4 bottom
        msdl   pmos  68.0  33.8  10   4    1 bottom
        ms     pmos  73.08 33.8  10   4   10 bottom
        msdr   pmos 117.58 33.8  10   4    1 bottom
        mw12   pmos 123.76 33.8  10   0.5  4 bottom
        mb910  pmos 129.08 33.8  10   1    3 bottom
        mw8    pmos 135.02 33.8   2.5 2    1 bottom
        mb5    nmos  59.12 19.5   5   0.5  2 bottom
        ms34   nmos  62.68 19.5   5  20    2 bottom
        mb1213 nmos 105.24 19.5   5   1    3 bottom
        wa     nmos 111.18 19.5   2   4    2 bottom
        wb     nmos 121.74 19.5   2   4    2 bottom
        ibf    nmos  59.12  2.9  12.5 4   14 top
        mw9    nmos 122.24  7.9   7.5 4    2 top
    }

    # Strips tied to the supply through metal1
    variable rail_strips {
        mt2 {0 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 34}
        mir {0 1 3 5 7 9 11 13 15 17}
        mmdl {0 1}  mmdr {0 1}
        mb7 {0 2}  msdl {0 1}  msdr {0 1}  mb910 {1}  mw8 {1}
        mb5 {1}  ms34 {1}  mb1213 {1}  wa {1}  wb {0}
        ibf {0 1 3 5 7 9 11 13 14}  mw9 {0 2}
    }

    # Gate straps: instance, first and last finger, strips joined, strap beyond the pads
    variable straps {
        mt2 0 0 {0} 1   mt2 33 33 {34} 1   mt2 1 32 {} 1
        mir 0 0 {0} 1   mir 1 14 {8 10 12} 1   mir 15 16 {} 1
        mmdl 0 0 {0} 1  mmdr 0 0 {1} 1
        mb7 0 1 {1} 1   mb17 0 3 {} 1   msdl 0 0 {0} 1  msdr 0 0 {1} 1
        mb910 0 1 {0} 1 mb910 2 2 {3} 1 mw8 0 0 {0} 1
        mb5 0 1 {0 2} 1 ms34 0 1 {2} 1  mb1213 0 1 {0} 1 mb1213 2 2 {3} 1
        wa 0 0 {0} 1    wa 1 1 {2} 1    wb 1 1 {} 1
        ibf 0 0 {0} 1   ibf 13 13 {14} 0 ibf 1 12 {6} 1  mw9 0 1 {} 1
    }

    # Finger groups of the pairs: instance, first, last, net
    # MS1 and MS2 have five fingers each, and an odd count can't be mirrored about one centre,
    # so their centroids sit 0.2 finger (0.88 um) apart along the 44 um row.
    variable pair_groups {
        mm 0 0 A  mm 1 2 B  mm 3 4 A  mm 5 6 B  mm 7 8 A  mm 9 10 B  mm 11 11 A
        ms 0 0 A  ms 1 2 B  ms 3 4 A  ms 5 6 B  ms 7 8 A  ms 9 9 B
        mw12 0 0 A  mw12 1 2 B  mw12 3 3 A
    }

    # Metal2 buses over the rows: net, x1, x2, y1, y2, strips with Via1
    variable buses {
        CMTAIL  63.8  135.7  63.3 66.3 {mt2 {2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32}}
        VBNC    50.65  64.3  54.0 55.2 {mir {2}}
        FDP     67.0   73.8  54.0 55.2 {mir {4 6}}
        SVTAIL  97.1   98.85 54.0 55.2 {mir {16}}
        VABN    92.3  107.35 50.2 51.4 {mir {14}}
        WTAIL  101.8  122.35 48.3 49.5 {mir {18}}
        CMTAIL 108.0  132.35 53.1 54.3 {mm {1 3 5 7 9 11}}
        CMCTL  105.6  134.7  54.7 55.9 {mm {0 4 8 12}}
        CMDUM  110.4  130.6  56.3 57.5 {mm {2 6 10}}
        SV      54.65 108.55 34.2 35.4 {ms {0 4 8}}
        WMID   134.9  139.35 34.2 35.4 {mw8 {0}}
        BPC1    51.85  60.4  35.9 37.1 {mb7 {1}}
        FDP     62.6   67.65 35.9 37.1 {mb17 {0 2 4}}
        WTAIL  121.65 126.8  35.9 37.1 {mw12 {1 3}}
        ABP1   129.0  132.2  35.9 37.1 {mb910 {0 2}}
        FD      63.45  65.75 37.6 38.8 {mb17 {1 3}}
        SVD     81.7  117.3  37.6 38.8 {ms {2 6 10}}
        WD1    122.95 127.7  37.6 38.8 {mw12 {0 4}}
        VABP   132.15 133.6  37.6 38.8 {mb910 {3}}
        SVTAIL  77.3  112.9  39.3 40.5 {ms {1 3 5 7 9}}
        WD2    124.65 125.95 39.3 40.5 {mw12 {2}}
        SV      54.65  63.1  22.9 23.9 {ms34 {0}}
        SVD    103.3  104.35 21.4 22.4 {ms34 {2}}
        ABN1   105.1  108.4  21.4 22.4 {mb1213 {0 2}}
        VABN   106.65 109.8  19.9 20.9 {mb1213 {3}}
        WMID   130.4  139.35 19.9 20.9 {wb {2}}
        VBPC    33.7   68.3   3.3  4.5 {ibf {2}}
        VBP     76.5  112.1   6.5  7.7 {ibf {4 8 12}}
        VABP   102.8  132.85  9.0 10.2 {ibf {10}}
        SVTAIL  98.15 127.0  11.5 12.7 {mw9 {1}}
    }

    # Metal3 trunks: net, x, y1, y2
    variable trunks {
        VBNC    51.0  24.5 55.2
        BPC1    52.2  13.1 37.1
        SV      55.0  22.9 37.6
        VBPC    64.5   3.3 33.75
        FDP     67.3  35.9 55.2
        VBP     80.7   6.5 60.15
        SVTAIL  98.5  11.5 55.2
        SVD    104.0  21.4 38.8
        VABN   107.0  19.9 51.4
        CMTAIL 112.0  53.1 66.3
        VCMS   118.6  32.3 59.3
        VCMREF 120.2  31.3 60.3
        WTAIL  122.0  35.9 49.5
        WD1    123.3  17.4 38.8
        WD2    125.0  18.65 40.5
        CMTAIL 126.0  53.1 66.3
        VABP   132.5   9.0 38.8
        WMID   139.0  19.9 61.2
    }

    # Port order of the schematic
    variable ports {VDD VSS IB VBP VBNC VBPC VABP VABN FD VCMS VCMREF CMCTL CMDUM SV}

    # Resistor segments: x centre, first y, pitch
    variable res_x 18.5
    variable res_y 3.9
    variable res_pitch 1.9
    variable res_length 30.45
}

interp alias {} fda_bias::fmt {} layout::um

interp alias {} fda_bias::rect {} layout::paint_box

interp alias {} fda_bias::via {} layout::later

interp alias {} fda_bias::paint_vias {} layout::paint_later

proc fda_bias::device {name} {
    variable devices
    return [layout::lookup $devices 8 $name]
}

proc fda_bias::pitch {name} {
    lassign [device $name] type x y w l
    return [layout::pitch $l]
}

proc fda_bias::strip_x {name k} {
    lassign [device $name] type x y w l
    return [layout::strip $x $l $k]
}

proc fda_bias::pad_left {name k} {
    lassign [device $name] type x y w l
    return [lindex [layout::gate_pad $x $l $k] 0]
}

proc fda_bias::pad_right {name k} {
    lassign [device $name] type x y w l
    return [lindex [layout::gate_pad $x $l $k] 1]
}

# Pad row of the gates and the strap band beyond it
proc fda_bias::pad_band {name} {
    lassign [device $name] type x y w l nf side
    return [layout::gate_band $y $w $side]
}

proc fda_bias::place {name} {
    lassign [device $name] type x y w l nf side
    layout::mos $name $type $x $y $w $l $nf $side
}

interp alias {} fda_bias::place_at {} layout::place

# Via1, Metal2, Via2 and Metal3 centred on (x, y)
proc fda_bias::stack {x y} {
    rect m2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    via via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc fda_bias::ring {x1 y1 x2 y2 diff contact} {
    variable band
    layout::ring $x1 $y1 $x2 $y2 $band $diff $contact
}


proc fda_bias::pins_raw {} {
    set vdd {}
    foreach x {64.0 84.0 104.0 124.0 140.0} {
        lappend vdd [list $x 73.8]
    }
    set vss {}
    foreach x {8.0 24.0 40.0 64.0 84.0 104.0 124.0 140.0} {
        lappend vss [list $x 0.9]
    }
    return [dict create \
        VDD $vdd \
        VSS $vss \
        IB {{86.0 15.9}} \
        VBP {{80.7 45.8}} \
        VBNC {{58.4 54.6}} \
        VBPC {{64.5 28.0}} \
        VABP {{132.5 28.0}} \
        VABN {{107.0 45.8}} \
        FD {{64.6 38.2}} \
        VCMS {{118.6 45.0}} \
        VCMREF {{120.2 47.2}} \
        CMCTL {{109.5 55.3}} \
        CMDUM {{130.0 56.9}} \
        SV {{55.0 29.5}}]
}

proc fda_bias_pins {} {
    return [layout::snapped [fda_bias::pins_raw]]
}

proc draw_fda_bias {} {
    namespace eval fda_bias {
        # Start from an empty cell
        layout::clear fda_bias

        # Place the transistors
        foreach {inst type x y w l nf side} $devices {
            place $inst
        }

        # Place the resistor segments and join them, both ends of each resistor on the right
        # Magic writes rppd without EXTBlock, so rppd_extblock.py must be run on the written GDS.
        set half [expr {$res_length / 2.0 + 0.28}]
        for {set k 0} {$k < 12} {incr k} {
            place_at rseg$k rppd $res_x [expr {$res_y + $k * $res_pitch}] 90 \
                w 1 l $res_length m 1 bar 0 guard 0 vias 0 doports 0
        }
        foreach {lower side} {0 l 1 r 2 l 3 r 4 l 6 l 7 r 8 l 9 r 10 l} {
            set x [expr {$side eq "l" ? $res_x - $half : $res_x + $half}]
            set y [expr {$res_y + $lower * $res_pitch}]
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.48}] [expr {$x + 0.145}] \
                [expr {$y + $res_pitch + 0.48}]
        }

        # Place the servo capacitor, 51.6 um square (above the generator's 30 um limit)
        place_at cs1 cap_cmim 26.8 48.4 0 w 51.6 l 51.6 wmax 52 lmax 52 doports 0

        # Draw the n-well, its VDD ring and the middle strip
        lassign $nwell x1 y1 x2 y2
        rect nwell $x1 $y1 $x2 $y2
        ring [expr {$x1 + 0.62}] [expr {$y1 + 0.62}] [expr {$x2 - 0.62}] [expr {$y2 - 0.62}] \
            hvnsd hvnsc
        layout::tap_band [expr {$x1 + 0.62}] [lindex $strip_y 0] [expr {$x2 - 0.62}] [lindex $strip_y 1] \
            hvnsd hvnsc

        # Ring the NMOS rows and resistors with VSS
        ring {*}$pring hvpsd hvpsc

        # Tie supply strips to the rings
        foreach {inst list} $rail_strips {
            lassign [device $inst] type x y w l nf side
            if {$type eq "pmos"} {
                if {$y > [lindex $strip_y 1]} {
                    set target [expr {$y < 60 ? [lindex $strip_y 1] - 0.1 : [lindex $nwell 3] - 1.52}]
                } else {
                    set target [expr {[lindex $strip_y 0] + 0.1}]
                }
            } else {
                set target [expr {$y > 15 ? [lindex $pring 3] - 0.9 : [lindex $pring 1] + 0.9}]
            }
            foreach k $list {
                set sx [strip_x $inst $k]
                if {$target > $y} {
                    rect m1 [expr {$sx - 0.13}] [expr {$y + $w - 0.2}] [expr {$sx + 0.13}] $target
                } else {
                    rect m1 [expr {$sx - 0.13}] $target [expr {$sx + 0.13}] [expr {$y + 0.2}]
                }
            }
        }

        # Strap the gates, joining diode and dummy strips
        foreach {inst first last joined beyond} $straps {
            lassign [pad_band $inst] near pad far
            if {!$beyond} {
                set far $pad
            }
            set xs [list [pad_left $inst $first] [pad_right $inst $last]]
            foreach k $joined {
                set sx [strip_x $inst $k]
                lappend xs [expr {$sx - 0.13}] [expr {$sx + 0.13}]
                lassign [device $inst] type x y w
                set edge [expr {$near > $y ? $y + $w - 0.2 : $y + 0.2}]
                rect m1 [expr {$sx - 0.13}] [expr {min($edge, $far)}] [expr {$sx + 0.13}] [expr {max($edge, $far)}]
            }
            set xs [lsort -real $xs]
            rect m1 [lindex $xs 0] [expr {min($near, $far)}] [lindex $xs end] [expr {max($near, $far)}]
        }

        # Strap the pair gates and drop stubs onto the A and B lines
        set lines [dict create \
            mm [dict create A {58.7 59.3} B {59.7 60.3}] \
            ms [dict create A {32.3 32.9} B {31.3 31.9}] \
            mw12 [dict create A {32.3 32.9} B {31.3 31.9}]]
        foreach {inst first last net} $pair_groups {
            lassign [pad_band $inst] near pad
            set x1 [pad_left $inst $first]
            set x2 [pad_right $inst $last]
            set band_end [expr {$near > $pad ? $near - 0.5 : $near + 0.5}]
            rect m1 $x1 [expr {min($near, $band_end)}] $x2 [expr {max($near, $band_end)}]
            lassign [dict get $lines $inst $net] l1 l2
            set xm [expr {($x1 + $x2) / 2.0}]
            rect m1 [expr {$xm - 0.25}] [expr {min($l1, $band_end)}] [expr {$xm + 0.25}] [expr {max($l2, $band_end)}]
            via via1 [expr {$xm - 0.15}] [expr {$l1 + 0.15}] [expr {$xm + 0.15}] [expr {$l2 - 0.15}]
        }
        foreach {y1 y2 x1 x2} {58.7 59.3 106.5 134.0  59.7 60.3 110.0 130.3 \
                32.3 32.9 74.8 127.3  31.3 31.9 79.7 126.2} {
            rect m2 $x1 $y1 $x2 $y2
        }

        # Join the VBP gates of both upper rows, MW5 over the MS5 strap
        rect m1 [pad_left mir 1] 57.94 [pad_right mir 14] 61.66
        rect m1 [pad_left mir 17] 57.94 [pad_right mir 17] 61.66
        rect m1 [pad_left mir 15] 58.1 [pad_right mir 16] 58.6

        # Run WMID from the MS5 strap along the channel
        rect m2 97.0 57.95 97.6 61.2
        rect m2 97.0 60.6 139.35 61.2
        via via1 97.1 58.05 97.5 58.45

        # Join the IB gates of the MB1 copies and MW9 over the dummy pad
        rect m1 [pad_left ibf 12] 15.95 [pad_right mw9 1] 16.35
        rect m1 [pad_left mw9 0] 15.54 [pad_right mw9 1] 16.35

        # Join MW4 and MW7 gates in metal1, MW3 and MW6 gates in metal2
        rect m1 [pad_left wa 1] 18.84 [pad_right wb 0] 19.36
        foreach {inst k} {wa 0 wb 1} {
            set xm [expr {([pad_left $inst $k] + [pad_right $inst $k]) / 2.0}]
            rect m1 [expr {$xm - 0.25}] 17.4 [expr {$xm + 0.25}] 19.0
            via via1 [expr {$xm - 0.15}] 17.55 [expr {$xm + 0.15}] 17.85
        }
        rect m2 [expr {[pad_left wa 0] + 1.5}] 17.4 [expr {[pad_right wb 1] - 1.5}] 18.0

        # Draw the buses over the rows
        foreach {net x1 x2 y1 y2 taps} $buses {
            rect m2 $x1 $y1 $x2 $y2
            foreach {inst list} $taps {
                foreach k $list {
                    set sx [strip_x $inst $k]
                    via via1 [expr {$sx - 0.1}] [expr {$y1 + 0.3}] [expr {$sx + 0.1}] [expr {$y2 - 0.3}]
                }
            }
        }

        # Draw the trunks and drop Via2 onto their own buses and lines
        foreach {net x y1 y2} $trunks {
            rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        }
        foreach {net x y1 y2} $trunks {
            foreach {bnet bx1 bx2 by1 by2 taps} $buses {
                if {$bnet ne $net || $x < $bx1 || $x > $bx2} continue
                if {$by2 < $y1 - 0.01 || $by1 > $y2 + 0.01} continue
                via via2 [expr {$x - 0.2}] [expr {$by1 + 0.3}] [expr {$x + 0.2}] [expr {$by2 - 0.3}]
            }
        }
        foreach {x y} {118.6 32.6  120.2 31.6  118.6 59.0  120.2 60.0  139.0 60.9  123.3 17.7} {
            via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }

        # Land trunks on gate straps
        stack 64.5 33.4
        stack 80.7 59.8
        stack 125.0 19.1
        stack 86.0 15.9

        # Bring the resistor ends out on metal2
        set right [expr {$res_x + $half}]
        foreach {k y1 y2 x2} {0 3.3 4.5 0  5 13.1 13.7 52.5  6 15.0 15.6 58.6  11 24.5 25.1 51.3} {
            set y [expr {$res_y + $k * $res_pitch}]
            rect m1 [expr {$right - 0.145}] [expr {$y - 0.48}] [expr {$right + 0.145}] [expr {$y + 0.48}]
            via via1 [expr {$right - 0.1}] [expr {$y - 0.2}] [expr {$right + 0.1}] [expr {$y + 0.2}]
            if {$x2 > 0} {
                rect m2 [expr {$right - 0.2}] $y1 $x2 $y2
            }
        }
        via via2 51.8 13.2 52.6 13.6
        via via2 50.8 24.6 51.2 25.0
        rect m2 58.0 15.0 58.6 19.4
        rect m2 58.0 18.8 60.6 19.4
        via via1 59.9 18.9 60.3 19.25

        # Take the top plate down to the SV trunk
        rect m6 51.0 36.2 56.0 38.2
        rect m5 54.3 36.5 55.7 37.9
        rect m4 54.6 36.8 55.4 37.6
        via via5 54.6 36.8 55.4 37.6
        via via4 54.8 37.0 55.2 37.4
        via via3 54.8 37.0 55.2 37.4

        # Tie the bottom plate to the VSS ring
        foreach x {6.0 16.0 26.0 36.0 46.0} {
            rect m1 [expr {$x - 0.5}] 26.0 [expr {$x + 0.5}] 27.0
            rect m2 [expr {$x - 0.5}] 26.0 [expr {$x + 0.5}] 27.0
            rect m3 [expr {$x - 0.5}] 26.0 [expr {$x + 0.5}] 27.0
            rect m4 [expr {$x - 0.5}] 26.0 [expr {$x + 0.5}] 27.0
            foreach layer {via1 via2 via3 via4} {
                via $layer [expr {$x - 0.4}] 26.1 [expr {$x + 0.4}] 26.9
            }
        }

        # Stack supply pads on the rings
        foreach net {VDD VSS} {
            foreach point [dict get [pins_raw] $net] {
                lassign $point x y
                rect m1 [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
                rect m2 [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
                via via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
                via via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            }
        }

        # Drop ports off the trunks onto their buses
        foreach net {VBNC FD CMCTL CMDUM} {
            lassign [lindex [dict get [pins_raw] $net] 0] x y
            via via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }

        paint_vias

        # Label the ports
        layout::label_pins [pins_raw] $ports
        box values 0 0 0 0
    }
}
