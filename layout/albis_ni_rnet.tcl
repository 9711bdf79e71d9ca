# Gain network of albis_ni

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval albis_ni_rnet {
    # Units from left to right: D a dummy tied to VSS, A a unit of R1 (RF), B a unit of R2 (RG)
    variable pattern {D A B B A A B B A D}

    # Resistors: letter, first terminal, last terminal, name of the inner nodes
    variable resistors {A OUT INN R1 B INN REF R2}

    # The net that the resistors share, kept short
    variable summing INN

    # Unit segment, upright, and the pitch of the row
    variable unit_w 4.0
    variable unit_l 15.16
    variable pitch 5.0

    # Generator geometry past the body: head Metal2 along the unit, pSD along and across it
    variable head_reach 0.425
    variable implant_along 0.61
    variable implant_across 0.18

    # Tap ring band, and its clearance to the units' pSD
    variable band 1.2
    variable clearance 1.0

    # Metal3 tracks over and under the heads, joined to the heads by Metal2 stubs
    variable track_gap 0.4
    variable track_pitch 1.2
    variable track_width 0.6
    variable stub_width 0.6

    variable ports {OUT INN REF VSS}
}

interp alias {} albis_ni_rnet::rect {} layout::paint_box
interp alias {} albis_ni_rnet::via {} layout::via

# List the positions of one letter in the pattern
proc albis_ni_rnet::units_of {letter} {
    variable pattern
    return [lsearch -all -exact $pattern $letter]
}

# Order each resistor's units into a chain
# Every chain runs along the row in one direction. Of the four choices, the one that
# brings the summing node's two ends closest wins, and of equals the one furthest left.
proc albis_ni_rnet::chains {} {
    variable resistors
    variable summing
    set best {}
    set best_cost {}
    foreach first_reversed {1 0} {
        foreach second_reversed {0 1} {
            set chains {}
            set ends {}
            foreach {letter from to name} $resistors reversed [list $first_reversed $second_reversed] {
                set units [units_of $letter]
                if {$reversed} {
                    set units [lreverse $units]
                }
                dict set chains $letter $units
                if {$from eq $summing} {
                    lappend ends [lindex $units 0]
                }
                if {$to eq $summing} {
                    lappend ends [lindex $units end]
                }
            }
            set ends [lsort -integer $ends]
            set cost [list [expr {[lindex $ends end] - [lindex $ends 0]}] [lindex $ends 0]]
            if {$best eq "" || [lindex $cost 0] < [lindex $best_cost 0] ||
                ([lindex $cost 0] == [lindex $best_cost 0] && [lindex $cost 1] < [lindex $best_cost 1])} {
                set best $chains
                set best_cost $cost
            }
        }
    }
    return $best
}

# Add heads to a net of one side
proc albis_ni_rnet::attach {sides side net args} {
    set nets [dict get $sides $side]
    dict lappend nets $net {*}$args
    dict set sides $side $nets
    return $sides
}

# Nets on each side of the row, as net to unit positions, and the port of each end
# A chain enters its first unit at the top head and turns at every join, so an even
# count of units brings both of its ends to the top.
proc albis_ni_rnet::nets {} {
    variable resistors
    set chains [chains]
    set sides [dict create top {} bottom {}]
    set ends {}
    foreach {letter from to name} $resistors {
        set units [dict get $chains $letter]
        set count [llength $units]
        if {$count == 0 || $count % 2} {
            error "resistor $name has $count units, and needs an even number"
        }
        set sides [attach $sides top $from [lindex $units 0]]
        if {![dict exists $ends $from]} {
            dict set ends $from [lindex $units 0]
        }
        for {set k 1} {$k < $count} {incr k} {
            set side [expr {$k % 2 ? "bottom" : "top"}]
            set sides [attach $sides $side ${name}_$k [lindex $units [expr {$k - 1}]] [lindex $units $k]]
        }
        set sides [attach $sides top $to [lindex $units end]]
        if {![dict exists $ends $to]} {
            dict set ends $to [lindex $units end]
        }
    }
    return [list $sides $ends]
}

# Give every net of one side with two or more heads the lowest track free over its span
proc albis_ni_rnet::tracks {nets} {
    set spans {}
    dict for {net units} $nets {
        if {[llength $units] < 2} continue
        set units [lsort -integer $units]
        lappend spans [list $net [lindex $units 0] [lindex $units end]]
    }
    set last {}
    set result {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {$track < [llength $last] && [lindex $last $track] >= $left} {
            incr track
        }
        if {$track == [llength $last]} {
            lappend last $right
        } else {
            lset last $track $right
        }
        dict set result $net $track
    }
    return [list $result [llength $last]]
}

proc albis_ni_rnet::draw {} {
    variable pattern
    variable ports
    variable unit_w
    variable unit_l
    variable pitch
    variable head_reach
    variable implant_along
    variable implant_across
    variable band
    variable clearance
    variable track_gap
    variable track_pitch
    variable track_width
    variable stub_width

    lassign [nets] sides ends
    lassign [tracks [dict get $sides top]] top_tracks top_count
    lassign [tracks [dict get $sides bottom]] bottom_tracks bottom_count

    # Size the ring to the tracks on each side
    set half_l [expr {$unit_l / 2.0}]
    set head [expr {$half_l + $head_reach}]
    set implant [expr {$half_l + $implant_along}]
    set reach {}
    foreach count [list $bottom_count $top_count] {
        lappend reach [expr {max($implant + $clearance,
            $head + $track_gap + $count * $track_pitch + ($track_pitch - $track_width) / 2.0)}]
    }
    lassign $reach below above
    set centre_y [expr {$band + $below}]
    set height [expr {$centre_y + $above + $band}]
    set first_x [expr {$band + $clearance + $unit_w / 2.0 + $implant_across}]
    set width [expr {2 * $first_x + ([llength $pattern] - 1) * $pitch}]

    # Place the units, all upright
    # Magic writes rppd without EXTBlock, so rppd_extblock.py must be run on the written GDS.
    for {set i 0} {$i < [llength $pattern]} {incr i} {
        layout::place unit$i rppd [expr {$first_x + $i * $pitch}] $centre_y 0 \
            w $unit_w l $unit_l m 1 bar 0 guard 0 doports 0
    }

    # Draw the VSS tap ring
    layout::ring 0 0 $width $height $band psd psc
    set inner_top [expr {$height - $band}]

    # Tie both heads of every dummy to the ring
    foreach i [units_of D] {
        set x [expr {$first_x + $i * $pitch}]
        rect m1 [expr {$x - 0.5}] [expr {$centre_y + $half_l + 0.1}] [expr {$x + 0.5}] [expr {$inner_top + 0.1}]
        rect m1 [expr {$x - 0.5}] [expr {$band - 0.1}] [expr {$x + 0.5}] [expr {$centre_y - $half_l - 0.1}]
    }

    # Join the heads of each net along its track
    set stub [expr {$stub_width / 2.0}]
    set wire [expr {$track_width / 2.0}]
    foreach side {top bottom} sign {1 -1} assigned [list $top_tracks $bottom_tracks] {
        set base [expr {$centre_y + $sign * ($head + $track_gap + $track_pitch / 2.0)}]
        set inside [expr {$centre_y + $sign * ($head - 0.2)}]
        dict for {net units} [dict get $sides $side] {
            set xs {}
            foreach i $units {
                lappend xs [expr {$first_x + $i * $pitch}]
            }
            set xs [lsort -real $xs]
            if {[dict exists $assigned $net]} {
                set y [expr {$base + $sign * [dict get $assigned $net] * $track_pitch}]
                rect m3 [expr {[lindex $xs 0] - $wire}] [expr {$y - $wire}] \
                    [expr {[lindex $xs end] + $wire}] [expr {$y + $wire}]
                foreach x $xs {
                    rect m2 [expr {$x - $stub}] $inside [expr {$x + $stub}] [expr {$y + $sign * $wire}]
                    via via2 $x $y 0.4
                }
            }
        }
    }

    # Take every port from its end up a stub to a pad on the top band
    set pad_y [expr {$height - 0.6}]
    dict for {net i} $ends {
        set x [expr {$first_x + $i * $pitch}]
        rect m2 [expr {$x - $stub}] [expr {$centre_y + $head - 0.2}] [expr {$x + $stub}] [expr {$pad_y + $stub}]
        via via2 $x $pad_y 0.4
        layout::pad $net $x $pad_y $ports
    }

    # Stack VSS pads on the ring's corners
    foreach {x y} [list 0.6 0.6 [expr {$width - 0.6}] 0.6 0.6 $pad_y [expr {$width - 0.6}] $pad_y] {
        rect m2 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        via via1 $x $y 0.8
        via via2 $x $y 0.8
        layout::pad VSS $x $y $ports
    }

    layout::paint_later

    # Report the size and the port places
    puts "albis_ni_rnet: ring [layout::um $width] x [layout::um $height] um,\
        [expr {$top_count + $bottom_count}] tracks"
    dict for {net i} $ends {
        puts "albis_ni_rnet: $net at x [layout::um [expr {$first_x + $i * $pitch}]] um"
    }
}

# Draw the network
puts "albis_ni_rnet: drawing $albis_ni_rnet::pattern"
load albis_ni_rnet
albis_ni_rnet::draw

# Write the layout
select top cell
puts "albis_ni_rnet: cell [box values]"
gds write albis_ni_rnet.gds
puts "albis_ni_rnet: wrote albis_ni_rnet.gds"
quit -noprompt
