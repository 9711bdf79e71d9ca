# Drawing helpers of the ALBIS layouts

namespace eval layout {
    variable vias {}

    # Generator geometry of sg13_hv_nmos and sg13_hv_pmos
    # A PMOS cell reaches 0.62 um past its active area on every side (its n-well). An NMOS
    # cell starts at its active area's left edge, and 0.18 um (gate pads on top) or 0.37 um
    # (gate pads below) under its bottom edge.
    variable pmos_reach 0.62
    variable nmos_reach {top 0.18 bottom 0.37}
}

# Snap a length in um to the 5 nm grid
proc layout::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint the box between two corners given in um
proc layout::paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

# Paint a square of half-width half about (x, y)
proc layout::square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pin centres on the grid, from a dict of nets to lists of points
proc layout::snapped {pins} {
    set result {}
    dict for {net points} $pins {
        set rounded {}
        foreach point $points {
            lappend rounded [list [um [lindex $point 0]] [um [lindex $point 1]]]
        }
        dict set result $net $rounded
    }
    return $result
}

# Vias go in last, so that no later metal paints over them. A cell paints its
# own before another cell is edited, since the list is shared.
proc layout::later {layer x1 y1 x2 y2} {
    variable vias
    lappend vias [list $layer $x1 $y1 $x2 $y2]
}

proc layout::paint_later {} {
    variable vias
    foreach entry $vias {
        paint_box {*}$entry
    }
    set vias {}
}

# Fields after the name of one entry of a flat table of entries of the given width
proc layout::lookup {table width name} {
    for {set i 0} {$i < [llength $table]} {incr i $width} {
        if {[lindex $table $i] eq $name} {
            return [lrange $table [expr {$i + 1}] [expr {$i + $width - 1}]]
        }
    }
    error "no entry $name"
}

# Label every pin of a dict of nets to points as a Metal3 pad
proc layout::label_pins {pins ports} {
    dict for {net points} $pins {
        foreach point $points {
            pad $net {*}$point $ports
        }
    }
}

# Load a cell and empty it
proc layout::clear {cell} {
    load $cell -force
    select top cell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    erase *
}

# Place a generated hv MOS with its active area's lower-left corner at (x, y)
# The gate pads go on the top or bottom side of the fingers; args override the defaults.
proc layout::mos {name type x y w l nf side args} {
    variable pmos_reach
    variable nmos_reach
    set top [expr {$side eq "top"}]
    if {$type eq "pmos"} {
        set x0 [expr {$x - $pmos_reach}]
        set y0 [expr {$y - $pmos_reach}]
    } else {
        set x0 $x
        set y0 [expr {$y - [dict get $nmos_reach $side]}]
    }
    box values [um $x0]um [um $y0]um [um $x0]um [um $y0]um
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf m 1 \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 {*}$args
}

# Place any generated device as a subcell with its origin at (x, y)
proc layout::place {name generator x y orient args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [um $x]um [um $y]um
    identify $name
    select clear
}

# Contacts and finger gates of a common-source row of finger pairs with a dummy at each end
# Each pair shares its drain, named in units, and the dummies are tied to the source.
proc layout::common_source {units source gate} {
    set contacts [list $source $source]
    foreach drain $units {
        lappend contacts $drain $source
    }
    lappend contacts $source
    set gates [list $source {*}[lrepeat [expr {2 * [llength $units]}] $gate] $source]
    return [list $contacts $gates]
}

# Finger pitch of a MOS of gate length l
proc layout::pitch {l} {
    return [expr {$l + 0.38}]
}

# Centre of source/drain strip k of a MOS whose active area starts at x
proc layout::strip {x l k} {
    return [expr {$x + 0.15 + $k * [pitch $l]}]
}

# Left and right edges of the gate pad of finger k
proc layout::gate_pad {x l k} {
    set offset [expr {$k * [pitch $l]}]
    return [list [expr {$x + 0.36 + $offset}] [expr {$x + 0.32 + $l + $offset}]]
}

# Heights of the gate pad row: its near edge, its far edge and a strap band beyond it
proc layout::gate_band {y w side} {
    if {$side eq "top"} {
        return [list [expr {$y + $w + 0.14}] [expr {$y + $w + 0.30}] [expr {$y + $w + 0.66}]]
    }
    return [list [expr {$y - 0.14}] [expr {$y - 0.30}] [expr {$y - 0.66}]]
}

# Draw a tap band: diffusion, contacts and Metal1
proc layout::tap_band {x1 y1 x2 y2 diff contact} {
    paint_box $diff $x1 $y1 $x2 $y2
    paint_box $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    paint_box m1 $x1 $y1 $x2 $y2
}

# Draw a tap ring of the given band width inside a box
proc layout::ring {x1 y1 x2 y2 band diff contact} {
    tap_band $x1 $y1 $x2 [expr {$y1 + $band}] $diff $contact
    tap_band $x1 [expr {$y2 - $band}] $x2 $y2 $diff $contact
    tap_band $x1 $y1 [expr {$x1 + $band}] $y2 $diff $contact
    tap_band [expr {$x2 - $band}] $y1 $x2 $y2 $diff $contact
}

# Stack vias from metal lo to metal hi in a box, with a pad on every level
proc layout::stack {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        paint_box m$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        paint_box via$level $x1 $y1 $x2 $y2
    }
}

# Label a box on a metal layer and make it a port, numbered by its place in ports
proc layout::label_port {net layer x1 y1 x2 y2 {ports {}}} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $net c $layer
    select area label
    if {[llength $ports]} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    } else {
        port make
    }
    select clear
}

# Labelled Metal3 pad of 1.2 um made a port
proc layout::pad {net x y {ports {}}} {
    square m3 $x $y 0.6
    label_port $net metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] $ports
}

# Top cells: the subcells' origins and pins, and the cell's port order
namespace eval layout {
    variable origins {}
    variable pins {}
    variable ports {}
}

# Square vias of one or more layers centred on (x, y), painted last
proc layout::via {layers x y {size 0.8}} {
    set half [expr {$size / 2.0}]
    foreach layer $layers {
        later $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Straight wire segments of one width through a list of points
proc layout::wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach from [lrange $args 0 end-1] to [lrange $args 1 end] {
        lassign $from x1 y1
        lassign $to x2 y2
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Drop from a wire end onto a Metal3 pin, or onto the layer given as a third coordinate
proc layout::land {point layer} {
    lassign $point x y target
    if {$target eq ""} {
        set target m3
    }
    if {$layer eq "m5" && $target eq "m3"} {
        via {via3 via4} $x $y
    } elseif {$layer eq "m5" && $target eq "m4"} {
        via via4 $x $y
    } elseif {$layer eq "m4" && $target eq "m3"} {
        via via3 $x $y
    }
}

# Route 1 um wires through points, each segment on the layer named before its end point
proc layout::route {start args} {
    set points [list $start]
    set layers {}
    foreach {layer point} $args {
        lappend layers $layer
        lappend points $point
    }
    land $start [lindex $layers 0]
    foreach layer $layers from [lrange $points 0 end-1] to [lrange $points 1 end] {
        wire $layer 1.0 [lrange $from 0 1] [lrange $to 0 1]
    }
    foreach before [lrange $layers 0 end-1] after [lrange $layers 1 end] point [lrange $points 1 end-1] {
        if {$before ne $after} {
            via via4 {*}[lrange $point 0 1]
        }
    }
    land [lindex $points end] [lindex $layers end]
}

# Place a drawn subcell with its origin at (x, y)
proc layout::subcell {inst cell x y} {
    variable origins
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x]um [um $y]um
    identify $inst
    select clear
    dict set origins $inst [list $x $y]
}

# Pin centres of a subcell's net in top-cell coordinates
proc layout::pins_of {inst net} {
    variable origins
    variable pins
    lassign [dict get $origins $inst] x0 y0
    set list {}
    foreach point [dict get $pins $inst $net] {
        lassign $point x y
        lappend list [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
    }
    return $list
}

proc layout::pin {inst net} {
    return [lindex [pins_of $inst $net] 0]
}

proc layout::highest {inst net} {
    return [lindex [lsort -real -index 1 [pins_of $inst $net]] end]
}

# Metal4 port of the top cell over a Metal3 pin
proc layout::port_pad {net point size} {
    variable ports
    lassign $point x y
    set half [expr {$size / 2.0}]
    via via3 $x $y [expr {$size - 0.4}]
    paint_box m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label_port $net metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $ports
}
