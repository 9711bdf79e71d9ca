# Feedback and common-mode network of albis_fda

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval albis_fda_rnet {
    # Unit arrays, rows from the top: D is a dummy tied to VSS, any other name a unit of that resistor
    # The gain array sits at the bottom and the sense array at the top, both centred on the axis.
    # Every resistor's centroid falls on the axis, R3 mirrors R4, R5 mirrors R6 and R7 mirrors R8.
    # The sense rows alternate P and Q, where Q is P mirrored about the axis.
    variable gain {
        {D R2 R3 R1 R4 R2 R4 R3 R1 R4 R2 R3 R1 R4 R3 R2 R3 R1 R4 R2 D}
    }
    variable sense {
        {D R5 R7 R6 R8 R5 R7 R6 R8 R5 R7 R8 R6 R7 R5 R8 R6 R7 R5 R8 R6 D}
        {D R6 R8 R5 R7 R6 R8 R5 R7 R6 R8 R7 R5 R8 R6 R7 R5 R8 R6 R7 R5 D}
        {D R5 R7 R6 R8 R5 R7 R6 R8 R5 R7 R8 R6 R7 R5 R8 R6 R7 R5 R8 R6 D}
        {D R6 R8 R5 R7 R6 R8 R5 R7 R6 R8 R7 R5 R8 R6 R7 R5 R8 R6 R7 R5 D}
    }

    # Resistors: name, the end that starts at the bottom of its array, the other end
    variable resistors {
        R1 SUMP IN
        R2 SUMN INREF
        R3 SUMP OUTN
        R4 SUMN OUTP
        R5 VCMS OUTP
        R6 VCMS OUTN
        R7 VCMREF VBLP
        R8 VCMREF VBLN
    }

    # Capacitor pairs from the bottom up, mirrored about the axis: name, top plate, bottom plate,
    # first of the left capacitor, then of the right one
    # A top plate is tapped into the channel of the array that holds its net.
    variable caps {
        {C3 SUMP OUTN C4 SUMN OUTP}
        {C5 VCMS OUTP C6 VCMS OUTN}
    }

    # Metal3 lanes of the ports: x from the axis, edge of the pin, pad size, lane width
    # SUMP and SUMN rise straight to the top-plate taps of C3 and C4.
    # VCMS and VCMREF run between OUTN and INREF, and keep them apart as IN and OUTP are kept.
    variable lanes {
        SUMP   {-2.6 bottom 1.2 1.0}
        SUMN    {2.6 bottom 1.2 1.0}
        OUTP  {-26.6 bottom 1.2 1.0}
        OUTN   {26.6 bottom 1.2 1.0}
        VCMS   {28.6 bottom 1.2 1.0}
        VCMREF {30.6 bottom 1.2 1.0}
        IN    {-32.0 top 1.2 1.0}
        INREF  {32.0 top 1.2 1.0}
        VBLP  {-12.0 top 3.0 2.0}
        VBLN   {12.0 top 3.0 2.0}
    }

    variable ports {IN INREF SUMP SUMN OUTP OUTN VCMS VCMREF VBLP VBLN VSS}

    # Summing nodes, whose chains start at the unit nearest their lane
    variable summing {SUMP SUMN}

    # Unit segment, upright, and the column pitch
    # A pitch of 2.9 um keeps the pSD, SalBlock and EXTBlock of neighbouring units apart.
    variable unit_w 2.0
    variable unit_l 7.47
    variable pitch 2.9

    # Generator geometry from the unit's centre: head Metal1 along the unit, pSD along and across
    variable head_inner 3.935
    variable head_outer 4.095
    variable head_half 0.98
    variable implant_along 4.345
    variable implant_across 1.18

    # Metal1 stubs from the heads, set off the column centre so that the stubs of two rows
    # facing one channel never share an x
    variable stub_offset 0.6
    variable stub_width 0.4

    # Metal2 tracks in the channels
    variable track_gap 0.75
    variable track_pitch 0.8
    variable track_width 0.4
    variable track_space 0.5

    # Tap ring, and the clearance of the units' implant to it
    variable band 1.0
    variable clearance 1.0

    # Capacitors: size, plate margin, gaps between plates, tap offset from the axis, and the
    # clearance from a tapped track to the plate
    variable cap_size 22.4
    variable plate_margin 0.6
    variable cap_gap 1.2
    variable tap_x 2.6
    variable tap_clearance 1.5
}

interp alias {} albis_fda_rnet::rect {} layout::paint_box
interp alias {} albis_fda_rnet::via {} layout::via

# Column centre from the axis
proc albis_fda_rnet::column_x {array col} {
    variable pitch
    variable $array
    set count [llength [lindex [set $array] 0]]
    foreach row [set $array] {
        if {[llength $row] != $count} {
            error "$array: every row needs $count units"
        }
    }
    return [expr {($col - ($count - 1) / 2.0) * $pitch}]
}

# Stub x of a unit's head facing a channel, from the axis
proc albis_fda_rnet::stub_x {array row col channel} {
    variable stub_offset
    set x [column_x $array $col]
    set sign [expr {$x < 0 ? -1 : 1}]
    if {$channel == $row} {
        return [expr {$x + $sign * $stub_offset}]
    }
    return [expr {$x - $sign * $stub_offset}]
}

# Test whether the units left in a walk still hang together and touch the channel reached
proc albis_fda_rnet::connected {counts channel} {
    set used {}
    for {set row 0} {$row < [llength $counts]} {incr row} {
        if {[lindex $counts $row] > 0} {
            lappend used $row
        }
    }
    if {![llength $used]} {
        return 1
    }
    set first [lindex $used 0]
    set last [lindex $used end]
    if {$last - $first + 1 != [llength $used]} {
        return 0
    }
    return [expr {$channel >= $first && $channel <= $last + 1}]
}

# Order a resistor's units into a chain through the channels of its array
# A unit joins the channels above and below it, so a chain is a walk that crosses every unit
# once. It starts in the lowest channel that can start one and stays in a row while it can.
# The first row is taken from the unit nearest the pivot, first in the given direction and
# then back past the pivot, and every later row from its end nearer to the last unit.
proc albis_fda_rnet::chain {array name pivot direction} {
    variable $array
    set rows [set $array]
    set count [llength $rows]
    set units {}
    set counts {}
    for {set row 0} {$row < $count} {incr row} {
        set cols [lsearch -all -exact [lindex $rows $row] $name]
        lappend units $cols
        lappend counts [llength $cols]
    }
    set odd {}
    set used {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        set degree 0
        if {$channel > 0} {
            incr degree [lindex $counts [expr {$channel - 1}]]
        }
        if {$channel < $count} {
            incr degree [lindex $counts $channel]
        }
        if {$degree % 2} {
            lappend odd $channel
        }
        if {$degree} {
            lappend used $channel
        }
    }
    if {![llength $used]} {
        return {}
    }
    if {[llength $odd] > 2 || ![connected $counts [lindex $used 0]]} {
        error "$name: its units in $array can't be joined in one chain through the channels"
    }
    set channel [lindex [expr {[llength $odd] ? $odd : $used}] end]

    set x 0.0
    set last_row -1
    set queues {}
    set steps {}
    while {[tcl::mathop::+ {*}$counts] > 0} {
        set options {}
        foreach row [list [expr {$channel - 1}] $channel] {
            if {$row < 0 || $row >= $count || [lindex $counts $row] == 0} continue
            if {$row == $last_row} {
                set options [linsert $options 0 $row]
            } else {
                lappend options $row
            }
        }
        set chosen -1
        foreach row $options {
            set next [expr {$row == $channel ? $channel + 1 : $channel - 1}]
            set trial $counts
            lset trial $row [expr {[lindex $trial $row] - 1}]
            if {[connected $trial $next]} {
                set chosen $row
                break
            }
        }
        if {$chosen < 0} {
            error "$name: the chain through $array is stuck in channel $channel"
        }
        set row $chosen
        set next [expr {$row == $channel ? $channel + 1 : $channel - 1}]

        # Order a row's units on the first visit
        if {![dict exists $queues $row]} {
            set cols [lsort -integer [lindex $units $row]]
            set xs {}
            foreach col $cols {
                lappend xs [column_x $array $col]
            }
            if {![llength $steps]} {
                set k 0
                for {set i 1} {$i < [llength $cols]} {incr i} {
                    if {abs([lindex $xs $i] - $pivot) < abs([lindex $xs $k] - $pivot)} {
                        set k $i
                    }
                }
                if {$direction > 0} {
                    set order [concat [lrange $cols $k end] [lreverse [lrange $cols 0 [expr {$k - 1}]]]]
                } else {
                    set order [concat [lreverse [lrange $cols 0 $k]] [lrange $cols [expr {$k + 1}] end]]
                }
            } elseif {abs([lindex $xs 0] - $x) <= abs([lindex $xs end] - $x)} {
                set order $cols
            } else {
                set order [lreverse $cols]
            }
            dict set queues $row $order
        }
        set order [dict get $queues $row]
        set col [lindex $order 0]
        dict set queues $row [lrange $order 1 end]
        lset counts $row [expr {[lindex $counts $row] - 1}]
        lappend steps [list $row $col $channel $next]
        set x [column_x $array $col]
        set last_row $row
        set channel $next
    }
    return $steps
}

# Lane x of a net from the axis, or the axis for a net without a lane
proc albis_fda_rnet::lane_x {net} {
    variable lanes
    if {[dict exists $lanes $net]} {
        return [lindex [dict get $lanes $net] 0]
    }
    return 0.0
}

# Pick the best chain of a resistor in an array
# A summing node's chain starts at the unit nearest its lane, and any other chain at one end of
# its first row. Of these, the chain whose last unit lies nearest its far lane wins, then the
# one whose first unit lies nearest its own lane, then the one with the shortest joins.
proc albis_fda_rnet::best_chain {array name low high} {
    variable summing
    set low_x [lane_x $low]
    set high_x [lane_x $high]
    if {$low in $summing} {
        set candidates [list $low_x 1 $low_x -1]
    } else {
        set candidates {-1e9 1 1e9 -1}
    }
    set best {}
    set best_cost {}
    foreach {pivot direction} $candidates {
        set steps [chain $array $name $pivot $direction]
        if {![llength $steps]} {
            return {}
        }
        set xs {}
        foreach step $steps {
            lappend xs [column_x $array [lindex $step 1]]
        }
        set joins 0.0
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            set joins [expr {$joins + abs($b - $a)}]
        }
        set cost [list [expr {abs([lindex $xs end] - $high_x)}] [expr {abs([lindex $xs 0] - $low_x)}] $joins]
        if {$best eq "" || [cheaper $cost $best_cost]} {
            set best $steps
            set best_cost $cost
        }
    }
    return $best
}

# Compare two costs, first figure first
proc albis_fda_rnet::cheaper {cost other} {
    foreach a $cost b $other {
        if {$a < $b - 1e-6} {
            return 1
        }
        if {$a > $b + 1e-6} {
            return 0
        }
    }
    return 0
}

# Every terminal in the channels: array, channel, net, kind, x from the axis, and for heads
# the row and column
proc albis_fda_rnet::terminals {} {
    variable resistors
    variable lanes
    variable caps
    variable sense
    variable tap_x
    set result {}

    # Chain the resistors and name the joins
    foreach {name low high} $resistors {
        set found 0
        foreach array {gain sense} {
            set steps [best_chain $array $name $low $high]
            if {![llength $steps]} continue
            incr found
            set net $low
            set k 0
            foreach step $steps {
                lassign $step row col entry exit
                lappend result [list $array $entry $net head [stub_x $array $row $col $entry] $row $col]
                incr k
                set net [expr {$k == [llength $steps] ? $high : "${name}_$k"}]
                lappend result [list $array $exit $net head [stub_x $array $row $col $exit] $row $col]
            }
        }
        if {$found != 1} {
            error "$name: needs its units in exactly one array"
        }
    }

    # Tie the dummies inside a row to the ring through a track
    foreach array {gain sense} {
        variable $array
        set rows [set $array]
        set last [expr {[llength [lindex $rows 0]] - 1}]
        for {set row 0} {$row < [llength $rows]} {incr row} {
            foreach col [lsearch -all -exact [lindex $rows $row] D] {
                if {$col == 0 || $col == $last} continue
                foreach channel [list $row [expr {$row + 1}]] {
                    lappend result [list $array $channel VSS head [stub_x $array $row $col $channel] $row $col]
                    lappend result [list $array $channel VSS ring [expr {[column_x $array $col] < 0 ? -1 : 1}]]
                }
            }
        }
    }

    # Tap the top plates into the channel next to them
    set heads [nets_by_array $result]
    set pairs [llength $caps]
    for {set level 0} {$level < $pairs} {incr level} {
        foreach {cap top bottom} [lindex $caps $level] side {-1 1} {
            set x [expr {$side * $tap_x}]
            if {[dict exists $heads gain $top] && $level == 0} {
                lappend result [list gain 0 $top tap $x]
            } elseif {[dict exists $heads sense $top] && $level == $pairs - 1} {
                lappend result [list sense [llength $sense] $top tap $x]
            } else {
                error "$cap: its top plate $top can't reach a channel of the array that holds it"
            }
        }
    }

    # Bring every lane's net in each channel to its lane
    set seen {}
    foreach terminal $result {
        lassign $terminal array channel net
        if {[dict exists $lanes $net]} {
            dict set seen [list $array $channel $net] 1
        }
    }
    foreach key [dict keys $seen] {
        lassign $key array channel net
        lappend result [list $array $channel $net lane [lindex [dict get $lanes $net] 0]]
    }
    return $result
}

# Arrays to the nets that have terminals in them
proc albis_fda_rnet::nets_by_array {terminals} {
    set result {}
    foreach terminal $terminals {
        lassign $terminal array channel net
        dict set result $array $net 1
    }
    return $result
}

# Give each net in a channel the lowest track free over its span
# A span and its mirror image about the axis take the same track where that costs no track.
# A top-plate tap that lands on its own lane needs no track.
proc albis_fda_rnet::tracks {terminals ring_x} {
    variable track_space
    set spans {}
    set bare {}
    foreach terminal $terminals {
        lassign $terminal array channel net kind x
        if {$kind eq "ring"} {
            set x [expr {$x * $ring_x}]
        }
        set key [list $array $channel $net]
        if {![dict exists $bare $key]} {
            dict set bare $key 1
        }
        if {$kind ni {tap lane}} {
            dict set bare $key 0
        }
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x - 0.2)}] [expr {max($high, $x + 0.2)}]]
        } else {
            dict set spans $key [list [expr {$x - 0.2}] [expr {$x + 0.2}]]
        }
    }
    set result {}
    set channels {}
    dict for {key span} $spans {
        lassign $span low high
        if {[dict get $bare $key] && $high - $low < 0.41} {
            dict set result $key [list -1 $low $high]
        } else {
            dict lappend channels [lrange $key 0 1] $key
        }
    }

    # Try plain spans, then mirror pairs in two orders, and keep the first with the fewest tracks
    set counts {}
    dict for {channel keys} $channels {
        set plain {}
        set paired {}
        set crossing_first {}
        set grouped {}
        foreach key $keys {
            lassign [dict get $spans $key] low high
            lappend plain [list $low [list $key]]
            if {[dict exists $grouped $key]} continue
            dict set grouped $key 1
            set group [list $key]
            if {$high < -$track_space / 2.0 || $low > $track_space / 2.0} {
                foreach other $keys {
                    if {[dict exists $grouped $other]} continue
                    lassign [dict get $spans $other] other_low other_high
                    if {abs($other_low + $high) < 1e-6 && abs($other_high + $low) < 1e-6} {
                        lappend group $other
                        dict set grouped $other 1
                        break
                    }
                }
            }
            set left [expr {[llength $group] > 1 ? min($low, -$high) : $low}]
            lappend paired [list $left $group]
            lappend crossing_first [list [expr {[llength $group] > 1 ? $left : $left - 1e6}] $group]
        }
        set best {}
        foreach groups [list $paired $crossing_first $plain] {
            set trial [fill $spans $groups]
            if {$best eq "" || [lindex $trial 1] < [lindex $best 1]} {
                set best $trial
            }
        }
        lassign $best assigned count
        set result [dict merge $result $assigned]
        dict set counts $channel $count
    }
    return [list $result $counts]
}

# Fill tracks with groups of spans in the order of their first figure
proc albis_fda_rnet::fill {spans groups} {
    variable track_space
    set tracks {}
    set result {}
    foreach entry [lsort -real -index 0 $groups] {
        set group [lindex $entry 1]
        for {set track 0} {$track < [llength $tracks]} {incr track} {
            set fits 1
            foreach key $group {
                lassign [dict get $spans $key] low high
                foreach segment [lindex $tracks $track] {
                    lassign $segment used_low used_high
                    if {$low < $used_high + $track_space && $used_low < $high + $track_space} {
                        set fits 0
                    }
                }
            }
            if {$fits} break
        }
        if {$track == [llength $tracks]} {
            lappend tracks {}
        }
        foreach key $group {
            lassign [dict get $spans $key] low high
            lset tracks $track [concat [lindex $tracks $track] [list [list $low $high]]]
            dict set result $key [list $track $low $high]
        }
    }
    return [list $result [llength $tracks]]
}

# Heights of the rows, channel tracks and capacitor rows, from the bottom up
proc albis_fda_rnet::heights {counts} {
    variable gain
    variable sense
    variable caps
    variable band
    variable clearance
    variable head_outer
    variable implant_along
    variable track_gap
    variable track_pitch
    variable cap_size
    variable plate_margin
    variable cap_gap
    variable tap_clearance
    set plate [expr {$cap_size + 2 * $plate_margin}]
    set result {}

    # Lay out one array's channels and rows upwards from a first track height
    set floor [expr {$band + $clearance}]
    foreach array {gain sense} {
        set rows [set $array]
        set below $floor
        for {set channel [llength $rows]} {$channel >= 0} {incr channel -1} {
            set count 0
            if {[dict exists $counts [list $array $channel]]} {
                set count [dict get $counts [list $array $channel]]
            }
            set ys {}
            for {set k 0} {$k < $count} {incr k} {
                lappend ys [expr {$below + $track_gap + $k * $track_pitch}]
            }
            dict set result track $array $channel $ys
            set top [expr {$count ? [lindex $ys end] + $track_gap : $below + 0.5}]
            if {$channel > 0} {
                set centre [expr {max($top + $head_outer, $below + 1.0 + $implant_along)}]
                dict set result row $array [expr {$channel - 1}] $centre
                set below [expr {$centre + $head_outer}]
            } else {
                set below $top
            }
        }

        # Stack the capacitor pairs above the gain array
        if {$array eq "gain"} {
            set y [expr {$below - $track_gap + $tap_clearance}]
            dict set result tap gain 0 [expr {$y - $tap_clearance}]
            dict set result plates {}
            foreach pair $caps {
                dict lappend result plates $y
                set y [expr {$y + $plate + $cap_gap}]
            }
            set floor [expr {[llength $caps] ? $y - $cap_gap + $tap_clearance - $track_gap : $below + 1.0}]
            dict set result tap sense [llength $sense] [expr {$floor + $track_gap}]
        }
    }
    dict set result top [expr {$below + 1.0 + $band}]
    return $result
}

# Place one generated unit or capacitor by its centre
proc albis_fda_rnet::place_at {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [layout::um $x]um [layout::um $y]um
    identify $name
    select clear
}

# Generate a device once and return its cell
proc albis_fda_rnet::generate {name generator args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $cell
}

proc albis_fda_rnet::draw {} {
    variable gain
    variable sense
    variable caps
    variable lanes
    variable ports
    variable unit_w
    variable unit_l
    variable head_inner
    variable head_outer
    variable head_half
    variable implant_across
    variable stub_width
    variable track_width
    variable band
    variable clearance
    variable cap_size
    variable plate_margin
    variable cap_gap

    # Size the cell across
    set half 0.0
    foreach array {gain sense} {
        set half [expr {max($half, abs([column_x $array 0]) + $unit_w / 2.0 + $implant_across)}]
    }
    set plate [expr {$cap_size + 2 * $plate_margin}]
    set half [expr {max($half, $cap_gap / 2.0 + $plate)}]
    dict for {net lane} $lanes {
        lassign $lane x edge size lane_width
        set half [expr {max($half, abs($x) + max($size, $lane_width) / 2.0)}]
    }
    set half [expr {$half + $clearance + $band}]
    set width [expr {2 * $half}]
    set axis $half
    set ring_x [expr {$half - $band / 2.0}]

    # Route the channels, then stack everything from the bottom up
    set terminals [terminals]
    lassign [tracks $terminals $ring_x] assigned counts
    set heights [heights $counts]
    set height [dict get $heights top]

    # Place the units, all upright
    # Magic writes rppd without EXTBlock, so rppd_extblock.py must be run on the written GDS.
    set unit [generate unit rppd w $unit_w l $unit_l m 1 bar 0 guard 0 vias 0 doports 0]
    foreach array {gain sense} {
        set rows [set $array]
        for {set row 0} {$row < [llength $rows]} {incr row} {
            set y [dict get $heights row $array $row]
            set last [expr {[llength [lindex $rows $row]] - 1}]
            for {set col 0} {$col <= $last} {incr col} {
                set x [expr {$axis + [column_x $array $col]}]
                place_at ${array}_${row}_$col $unit $x $y

                # Tie the end dummies' heads straight to the ring
                if {[lindex $rows $row $col] ne "D" || ($col != 0 && $col != $last)} continue
                set x1 [expr {$col == 0 ? $band - 0.1 : $x + $head_half}]
                set x2 [expr {$col == 0 ? $x - $head_half : $width - $band + 0.1}]
                foreach sign {1 -1} {
                    rect m1 $x1 [expr {$y + $sign * $head_inner}] $x2 [expr {$y + $sign * $head_outer}]
                }
            }
        }
    }

    # Draw the tracks, and drop a stub from every head onto its track
    set track_half [expr {$track_width / 2.0}]
    set stub_half [expr {$stub_width / 2.0}]
    dict for {key entry} $assigned {
        lassign $key array channel net
        lassign $entry track low high
        if {$track < 0} {
            dict set assigned $key [list $track $low $high [dict get $heights tap $array $channel]]
            continue
        }
        set y [lindex [dict get $heights track $array $channel] $track]
        rect m2 [expr {$axis + $low}] [expr {$y - $track_half}] [expr {$axis + $high}] [expr {$y + $track_half}]
        dict set assigned $key [list $track $low $high $y]
    }
    foreach terminal $terminals {
        lassign $terminal array channel net kind x row col
        set y [lindex [dict get $assigned [list $array $channel $net]] 3]
        set x [expr {$axis + ($kind eq "ring" ? $x * $ring_x : $x)}]
        if {$kind eq "head"} {
            set centre [dict get $heights row $array $row]
            set edge [expr {$channel == $row ? $centre + $head_inner : $centre - $head_inner}]
            set end [expr {$channel == $row ? $y + $stub_half : $y - $stub_half}]
            rect m1 [expr {$x - $stub_half}] $edge [expr {$x + $stub_half}] $end
            via via1 $x $y 0.3
        } elseif {$kind eq "ring"} {
            via via1 $x $y 0.3
        }
    }

    # Place the capacitors, all in one orientation, and tap their top plates
    set cap [generate cap cap_cmim w $cap_size l $cap_size m 1 guard 0 doports 0]
    set plates [dict get $heights plates]
    set lines {}
    foreach pair $caps bottom $plates {
        set centre_y [expr {$bottom + $plate / 2.0}]
        # The left capacitor's Metal4 line runs 2 um above the row's foot and the right one's
        # 4 um, so that lines which cross the axis to a far lane pass each other.
        foreach {name top_net bottom_net} $pair side {-1 1} line {2.0 4.0} {
            set centre_x [expr {$axis + $side * ($cap_gap / 2.0 + $plate / 2.0)}]
            place_at $name $cap $centre_x $centre_y
            foreach terminal $terminals {
                lassign $terminal array channel net kind x
                if {$kind ne "tap" || $net ne $top_net || $x * $side < 0} continue
                set y [lindex [dict get $assigned [list $array $channel $net]] 3]
                set x [expr {$axis + $x}]
                set reach [expr {$y < $bottom ? $bottom + 2.0 : $bottom + $plate - 2.0}]
                rect m6 [expr {$x - 0.9}] [expr {min($y, $reach) - 0.9}] [expr {$x + 0.9}] [expr {max($y, $reach) + 0.9}]
                rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
                rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
                rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
                via via5 $x $y 1.0
                via via4 $x $y 0.6
                via via3 $x $y 0.6
                if {[lindex [dict get $assigned [list $array $channel $net]] 0] >= 0} {
                    via via2 $x $y 0.3
                }
            }

            # Run the bottom plate's net under the plate on Metal4 from its lane
            if {![dict exists $lanes $bottom_net]} {
                error "$name: its bottom plate $bottom_net has no lane"
            }
            set lane_x [expr {$axis + [lindex [dict get $lanes $bottom_net] 0]}]
            set edge [expr {$lane_x < $centre_x ? $centre_x - $plate / 2.0 + 1.5 : $centre_x + $plate / 2.0 - 1.5}]
            set y [expr {$bottom + $line}]
            rect m4 [expr {min($lane_x, $edge) - 0.5}] [expr {$y - 0.5}] [expr {max($lane_x, $edge) + 0.5}] [expr {$y + 0.5}]
            via via3 $lane_x $y 0.6
            via via4 $edge $y 0.8
            dict lappend lines $bottom_net $y
        }
    }

    # Draw the lanes with their pins, tapping every track of their own net
    set pins {}
    dict for {net lane} $lanes {
        lassign $lane x edge size lane_width
        set x [expr {$axis + $x}]
        set pin_y [expr {$edge eq "bottom" ? $size / 2.0 : $height - $size / 2.0}]
        set ys [list $pin_y]
        dict for {key entry} $assigned {
            lassign $key array channel track_net
            if {$track_net ne $net} continue
            set y [lindex $entry 3]
            lappend ys $y
            if {[lindex $entry 0] >= 0} {
                via via2 $x $y 0.3
            }
        }
        if {[dict exists $lines $net]} {
            lappend ys {*}[dict get $lines $net]
        }
        set ys [lsort -real $ys]
        set lane_half [expr {$lane_width / 2.0}]
        rect m3 [expr {$x - $lane_half}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + $lane_half}] [expr {[lindex $ys end] + 0.5}]
        rect m3 [expr {$x - $size / 2.0}] [expr {$pin_y - $size / 2.0}] [expr {$x + $size / 2.0}] [expr {$pin_y + $size / 2.0}]
        dict set pins $net [list $x $pin_y $size]
    }

    # Draw the VSS tap ring and stack pads on its corners
    layout::ring 0 0 $width $height $band psd psc
    set corner [expr {$band / 2.0 + 0.1}]
    foreach {x y} [list $corner $corner [expr {$width - $corner}] $corner \
            $corner [expr {$height - $corner}] [expr {$width - $corner}] [expr {$height - $corner}]] {
        rect m2 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        via via1 $x $y 0.6
        via via2 $x $y 0.6
        dict lappend pins VSS [list $x $y 1.2]
    }

    # Label the ports on Metal4 pads
    set layout::ports $ports
    dict for {net entries} $pins {
        if {$net ne "VSS"} {
            set entries [list $entries]
        }
        foreach entry $entries {
            lassign $entry x y size
            layout::port_pad $net [list $x $y] $size
        }
    }
    layout::paint_later

    puts "albis_fda_rnet: cell [layout::um $width] x [layout::um $height] um"
    dict for {channel count} $counts {
        puts "albis_fda_rnet: channel $channel holds $count tracks"
    }
    dict for {net entry} $pins {
        if {$net eq "VSS"} continue
        lassign $entry x y
        puts "albis_fda_rnet: $net at x [layout::um $x] um, y [layout::um $y] um"
    }
}

# Draw the network
puts "albis_fda_rnet: drawing [llength $albis_fda_rnet::gain] gain and [llength $albis_fda_rnet::sense] sense rows"
load albis_fda_rnet
albis_fda_rnet::draw

# Write the layout
select top cell
puts "albis_fda_rnet: cell [box values]"
gds write albis_fda_rnet.gds
puts "albis_fda_rnet: wrote albis_fda_rnet.gds"
quit -noprompt
