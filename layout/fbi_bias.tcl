# fbi_bias layout: capacitors on top, PMOS row, NMOS row, resistor field, every net on a Metal4 trunk at the left

# Magic carries on after an error in a script and still exits with 0, so the file runs itself under catch.
if {![info exists building]} {
    set building 1
    if {[catch {source [info script]} message]} {
        puts stderr "layout/fbi_bias.tcl: $message"
        exit 1
    }
    quit -noprompt
}

source [file join [file dirname [info script]] devices.tcl]

# PMOS row, left to right: name, model, per-finger w, l, fingers, drain, gate, source
# XMPC1 XMPA XMPB XMPC2 is common centroid, and their rhigh degenerations lie in the same order beside them.
set prow {
    XMSP  sg13_hv_pmos 0.3 30  1 sense    VSS      VDD
    XMCL  sg13_hv_pmos 2   2   1 cleft    cleft    VDD
    XMCR  sg13_hv_pmos 2   2   1 cright   cleft    VDD
    XMCO  sg13_hv_pmos 2   2   1 bypass   cright   VDD
    XMSW  sg13_hv_pmos 2   0.5 1 filtered bypass   replica
    XMPC1 sg13_hv_pmos 4   4   1 replica  pgate    srcc
    XMPA  sg13_hv_pmos 4   4   1 ngate    pgate    srca
    XMPB  sg13_hv_pmos 4   4   1 pgate    pgate    srcb
    XMPC2 sg13_hv_pmos 4   4   1 replica  pgate    srcc
}

# NMOS row, in two parts with XR1 between them. The 8:1 pair is common centroid, XMN1 between four units of XMN2 on each side, with XR1
# next to it.
set nrow {
    XMO1  sg13_hv_nmos 10 2 2 cota     ngate    VSS
    XMO2  sg13_hv_nmos 10 2 2 cota     ngate    VSS
    XMO3  sg13_hv_nmos 10 2 2 cota     ngate    VSS
    XMO4  sg13_hv_nmos 10 2 2 cota     ngate    VSS
    XMO5  sg13_hv_nmos 10 2 2 cota     ngate    VSS
    XMO6  sg13_hv_nmos 10 2 2 csh      ngate    VSS
    XMKO  sg13_hv_nmos 10 1 2 IB_OTA   VREF     cota
    XMKS  sg13_hv_nmos 4  1 1 IB_SH    VREF     csh
    XMN2A sg13_hv_nmos 10 2 2 pgate    ngate    core
    XMN2B sg13_hv_nmos 10 2 2 pgate    ngate    core
    XMN2C sg13_hv_nmos 10 2 2 pgate    ngate    core
    XMN2D sg13_hv_nmos 10 2 2 pgate    ngate    core
    XMN1  sg13_hv_nmos 10 2 2 ngate    ngate    VSS
    XMN2E sg13_hv_nmos 10 2 2 pgate    ngate    core
    XMN2F sg13_hv_nmos 10 2 2 pgate    ngate    core
    XMN2G sg13_hv_nmos 10 2 2 pgate    ngate    core
    XMN2H sg13_hv_nmos 10 2 2 pgate    ngate    core
}
set nrow_right {
    XMSN  sg13_hv_nmos 10 2 8 sense    ngate    VSS
    XMSI  sg13_hv_nmos 1  1 1 pgate    sense    ngate
    XMRA  sg13_hv_nmos 4  4 2 replica  replica  ptat
    XMRB  sg13_hv_nmos 4  4 2 replica  replica  ptat
    XMCT  sg13_hv_nmos 2  2 1 ctail    ngate    VSS
    XMCA  sg13_hv_nmos 4  2 1 cleft    replica  ctail
    XMCB  sg13_hv_nmos 5  2 1 cright   filtered ctail
    XMCS  sg13_hv_nmos 2  2 1 bypass   ngate    VSS
    XMF   sg13_hv_nmos 4  4 2 VDD      filtered VREF
}

# resistors: name, type, w, l, legs, the two ends, and the row they sit in
set resistors {
    XRPC1 rhigh 1   220  16 VDD     srcc     p
    XRPA  rhigh 1   220  16 VDD     srca     p
    XRPB  rhigh 1   220  16 VDD     srcb     p
    XRPC2 rhigh 1   220  16 VDD     srcc     p
    XR1   rppd  1   246  16 core    VSS      n
    XR2   rppd  1   985  24 ptat    vbe      r
    XRS   rhigh 1   770  20 VREF    VSS      r
    XRF   rhigh 0.5 6760 120 replica filtered r
}

# MIM capacitors: name, w = l, top plate, bottom plate
# The generator draws at most 30 um a side, so each 40 um square of the schematic is two of 800 um2.
set capacitors {
    XCPG  20     pgate    VDD
    XCF1a 28.285 filtered VSS
    XCF1b 28.285 filtered VSS
    XCF2a 28.285 filtered VSS
    XCF2b 28.285 filtered VSS
    XCD1a 28.285 VREF     VSS
    XCD1b 28.285 VREF     VSS
    XCD2a 28.285 VREF     VSS
    XCD2b 28.285 VREF     VSS
    XCD3a 28.285 VREF     VSS
    XCD3b 28.285 VREF     VSS
}

# Order of the tracks in every band and of the trunks, which lie 1.2 um apart. At 0.4 um apart and in
# alphabetical order, pgate and ngate shared 49 fF, and the start-up at ss took 20.7 us against 16.7 us
# on the schematic. The core's two gates now lie far apart, with the supplies next to them.
set order {pgate VDD srca srcb srcc cleft cright bypass filtered VREF IB_OTA IB_SH cota csh ctail core ptat
    vbe replica sense VSS ngate}

# spacing (um)
set gap 1.2
set track 1.6
set band_margin 1.0
set res_space 0.48

# ---------------------------------------------------------------------------------------------------
# devices

# Every transistor in its own guard ring, gate contacts on top, so that sources and drains leave
# downwards. 0.6 um from the core to the ring clears pSD.i1 and pSD.j1.
# A repeated size reuses the first cell, and the box then no longer gives its size, so sizes are kept.
# Magic drops a copy made exactly on top of an identical one, so each is made at its own spot.
proc make_mos {name device w l nf} {
    global dev sizes
    set spot [expr {1000 + 200 * [array size dev]}]
    box ${spot}um 0um ${spot}um 0um
    magic::gencell sg13g2::$device $name w $w l $l nf $nf \
        conn_gates 0 guard 1 viagl 100 viagr 100 set_y_to_guard 0.6 topc 1 botc 0
    set key $device/$w/$l/$nf
    if {![info exists sizes($key)]} {
        set sizes($key) [box values]
    }
    set area $sizes($key)
    set hx [expr {([lindex $area 2] - [lindex $area 0]) / 2.0}]
    set hy [expr {([lindex $area 3] - [lindex $area 1]) / 2.0}]
    set dev($name) [dict create device $device w $w l $l nf $nf hx $hx hy $hy]
}

proc put {name cx cy} {
    global dev
    select cell $name
    move to [g [expr {$cx - [prop $name hx]}]]um [g [expr {$cy - [prop $name hy]}]]um
    select clear
    dict set dev($name) cx $cx
    dict set dev($name) cy $cy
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

# source strip on the ring, with a Metal2 stub for Metal2's minimum area
proc tie {name k} {
    set x [strip $name $k]
    vwire m1 $x [gatey $name] [ringlow $name] 0.3
    vwire m2 $x [expr {[gatey $name] - 0.8}] [gatey $name] 0.2
}

# rectangle in a serpentine, mirrored top to bottom when its heads point down
proc srect {layer x0 y0 x1 y1} {
    global mirror
    if {$mirror ne ""} {
        set y0 [expr {$mirror - $y0}]
        set y1 [expr {$mirror - $y1}]
    }
    rect $layer $x0 $y0 $x1 $y1
}

# One poly resistor as a serpentine, both ends on the same side. Legs run up and down, joined at the
# bottom, then at the top, and so on.
proc serpentine {cell type w l legs heads} {
    global res_space mirror
    set pitch [expr {$w + $res_space}]
    set link [expr {$pitch + $w}]
    set leglength [expr {($l - ($legs - 1) * $link) / $legs}]
    set top [expr {$w + $leglength}]
    set height [expr {$top + 0.43}]
    set body [expr {$type eq "rppd" ? "ppolyres" : "xpolyres"}]
    set mirror [expr {$heads eq "down" ? $height : ""}]
    load $cell -silent
    for {set i 0} {$i < $legs} {incr i} {
        set x [expr {$i * $pitch}]
        srect $body $x $w [expr {$x + $w}] $top
        if {$i < $legs - 1} {
            if {$i % 2 == 0} {
                srect $body $x 0 [expr {$x + $link}] $w
            } else {
                srect $body $x $top [expr {$x + $link}] [expr {$top + $w}]
            }
        }
    }
    set ends {}
    foreach i [list 0 [expr {$legs - 1}]] {
        set c [expr {$i * $pitch + $w / 2.0}]
        srect poly [expr {$c - $w / 2.0}] $top [expr {$c + $w / 2.0}] [expr {$top + 0.43}]
        srect polycont [expr {$c - 0.18}] [expr {$top + 0.2}] [expr {$c + 0.18}] [expr {$top + 0.36}]
        srect m1 [expr {$c - 0.23}] [expr {$top + 0.095}] [expr {$c + 0.23}] [expr {$top + 0.385}]
        srect via1 [expr {$c - 0.18}] [expr {$top + 0.1}] [expr {$c + 0.18}] [expr {$top + 0.38}]
        srect m2 [expr {$c - 0.18}] [expr {$top + 0.055}] [expr {$c + 0.18}] [expr {$top + 0.425}]
        lappend ends $c
    }
    load fbi_bias -silent
    return [list [expr {($legs - 1) * $pitch + $w}] $height {*}$ends]
}

# subcell with its origin at x y (getcell places the lower left corner of its bounding box)
proc drop {cell x y} {
    load $cell -silent
    select top cell
    lassign [box values] left bottom
    load fbi_bias -silent
    set x [g [expr {$x + $left}]]
    set y [g [expr {$y + $bottom}]]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

random seed 1
file mkdir build/layout

# The kit's npn13G2 comes from its own GDS, read only so that its layers go out as they came in.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load fbi_bias
drc off

foreach {name device w l nf drain control source} [concat $prow $nrow $nrow_right] {
    make_mos $name $device $w $l $nf
}
foreach {name type w l legs one two where} $resistors {
    set heads [expr {$where eq "r" ? "up" : "down"}]
    set rescell($name) [string tolower ${type}_$name]
    set res($name) [serpentine $rescell($name) $type $w $l $legs $heads]
}

# ---------------------------------------------------------------------------------------------------
# floor plan, bottom up

# nets that each band of tracks carries
proc band_nets {rowlist body} {
    set nets [list $body]
    foreach {name device w l nf drain control source} $rowlist {
        lappend nets $drain
        if {$source ne $body} { lappend nets $source }
    }
    return $nets
}
proc gate_nets {rowlist} {
    set nets {}
    foreach {name device w l nf drain control source} $rowlist { lappend nets $control }
    return $nets
}
proc ordered {nets} {
    global order
    lsort -command {apply {{a b} {
        global order
        expr {[lsearch $order $a] - [lsearch $order $b]}
    }}} [lsort -unique $nets]
}
set bands [dict create]
set res_nets {VSS vbe}
set n_res_nets {}
set p_res_nets {VDD}
foreach {name type w l legs one two where} $resistors {
    switch $where {
        r { lappend res_nets $one $two }
        n { lappend n_res_nets $one $two }
        p { lappend p_res_nets $one $two }
    }
}
dict set bands res [ordered $res_nets]
dict set bands nlead [ordered [concat [band_nets [concat $nrow $nrow_right] VSS] $n_res_nets]]
dict set bands ngate [ordered [gate_nets [concat $nrow $nrow_right]]]
dict set bands plead [ordered [concat [band_nets $prow VDD] $p_res_nets]]
dict set bands pgate [ordered [gate_nets $prow]]

# y of every track, band by band
proc lay_band {band base} {
    global bands tracks track band_margin
    set y [expr {$base + $band_margin}]
    foreach net [dict get $bands $band] {
        dict set tracks $band $net $y
        set y [expr {$y + $track}]
    }
    return [expr {$y - $track + $band_margin}]
}
proc ty {band net} {
    global tracks
    dict get $tracks $band $net
}
set tracks [dict create]

# resistor field, heads up at y = res_top
set res_bottom 0.0
set res_top 0.0
foreach {name type w l legs one two where} $resistors {
    if {$where eq "r"} {
        set res_top [expr {max($res_top, [lindex $res($name) 1])}]
    }
}
set res_top [expr {$res_bottom + $res_top}]
set y [lay_band res $res_top]
set y [lay_band nlead $y]

# NMOS row, rings on a common centre line
proc row_height {rowlist} {
    set h 0
    foreach {name device w l nf drain control source} $rowlist { set h [expr {max($h, [prop $name hy])}] }
    return $h
}
proc row_resistor_height {where} {
    global resistors res
    set h 0
    foreach {name type w l legs one two at} $resistors {
        if {$at eq $where} { set h [expr {max($h, [lindex $res($name) 1])}] }
    }
    return $h
}
set n_half [expr {max([row_height [concat $nrow $nrow_right]], [row_resistor_height n] / 2.0 + 0.5)}]
set n_cy [expr {$y + $n_half + 0.5}]
set y [lay_band ngate [expr {$n_cy + $n_half + 0.5}]]
set y [lay_band plead $y]
set p_half [expr {max([row_height $prow], [row_resistor_height p] / 2.0 + 2.5)}]
set p_cy [expr {$y + $p_half + 0.5}]
set y [lay_band pgate [expr {$p_cy + $p_half + 0.5}]]
set cap_base [expr {$y + 2.0}]

# ---------------------------------------------------------------------------------------------------
# rows

# attachments of each net to each band: x of every Metal2 drop
set drops [dict create]
proc drop_at {band net x} {
    global drops
    dict lappend drops $band,$net $x
}

# Leads go down from a strip to its track, gates go up.
proc lead {band name k net} {
    set x [strip $name $k]
    set y [ty $band $net]
    if {[prop $name w] < 0.5} {
        # a narrow strip has too little Metal1 of its own
        vwire m1 $x [expr {[gatey $name] - 0.35}] [gatey $name] 0.2
    }
    vwire m2 $x [gatey $name] [expr {$y - 0.15}] 0.2
    via 2 $x $y
    drop_at $band $net $x
}
proc gate {band name k net} {
    set x [finger $name $k]
    set y [ty $band $net]
    vwire m2 $x [pady $name] [expr {$y + 0.15}] 0.28
    via 2 $x $y
    drop_at $band $net $x
}

# ring down to its body's track, from the Metal2 of its left side
proc ring_down {band name net} {
    set x [ringl $name]
    set y [ty $band $net]
    vwire m2 $x [expr {[ringlow $name] + 0.6}] [expr {$y - 0.15}] 0.29
    via 2 $x $y
    drop_at $band $net $x
}

# resistor heads to their tracks, up or down
proc res_heads {band name x0 y0 up} {
    global res resistors
    foreach {n type w l legs one two where} $resistors {
        if {$n eq $name} break
    }
    lassign $res($name) width height c0 c1
    foreach c [list $c0 $c1] net [list $one $two] {
        set x [expr {$x0 + $c}]
        set y [ty $band $net]
        if {$up} {
            vwire m2 $x [expr {$y0 + $height - 0.2}] [expr {$y + 0.15}] 0.36
        } else {
            vwire m2 $x [expr {$y0 + 0.2}] [expr {$y - 0.15}] 0.36
        }
        via 2 $x $y
        drop_at $band $net $x
    }
}

# one row of transistors, left to right from x0; returns the x where the next one would go
proc lay_row {rowlist cy x0 leadband gateband body} {
    global gap
    set x $x0
    foreach {name device w l nf drain control source} $rowlist {
        put $name [expr {$x + [prop $name hx]}] $cy
        set x [expr {$x + 2 * [prop $name hx] + $gap}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == 1} {
                lead $leadband $name $k $drain
            } elseif {$source eq $body} {
                tie $name $k
            } else {
                lead $leadband $name $k $source
            }
        }
        for {set k 0} {$k < $nf} {incr k} {
            gate $gateband $name $k $control
        }
        ring_down $leadband $name $body
    }
    return $x
}

set x0 2.0
set x [lay_row $nrow $n_cy $x0 nlead ngate VSS]

# XR1 beside the pair, heads down into the NMOS lead band
lassign $res(XR1) width height
set xr1 [expr {$x + 1.0}]
drop $rescell(XR1) $xr1 [expr {$n_cy - $height / 2.0}]
res_heads nlead XR1 $xr1 [expr {$n_cy - $height / 2.0}] 0
lay_row $nrow_right $n_cy [expr {$xr1 + $width + $gap + 1.0}] nlead ngate VSS

# PMOS row: the transistors, then the four rhigh in one well tied to VDD
set p_end [lay_row $prow $p_cy $x0 plead pgate VDD]
set well_left [expr {$p_end + 1.5}]
set x [expr {$well_left + 1.5}]
set heads_bottom 1e9
foreach name {XRPC1 XRPA XRPB XRPC2} {
    lassign $res($name) width height
    set y [expr {$p_cy - $height / 2.0}]
    drop $rescell($name) $x $y
    res_heads plead $name $x $y 0
    set x [expr {$x + $width + 1.0}]
    set heads_bottom [expr {min($heads_bottom, $y)}]
    set well_top [expr {$y + $height + 1.5}]
}
set well_right [expr {$x - 1.0 + 1.5}]
set tap_y [expr {$heads_bottom - 1.15}]
set well_bottom [expr {$tap_y - 0.15 - 0.62}]
rect nwell $well_left $well_bottom $well_right $well_top
rect hvnsd [expr {$well_left + 0.62}] [expr {$tap_y - 0.15}] [expr {$well_right - 0.62}] [expr {$tap_y + 0.15}]
rect hvnsc [expr {$well_left + 0.69}] [expr {$tap_y - 0.08}] [expr {$well_right - 0.69}] [expr {$tap_y + 0.08}]
rect m1 [expr {$well_left + 0.62}] [expr {$tap_y - 0.15}] [expr {$well_right - 0.62}] [expr {$tap_y + 0.15}]
set tap_x [expr {$well_left + 0.9}]
via 1 $tap_x $tap_y
vwire m2 $tap_x $tap_y [expr {[ty plead VDD] - 0.15}] 0.3
via 2 $tap_x [ty plead VDD]
drop_at plead VDD $tap_x
set p_end [expr {$well_right + $gap}]

# ---------------------------------------------------------------------------------------------------
# resistor field and the HBT

set x $x0
foreach name {XR2 HBT XRS XRF} {
    if {$name eq "HBT"} {
        # npn13G2 cell centred on its emitter; base below, collector above, both on vbe
        set qx [expr {$x + 3.35}]
        set qy [expr {$res_top - 4.5}]
        drop npn13G2 $qx $qy
        rect m1 [expr {$qx - 1.6}] [expr {$qy - 1.26}] [expr {$qx - 0.9}] [expr {$qy - 1.02}]
        rect m1 [expr {$qx - 1.6}] [expr {$qy + 1.01}] [expr {$qx - 0.9}] [expr {$qy + 1.25}]
        rect m1 [expr {$qx - 1.6}] [expr {$qy - 1.26}] [expr {$qx - 1.3}] [expr {$qy + 1.25}]
        via 1 [expr {$qx - 1.45}] $qy
        set y [ty res vbe]
        vwire m2 [expr {$qx - 1.45}] $qy [expr {$y + 0.15}] 0.3
        via 2 [expr {$qx - 1.45}] $y
        drop_at res vbe [expr {$qx - 1.45}]
        set y [ty res VSS]
        vwire m2 [expr {$qx + 0.6}] $qy [expr {$y + 0.15}] 0.3
        via 2 [expr {$qx + 0.6}] $y
        drop_at res VSS [expr {$qx + 0.6}]
        set x [expr {$x + 6.7 + 2.0}]
        continue
    }
    lassign $res($name) width height
    set y [expr {$res_top - $height}]
    drop $rescell($name) $x $y
    res_heads res $name $x $y 1
    set x [expr {$x + $width + 2.0}]
}
set r_end $x

# ---------------------------------------------------------------------------------------------------
# capacitors in one row on top, each plate to a Metal3 line at its own height

proc cap_stack {x y} {
    rect m5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via 4 $x $y
    via 3 $x $y
}
# Two rows of capacitors. Each bottom plate reaches down to its own line under its row, each top plate
# east to its own line across the row.
set cap_lines {}
set base $cap_base
foreach row [list [lrange $capacitors 0 23] [lrange $capacitors 24 end]] {
    set x $x0
    set count [expr {[llength $row] / 4}]
    set line_y [expr {$base + 1.0}]
    set plate_bottom [expr {$line_y + 2 * $count * $track + 1.0}]
    set top_size 0
    set j 0
    foreach {name size top bottom} $row {
        set cy [expr {$plate_bottom + $size / 2.0 + 0.6}]
        set cx [expr {$x + 0.6 + $size / 2.0}]
        box [g $x]um [g $plate_bottom]um [g $x]um [g $plate_bottom]um
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        # top plate east on TopMetal1, then down to Metal3
        set tx [expr {$cx + $size / 2.0 + 2.4}]
        set ty_top [expr {$cy - 4.0 + $j * 1.6}]
        rect m6 $cx [expr {$ty_top - 1.0}] [expr {$tx + 1.0}] [expr {$ty_top + 1.0}]
        rect via5 [expr {$tx - 0.45}] [expr {$ty_top - 0.45}] [expr {$tx + 0.45}] [expr {$ty_top + 0.45}]
        cap_stack $tx $ty_top
        lappend cap_lines $top $tx $ty_top
        # bottom plate south on Metal5
        set by [expr {$line_y + (2 * $j + 1) * $track}]
        rect m5 [expr {$cx - 1.0}] $by [expr {$cx + 1.0}] [expr {$cy - $size / 2.0}]
        cap_stack $cx $by
        lappend cap_lines $bottom $cx $by
        set x [expr {$tx + 3.0}]
        set top_size [expr {max($top_size, $size)}]
        incr j
    }
    set base [expr {$plate_bottom + $top_size + 1.2 + 1.0}]
}

# ---------------------------------------------------------------------------------------------------
# trunks at the left: one Metal4 line per net, joined to every track and capacitor line of that net

set trunk_nets {}
dict for {band list} $bands {
    foreach net $list { lappend trunk_nets $net }
}
foreach {net x y} $cap_lines { lappend trunk_nets $net }
set trunk_nets [ordered $trunk_nets]
set trunk_x [dict create]
set k 0
set pins {VDD VSS VREF IB_OTA IB_SH}
foreach net $trunk_nets {
    set count 0
    dict for {band list} $bands {
        if {$net in $list} { incr count }
    }
    foreach {n x y} $cap_lines {
        if {$n eq $net} { incr count }
    }
    if {$count > 1 || $net in $pins} {
        dict set trunk_x $net [expr {-1.0 - $k * $track}]
        incr k
    }
}
set left [expr {-1.0 - $k * $track}]

dict for {band list} $bands {
    foreach net $list {
        set xs [expr {[dict exists $drops $band,$net] ? [dict get $drops $band,$net] : {}}]
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
        }
        set xs [lsort -real $xs]
        hwire m3 [ty $band $net] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
        if {$net ni $pins && ![info exists labelled($net)]} {
            set labelled($net) 1
            set x [lindex $xs end]
            box [g $x]um [g [ty $band $net]]um [g $x]um [g [ty $band $net]]um
            label $net c m3
        }
    }
}
foreach {net x y} $cap_lines {
    hwire m3 $y [expr {[dict get $trunk_x $net] - 0.2}] [expr {$x + 0.2}]
}
set trunk_low [dict create]
dict for {net x} $trunk_x {
    set ys {}
    dict for {band list} $bands {
        if {$net in $list} { lappend ys [ty $band $net] }
    }
    foreach {n cx cy} $cap_lines {
        if {$n eq $net} { lappend ys $cy }
    }
    set ys [lsort -real $ys]
    vwire m4 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
    foreach y $ys { via 3 $x $y }
    dict set trunk_low $net [lindex $ys 0]
}

# ports on the trunks' lower ends
foreach net $pins {
    set x [dict get $trunk_x $net]
    set bottom [expr {$res_bottom - 1.0 - [lsearch $pins $net] * $track}]
    vwire m4 $x $bottom [expr {[dict get $trunk_low $net] + 0.15}] 0.3
    pin $net m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.6}]
}

select top cell
puts "fbi_bias bbox [box values]"
gds write build/layout/fbi_bias.gds
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}
exec $python layout/resistor_markers.py build/layout/fbi_bias.gds >@ stdout 2>@ stderr
