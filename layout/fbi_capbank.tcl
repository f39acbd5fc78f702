# fbi_capbank: C_A and C_B in one common-centroid array with a VREF dummy ring, C_az above it

# device sizes (um), as in spice/fbi_capbank.spice
set unit_w 25.765
set unit_l 25.765
set ca_w 25.615
set ca_l 25.615
set az_w 25.765
set az_l 25.765
set az_cols 4
set az_rows 12

# dummy ring strips and spacing
set strip 8.0
set main_gap 4.0
set az_gap 0.635
set az_space 6.0
set left 3.0
set plate_margin 0.6
set tab 6.0
set shield 2.0

# top plate nets of the main array, bottom row first
# C_A takes the four corners of the 3 x 4 core, so both centroids fall on its centre. Its smaller units sit
# centred in their places, which keeps the centroid.
set main_plan {
    {VREF VREF VREF VREF VREF}
    {VREF COL  CB   COL  VREF}
    {VREF CB   CB   CB   VREF}
    {VREF CB   CB   CB   VREF}
    {VREF COL  CB   COL  VREF}
    {VREF VREF VREF VREF VREF}
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Lower left corners of a row of cells with the given widths
proc offsets {start sizes gap} {
    global plate_margin
    set places {}
    set at $start
    foreach size $sizes {
        lappend places $at
        set at [expr {$at + $size + 2 * $plate_margin + $gap}]
    }
    return $places
}

# One MIM per plan entry, with neighbours of one net strapped on TopMetal1 and tabbed on Metal5.
# Where two signal plates face each other, a TopMetal1 line of the quiet net runs down the gap to
# take their coupling. A net listed in smaller gets cells of that size, centred in their places. Returns
# each cell's nets and Metal5 corners by "column,row".
proc cap_array {prefix x0 y0 gap widths heights plan bottom_of quiet {smaller {}}} {
    global plate_margin tab shield strip
    set xs [offsets $x0 $widths $gap]
    set ys [offsets $y0 $heights $gap]
    set cells [dict create]
    for {set row 0} {$row < [llength $heights]} {incr row} {
        for {set col 0} {$col < [llength $widths]} {incr col} {
            set net [lindex $plan $row $col]
            set w [lindex $widths $col]
            set l [lindex $heights $row]
            set x [lindex $xs $col]
            set y [lindex $ys $row]
            if {[dict exists $smaller $net]} {
                lassign [dict get $smaller $net] small_w small_l
                set x [expr {$x + ($w - $small_w) / 2}]
                set y [expr {$y + ($l - $small_l) / 2}]
                set w $small_w
                set l $small_l
            }
            box [um $x] [um $y] [um $x] [um $y]
            magic::gencell sg13g2::cap_cmim ${prefix}_${col}_$row w $w l $l
            dict set cells $col,$row [list $net [dict get $bottom_of $net] $x $y \
                [expr {$x + $w + 2 * $plate_margin}] [expr {$y + $l + 2 * $plate_margin}]]
        }
    }
    # a shield runs past the gap's end into the quiet strap beyond it
    set reach [expr {$gap + $strip / 2 + 1}]
    dict for {key cell} $cells {
        lassign [split $key ,] col row
        lassign $cell top bottom x1 y1 x2 y2
        foreach {dx dy} {1 0 0 1} {
            set next [expr {$col + $dx}],[expr {$row + $dy}]
            if {![dict exists $cells $next]} continue
            lassign [dict get $cells $next] next_top next_bottom nx1 ny1 nx2 ny2
            # coordinates across and along the gap
            if {$dx} {
                set run [list [expr {max($y1, $ny1)}] [expr {min($y2, $ny2)}]]
                set edges [list $x2 $nx1]
                set swap {{a b c d} {list $a $b $c $d}}
            } else {
                set run [list [expr {max($x1, $nx1)}] [expr {min($x2, $nx2)}]]
                set edges [list $y2 $ny1]
                set swap {{a b c d} {list $b $a $d $c}}
            }
            lassign $run from to
            lassign $edges near far
            # Tabs sit at the start of the run and straps in its middle, to keep OUT from under CB.
            set span [expr {min($tab, ($to - $from) / 2 - 2.5)}]
            set middle [expr {($from + $to) / 2}]
            if {$bottom eq $next_bottom} {
                rect m5 {*}[apply $swap $near [expr {$from + 2}] $far [expr {$from + 2 + $span}]]
            }
            if {$top eq $next_top} {
                rect m6 {*}[apply $swap [expr {$near - 1.4}] [expr {$middle - $span / 2}] \
                    [expr {$far + 1.4}] [expr {$middle + $span / 2}]]
            } elseif {$quiet ni [list $top $next_top]} {
                set centre [expr {($near + $far) / 2}]
                rect m6 {*}[apply $swap [expr {$centre - $shield / 2}] [expr {$from - $reach}] \
                    [expr {$centre + $shield / 2}] [expr {$to + $reach}]]
            }
        }
    }
    return $cells
}

# TopMetal1 plate of a placed cell
proc plate {cells key} {
    lassign [dict get $cells $key] top bottom x1 y1 x2 y2
    return [list [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]]
}

# TopVia2 from a plate to TopMetal2, inside both by 0.5 um
proc via_up {x1 y1 x2 y2} {
    rect m7 $x1 $y1 $x2 $y2
    rect via6 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

if {[catch {
    file mkdir build/layout
    load fbi_capbank -silent
    box 0um 0um 0um 0um

    # main array
    set widths [list $strip $unit_w $unit_w $unit_w $strip]
    set heights [list $strip $unit_l $unit_l $unit_l $unit_l $strip]
    set main [cap_array main $left 0 $main_gap $widths $heights $main_plan {VREF VREF COL OUT CB OUT} VREF \
        [dict create COL [list $ca_w $ca_l]]]
    lassign [dict get $main 4,5] - - - - main_x2 main_y2

    # C_az array, bottom plates bridged to the ring
    set az_plan [lrepeat $az_rows [lrepeat $az_cols AZN]]
    set az_y0 [expr {$main_y2 + $az_space}]
    set az [cap_array az $left $az_y0 $az_gap [lrepeat $az_cols $az_w] [lrepeat $az_rows $az_l] $az_plan {AZN VREF} VREF]
    foreach col {1 2 3} {
        lassign [dict get $main $col,5] - - x1 - x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        rect m5 [expr {$middle - 5}] [expr {$y2 - 1}] [expr {$middle + 5}] [expr {$az_y0 + 1}]
    }

    # COL on TopMetal2 over the outer half of the ring, into each C_A plate at its outer corner
    set line 4.0
    rect m7 0 0 $main_x2 $line
    rect m7 [expr {$main_x2 - $line}] 0 $main_x2 $main_y2
    rect m7 [expr {[lindex [plate $main 1,4] 0]}] [expr {$main_y2 - $line}] $main_x2 $main_y2
    foreach {key side end} {1,1 left bottom 3,1 right bottom 1,4 left top 3,4 right top} {
        lassign [plate $main $key] x1 y1 x2 y2
        if {$side eq "left"} { set vx1 [expr {$x1 + 1}] } else { set vx1 [expr {$x2 - 7}] }
        if {$end eq "bottom"} {
            set vy1 [expr {$y1 + 1}]
            rect m7 $vx1 0 [expr {$vx1 + 6}] $vy1
        } else {
            set vy1 [expr {$y2 - 7}]
            rect m7 $vx1 [expr {$vy1 + 6}] [expr {$vx1 + 6}] $main_y2
        }
        via_up $vx1 $vy1 [expr {$vx1 + 6}] [expr {$vy1 + 6}]
    }
    port_label COL m7 0 0 4 $line

    # CB
    lassign [dict get $main 1,2] - - x1 - x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set gap_y [expr {$y2 + $main_gap / 2}]
    rect m7 0 [expr {$gap_y - 4}] [expr {$middle + 4}] [expr {$gap_y + 4}]
    via_up [expr {$middle - 4}] [expr {$gap_y - 4}] [expr {$middle + 4}] [expr {$gap_y + 4}]
    port_label CB m7 0 [expr {$gap_y - 4}] 4 [expr {$gap_y + 4}]

    # OUT, under the ring on Metal4, from the gap above the lower left C_A unit
    lassign [dict get $main 1,1] - - x1 - x2 y2
    lassign [dict get $main 1,2] - - - y1 - -
    set middle [expr {($x1 + $x2) / 2}]
    set gap_y [expr {$y1 - $main_gap / 2}]
    rect m5 [expr {$middle - 4.5}] $y2 [expr {$middle + 4.5}] $y1
    rect m4 0 [expr {$gap_y - 1.5}] [expr {$middle + 4.5}] [expr {$gap_y + 1.5}]
    rect via4 [expr {$middle - 4}] [expr {$gap_y - 0.7}] [expr {$middle + 4}] [expr {$gap_y + 0.7}]
    port_label OUT m4 0 [expr {$gap_y - 1.5}] 4 [expr {$gap_y + 1.5}]

    # VREF, with the ring's top plates tied down to it
    # Both plates of every dummy are on VREF, so LVS drops the dummies.
    lassign [dict get $main 0,4] - - x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    rect m5 0 [expr {$middle - 5}] [expr {$x1 + 1}] [expr {$middle + 5}]
    rect m6 0.4 [expr {$middle - 5}] [expr {$x1 + 1.4}] [expr {$middle + 5}]
    rect via5 0.9 [expr {$middle - 4.5}] [expr {$x1 - 0.4}] [expr {$middle + 4.5}]
    port_label VREF m5 0 [expr {$middle - 5}] 2.5 [expr {$middle + 5}]

    # AZN
    lassign [dict get $az 0,[expr {$az_rows / 2 - 1}]] - - x1 - x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set gap_y [expr {$y2 + $az_gap / 2}]
    rect m7 0 [expr {$gap_y - 4}] [expr {$middle + 4}] [expr {$gap_y + 4}]
    via_up [expr {$middle - 4}] [expr {$gap_y - 4}] [expr {$middle + 4}] [expr {$gap_y + 4}]
    port_label AZN m7 0 [expr {$gap_y - 4}] 4 [expr {$gap_y + 4}]

    select top cell
    puts "fbi_capbank bbox [box values]"
    gds write build/layout/fbi_capbank.gds
} message]} {
    puts stderr "fbi_capbank: $message"
    exit 1
}
quit -noprompt
