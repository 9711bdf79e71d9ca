# Top cell of albis_ni

set layout_dir [file dirname [file normalize [info script]]]
foreach part {ni_input ni_nmos ni_pmos} {
    source [file join $layout_dir $part.tcl]
}

namespace eval albis_ni {
    # Column of subcells, bottom edges, with 3 um between them
    variable width 84.0
    variable rows {input ni_input 0.0 nmos ni_nmos 37.2 pmos ni_pmos 73.8}

    # Nulling resistors: x of each, and the height of their centres
    # Each sits under its own capacitor, R1 below GP and R2 beside C2's edge.
    variable resistors {R1 58.0 R2 38.0}
    variable res_y 112.5
    variable res_head 3.49

    # Miller capacitors, 40 um, bottom plates side by side at the top of the column
    # C2 (ZN) is on the left over R2 and C1 (ZP) on the right over R1.
    variable cap_size 40.0
    variable cap_bottom 117.5
    variable caps {C2 20.9 C1 63.1}

    # Supply spines on Metal4 along both sides
    variable vdd_x 1.0
    variable vss_x 83.0
}

set layout::ports {INP INN OUT IB VDD VSS}

foreach name {via wire route pins_of pin highest port_pad} {
    interp alias {} albis_ni::$name {} layout::$name
}
interp alias {} albis_ni::rect {} layout::paint_box

proc albis_ni::supplies {} {
    variable vdd_x
    variable vss_x

    # Run the spines from the lowest to the highest pad of each supply
    foreach net {VDD VSS} x [list $vdd_x $vss_x] {
        set ys {}
        foreach inst {input nmos pmos} {
            if {![dict exists $layout::pins $inst $net]} continue
            foreach point [pins_of $inst $net] {
                lappend ys [lindex $point 1]
                via via3 {*}$point
            }
        }
        set ys [lsort -real $ys]
        wire m4 1.0 [list $x [lindex $ys 0]] [list $x [lindex $ys end]]
        layout::label_port $net metal4 [expr {$x - 0.5}] [lindex $ys 0] [expr {$x + 0.5}] [lindex $ys end] \
            $layout::ports
    }
}

proc albis_ni::signals {} {
    # Join the input cell to the NMOS cell
    foreach net {FN1 FN2} {
        route [pin input $net] m4 [pin nmos $net]
    }

    # Join the NMOS and PMOS cells straight across the gap
    foreach net {VCN VCP VABN VABP XL GP OUT} {
        route [pin nmos $net] m4 [pin pmos $net]
    }

    # Take VBP from the tail up past the NMOS cell's pad to the PMOS cell
    set vbp [pin nmos VBP]
    route [pin input VBP] m4 $vbp m4 [pin pmos VBP]
    via via3 {*}$vbp

    # Label the ports on their pins
    port_pad INP [pin input INP] 1.2
    port_pad INN [pin input INN] 1.2
    port_pad IB [pin nmos IB] 1.2
    port_pad OUT [highest pmos OUT] 1.2
}

proc albis_ni::compensation {} {
    variable resistors
    variable res_y
    variable res_head
    variable cap_size
    variable cap_bottom
    variable caps

    # Place the nulling resistors and the capacitors
    # Magic writes rppd without EXTBlock, so rppd_extblock.py must be run on the written GDS.
    foreach {inst x} $resistors {
        layout::place $inst rppd $x $res_y 0 w 2 l 6.5 m 1 bar 0 guard 0
    }
    set half [expr {$cap_size / 2.0 + 0.6}]
    foreach {inst x} $caps {
        layout::place $inst cap_cmim $x [expr {$cap_bottom + $half}] 0 \
            w $cap_size l $cap_size wmax $cap_size lmax $cap_size
    }

    # Join the bottom plates across the gap and drop OUT onto them
    lassign $caps - left_x - right_x
    rect m5 [expr {$left_x + $half - 0.3}] $cap_bottom [expr {$right_x - $half + 0.3}] \
        [expr {$cap_bottom + 2 * $half}]
    lassign [highest pmos OUT] x y
    route [list $x $y] m5 [list $x [expr {$cap_bottom + 1.0}] m5]

    # Tie the lower heads to GP, straight up from its pad, and to GN, over the PMOS cell
    set low [expr {$res_y - $res_head}]
    set high [expr {$res_y + $res_head}]
    set r1_x [dict get $resistors R1]
    set r2_x [dict get $resistors R2]
    lassign [pin pmos GP] x y
    rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$low + 0.16}]
    layout::stack [expr {$r1_x - 0.5}] [expr {$low - 0.1}] [expr {$r1_x + 0.5}] [expr {$low + 0.1}] 2 3
    set gn [pin nmos GN]
    route $gn m4 [list [lindex $gn 0] $low] m4 [list $r2_x $low]
    via via3 {*}[pin pmos GN]
    layout::stack [expr {$r2_x - 0.5}] [expr {$low - 0.1}] [expr {$r2_x + 0.5}] [expr {$low + 0.1}] 2 3

    # Bring each top plate down a TopMetal1 tab onto its resistor's upper head
    # The tab's TopVia1 lands below the bottom plate's edge, straight over the head.
    foreach {inst x} $resistors {
        layout::stack [expr {$x - 0.5}] [expr {$high - 0.1}] [expr {$x + 0.5}] [expr {$high + 0.1}] 2 5
        rect m5 [expr {$x - 0.6}] [expr {$high - 0.6}] [expr {$x + 0.6}] [expr {$high + 0.6}]
        rect via5 [expr {$x - 0.5}] [expr {$high - 0.5}] [expr {$x + 0.5}] [expr {$high + 0.5}]
        rect m6 [expr {$x - 0.9}] [expr {$high - 0.8}] [expr {$x + 0.9}] [expr {$cap_bottom + 2.0}]
    }
}

# Draw the subcells
puts "albis_ni: drawing subcells"
draw_ni_input
draw_ni_nmos
draw_ni_pmos
set layout::pins [dict create input [ni_input_pins] nmos [ni_nmos_pins] pmos [ni_pmos_pins]]

# Stack them in one column
puts "albis_ni: placing subcells"
load albis_ni
foreach {inst cell y} $albis_ni::rows {
    layout::subcell $inst $cell 0.0 $y
}

# Wire supplies, signals and the compensation
puts "albis_ni: wiring"
albis_ni::supplies
albis_ni::signals
albis_ni::compensation
layout::paint_later

# Write the layout
select top cell
puts "albis_ni: cell [box values]"
gds write albis_ni.gds
puts "albis_ni: wrote albis_ni.gds"
quit -noprompt
