# drawing and device-placement procedures shared by the OTA, bias and level shifter scripts

proc g {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x0 y0 x1 y1} {
    set xa [g [expr {min($x0, $x1)}]]
    set xb [g [expr {max($x0, $x1)}]]
    set ya [g [expr {min($y0, $y1)}]]
    set yb [g [expr {max($y0, $y1)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Metal3 bus through a list of x, 0.2 um past the outer vias
proc bus {y args} {
    set xs [lsort -real $args]
    hwire m3 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

proc via {level x y} {
    set upper [expr {$level + 1}]
    rect m$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m$upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# placed devices
proc prop {name key} {
    global dev
    dict get $dev($name) $key
}

# contact column k counts from 0 at the left, finger k lies right of column k
proc strip {name k} {
    expr {[prop $name cx] + ($k - [prop $name nf] / 2.0) * ([prop $name l] + 0.38)}
}

proc finger {name k} {
    strip $name [expr {$k + 0.5}]
}

# guard ring centre lines, measured in from the cell's edge (a PMOS ring lies inside its well)
proc inset {name} {
    expr {[prop $name device] eq "sg13_hv_pmos" ? 0.77 : 0.46}
}

proc ringl {name} {
    expr {[prop $name cx] - [prop $name hx] + [inset $name]}
}

proc ringr {name} {
    expr {[prop $name cx] + [prop $name hx] - [inset $name]}
}

# Where a gate's Metal2 riser starts. On the thin-oxide devices the gate pad's own via would sit too close to
# the drain's Metal2, so the pad climbs 0.3 um on Metal1 first. The script defines pady.
proc gate_start {name k} {
    set x [finger $name $k]
    set from [pady $name]
    if {[string match sg13_lv_* [prop $name device]]} {
        vwire m1 $x $from [expr {$from + 0.3}] 0.3
        set from [expr {$from + 0.3}]
        via 1 $x $from
    }
    return $from
}
