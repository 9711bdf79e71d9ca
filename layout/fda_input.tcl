# Input pair and tail of albis_fda

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fda_input {
    # Axis and finger pitches
    variable xc 52.95
    variable pair_pitch 1.08
    variable tail_pitch 2.38

    # Generator geometry
    variable well 0.62
    variable contact_in 0.15
    variable pad_in 0.21
    variable pad_gap 0.14
    variable dummy_width 2.46

    # Diffusion rows (bottom edges)
    variable tail_y 2.82
    variable row1_y 15.0
    variable row2_y 41.8
    variable strip_y 38.4

    # Outline and guard ring
    variable width 105.9
    variable height 64.62
    variable ring_in 1.62
    variable ring_out 0.62

    # Gate lines in the channel
    variable near1 {35.80 36.40}
    variable far1 {36.80 37.40}
    variable far2 {39.40 40.00}
    variable near2 {40.40 41.00}

    # Finger groups of row 1 (A is MI1, B is MI2)
    variable groups {{A 0 16} {B 17 34} {A 35 52} {B 53 69}}
    variable stub_fingers {4 12 21 30 39 48 57 65}
}


interp alias {} fda_input::rect {} layout::paint_box

proc fda_input::pair_x {k} {
    variable xc
    variable pair_pitch
    return [expr {$xc + ($k - 35) * $pair_pitch}]
}

proc fda_input::tail_x {k} {
    variable xc
    variable tail_pitch
    return [expr {$xc + ($k - 21) * $tail_pitch}]
}

# Row 2 swaps A and B
proc fda_input::device {row finger} {
    variable groups
    foreach group $groups {
        lassign $group name first last
        if {$finger >= $first && $finger <= $last} {
            if {$row == 2} {
                return [expr {$name eq "A" ? "B" : "A"}]
            }
            return $name
        }
    }
}

proc fda_input::via1_column {x y1 y2} {
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Stack Via1 and Via2 under a labelled Metal3 pad
proc fda_input::pad {net x y {stack 1}} {
    if {$stack} {
        rect via1 [expr {$x - 0.305}] [expr {$y - 0.305}] [expr {$x + 0.305}] [expr {$y + 0.305}]
        rect m2 [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
        rect via2 [expr {$x - 0.305}] [expr {$y - 0.305}] [expr {$x + 0.305}] [expr {$y + 0.305}]
    }
    layout::pad $net $x $y
}

proc fda_input::pins_raw {} {
    variable xc
    variable height
    set vdd {}
    foreach offset {-40 -20 20 40} {
        lappend vdd [list [expr {$xc + $offset}] 1.12]
        lappend vdd [list [expr {$xc + $offset}] [expr {$height - 1.12}]]
    }
    # Set both FOLD pads at one height, where the two straps overlap, so that the top cell
    # routes them alike
    return [dict create \
        VDD $vdd \
        VBP [list [list [expr {$xc - 25}] 13.56] [list [expr {$xc + 25}] 13.56]] \
        INP [list [list [expr {$xc - 10}] 37.9]] \
        INN [list [list [expr {$xc + 10}] 38.9]] \
        FOLDP [list [list [expr {$xc - 45}] 38.4]] \
        FOLDN [list [list [expr {$xc + 45}] 38.4]]]
}

proc fda_input_pins {} {
    return [layout::snapped [fda_input::pins_raw]]
}

proc draw_fda_input {} {
    namespace upvar fda_input xc xc width width height height \
        contact_in contact_in pad_in pad_in pad_gap pad_gap dummy_width dummy_width \
        tail_y tail_y row1_y row1_y row2_y row2_y strip_y strip_y \
        ring_in ring_in ring_out ring_out near1 near1 far1 far1 \
        far2 far2 near2 near2 groups groups stub_fingers stub_fingers

    # Start from an empty cell
    layout::clear fda_input

    # Place the tail row, one dummy finger at each end
    layout::mos tail pmos [expr {[fda_input::tail_x 0] - $contact_in}] $tail_y 10 2 42 top

    # Place the pair rows, gates facing the channel
    set row_x [expr {[fda_input::pair_x 0] - $contact_in}]
    layout::mos pair1 pmos $row_x $row1_y 20 0.7 70 top
    layout::mos pair2 pmos $row_x $row2_y 20 0.7 70 bottom

    # Place the pair dummies
    set dummy_left [expr {$row_x - 0.3 - $dummy_width}]
    set dummy_right [expr {[fda_input::pair_x 70] + $contact_in + 0.3}]
    foreach {name x y side} [list \
        dummy1l $dummy_left $row1_y top  dummy1r $dummy_right $row1_y top \
        dummy2l $dummy_left $row2_y bottom  dummy2r $dummy_right $row2_y bottom] {
        layout::mos $name pmos $x $y 20 0.7 2 $side
    }

    # Draw the n-well, the n-tap ring and the channel strip
    set x_in_right [expr {$width - $ring_in}]
    set x_out_right [expr {$width - $ring_out}]
    set y_in_top [expr {$height - $ring_in}]
    set y_out_top [expr {$height - $ring_out}]
    fda_input::rect nwell 0 0 $width $height
    foreach band [list \
        [list $ring_out $ring_out $x_out_right $ring_in] \
        [list $ring_out $y_in_top $x_out_right $y_out_top] \
        [list $ring_out $ring_out $ring_in $y_out_top] \
        [list $x_in_right $ring_out $x_out_right $y_out_top] \
        [list $ring_out [expr {$strip_y - 0.5}] $x_out_right [expr {$strip_y + 0.5}]]] {
        lassign $band x1 y1 x2 y2
        fda_input::rect hvnsd $x1 $y1 $x2 $y2
        fda_input::rect hvnsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        fda_input::rect m1 $x1 $y1 $x2 $y2
    }

    # Tie tail sources to the ring, drains to the tail bus
    for {set k 0} {$k <= 42} {incr k} {
        set x [fda_input::tail_x $k]
        if {$k % 2 == 1 || $k == 0 || $k == 42} {
            fda_input::rect m1 [expr {$x - 0.13}] 1.5 [expr {$x + 0.13}] [expr {$tail_y + 0.2}]
        } else {
            fda_input::via1_column $x [expr {$tail_y + 2.8}] [expr {$tail_y + 7.2}]
        }
    }
    fda_input::rect m2 [expr {[fda_input::tail_x 2] - 0.3}] [expr {$tail_y + 2.5}] \
        [expr {[fda_input::tail_x 40] + 0.3}] [expr {$tail_y + 7.5}]

    # Strap the tail gates to VBP and its dummy gates to the ring
    set pad_bottom [expr {$tail_y + 10 + $pad_gap}]
    fda_input::rect m1 [expr {[fda_input::tail_x 1] + $pad_in}] $pad_bottom \
        [expr {[fda_input::tail_x 41] - $pad_in}] [expr {$pad_bottom + 1.2}]
    fda_input::rect m1 1.0 $pad_bottom \
        [expr {[fda_input::tail_x 1] - $pad_in}] [expr {$pad_bottom + 0.54}]
    fda_input::rect m1 [expr {[fda_input::tail_x 41] + $pad_in}] $pad_bottom \
        [expr {$width - 1.0}] [expr {$pad_bottom + 0.54}]

    # Tie the pair dummies to the ring
    set ties [list \
        [expr {$row1_y + 19.8}] [expr {$row1_y + 20.6}] [expr {$row1_y + 20 + $pad_gap}] \
        [expr {$row2_y - 0.6}] [expr {$row2_y + 0.2}] [expr {$row2_y - 0.6}]]
    foreach x1 [list $dummy_left $dummy_right] {
        set x2 [expr {$x1 + $dummy_width}]
        foreach {y1 y2 strap} $ties {
            fda_input::rect m1 $x1 $y1 $x2 $y2
            if {$x1 < $xc} {
                fda_input::rect m1 1.0 $strap $x2 [expr {$strap + 0.46}]
            } else {
                fda_input::rect m1 $x1 $strap [expr {$width - 1.0}] [expr {$strap + 0.46}]
            }
        }
    }

    # Draw the pair buses and drop Via1 onto own contacts
    # Both FOLD buses span each row in full to give every input line equal lengths of FOLDP and FOLDN alongside.
    foreach row {1 2} y0 [list $row1_y $row2_y] {
        set buses [dict create \
            A [list [expr {$y0 + 2}] [expr {$y0 + 5}]] \
            tail [list [expr {$y0 + 7.5}] [expr {$y0 + 12.5}]] \
            B [list [expr {$y0 + 15}] [expr {$y0 + 18}]]]
        for {set k 0} {$k <= 70} {incr k} {
            if {$k % 2 == 1} {
                set net tail
            } else {
                set net [fda_input::device $row [expr {min($k, 69)}]]
            }
            lassign [dict get $buses $net] y1 y2
            fda_input::via1_column [fda_input::pair_x $k] [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
        }
        lassign [dict get $buses A] y1 y2
        fda_input::rect m2 [expr {$xc - 46}] $y1 [expr {[fda_input::pair_x 70] + 0.3}] $y2
        lassign [dict get $buses tail] y1 y2
        fda_input::rect m2 [expr {[fda_input::pair_x 1] - 0.3}] $y1 [expr {[fda_input::pair_x 69] + 0.3}] $y2
        lassign [dict get $buses B] y1 y2
        fda_input::rect m2 [expr {[fda_input::pair_x 0] - 0.3}] $y1 [expr {$xc + 46}] $y2
    }

    # Strap each finger group and drop stubs onto its gate line
    foreach row {1 2} {
        if {$row == 1} {
            set s1 [expr {$row1_y + 20 + $pad_gap}]
            set s2 [expr {$row1_y + 20.6}]
            set lines [dict create A $near1 B $far1]
        } else {
            set s1 [expr {$row2_y - 0.6}]
            set s2 [expr {$row2_y - $pad_gap}]
            set lines [dict create A $far2 B $near2]
        }
        set spans [dict create A {} B {}]
        foreach group $groups {
            lassign $group name first last
            set device [fda_input::device $row $first]
            set x1 [expr {[fda_input::pair_x $first] + $pad_in}]
            set x2 [expr {[fda_input::pair_x [expr {$last + 1}]] - $pad_in}]
            fda_input::rect m1 $x1 $s1 $x2 $s2
            dict lappend spans $device $x1 $x2
            lassign [dict get $lines $device] l1 l2
            foreach finger $stub_fingers {
                if {$finger < $first || $finger > $last} continue
                set x [expr {[fda_input::pair_x $finger] + 0.54}]
                fda_input::rect m1 [expr {$x - 0.33}] [expr {min($s1, $l1)}] \
                    [expr {$x + 0.33}] [expr {max($s2, $l2)}]
                fda_input::rect via1 [expr {$x - 0.2}] [expr {$l1 + 0.195}] \
                    [expr {$x + 0.2}] [expr {$l2 - 0.195}]
            }
        }
        foreach device {A B} {
            set xs [lsort -real [dict get $spans $device]]
            lassign [dict get $lines $device] l1 l2
            fda_input::rect m2 [lindex $xs 0] $l1 [lindex $xs end] $l2
        }
    }

    # Join the tail bus of every row on Metal3
    # The strap runs on over the top FOLDN bus to give both FOLD nets the same two crossings.
    fda_input::rect m3 [expr {$xc - 1.5}] [expr {$tail_y + 2.5}] [expr {$xc + 1.5}] [expr {$row2_y + 19.5}]
    foreach y [list [expr {$tail_y + 2.5}] [expr {$row1_y + 7.5}] [expr {$row2_y + 7.5}]] {
        fda_input::rect via2 [expr {$xc - 1.2}] [expr {$y + 0.3}] [expr {$xc + 1.2}] [expr {$y + 4.7}]
    }

    # Join the FOLD buses at the sides
    foreach side {-1 1} y1 [list [expr {$row1_y + 2}] [expr {$row1_y + 15}]] \
        y2 [list [expr {$row2_y + 5}] [expr {$row2_y + 18}]] {
        set x [expr {$xc + 45.0 * $side}]
        fda_input::rect m3 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
        foreach y [list $y1 [expr {$y2 - 3}]] {
            fda_input::rect via2 [expr {$x - 0.7}] [expr {$y + 0.3}] [expr {$x + 0.7}] [expr {$y + 2.7}]
        }
    }

    # Bridge the input lines of both rows
    fda_input::rect m3 [expr {$xc - 10.6}] [lindex $near1 0] [expr {$xc - 9.4}] [lindex $far2 1]
    fda_input::rect m3 [expr {$xc + 9.4}] [lindex $far1 0] [expr {$xc + 10.6}] [lindex $near2 1]
    foreach x [list [expr {$xc - 10}] [expr {$xc - 10}] [expr {$xc + 10}] [expr {$xc + 10}]] \
        line [list $near1 $far2 $far1 $near2] {
        lassign $line l1 l2
        fda_input::rect via2 [expr {$x - 0.4}] [expr {$l1 + 0.195}] [expr {$x + 0.4}] [expr {$l2 - 0.195}]
    }

    # Label the ports
    set pins [fda_input::pins_raw]
    foreach net {VDD VBP INP INN FOLDP FOLDN} {
        set stack [expr {$net in {VDD VBP}}]
        foreach point [dict get $pins $net] {
            fda_input::pad $net {*}$point $stack
        }
    }
    box values 0 0 0 0
}
