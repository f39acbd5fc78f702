# fbi_core layout: OTA, switches and capacitor bank side by side, joined with straight metal

# Magic carries on after an error in a script and still exits with 0, so the file runs itself under catch.
if {![info exists building]} {
    set building 1
    if {[catch {source [info script]} message]} {
        puts stderr "layout/fbi_core.tcl: $message"
        exit 1
    }
    quit -noprompt
}

# channels between the blocks (um)
set channel_left 12.0
set channel_right 16.0

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 1.0}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 1.0}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Metal3 to Metal4 at one point, 1 um square
proc via34 {x y} {
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Metal4 to Metal5 at one point, 1 um square
proc via45 {x y} {
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Metal4 up to TopMetal2 in a 4 um square with its lower left corner at x, y
proc stack_up {x y} {
    set x2 [expr {$x + 4}]
    set y2 [expr {$y + 4}]
    foreach layer {m4 m5 m6 m7} { rect $layer $x $y $x2 $y2 }
    rect via4 [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    rect via5 [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    rect via6 [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# centre of a port's label in a block's own frame
proc pin {cell name} {
    load $cell -silent
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

proc size {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

proc place {cell x y} {
    load fbi_core -silent
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
}

file mkdir build/layout
units internal
snap internal

# Read-only cells keep the resistor markers that the OTA's GDS carries and Magic would drop.
gds readonly true
foreach cell {fbi_ota fbi_switches fbi_capbank} {
    gds read build/layout/$cell.gds
}

# blocks and their pins
lassign [size fbi_ota] ota_w ota_h
lassign [size fbi_switches] sw_w sw_h
foreach name {INN INP OUT AZN AZ AZB IBIAS} { set ota($name) [pin fbi_ota $name] }
foreach name {COL OUT VREF CB VDD RST RSTB CREF CREFB RNG RNGB} { set sw($name) [pin fbi_switches $name] }
foreach name {COL OUT CB VREF AZN} { set bank($name) [pin fbi_capbank $name] }

# The switches sit on the OTA's VSS rail. The bank is raised until its COL pin meets the switches' COL bus,
# so COL crosses the right channel in one straight line.
set sw_x [expr {$ota_w + $channel_left}]
set bank_x [expr {$sw_x + $sw_w + $channel_right}]
set bank_y [expr {[lindex $sw(COL) 1] - [lindex $bank(COL) 1]}]
place fbi_ota 0 0
place fbi_switches $sw_x 0
place fbi_capbank $bank_x $bank_y
load fbi_core -silent
proc y {pin} { lindex $pin 1 }
proc x {pin} { lindex $pin 0 }

# left channel: COL from INN and VREF from INP, each down a Metal4 line to the switches' bus
set col_x [expr {$ota_w + 3}]
set vref_x [expr {$ota_w + 6}]
foreach {net from to x} [list COL $ota(INN) $sw(COL) $col_x VREF $ota(INP) $sw(VREF) $vref_x] {
    hwire m3 [y $from] [expr {$ota_w - 1}] [expr {$x + 0.5}]
    via34 $x [y $from]
    vwire m4 $x [y $to] [y $from]
    via34 $x [y $to]
    hwire m3 [y $to] [expr {$x - 0.5}] [expr {$sw_x + 1}]
}

# supplies: the VSS rails meet under the channel, VDD climbs from the switches to the OTA's top rail
set vdd_x [expr {$ota_w + 9.5}]
rect m1 [expr {$ota_w - 1}] 0 [expr {$sw_x + 1}] 1.0
rect m1 $vdd_x [expr {[y $sw(VDD)] - 0.5}] [expr {$sw_x + 1}] [expr {[y $sw(VDD)] + 0.5}]
rect m2 [expr {$vdd_x - 0.5}] [expr {[y $sw(VDD)] - 0.5}] [expr {$vdd_x + 0.5}] $ota_h
rect m2 [expr {$ota_w - 1}] [expr {$ota_h - 3}] [expr {$vdd_x + 0.5}] $ota_h
rect via1 [expr {$vdd_x - 0.3}] [expr {[y $sw(VDD)] - 0.3}] [expr {$vdd_x + 0.3}] [expr {[y $sw(VDD)] + 0.3}]

# Right channel. Each net leaves the switches on Metal3 and climbs on Metal4 to its bank pin. The net
# whose pin is lowest (OUT) climbs nearest the bank, so no Metal4 run crosses another.
set right [expr {$sw_x + $sw_w}]
set stack_x [expr {$bank_x - 5}]
foreach {net x} [list VREF [expr {$right + 2}] CB [expr {$right + 4.5}] OUT [expr {$right + 7}]] {
    set low [y $sw($net)]
    set high [expr {$bank_y + [y $bank($net)]}]
    hwire m3 $low [expr {$right - 1}] [expr {$x + 0.5}] 0.8
    via34 $x $low
    vwire m4 $x $low $high
    switch $net {
        OUT {
            hwire m4 $high [expr {$x - 0.5}] [expr {$bank_x + 1}] 3.0
        }
        CB {
            hwire m4 $high [expr {$x - 0.5}] $stack_x
            stack_up $stack_x [expr {$high - 2}]
            hwire m7 $high [expr {$stack_x + 2}] [expr {$bank_x + 2}] 4.0
        }
        VREF {
            via45 $x $high
            hwire m5 $high [expr {$x - 0.5}] [expr {$bank_x + 1}] 4.0
        }
    }
}
set col_y [y $sw(COL)]
hwire m3 $col_y [expr {$right - 1}] [expr {$stack_x + 0.5}]
via34 [expr {$stack_x + 0.5}] $col_y
rect m4 $stack_x [expr {$col_y - 0.5}] [expr {$stack_x + 1}] [expr {$col_y + 0.5}]
stack_up $stack_x [expr {$col_y - 2}]
hwire m7 $col_y [expr {$stack_x + 2}] [expr {$bank_x + 2}] 4.0

# OUT and AZN from the OTA, each through its break resistor
# The resistors are rsil, a few ohms, so the series loss is nothing against the OTA's output, and Magic
# writes the kit's markers for it. The stability bench shorts each one with its injection source.
proc break_resistor {name x y} {
    box [um [expr {$x - 1.0}]] [um [expr {$y - 1.35}]] [um [expr {$x - 1.0}]] [um [expr {$y - 1.35}]]
    magic::gencell sg13g2::rsil $name w 2.0 l 2.0 guard 0 bar 0
    foreach end {1.2 -1.2} {
        set at [expr {$y + $end}]
        rect m2 [expr {$x - 0.93}] [expr {$at - 0.145}] [expr {$x + 0.93}] [expr {$at + 0.145}]
        rect m3 [expr {$x - 0.93}] [expr {$at - 0.3}] [expr {$x + 0.93}] [expr {$at + 0.3}]
        rect via2 [expr {$x - 0.8}] [expr {$at - 0.1}] [expr {$x + 0.8}] [expr {$at + 0.1}]
    }
}
load fbi_core -silent

# OUT: the resistor hangs below the OTA's pin and its lower end joins the OUT riser of the right channel
set out_x [expr {$sw_x + 6}]
set out_y [y $ota(OUT)]
break_resistor RBOUT $out_x [expr {$out_y - 1.2}]
hwire m3 $out_y [expr {$ota_w - 1}] $out_x
set out_low [expr {$out_y - 2.4}]
set out_riser [expr {$right + 7}]
hwire m3 $out_low $out_x [expr {$out_riser + 0.5}]
via34 $out_riser $out_low

# AZN: the resistor stands above the OTA's pin, and a Metal4 riser left of the right channel climbs to
# the bank's AZN pin
set azn_x [expr {$sw_x + 12}]
set azn_y [y $ota(AZN)]
break_resistor RBAZN $azn_x [expr {$azn_y + 1.2}]
hwire m3 $azn_y [expr {$ota_w - 1}] $azn_x
set azn_low [expr {$azn_y + 2.4}]
set azn_riser [expr {$right - 3}]
set azn_high [expr {$bank_y + [y $bank(AZN)]}]
hwire m3 $azn_low $azn_x [expr {$azn_riser + 0.5}]
via34 $azn_riser $azn_low
vwire m4 $azn_riser $azn_low $azn_high
hwire m4 $azn_high [expr {$azn_riser - 0.5}] $stack_x
stack_up $stack_x [expr {$azn_high - 2}]
hwire m7 $azn_high [expr {$stack_x + 2}] [expr {$bank_x + 2}] 4.0

# ports
foreach {name layer} {COL m3 VREF m3} {
    set at [y $sw($name)]
    port_label $name $layer [expr {$sw_x + 0.2}] [expr {$at - 0.4}] [expr {$sw_x + 1}] [expr {$at + 0.4}]
}
foreach {name tag} {OUT OTA_OUT AZN OTA_AZN} {
    set at [y $ota($name)]
    port_label $tag m3 [expr {$ota_w - 1}] [expr {$at - 0.4}] [expr {$ota_w - 0.2}] [expr {$at + 0.4}]
}
set at [y $sw(OUT)]
port_label OUT m3 [expr {$right - 1}] [expr {$at - 0.4}] [expr {$right - 0.2}] [expr {$at + 0.4}]
set at [y $sw(CB)]
port_label CB m3 [expr {$right - 1}] [expr {$at - 0.4}] [expr {$right - 0.2}] [expr {$at + 0.4}]
set at [expr {$bank_y + [y $bank(AZN)]}]
port_label AZN m7 $bank_x [expr {$at - 2}] [expr {$bank_x + 2}] [expr {$at + 2}]
foreach name {AZ AZB IBIAS} {
    lassign $ota($name) x at
    port_label $name m3 [expr {$x - 0.2}] [expr {$at - 0.4}] [expr {$x + 0.2}] [expr {$at + 0.4}]
}
foreach name {RST RSTB CREF CREFB RNG RNGB} {
    lassign $sw($name) x at
    set x [expr {$sw_x + $x}]
    port_label $name m2 [expr {$x - 0.1}] [expr {$at - 0.4}] [expr {$x + 0.1}] [expr {$at + 0.4}]
}
port_label VSS m1 0 0 [expr {$ota_w - 1}] 1.0
port_label VDD m2 0 [expr {$ota_h - 1}] [expr {$ota_w - 1}] $ota_h

select top cell
puts "fbi_core bbox [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/fbi_core.gds
