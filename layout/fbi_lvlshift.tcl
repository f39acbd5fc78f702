# fbi_lvlshift layout: one row of ringed devices, drains down to Metal3 buses, gates up to Metal3 buses

# Magic carries on after an error in a script and still exits with 0, so the file runs itself under catch.
if {![info exists building]} {
    set building 1
    if {[catch {source [info script]} message]} {
        puts stderr "layout/fbi_lvlshift.tcl: $message"
        exit 1
    }
    quit -noprompt
}

source [file join [file dirname [info script]] devices.tcl]

# devices left to right: name, model, per-finger w, l, fingers, x of the cell centre
# The latch pairs XMN1/XMN2 and XMP1/XMP2 sit side by side in the same orientation.
set row {
    XMIN sg13_lv_nmos 0.5 0.13 1 2.0
    XMIP sg13_lv_pmos 1.0 0.13 1 5.6
    XMN1 sg13_hv_nmos 2.0 0.45 2 10.6
    XMN2 sg13_hv_nmos 2.0 0.45 2 15.0
    XMP1 sg13_hv_pmos 0.5 1.0  1 20.4
    XMP2 sg13_hv_pmos 0.5 1.0  1 25.4
    XMON sg13_hv_nmos 1.0 0.45 1 30.4
    XMOP sg13_hv_pmos 2.0 0.4  1 34.6
    XMBN sg13_hv_nmos 1.0 0.45 1 39.2
    XMBP sg13_hv_pmos 2.0 0.4  1 43.4
}
set cy 10.0

# drain strip (1) and source strip (0) of each device, gate net, source net
set nets {
    XMIN {INB IN VSS}
    XMIP {INB IN VDDL}
    XMN1 {SETB IN VSS}
    XMN2 {SET INB VSS}
    XMP1 {SETB SET VDD}
    XMP2 {SET SETB VDD}
    XMON {OUT SETB VSS}
    XMOP {OUT SETB VDD}
    XMBN {OUTB SET VSS}
    XMBP {OUTB SET VDD}
}

proc riser {x y0 y1} {
    vwire m4 $x [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}]
    via 3 $x $y0
    via 3 $x $y1
}

# Every device in its own guard ring, gate contacts on top, so that sources and drains leave downwards.
# 0.6 um from the core to the ring clears pSD.i1 and pSD.j1 on the thick-oxide devices.
proc place {name device cx cy args} {
    global dev
    set options [list conn_gates 0 guard 1 viagl 100 viagr 100 set_y_to_guard 0.6 topc 1 botc 0]
    if {[string match sg13_lv_* $device]} {
        lappend options viagate 0
    }
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args {*}$options
    set area [box values]
    set hx [expr {([lindex $area 2] - [lindex $area 0]) / 2.0}]
    set hy [expr {([lindex $area 3] - [lindex $area 1]) / 2.0}]
    select cell $name
    move to [g [expr {$cx - $hx}]]um [g [expr {$cy - $hy}]]um
    select clear
    set dev($name) [dict merge $args [dict create device $device cx $cx cy $cy hx $hx hy $hy]]
}

proc gatey {name} {
    expr {[prop $name cy] - 0.095}
}

proc pady {name} {
    expr {[gatey $name] + [prop $name w] / 2.0 + 0.22}
}

proc ringlow {name} {
    expr {[prop $name cy] - [prop $name hy] + [inset $name]}
}

proc ringhigh {name} {
    expr {[prop $name cy] + [prop $name hy] - [inset $name]}
}

# A source strip takes a Metal2 stub downwards for Metal2's minimum area.
proc tie {name k} {
    set x [strip $name $k]
    vwire m1 $x [gatey $name] [ringlow $name] 0.3
    vwire m2 $x [expr {[gatey $name] - 0.8}] [gatey $name] 0.2
}

proc lead {name k y} {
    set x [strip $name $k]
    vwire m2 $x [gatey $name] [expr {$y - 0.15}] 0.2
    via 2 $x $y
}

proc gate {name k y} {
    set x [finger $name $k]
    set from [gate_start $name $k]
    vwire m2 $x $from [expr {$y + 0.15}] 0.28
    via 2 $x $y
}

random seed 1
file mkdir build/layout
load fbi_lvlshift
drc off

# devices, sources on their rings
foreach {name device w l nf x} $row {
    place $name $device $x $cy w $w l $l nf $nf
}
foreach {name device w l nf x} $row {
    for {set k 0} {$k <= $nf} {incr k 2} {
        tie $name $k
    }
}

# bus levels below and above the row
set low 1e9
set high -1e9
foreach {name device w l nf x} $row {
    set low [expr {min($low, [ringlow $name])}]
    set high [expr {max($high, [ringhigh $name])}]
}
set drain_bus [dict create INB [expr {$low - 1.2}] SETB [expr {$low - 2.0}] SET [expr {$low - 2.8}] \
    OUT [expr {$low - 3.6}] OUTB [expr {$low - 4.4}]]
set gate_bus [dict create IN [expr {$high + 1.2}] INB [expr {$high + 2.0}] SET [expr {$high + 2.8}] \
    SETB [expr {$high + 3.6}]]
set vss_top [expr {$low - 5.2}]
set vdd_bottom [expr {$high + 4.4}]

# drains and gates
set drain_x [dict create]
set gate_x [dict create]
foreach {name device w l nf x} $row {
    lassign [dict get $nets $name] drain control source
    for {set k 1} {$k <= $nf} {incr k 2} {
        lead $name $k [dict get $drain_bus $drain]
        dict lappend drain_x $drain [strip $name $k]
    }
    for {set k 0} {$k < $nf} {incr k} {
        gate $name $k [dict get $gate_bus $control]
        dict lappend gate_x $control [finger $name $k]
    }
}

# INB, SET and SETB climb on Metal4 from their drain bus to their gate bus
set riser_x {INB 7.9 SET 17.7 SETB 22.9}
foreach {net x} $riser_x {
    dict lappend drain_x $net $x
    dict lappend gate_x $net $x
    riser $x [dict get $drain_bus $net] [dict get $gate_bus $net]
}

# the row's ends
set left [expr {[ringl XMIN] - 1.5}]
set right [expr {[ringr XMBP] + 1.5}]
dict lappend gate_x IN $left
dict lappend drain_x OUT $right
dict lappend drain_x OUTB $right
dict for {net y} $drain_bus { bus $y {*}[dict get $drain_x $net] }
dict for {net y} $gate_bus { bus $y {*}[dict get $gate_x $net] }

# rings to the rails, VDDL over the input PMOS only
set vss_bottom [expr {$vss_top - 1.5}]
set vdd_top [expr {$vdd_bottom + 1.5}]
set split [expr {([ringr XMIP] + [ringl XMN1]) / 2.0}]
foreach {name device w l nf x} $row {
    foreach xr [list [expr {[ringl $name] + 0.5}] [expr {[ringr $name] - 0.5}]] {
        if {[string match *nmos $device]} {
            vwire m1 $xr $vss_top [ringlow $name] 0.3
        } else {
            vwire m1 $xr [ringhigh $name] $vdd_bottom 0.3
        }
    }
}
foreach {net x0 x1 y0 y1} [list VSS $left $right $vss_bottom $vss_top VDDL $left $split $vdd_bottom $vdd_top \
        VDD [expr {$split + 0.6}] $right $vdd_bottom $vdd_top] {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.3}] [expr {$y0 + 0.4}] [expr {$x1 - 0.3}] [expr {$y1 - 0.4}]
    pin $net m2 $x0 $y0 $x1 $y1
}

# ports
set y [dict get $gate_bus IN]
pin IN m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$left + 0.8}] [expr {$y + 0.2}]
foreach net {OUT OUTB} {
    set y [dict get $drain_bus $net]
    pin $net m3 [expr {$right - 0.8}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
}

select top cell
puts "fbi_lvlshift bbox [box values]"
gds write build/layout/fbi_lvlshift.gds
