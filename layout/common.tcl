# Drawing helpers of the albis_fda layout

namespace eval layout {
    variable vias {}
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
