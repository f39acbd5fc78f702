# fbi_bias layout: capacitors on top, PMOS row, NMOS row, resistor field, nets on Metal4 trunks at the left or risers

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
    XMCO  sg13_hv_pmos 2   2   1 vok      cright   VDD
    XMSW  sg13_hv_pmos 0.5 0.5 1 filtered FILT     replica
    XMPC1 sg13_hv_pmos 4   4   1 replica  pgate    srcc
    XMPA  sg13_hv_pmos 4   4   1 ngate    pgate    srca
    XMPB  sg13_hv_pmos 4   4   1 pgate    pgate    srcb
    XMPC2 sg13_hv_pmos 4   4   1 replica  pgate    srcc
}

# bias-good logic, right of the rhigh well in the PMOS row, each inverter's two devices side by side
# The PMOS on VDDL sit between NMOS, so their wells keep NW.b1's 1.8 um from the wells on VDD.
set logic {
    XMVN  sg13_hv_nmos 0.5 1    1 vokb     vok      VSS
    XMVP  sg13_hv_pmos 0.5 1    1 vokb     vok      VDD
    XMHY  sg13_hv_pmos 1   0.5  1 dtop     vokb     VDD
    XMDP  sg13_hv_pmos 0.5 1    1 dly      vok      VDD
    XMJP  sg13_hv_pmos 0.5 4    1 bgh      dly      VDD
    XMJN  sg13_hv_nmos 0.5 4    1 bgh      dly      VSS
    XMKN  sg13_hv_nmos 1   0.45 1 bgl      bgh      VSS
    XMKP  sg13_hv_pmos 2   0.45 1 bgl      bgh      VDDL
    XMLP  sg13_lv_pmos 1   0.13 1 BGOOD    bgl      VDDL
    XMLN  sg13_lv_nmos 0.5 0.13 1 BGOOD    bgl      VSS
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
    XMCB  sg13_hv_nmos 4  2 1 cright   vdiv     ctail
    XMCS  sg13_hv_nmos 2  2 1 vok      ngate    VSS
    XMF   sg13_hv_nmos 4  4 2 VDD      filtered VREF
}

# the delay's long sink, under the divider in the resistor field
set under {
    XMDN  sg13_hv_nmos 2  36 1 dly     ngate    VSS
}

# resistors: name, type, w, l, legs, the two ends, and the row they sit in
set resistors {
    XRPC1 rhigh 1   220  16 VDD     srcc     p
    XRPA  rhigh 1   220  16 VDD     srca     p
    XRPB  rhigh 1   220  16 VDD     srcb     p
    XRPC2 rhigh 1   220  16 VDD     srcc     p
    XR1   rppd  1   246  16 core    VSS      n
    XR2   rppd  1   985  18 ptat    vbe      r
    XRS   rhigh 1   770  14 VREF    VSS      r
    XRF   rhigh 0.5 6760 120 replica filtered r
    XRD1A rhigh 0.5 193  4   VDD     dtop     r
    XRD1B rhigh 0.5 700  14  dtop    vdiv     r
    XRD2  rhigh 0.5 3164 64  vdiv    VSS      r
}

# MIM capacitors in two rows, the lower first: name, w = l, top plate, bottom plate
# The generator draws at most 30 um a side, so each 40 um square of the schematic is two of 800 um2.
# The kit's cap_cmim takes its top plate first, so XCDL has VDD on top and dly on Metal5.
set capacitors {{
    XCPG  20     pgate    VDD
    XCF1a 28.285 filtered VSS
    XCF1b 28.285 filtered VSS
    XCF2a 28.285 filtered VSS
    XCF2b 28.285 filtered VSS
    XCD1a 28.285 VREF     VSS
    XCDL  28.285 VDD      dly
} {
    XCD1b 28.285 VREF     VSS
    XCD2a 28.285 VREF     VSS
    XCD2b 28.285 VREF     VSS
    XCD3a 28.285 VREF     VSS
    XCD3b 28.285 VREF     VSS
}}

# Order of the tracks in every band and of the trunks, which lie 1.2 um apart. At 0.4 um apart and in
# alphabetical order, pgate and ngate shared 49 fF, and the start-up at ss took 20.7 us against 16.7 us
# on the schematic. The core's two gates now lie far apart, with the supplies next to them.
set order {pgate VDD VDDL srca srcb srcc cleft cright vok vokb dtop dly bgh bgl BGOOD FILT filtered VREF vdiv
    IB_OTA IB_SH cota csh ctail core ptat vbe replica sense VSS ngate}

# The supply sense and the bias-good logic sit at the right end of the rows, and their tracks take the
# heights of tracks that end further left: band, then net and the net whose height it takes. The script
# stops if two of them come closer than 1 um along the band.
set shared {
    res   {VDD ptat dtop vbe vdiv VREF}
    ngate {vdiv VREF}
    plead {vokb sense dtop cleft dly cright bgh filtered bgl replica BGOOD ngate VDDL srca VSS srcb}
    pgate {vok pgate vokb cleft dly cright bgh FILT bgl VSS}
}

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
    set options [list conn_gates 0 guard 1 viagl 100 viagr 100 set_y_to_guard 0.6 topc 1 botc 0]
    if {[string match sg13_lv_* $device]} {
        lappend options viagate 0
    }
    box ${spot}um 0um ${spot}um 0um
    magic::gencell sg13g2::$device $name w $w l $l nf $nf {*}$options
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

# ring and tied sources: NMOS on VSS, PMOS on the supply of their source
proc body_of {device source} {
    if {[string match *nmos $device]} {
        return VSS
    }
    expr {$source eq "VDDL" ? "VDDL" : "VDD"}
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

foreach {name device w l nf drain control source} [concat $prow $logic $nrow $nrow_right $under] {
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
proc band_nets {rowlist} {
    set nets {}
    foreach {name device w l nf drain control source} $rowlist {
        lappend nets $drain [body_of $device $source] $source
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
dict set bands nlead [ordered [concat [band_nets [concat $nrow $nrow_right]] $n_res_nets]]
dict set bands ngate [ordered [gate_nets [concat $nrow $nrow_right]]]
dict set bands plead [ordered [concat [band_nets [concat $prow $logic]] $p_res_nets]]
dict set bands pgate [ordered [gate_nets [concat $prow $logic]]]

# y of every track, band by band
proc lay_band {band base} {
    global bands tracks track band_margin shared
    set y [expr {$base + $band_margin}]
    foreach net [dict get $bands $band] {
        if {![dict exists $shared $band $net]} {
            dict set tracks $band $net $y
            set y [expr {$y + $track}]
        }
    }
    if {[dict exists $shared $band]} {
        dict for {net other} [dict get $shared $band] {
            dict set tracks $band $net [dict get $tracks $band $other]
        }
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
set p_half [expr {max([row_height [concat $prow $logic]], [row_resistor_height p] / 2.0 + 2.5)}]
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
    set from [gate_start $name $k]
    vwire m2 $x $from [expr {$y + 0.15}] 0.28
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
    global res resistors head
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
        set head($name,$net) $x
    }
}

# one row of transistors, left to right from x0; returns the x where the next one would go
proc lay_row {rowlist cy x0 leadband gateband} {
    global gap
    set x $x0
    foreach {name device w l nf drain control source} $rowlist {
        set body [body_of $device $source]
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
set x [lay_row $nrow $n_cy $x0 nlead ngate]

# XR1 beside the pair, heads down into the NMOS lead band
lassign $res(XR1) width height
set xr1 [expr {$x + 1.0}]
drop $rescell(XR1) $xr1 [expr {$n_cy - $height / 2.0}]
res_heads nlead XR1 $xr1 [expr {$n_cy - $height / 2.0}] 0
lay_row $nrow_right $n_cy [expr {$xr1 + $width + $gap + 1.0}] nlead ngate

# PMOS row: the transistors, then the four rhigh in one well tied to VDD
set p_end [lay_row $prow $p_cy $x0 plead pgate]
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
lay_row $logic $p_cy [expr {$well_right + $gap}] plead pgate

# ---------------------------------------------------------------------------------------------------
# resistor field and the HBT

set x $x0
foreach name {XR2 HBT XRS XRF XRD1A XRD1B XRD2} {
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
    set res_left($name) $x
    set x [expr {$x + $width + 2.0}]
}
set r_end $x

# XMDN under XRD2, its source on the ring; drain, gate and ring climb on Metal4 over the resistor, from
# Metal3 pads large enough for M3.d
set climbs {}
proc climb {band net x y} {
    global climbs
    set top [ty $band $net]
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    vwire m4 $x [expr {$y - 0.15}] [expr {$top + 0.15}] 0.3
    via 3 $x $top
    drop_at $band $net $x
    lappend climbs $net $x
}
lassign $res(XRD2) width height
put XMDN [expr {$res_left(XRD2) + $width / 2.0}] [expr {$res_bottom + [prop XMDN hy]}]
if {[prop XMDN cy] + [prop XMDN hy] + 1.0 > $res_top - $height} {
    error "XMDN does not fit under XRD2"
}
tie XMDN 0
climb plead dly [strip XMDN 1] [gatey XMDN]
climb ngate ngate [finger XMDN 0] [pady XMDN]
climb res VSS [ringl XMDN] [prop XMDN cy]

# ---------------------------------------------------------------------------------------------------
# capacitors in two rows on top, each plate to a Metal3 line at its own height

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
foreach row $capacitors {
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
# trunks and risers

# Nets of the supply sense and the bias-good logic join their tracks on a Metal4 riser over their own devices
# instead of a trunk: net, x, bands joined. A net with a trunk as well keeps the riser's last band on it, and
# a port without a trunk has its pin at the foot of its riser.
set risers [dict create \
    VDD  [list $head(XRD1A,VDD)  {res nlead}] \
    dtop [list $head(XRD1A,dtop) {res plead}] \
    vdiv [list $head(XRD1B,vdiv) {res ngate}] \
    vok  [list [strip XMCS 1]    {plead nlead pgate}] \
    vokb [list [strip XMVN 1]    {plead pgate}] \
    dly  [list [strip XMDN 1]    {plead pgate cap}] \
    bgh  [list [strip XMJN 1]    {plead pgate}] \
    bgl  [list [strip XMKN 1]    {plead pgate}] \
    VSS  [list [ringl XMVN]      {plead nlead}] \
    BGOOD [list [strip XMLN 1]   {plead}] \
    VDDL [list [ringl XMKP]      {plead}]]

# bands of a net, with "cap" for its capacitor lines
proc net_bands {net} {
    global bands cap_lines
    set joined {}
    dict for {band list} $bands {
        if {$net in $list} { lappend joined $band }
    }
    foreach {n x y} $cap_lines {
        if {$n eq $net && "cap" ni $joined} { lappend joined cap }
    }
    return $joined
}

set pins {VDD VSS VREF IB_OTA IB_SH BGOOD FILT VDDL}
set spines {}
dict for {net riser} $risers {
    lappend spines $net {*}$riser
}
set all_nets {}
dict for {band list} $bands {
    lappend all_nets {*}$list
}
foreach {net x y} $cap_lines {
    lappend all_nets $net
}
set trunk_x [dict create]
set k 0
foreach net [ordered $all_nets] {
    set joined [net_bands $net]
    set count [llength [lsearch -all -exact -not $joined cap]]
    incr count [llength [lsearch -all -exact $cap_lines $net]]
    if {[dict exists $risers $net]} {
        set local [lindex [dict get $risers $net] 1]
        set rest {}
        foreach band $joined {
            if {$band ni $local} { lappend rest $band }
        }
        if {$rest eq {}} {
            continue
        }
        set joined [concat $rest [lindex $local end]]
    } elseif {$count < 2 && $net ni $pins} {
        continue
    }
    set x [expr {-1.0 - $k * $track}]
    dict set trunk_x $net $x
    lappend spines $net $x $joined
    incr k
}

# risers clear of each other and of XMDN's climbs, and of the capacitor stacks where they reach them
set stacks {}
foreach {net x y} $cap_lines {
    lappend stacks $x
}
set metal4 $climbs
dict for {net riser} $risers {
    lappend metal4 $net [lindex $riser 0]
}
dict for {net riser} $risers {
    lassign $riser x joined
    foreach {other xo} $metal4 {
        if {$other ne $net && abs($x - $xo) < 0.6} {
            error "risers of $net and $other lie [expr {abs($x - $xo)}] um apart"
        }
    }
    if {"cap" in $joined} {
        foreach xs $stacks {
            if {abs($x - $xs) < 0.7} { error "riser of $net on a capacitor stack" }
        }
    }
}

dict for {band list} $bands {
    foreach net $list {
        set xs [expr {[dict exists $drops $band,$net] ? [dict get $drops $band,$net] : {}}]
        foreach {n x joined} $spines {
            if {$n eq $net && $band in $joined} { lappend xs $x }
        }
        set xs [lsort -real $xs]
        hwire m3 [ty $band $net] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
        set extent($band,$net) [list [lindex $xs 0] [lindex $xs end]]
        if {$net ni $pins && ![info exists labelled($net)]} {
            set labelled($net) 1
            set x [lindex $xs end]
            box [g $x]um [g [ty $band $net]]um [g $x]um [g [ty $band $net]]um
            label $net c m3
        }
    }
}
dict for {band pairs} $shared {
    dict for {net other} $pairs {
        lassign $extent($band,$net) a0 a1
        lassign $extent($band,$other) b0 b1
        if {$a0 < $b1 + 1.4 && $b0 < $a1 + 1.4} {
            error "$net and $other share a height in $band but overlap"
        }
    }
}

set spine_low [dict create]
foreach {net x joined} $spines {
    set ys {}
    foreach band $joined {
        if {$band ne "cap"} { lappend ys [ty $band $net] }
    }
    foreach {n cx cy} $cap_lines {
        if {$n eq $net && "cap" in $joined} {
            hwire m3 $cy [expr {min($x, $cx) - 0.2}] [expr {max($x, $cx) + 0.2}]
            lappend ys $cy
        }
    }
    set ys [lsort -real $ys]
    vwire m4 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
    foreach y $ys { via 3 $x $y }
    if {![dict exists $trunk_x $net] || [dict get $trunk_x $net] == $x} {
        dict set spine_low $net [list $x [lindex $ys 0]]
    }
}

# ports on the lower ends of their trunks or risers, in two staggered rows
foreach net $pins {
    lassign [dict get $spine_low $net] x low
    set bottom [expr {$res_bottom - 1.0 - [lsearch $pins $net] % 2 * $track}]
    vwire m4 $x $bottom [expr {$low + 0.15}] 0.3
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
