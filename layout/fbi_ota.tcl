# fbi_ota layout: bias rows on top, input row and output stage in the middle, NMOS row and rppd field below

# Magic carries on after an error in a script and still exits with 0, so the file runs itself under catch.
if {![info exists building]} {
    set building 1
    if {[catch {source [info script]} message]} {
        puts stderr "layout/fbi_ota.tcl: $message"
        exit 1
    }
    quit -noprompt
}

source [file join [file dirname [info script]] devices.tcl]

# device sizes as in the schematic (w is the total width over all fingers)
set XP1  {w 5   l 6   ng 5}
set XP2  {w 20  l 2   ng 5}
set XP3  {w 24  l 6   ng 24}
set XP4  {w 96  l 2   ng 24}
set XP5  {w 320 l 0.5 ng 32}
set XP6  {w 200 l 0.5 ng 20}
set XP9  {w 1   l 6   ng 1}
set XP10 {w 4   l 2   ng 1}
set XP11 {w 4   l 2   ng 1}
set XP13 {w 4   l 1   ng 1}
set XP15 {w 3   l 1   ng 1}
set XP16 {w 3   l 0.5 ng 1}
set XP20 {w 1   l 0.5 ng 1}
set XN1  {w 8   l 4   ng 2}
set XN2  {w 16  l 4   ng 4}
set XN5  {w 10  l 0.6 ng 1}
set XN6  {w 40  l 2   ng 1}
set XN8  {w 16  l 2   ng 1}
set XN9  {w 1   l 4   ng 1}
set XN10 {w 1   l 0.5 ng 1}
set XN14 {w 60  l 2   ng 1}
set XC1  {w 10  l 10}
set XC3  {w 9.6 l 9.6}
set XC4  {w 16 l 16}
set XR1  {type rppd w 0.5 l 1190}

# The matched devices repeat these sizes: XP7 and XP8 are XP5 and XP6, XP12 is XP11, XP14 is XP13, XN3
# and XN4 are XN1 and XN2, XN7 is XN6, XN15 is XN14, XP17 is XP16, XP18 and XP19 are
# XP9 and XP10, XP22 is XP20, XN12 is XN10, XC2 is XC1 and XR2 is XR1.

# Wide single fingers are drawn as parallel fingers of 10 um or less, which LVS adds up. XP11 to XP14
# are split in two so that each pair can be drawn A B B A, and XP3 is drawn as two halves.
set fingers {XP11 2 XP13 2 XN6 4 XN8 2 XN14 6}

# legs of each rppd serpentine (XR1 and XR2)
set segments 34

set width 260.0
set height 120.0

proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level > $low} {
            rect m$level [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        via $level $x $y
    }
}

# Metal4 from y0 to y1, with a via to Metal3 at each listed y
proc riser {x y0 y1 args} {
    vwire m4 $x [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}]
    foreach y $args {
        via 3 $x $y
    }
}

proc rail {x y} {
    stack $x $y 2 4
}

# Place a kit device with its cell centre at cx cy. Every transistor gets its own guard ring and gate
# contacts on one side only, on top or at the bottom when flipped, so that its sources and drains can
# leave on the other side. The generator then puts the ring too close to the gate ends for pSD.i1 and
# pSD.j1, and 0.6 um from the core to the ring clears them.
proc place {name device cx cy flip args} {
    global dev
    set options {}
    if {[string match sg13_hv_* $device]} {
        set options [list conn_gates 0 guard 1 viagl 100 viagr 100 set_y_to_guard 0.6 \
            topc [expr {!$flip}] botc $flip]
    }
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args {*}$options
    set area [box values]
    set hx [expr {([lindex $area 2] - [lindex $area 0]) / 2.0}]
    set hy [expr {([lindex $area 3] - [lindex $area 1]) / 2.0}]
    select cell $name
    move to [g [expr {$cx - $hx}]]um [g [expr {$cy - $hy}]]um
    select clear
    set dev($name) [dict merge $args [dict create device $device cx $cx cy $cy hx $hx hy $hy flip $flip]]
}

# per-finger width and finger count for the generator
proc drawn {size {count 0}} {
    if {$count == 0} {
        set count [dict get $size ng]
    }
    list w [expr {[dict get $size w] / double($count)}] l [dict get $size l] nf $count
}

proc side {name} {
    expr {[prop $name flip] ? -1 : 1}
}

# With contacts on one side the gates sit 0.095 um off the cell centre, away from the contacts.
proc gatey {name} {
    expr {[prop $name cy] - 0.095 * [side $name]}
}

proc pady {name} {
    expr {[gatey $name] + ([prop $name w] / 2.0 + 0.22) * [side $name]}
}

# guard ring centre lines on the side the leads leave from, and on the gate side
proc ringnear {name} {
    expr {[prop $name cy] - ([prop $name hy] - [inset $name]) * [side $name]}
}

proc ringfar {name} {
    expr {[prop $name cy] + ([prop $name hy] - [inset $name]) * [side $name]}
}

# sources on the ring's own net
proc tie {name args} {
    foreach k $args {
        vwire m1 [strip $name $k] [gatey $name] [ringnear $name] 0.3
    }
}

# contact column to a Metal3 bus
proc lead {name k y} {
    set x [strip $name $k]
    vwire m2 $x [gatey $name] [expr {$y - 0.15 * [side $name]}] 0.2
    via 2 $x $y
}

# gate to a Metal3 bus
proc gate {name k y} {
    set x [finger $name $k]
    vwire m2 $x [pady $name] [expr {$y + 0.15 * [side $name]}] 0.28
    via 2 $x $y
}

# dummy gate to the ring, with a stub for Metal2's minimum area
proc dummy {name k} {
    set x [finger $name $k]
    vwire m1 $x [pady $name] [ringfar $name] 0.3
    vwire m2 $x [pady $name] [expr {[pady $name] + 0.5 * [side $name]}] 0.28
}

proc bridge {left right y} {
    hwire m1 $y [ringr $left] [ringl $right] 0.3
}

# MIM top plate east on TopMetal1, down to Metal4
proc captop {name} {
    set cx [prop $name cx]
    set cy [prop $name cy]
    set x [expr {$cx + [prop $name w] / 2.0 + 2.4}]
    rect m6 $cx [expr {$cy - 1.0}] [expr {$x + 1.0}] [expr {$cy + 1.0}]
    rect via5 [expr {$x - 0.45}] [expr {$cy - 0.45}] [expr {$x + 0.45}] [expr {$cy + 0.45}]
    rect m5 [expr {$x - 0.7}] [expr {$cy - 0.7}] [expr {$x + 0.7}] [expr {$cy + 0.7}]
    via 4 $x $cy
    return $x
}

# MIM bottom plate out to x y on Metal5, down to Metal4
proc capbottom {name x y} {
    set cx [prop $name cx]
    set cy [prop $name cy]
    rect m5 [expr {min($cx, $x) - 1.0}] [expr {min($cy, $y) - 1.0}] \
        [expr {max($cx, $x) + 1.0}] [expr {max($cy, $y) + 1.0}]
    via 4 $x $y
}

# The generator names its cells at random, so the seed is fixed to keep the names from run to run.
random seed 1
file mkdir build/layout
load fbi_ota
drc off

# ---------------------------------------------------------------------------------------------------
# bias rows

# Self-cascode bottoms on top with their gates up, the tops under them with their gates down, so that
# both meet on the middle nodes. IBIAS joins the gate buses at x = 42 and x = 159.4.
set t1 112.0
set t2 104.4
set u1 109.5
set u2 108.5
set t1_gates 115.0
set t2_gates 100.0

place XP1  sg13_hv_pmos 50.23  $t1 0 {*}[drawn $XP1]
place XP9  sg13_hv_pmos 74.47  $t1 0 {*}[drawn $XP9]
place XP18 sg13_hv_pmos 85.47  $t1 0 {*}[drawn $XP9]
place XP3a sg13_hv_pmos 132.56 $t1 0 {*}[drawn $XP3] nf 12
place XP3b sg13_hv_pmos 214.56 $t1 0 {*}[drawn $XP3] nf 12
place XP2  sg13_hv_pmos 47.5   $t2 1 {*}[drawn $XP2]
place XP10 sg13_hv_pmos 74.47  $t2 1 {*}[drawn $XP10]
place XP19 sg13_hv_pmos 85.47  $t2 1 {*}[drawn $XP10]
place XP4  sg13_hv_pmos 172.38 $t2 1 {*}[drawn $XP4]

foreach name {XP1 XP9 XP18 XP3a XP3b} {
    set nf [prop $name nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            tie $name $k
        } else {
            lead $name $k $u1
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        gate $name $k $t1_gates
    }
    foreach x [list [expr {[ringl $name] + 1.0}] [expr {[ringr $name] - 1.0}]] {
        vwire m1 $x [ringfar $name] [expr {$height - 2.0}] 0.3
    }
}
foreach name {XP2 XP10 XP19 XP4} {
    set nf [prop $name nf]
    for {set k 0} {$k <= $nf} {incr k} {
        lead $name $k [expr {$k % 2 == 0 ? $u1 : $u2}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        gate $name $k $t2_gates
    }
    foreach x [list [expr {[ringl $name] + 1.0}] [expr {[ringr $name] - 1.0}]] {
        vwire m1 $x [ringnear $name] [ringnear XP1] 0.3
    }
}

# ref_mid, null_mid, nb_mid and tail_mid, then IBIAS, null_tail, casc_n and tail
bus $u1 [strip XP1 1] [strip XP1 5] [strip XP2 0] [strip XP2 4]
bus $u1 [strip XP9 1] [strip XP10 0]
bus $u1 [strip XP18 1] [strip XP19 0]
bus $u1 [strip XP3a 1] [strip XP3b 11] [strip XP4 0] [strip XP4 24]
bus $u2 42.0 [strip XP2 5]
bus $u2 66.0 [strip XP10 1]
bus $u2 [strip XP19 1] 96.0
bus $u2 [strip XP4 1] [strip XP4 23]
bus $t1_gates [finger XP1 0] [finger XP3b 11]
bus $t2_gates 42.0 [finger XP4 23]
riser 42.0 $t2_gates $t1_gates $t2_gates $u2 $t1_gates

# ---------------------------------------------------------------------------------------------------
# input row

# A dummy, 52 units of two fingers around a shared drain and a dummy. The units are XP5 (A), XP6 (B),
# XP7 (C) and XP8 (D), in an order that mirrors about the centre.
set units ACBDACBDACACBDACBACDACBDACCADBCADCABCADBCACADBCADBCA
set cin 75.0
set inn 82.0
set inp 84.0
set drains {A 78.0 B 74.0 C 76.0 D 72.0}
set gates [dict create A $inp B $inp C $inn D $inn]

place XIN sg13_hv_pmos 208.0 $cin 0 {*}[drawn $XP5] nf [expr {2 * [string length $units] + 2}]
set nf [prop XIN nf]
dummy XIN 0
dummy XIN [expr {$nf - 1}]
tie XIN 0 [expr {$nf - 1}] $nf
for {set unit 0} {$unit < [string length $units]} {incr unit} {
    set kind [string index $units $unit]
    tie XIN [expr {2 * $unit + 1}]
    lead XIN [expr {2 * $unit + 2}] [dict get $drains $kind]
    gate XIN [expr {2 * $unit + 1}] [dict get $gates $kind]
    gate XIN [expr {2 * $unit + 2}] [dict get $gates $kind]
}

# The drains run on Metal3 over the row and go down on Metal4 at its left end, so that no drain lead
# of the row has to pass between the leads of the NMOS row below.
set band {src_p 70.0 src_n 69.0 fold_left 68.0 fold_right 67.0 mirror_p 66.0 mirror_n 65.0 l5 64.0 l6 63.0
    l7 62.0 azn 61.0 out 59.0}
dict with band {}
foreach {kind net x} {A fold_left 156.2 C fold_right 157.0 B mirror_p 157.8 D mirror_n 158.6} {
    set y [dict get $drains $kind]
    bus $y $x [strip XIN [expr {2 * [string first $kind $units] + 2}]] \
        [strip XIN [expr {2 * [string last $kind $units] + 2}]]
    riser $x $y [set $net] $y [set $net]
}

# tail from the bias row into the ring
stack [ringl XIN] $cin 2 4
riser [ringl XIN] $cin $u2 $u2

# ---------------------------------------------------------------------------------------------------
# output stage

# loads A B B A (XP13 A, XP14 B), the load mirror diode, then the OUT cascode, the source switches and
# the AZN cascode, with the loads' gate bus on INN's level
# Each switch sits next to its cascode, so the src nodes stay a few microns long, and the OUT and AZN
# halves mirror each other about the two switches.
set load_gates $inn
place XPL  sg13_hv_pmos 122.6 $cin 0 {*}[drawn $XP13 [dict get $fingers XP13]] nf 4
place XP15 sg13_hv_pmos 130.5 $cin 0 {*}[drawn $XP15]
place XP16 sg13_hv_pmos 136.75 $cin 0 {*}[drawn $XP16]
place XP20 sg13_hv_pmos 142.2 $cin 0 {*}[drawn $XP20]
place XP22 sg13_hv_pmos 146.8 $cin 0 {*}[drawn $XP20]
place XP17 sg13_hv_pmos 152.25 $cin 0 {*}[drawn $XP16]

tie XPL 1 3
lead XPL 0 $l5
lead XPL 2 $l6
lead XPL 4 $l5
for {set k 0} {$k < 4} {incr k} {
    gate XPL $k $load_gates
}
lead XP15 0 $l7
lead XP15 1 $l5
foreach {name left right} [list XP16 $out $src_p XP20 $src_p $l6 XP22 $l6 $src_p XP17 $src_p $azn] {
    lead $name 0 $left
    lead $name 1 $right
}
bridge XPL XP15 $cin
bridge XP15 XP16 $cin
bridge XP16 XP20 $cin
bridge XP20 XP22 $cin
bridge XP22 XP17 $cin
bus $src_p [strip XP16 1] [strip XP20 0]
bus $src_p [strip XP22 1] [strip XP17 0]

# cascode gates on IBIAS, switch gates on the AZ lines above
# AZ and AZB climb the left edge and run on Metal3 both here and along the bottom, clear of INN and OUT.
set ibias_local 85.0
set az_top 96.0
set azb_top 97.0
set az_bottom 6.0
set azb_bottom 7.0
foreach name {XP15 XP16 XP17} {
    gate $name 0 $ibias_local
}
gate XP20 0 $az_top
gate XP22 0 $azb_top
bus $ibias_local [finger XP15 0] 159.4
bus $az_top 3.0 [finger XP20 0]
bus $azb_top 5.0 [finger XP22 0]

# load_gate, and the output stage's rings up to VDD
bus $load_gates [finger XPL 0] 127.3
riser 127.3 $load_gates $l7 $load_gates $l7
stack [ringr XP17] $cin 2 4
riser [ringr XP17] $cin 118.5
rail [ringr XP17] 118.5

# ---------------------------------------------------------------------------------------------------
# nulling pair and its degeneration

# A B B A (XP11 A, XP12 B), each in its own ring on null_tail, sources towards the middle. AZN's gate
# bus takes INN's level, left of the input row.
set azn_gates $inn
foreach {name x} {XP11a 74.0 XP12a 80.0 XP12b 86.0 XP11b 92.0} {
    place $name sg13_hv_pmos $x $cin 0 {*}[drawn $XP11 [dict get $fingers XP11]] nf 1
}
foreach {name drain source control} [list XP11a $mirror_n $l5 $azn_gates XP12a $mirror_p $l6 $inp \
        XP12b $mirror_p $l6 $inp XP11b $mirror_n $l5 $azn_gates] {
    set left [string match *a $name]
    lead $name $left $source
    lead $name [expr {!$left}] $drain
    gate $name 0 $control
    via 2 [ringl $name] $cin
}
bus $cin 66.0 [ringl XP11b]
bus $azn_gates 68.5 [finger XP11b 0]
riser 68.5 $azn $azn_gates $azn $azn_gates
riser 66.0 $l7 $u2 $l7 $cin $u2

# XR1 (A) from null_tail to null_source_n, XR2 (B) from null_tail to null_source_p
# Each is one rppd serpentine in a cell of its own, side by side. Drawn as 34 straight kit cells joined in
# metal, each resistor extracted as 34 devices in series, and the column's operating point then failed at
# -40 C. A serpentine extracts as one device, as the schematic has it.
set pitch 0.98
set rw [dict get $XR1 w]
set link [expr {$pitch + $rw}]
set leglength [expr {([dict get $XR1 l] - ($segments - 1) * $link) / $segments}]
set rtop 56.0
set rx0 16.44

# One serpentine with its lower left corner at the cell's origin: legs up, joined at the bottom, then at
# the top, and so on, so that both ends come out on top.
proc serpentine {name} {
    global segments pitch rw link leglength
    load $name -silent
    set top [expr {$rw + $leglength}]
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$i * $pitch}]
        rect ppolyres $x $rw [expr {$x + $rw}] $top
        if {$i < $segments - 1} {
            if {$i % 2 == 0} {
                rect ppolyres $x 0 [expr {$x + $link}] $rw
            } else {
                rect ppolyres $x $top [expr {$x + $link}] [expr {$top + $rw}]
            }
        }
    }
    foreach i [list 0 [expr {$segments - 1}]] {
        set c [expr {$i * $pitch + $rw / 2.0}]
        rect poly [expr {$c - 0.25}] $top [expr {$c + 0.25}] [expr {$top + 0.43}]
        rect polycont [expr {$c - 0.18}] [expr {$top + 0.2}] [expr {$c + 0.18}] [expr {$top + 0.36}]
        rect m1 [expr {$c - 0.23}] [expr {$top + 0.095}] [expr {$c + 0.23}] [expr {$top + 0.385}]
        rect via1 [expr {$c - 0.18}] [expr {$top + 0.1}] [expr {$c + 0.18}] [expr {$top + 0.38}]
        rect m2 [expr {$c - 0.18}] [expr {$top + 0.055}] [expr {$c + 0.18}] [expr {$top + 0.425}]
    }
    load fbi_ota -silent
}
serpentine rppd_null_a
serpentine rppd_null_b
set rbottom [expr {$rtop - $leglength - $rw}]
set width_b [expr {($segments - 1) * $pitch + $rw}]
set rx1 [expr {$rx0 + $width_b + 2 * $pitch - $rw}]
box [g $rx0]um [g $rbottom]um [g $rx0]um [g $rbottom]um
getcell rppd_null_a
box [g $rx1]um [g $rbottom]um [g $rx1]um [g $rbottom]um
getcell rppd_null_b
set headtop [expr {$rtop + 0.3}]
proc head {x0 i} {
    global pitch rw
    expr {$x0 + $i * $pitch + $rw / 2.0}
}
set last [expr {$segments - 1}]
foreach {x y} [list [head $rx0 0] $l7 [head $rx1 0] $l7 [head $rx0 $last] $l5 [head $rx1 $last] $l6] {
    vwire m2 $x $headtop [expr {$y + 0.15}] 0.3
    via 2 $x $y
}
bus $l7 [head $rx0 0] 66.0
bus $l5 [head $rx0 $last] [strip XP11a 1] [strip XP11b 0]
bus $l6 [head $rx1 $last] [strip XP12a 1] [strip XP12b 0]

# ---------------------------------------------------------------------------------------------------
# NMOS row

# Gates down: the output cascodes and their source switches under the output stage, in the same order,
# the mirrors and their cascodes under the input row. The mirror pairs are XN4 (N), XN2 (P), XN1 (p) and
# XN3 (n), common centroid about the two diodes in the middle. The positions keep every lead of this row
# 0.5 um or more from the leads that come down from the output stage.
set cn 51.9
set casc_n 44.5
set pairs NPpnPN
set mirror_gate {N 50.5 P 51.5 p 51.5 n 50.5}
set mirror_drain [list N $fold_left P $fold_right p $l5 n $l6]

place XN5  sg13_hv_nmos 111.33 $cn 1 {*}[drawn $XN5]
place XN6  sg13_hv_nmos 128.9  $cn 1 {*}[drawn $XN6 [dict get $fingers XN6]]
place XN10 sg13_hv_nmos 137.3  $cn 1 {*}[drawn $XN10]
place XN12 sg13_hv_nmos 141.4  $cn 1 {*}[drawn $XN10]
place XN7  sg13_hv_nmos 149.75 $cn 1 {*}[drawn $XN6 [dict get $fingers XN6]]
place XN14 sg13_hv_nmos 166.3 $cn 1 {*}[drawn $XN14 [dict get $fingers XN14]]
place XN15 sg13_hv_nmos 249.7 $cn 1 {*}[drawn $XN14 [dict get $fingers XN14]]
place XNM  sg13_hv_nmos 208.0 55.4 1 {*}[drawn $XN1] nf [expr {2 * [string length $pairs] + 2}]

foreach {name source drain} [list XN5 $fold_left $l7 XN6 $src_n $out XN7 $src_n $azn XN14 $l5 $mirror_p \
        XN15 $l6 $mirror_n] {
    set nf [prop $name nf]
    for {set k 0} {$k <= $nf} {incr k} {
        lead $name $k [expr {$k % 2 == 0 ? $source : $drain}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        gate $name $k $casc_n
    }
}

# source switches, gates straight down to the AZ lines at the bottom
lead XN10 0 $src_n
lead XN10 1 $fold_right
lead XN12 0 $fold_right
lead XN12 1 $src_n
gate XN10 0 $azb_bottom
gate XN12 0 $az_bottom
bus $az_bottom 3.0 [finger XN12 0]
bus $azb_bottom 5.0 [finger XN10 0]

set nf [prop XNM nf]
dummy XNM 0
dummy XNM [expr {$nf - 1}]
tie XNM 0 [expr {$nf - 1}] $nf
for {set pair 0} {$pair < [string length $pairs]} {incr pair} {
    set kind [string index $pairs $pair]
    tie XNM [expr {2 * $pair + 1}]
    lead XNM [expr {2 * $pair + 2}] [dict get $mirror_drain $kind]
    gate XNM [expr {2 * $pair + 1}] [dict get $mirror_gate $kind]
    gate XNM [expr {2 * $pair + 2}] [dict get $mirror_gate $kind]
}
bus 51.5 [finger XNM 3] [finger XNM 10] 175.4
bus 50.5 [finger XNM 1] [finger XNM 12] 240.6
riser 175.4 51.5 $mirror_p 51.5 $mirror_p
riser 240.6 50.5 $mirror_n 50.5 $mirror_n

# bus band between the middle rows and the NMOS row
bus $fold_left [strip XN5 0] [strip XNM 12] 156.2
bus $fold_right [strip XN10 1] [strip XNM 10] 157.0
bus $mirror_p [strip XP12a 0] [strip XN14 5] 175.4
bus $mirror_n [strip XP11a 0] [strip XN15 5] 240.6
bus $l5 [strip XN14 0] [strip XNM 6]
bus $l6 [strip XNM 8] [strip XN15 6]
bus $l6 [strip XPL 2] [strip XP22 0]
bus $l7 [strip XN5 1] [strip XP15 0]
bus $src_n [strip XN6 0] [strip XN10 0]
bus $src_n [strip XN12 1] [strip XN7 4]
bus $azn 68.5 [expr {$width - 0.2}]
bus $out [strip XN6 1] [expr {$width - 0.2}]

# casc_n from the bias row
bus $casc_n 96.0 [finger XN15 5]
riser 96.0 $casc_n $u2 $casc_n $u2

# rings to VSS
bridge XN5 XN6 $cn
bridge XN6 XN10 $cn
bridge XN10 XN12 $cn
bridge XN12 XN7 $cn
bridge XN7 XN14 $cn
bridge XN14 XNM 55.4
bridge XNM XN15 55.4
stack [ringl XN5] $cn 2 4
riser [ringl XN5] $cn 1.5
rail [ringl XN5] 1.5

# ---------------------------------------------------------------------------------------------------
# NMOS cascode bias

set casc_n_mid 29.5
set casc_n_low 28.5
place XN8 sg13_hv_nmos 107.0 36.0 0 {*}[drawn $XN8 [dict get $fingers XN8]]
place XN9 sg13_hv_nmos 115.0 38.0 0 {*}[drawn $XN9]
lead XN8 0 $casc_n_mid
lead XN8 1 $casc_n_low
lead XN8 2 $casc_n_mid
lead XN9 0 $casc_n_mid
tie XN9 1
gate XN8 0 $casc_n
gate XN8 1 $casc_n
gate XN9 0 $casc_n
bus $casc_n_mid [strip XN8 0] [strip XN9 0]
bridge XN8 XN9 38.0
vwire m1 [expr {[ringl XN8] + 1.0}] [ringnear XN8] 1.5 0.3

# ---------------------------------------------------------------------------------------------------
# MIM capacitors

# XC1 on casc_n
place XC1 cap_cmim 94.0 20.0 0 w [dict get $XC1 w] l [dict get $XC1 l]
set x [captop XC1]
bus $casc_n_low $x [strip XN8 1]
riser $x 20.0 $casc_n $casc_n_low $casc_n
capbottom XC1 94.0 12.0
riser 94.0 12.0 1.5
rail 94.0 1.5

# XC2 from VDD to IBIAS
place XC2 cap_cmim 170.0 91.0 0 w [dict get $XC1 w] l [dict get $XC1 l]
set x [captop XC2]
riser $x 91.0 118.5
rail $x 118.5
capbottom XC2 159.4 91.0

# XC3 from load_left to VDD
place XC3 cap_cmim 108.0 76.0 0 w [dict get $XC3 w] l [dict get $XC3 l]
set x [captop XC3]
riser $x 76.0 $l5 $l5
bus $l5 $x [strip XP15 1]
capbottom XC3 99.5 76.0
riser 99.5 76.0 118.5
rail 99.5 118.5

# XC4 from OUT to VSS, in the empty corner under the output stage
place XC4 cap_cmim 212.0 20.0 0 w [dict get $XC4 w] l [dict get $XC4 l]
set x [captop XC4]
riser $x 20.0 $out $out
capbottom XC4 212.0 10.0
riser 212.0 10.0 1.5
rail 212.0 1.5

# ---------------------------------------------------------------------------------------------------
# inputs, controls, rails and ports

bus $inn [finger XIN [expr {2 * [string first C $units] + 1}]] [expr {$width - 0.2}]
bus $inp [finger XP12a 0] [expr {$width - 0.2}]
riser 3.0 4.1 $az_top 4.1 $az_bottom $az_top
riser 5.0 4.1 $azb_top 4.1 $azb_bottom $azb_top
riser 159.4 4.1 $t1_gates 4.1 $ibias_local $t2_gates $t1_gates

foreach {net y0 y1} [list VSS 0.0 3.0 VDD [expr {$height - 3.0}] $height] {
    rect m1 0 $y0 $width $y1
    rect m2 0 $y0 $width $y1
    rect via1 0.3 [expr {$y0 + 0.4}] [expr {$width - 0.3}] [expr {$y1 - 0.4}]
    pin $net m2 0 $y0 $width $y1
}
pin AZ m3 2.5 3.5 3.5 4.7
pin AZB m3 4.5 3.5 5.5 4.7
pin IBIAS m3 158.9 3.5 159.9 4.7
foreach {net y} [list INP $inp INN $inn AZN $azn OUT $out] {
    pin $net m3 [expr {$width - 2.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
}

gds write build/layout/fbi_ota.gds
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}
exec $python layout/resistor_markers.py build/layout/fbi_ota.gds >@ stdout 2>@ stderr
