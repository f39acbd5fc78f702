# fbi_switches layout: two rows of kit transistors, COL bus on top, controls in from the bottom

# device sizes as in the schematic (w is the total width over all fingers)
set sizes {
    XMRN {sg13_hv_nmos 4   0.45 2}
    XMRP {sg13_hv_pmos 2   0.4  1}
    XMRD {sg13_hv_nmos 1.5 0.45 1}
    XMCN {sg13_hv_nmos 2   0.45 1}
    XMCP {sg13_hv_pmos 6   0.4  1}
    XMGN {sg13_hv_nmos 10  0.45 4}
    XMGP {sg13_hv_pmos 1   0.4  1}
    XMKN {sg13_hv_nmos 0.5 0.45 1}
    XMKP {sg13_hv_pmos 1   0.4  1}
}

# lower-left x of each device, NMOS row at y 3.0, PMOS row at y 11.0
set place {
    XMRN 1.5  XMRP 2.36  XMRD 5.36  XMCN 6.89  XMCP 7.02
    XMGN 9.69 XMGP 12.21 XMKN 14.79 XMKP 15.45
}
set nrow 3.0
set prow 11.0

# cell outline and horizontal buses (M3), each bus 1 um high
set width 19.0
set height 20.6
set bus {CB 7.1 VREF 8.5 OUT 9.9 COL 18.7}
set cb_start 9.5

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc vline {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc via {level x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    sg13g2::via${level}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
}

# The kit generator puts the first contact column 0.15 um (NMOS) or 0.77 um (PMOS, well included) right of
# the cell's corner, and the diffusion 0.37 um or 0.62 um above it, under a bottom gate contact.
proc strip {name k} {
    global sizes place
    lassign [dict get $sizes $name] model w l nf
    set x [dict get $place $name]
    set offset [expr {$model eq "sg13_hv_pmos" ? 0.77 : 0.15}]
    return [expr {$x + $offset + $k * ($l + 0.38)}]
}

proc gate_x {name k} {
    global sizes
    return [expr {[strip $name $k] + ([lindex [dict get $sizes $name] 2] + 0.38) / 2.0}]
}

proc strip_mid {name} {
    global sizes nrow prow
    lassign [dict get $sizes $name] model w l nf
    if {$model eq "sg13_hv_pmos"} {
        return [expr {$prow + 0.62 + double($w) / $nf / 2.0}]
    }
    return [expr {$nrow + 0.37 + double($w) / $nf / 2.0}]
}

proc gate_y {name} {
    global sizes nrow prow
    if {[lindex [dict get $sizes $name] 0] eq "sg13_hv_pmos"} {
        return [expr {$prow + 0.40}]
    }
    return [expr {$nrow + 0.15}]
}

# source or drain strip to a bus
proc tie {name k net} {
    global bus
    set x [strip $name $k]
    set y [dict get $bus $net]
    vline $x [strip_mid $name] $y
    via 2 $x $y
}

# gate bar out to a vertical control line at x
proc gate_out {name x} {
    set y [gate_y $name]
    set x0 [gate_x $name 0]
    rect metal1 [expr {min($x, $x0) - 0.145}] [expr {$y - 0.08}] [expr {max($x, $x0) + 0.145}] [expr {$y + 0.08}]
    via 1 $x $y
}

# NMOS gate bar down to a vertical control line below the device
proc gate_down {name x} {
    global nrow
    rect metal1 [expr {$x - 0.15}] [expr {$nrow - 0.4}] [expr {$x + 0.15}] [expr {$nrow + 0.15}]
    via 1 $x [expr {$nrow - 0.4}]
    return [expr {$nrow - 0.4}]
}

if {[catch {
    file mkdir build/layout
    load fbi_switches
    units internal
    snap internal

    # transistors
    foreach {name x} $place {
        lassign [dict get $sizes $name] model w l nf
        set y [expr {$model eq "sg13_hv_pmos" ? $prow : $nrow}]
        box [um $x] [um $y] [um $x] [um $y]
        magic::gencell sg13g2::$model $name w [expr {double($w) / $nf}] l $l nf $nf \
            topc 0 botc 1 viagate 0 conn_gates 1
    }

    # rails, substrate taps under VSS, well taps under VDD in one well over the PMOS row
    rect metal1 0 0 $width 1.0
    box [um 0.5] [um 0.42] [um [expr {$width - 0.5}]] [um 0.58]
    sg13g2::hvsubconn_draw
    rect nwell 0.5 $prow [expr {$width - 0.5}] $height
    rect metal1 0 [expr {$height - 1.0}] $width $height
    # The well tap keeps 0.62 um inside the well, as thick oxide needs (NW.e1).
    rect hvnsd 1.12 [expr {$height - 0.95}] [expr {$width - 1.12}] [expr {$height - 0.65}]
    rect hvnsc 1.19 [expr {$height - 0.88}] [expr {$width - 1.19}] [expr {$height - 0.72}]

    # buses
    foreach {net y} $bus {
        set x1 [expr {$net eq "CB" ? $cb_start : 0}]
        rect metal3 $x1 [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }

    # reset: COL on the NMOS centre strip, the PMOS drain and both dummy strips
    tie XMRN 0 OUT
    tie XMRN 1 COL
    tie XMRN 2 OUT
    tie XMRP 0 COL
    tie XMRP 1 OUT
    tie XMRD 0 COL
    tie XMRD 1 COL

    # auto-zero
    tie XMCN 0 COL
    tie XMCN 1 VREF
    tie XMCP 0 COL
    tie XMCP 1 VREF

    # range: COL on the two inner drains
    foreach k {0 2 4} {tie XMGN $k CB}
    tie XMGN 1 COL
    tie XMGN 3 COL
    tie XMGP 0 COL
    tie XMGP 1 CB

    # park
    tie XMKN 0 CB
    tie XMKN 1 OUT
    tie XMKP 0 CB
    tie XMKP 1 OUT

    # Controls run down on Metal2 to the pins. Each PMOS gate leaves on its source side, so that no control
    # wire meets COL.
    set pins {}
    set x [gate_x XMRN 0]
    vline $x [gate_down XMRN $x] 0
    lappend pins RST $x
    set x [expr {[strip XMRP 1] + 0.6}]
    gate_out XMRP $x
    gate_out XMRD $x
    vline $x [gate_y XMRP] 0
    lappend pins RSTB $x
    set x [gate_x XMCN 0]
    vline $x [gate_down XMCN $x] 0
    lappend pins CREF $x
    set x [expr {[strip XMCP 1] + 0.6}]
    gate_out XMCP $x
    vline $x [gate_y XMCP] 0
    lappend pins CREFB $x
    set x [strip XMGN 2]
    vline $x [gate_down XMGN $x] 0
    lappend pins RNG $x
    set strap $x
    set x [expr {[strip XMGP 1] + 0.6}]
    gate_out XMGP $x
    gate_out XMKN $x
    vline $x [gate_y XMGP] 0
    lappend pins RNGB $x

    # park PMOS gate joins RNG on a Metal1 strap above the VSS rail
    set x [expr {[strip XMKP 1] + 0.6}]
    gate_out XMKP $x
    vline $x [gate_y XMKP] 1.95
    rect metal1 [expr {$strap - 0.145}] 1.8 [expr {$x + 0.145}] 2.1
    via 1 $x 1.95
    via 1 $strap 1.95

    # ports
    foreach {net y} $bus {
        if {$net ne "CB"} {
            pin $net metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        }
        pin $net metal3 [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    foreach {net x} $pins {
        pin $net metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 1.6
    }
    pin VSS metal1 0 0 $width 1.0
    pin VDD metal1 0 [expr {$height - 1.0}] $width $height

    gds write build/layout/fbi_switches.gds
} message]} {
    puts stderr "fbi_switches: $message"
    exit 1
}
quit -noprompt
