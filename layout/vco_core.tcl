# VCO core layout

set root [pwd]
set out $root/build/layout
file mkdir $out

# Read device sizes from the netlisted schematics
proc spice_um {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {return [expr {double($number)}]}
    if {[regexp {^[-0-9.eE+]+$} $value]} {return [expr {$value * 1e6}]}
    error "cannot read the size '$value'"
}

proc read_cell {cell} {
    global root sizes
    set path $root/build/cells/$cell.spice
    if {![file exists $path]} {error "missing netlist $path: run make netlists"}
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set params [dict create]
        set nets {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {dict set params [string tolower $key] $value} else {lappend nets $word}
        }
        set sizes($cell,$name) [dict merge $params [dict create model [lindex $nets end] nets [lrange $nets 0 end-1]]]
    }
    close $handle
}

proc size {cell name key} {
    global sizes
    if {![info exists sizes($cell,$name)]} {error "device $name is missing from $cell"}
    if {![dict exists $sizes($cell,$name) $key]} {error "device $name of $cell has no $key"}
    set value [dict get $sizes($cell,$name) $key]
    if {$key in {w l}} {return [spice_um $value]}
    return $value
}

proc count {cell pattern} {
    set found [llength [array names ::sizes $cell,$pattern]]
    if {$found == 0} {error "no device $pattern in $cell"}
    return $found
}

foreach cell {vco_pair vco_tail vco_varactor vco_band_bank} {read_cell $cell}
units microns

# Drawing helpers (micrometres). Magic fills every via area with as many cuts as fit.
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc grown {layer x1 y1 x2 y2 grow} {
    rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
}

proc via {cut x1 y1 x2 y2} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5 via6 metal6} $cut]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7} $cut]
    grown $lower $x1 $y1 $x2 $y2 0.05
    grown $upper $x1 $y1 $x2 $y2 [expr {$cut eq "via5" ? 0.35 : 0.05}]
    rect $cut $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i 2} {
        via [lindex $layers [expr {$i + 1}]] $x1 $y1 $x2 $y2
    }
}

# Bars and stacks by their centre, on one layer or several
proc hbar {layers x1 x2 y width} {
    foreach layer $layers {rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]}
}

proc vbar {layers x y1 y2 width} {
    foreach layer $layers {rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]}
}

proc spot {from to x y {half 0.25} {half_y ""}} {
    if {$half_y eq ""} {set half_y $half}
    stack $from $to [expr {$x - $half}] [expr {$y - $half_y}] [expr {$x + $half}] [expr {$y + $half_y}]
}

proc pin {name layer x1 y1 x2 y2} {probe $name $layer $x1 $y1 $x2 $y2 1}

proc probe {net layer x1 y1 x2 y2 {port 0}} {
    if {$port} {rect $layer $x1 $y1 $x2 $y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    if {$port} {port make}
}

proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {grown nwell $x1 $y1 $x2 $y2 0.7}
    grown ${kind}sd $x1 $y1 $x2 $y2 [expr {$kind eq "n" ? 0.4 : 0.07}]
    rect ${kind}sc $x1 $y1 $x2 $y2
    grown metal1 $x1 $y1 $x2 $y2 0.05
}

# Generated device cells, with their outline
proc device {kind args} {
    global outline
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    if {![info exists outline($cell)]} {
        set current [cellname list self]
        load $cell
        select top cell
        set outline($cell) [box values]
        load $current
    }
    return $cell
}

proc mos {kind w l nf {strips 100}} {
    set cell [device $kind w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 topc 1 botc [expr {$nf > 1}] viasrc $strips viadrn $strips]
    set ::params($cell) [list $kind $w $l $nf $strips]
    return $cell
}

# Row of MOS units {cell a b g}, with a on the even (outer) strips, b on the odd ones
# and an M3 bus per net of buses, over the devices or, with below, under them
proc mos_row {units x0 y pitch buses width {below 0} {gate_mode auto}} {
    global outline params
    set n [llength $buses]
    set half 0.0
    foreach unit $units {
        lassign $outline([lindex $unit 0]) x1 y1 x2 y2
        set half [expr {max($half, ($y2 - $y1) / 2.0)}]
    }
    set span [expr {$half - 1.1}]
    set busy [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict set busy [lindex $buses $i] [expr {$below ? $y - $half - 0.3 - $width / 2 - $i * ($width + 0.5) : $y - $span + ($i + 0.5) * (2.0 * $span / $n)}]
    }
    set rail ""
    set xc $x0
    set centers {}
    set left [expr {$x0 - $pitch / 2.0}]
    foreach unit $units {
        lassign $unit cell a b g
        lassign $params($cell) kind w l nf strips
        set p [expr {$l + 0.38}]
        lassign $outline($cell) x1 y1 x2 y2
        # The thick-oxide outline reaches 0.25 um past the gate contacts
        set gate [expr {$y + ($y2 - $y1) / 2.0 - 0.15 - ([string match *hv* $kind] ? 0.25 : 0.0)}]
        place $cell $xc $y
        lappend centers $xc
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $p}]
            set yb [dict get $busy [expr {$k % 2 == 0 ? $a : $b}]]
            if {$below} {rect metal2 [expr {$xs - 0.1}] [expr {$yb - 0.2}] [expr {$xs + 0.1}] [expr {$y - $w / 2.0 + 0.5}]}
            foreach cut [expr {$strips == 0 ? {via2 via1} : {via2}}] {
                via $cut [expr {$xs - 0.1}] [expr {$yb - $width / 2 + 0.1}] [expr {$xs + 0.1}] [expr {$yb + $width / 2 - 0.1}]
            }
        }
        set g1 [expr {$nf == 1 ? $xc - 0.35 : $xc - ($nf / 2.0 - 0.5) * $p - 0.1}]
        set g2 [expr {$nf == 1 ? $xc + 0.35 : $xc + ($nf / 2.0 - 0.5) * $p + 0.1}]
        set under [expr {2 * $y - $gate}]
        rect metal1 $g1 [expr {$gate - 0.105}] $g2 [expr {$gate + 0.45}]
        if {$nf > 1} {rect metal1 $g1 [expr {$under - 0.45}] $g2 [expr {$under + 0.105}]}
        if {$gate_mode eq "rails"} {
            foreach yr [list [expr {$gate + 0.3}] [expr {$under - 0.3}]] {stack metal1 metal4 [expr {$g1 + 0.05}] [expr {$yr - 0.1}] [expr {$g2 - 0.05}] [expr {$yr + 0.1}]}
            set yb [dict get $busy $g]
            set bar [expr {$pitch > 9.0 ? 1.0 : 0.5}]
            rect metal4 [expr {$xc - $bar}] [expr {$under - 0.45}] [expr {$xc + $bar}] [expr {$gate + 0.45}]
            via via3 [expr {$xc - $bar + 0.05}] [expr {$yb - $width / 2 + 0.1}] [expr {$xc + $bar - 0.05}] [expr {$yb + $width / 2 - 0.1}]
        } elseif {$gate_mode eq "stack" || [dict exists $busy $g]} {
            stack metal1 metal4 [expr {$xc - 0.3}] [expr {$gate + 0.2}] [expr {$xc + 0.3}] [expr {$gate + 0.4}]
            if {$gate_mode ne "stack"} {
                set yb [dict get $busy $g]
                rect metal4 [expr {$xc - 0.35}] [expr {$yb - 0.35}] [expr {$xc + 0.35}] [expr {$gate + 0.45}]
                spot metal3 metal4 $xc $yb
            }
        } else {
            via via1 [expr {$g1 + 0.05}] [expr {$gate + 0.2}] [expr {$g2 - 0.05}] [expr {$gate + 0.4}]
            set rail $g
        }
        set xc [expr {$xc + $pitch}]
    }
    set right [expr {$xc - $pitch / 2.0}]
    dict for {net yb} $busy {hbar metal3 $left $right $yb $width}
    if {$rail ne ""} {rect metal2 $left [expr {$gate + 0.15}] $right [expr {$gate + 0.45}]}
    return [dict create left $left right $right busy $busy gate $gate rail $rail top [expr {$y + $half}] bottom [expr {$below ? [dict get $busy [lindex $buses end]] - $width / 2 : $y - $half}] centers $centers half $half]
}

# Resistor pieces in series, with stacks up to M3 on the pieces listed in heads
proc resistor_chain {cell x0 step y length segments {heads {}}} {
    for {set j 0} {$j < $segments} {incr j} {
        place $cell [expr {$x0 + $j * $step}] $y
        if {$j == $segments - 1} break
        set x1 [expr {$x0 + $j * $step}]
        set x2 [expr {$x1 + $step}]
        set side [expr {$j % 2 ? -1 : 1}]
        set y1 [expr {$y + $side * ($length / 2 + 0.05)}]
        set y2 [expr {$y + $side * ($length / 2 + 0.385)}]
        rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {min($y1, $y2)}] [expr {max($x1, $x2) + 0.23}] [expr {max($y1, $y2)}]
    }
    set y_head [expr {$y - $length / 2 - 0.33}]
    foreach j $heads {
        set x [expr {$x0 + $j * $step}]
        stack metal1 metal3 [expr {$x - 0.18}] $y_head [expr {$x + 0.18}] [expr {$y_head + 0.23}]
    }
    return $y_head
}

# Draw the varactor with the KLayout PCell, because Magic's SVaricap fails Cnt.j, Gat.f and NW.e1
set script [open $out/varactor.py w]
puts $script "import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('varactor_unit')
unit = layout.create_cell('SVaricap', 'SG13_dev', {'w': '[size vco_varactor CV1 w]u', 'l': '[size vco_varactor CV1 l]u', 'Nx': [size vco_varactor CV1 nx]})
top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans()))
layout.write('$out/varactor.gds')"
close $script
exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $out/varactor.py
gds readonly true
gds read $out/varactor.gds

# Band bias cell, with the band lines running up to y = 4 and the off lines to y = 11
cellname create band_bias
load band_bias
set band_x {band0 -4.0 band1 0.0 band2 4.0}
set off_x {off0 20.7 off1 21.9 off2 23.1}
set inverters_n {}
set inverters_p {}
foreach band {band0 band1 band2} {
    for {set k 0} {[info exists sizes(vco_band_bank,MNI$k)]} {incr k} {
        if {[lindex [size vco_band_bank MNI$k nets] 1] ne $band} continue
        set off [lindex [size vco_band_bank MNI$k nets] 0]
        lappend inverters_n [list [mos sg13_lv_nmos [size vco_band_bank MNI$k w] [size vco_band_bank MNI$k l] [size vco_band_bank MNI$k ng]] vss $off $band]
        lappend inverters_p [list [mos sg13_lv_pmos [size vco_band_bank MPI$k w] [size vco_band_bank MPI$k l] [size vco_band_bank MPI$k ng]] [lindex [size vco_band_bank MPI$k nets] 2] $off $band]
    }
    if {[lsearch -index 3 $inverters_n $band] < 0} {error "no inverter drives $band"}
}
set offs {off0 off1 off2}
set y_n -4.0
set row_n [mos_row $inverters_n -4.0 $y_n 4.0 [list vss {*}$offs] 0.5 1 stack]
set y_p [expr {[dict get $row_n bottom] - 4.0}]
set level [lindex $inverters_p 0 1]
set row_p [mos_row $inverters_p -4.0 $y_p 4.0 [list $level {*}$offs] 0.5 1 stack]
tap p -8.8 [expr {$y_n + 2.6}] 8.8 [expr {$y_n + 2.9}]
foreach row [list $row_n $row_p] supply [list vss $level] {
    dict for {net yb} [dict get $row busy] {
        if {$net eq $supply} {
            hbar metal3 -8.8 8.8 $yb 0.5
        } else {
            hbar metal3 -0.3 [expr {[dict get $off_x $net] + 0.3}] $yb 0.5
            spot metal3 metal4 [dict get $off_x $net] $yb 0.25 0.2
        }
    }
}
foreach x {-8.5 8.5} {
    rect metal1 [expr {$x - 0.3}] [expr {$y_n - 8.0}] [expr {$x + 0.3}] [expr {$y_n + 2.9}]
    spot metal1 metal3 $x [dict get $row_n busy vss] 0.25 0.2
}
set inverter_bottom [expr {[dict get $row_p bottom] - 2.5}]
foreach {x1 x2} {-8.8 8.8 -17.3 -8.8} {tap n $x1 [expr {$inverter_bottom + 0.5}] $x2 [expr {$inverter_bottom + 1.5}]}
rect nwell -10.0 [expr {$inverter_bottom - 0.5}] 10.0 [expr {$y_p + 3.0}]
rect nwell -18.5 [expr {$inverter_bottom - 0.5}] -9.0 [expr {$inverter_bottom + 2.5}]

set divider [lsort -dictionary [lmap name [array names sizes vco_band_bank,RD*] {lindex [split $name ,] 1}]]
set pieces 2
set piece [expr {[size vco_band_bank RD1 l] / $pieces}]
set resistor [device rppd w [size vco_band_bank RD1 w] l $piece bar 0 guard 0 vias 0]
set count [expr {[llength $divider] * $pieces}]
set x_div [expr {-($count - 1.0)}]
set taps [expr {[lsearch -exact [lmap name $divider {lindex [size vco_band_bank $name nets] 1}] $level] + 1}]
set y_head [resistor_chain $resistor $x_div 2.0 [expr {$inverter_bottom - 6.0 - $piece / 2}] $piece $count [list 0 [expr {$taps * $pieces - 1}] [expr {$count - 1}]]]
set y_rail [expr {$y_head - 3.0}]
set x_tap [expr {$x_div + 2.0 * ($taps * $pieces - 1)}]
set x_end [expr {$x_div + 2.0 * ($count - 1)}]
via via3 [expr {$x_tap - 0.18}] $y_head [expr {$x_tap + 0.18}] [expr {$y_head + 0.23}]
rect metal4 [expr {$x_tap - 0.3}] [expr {$y_rail - 8.0}] [expr {$x_tap + 0.3}] [expr {[dict get $row_p busy $level] + 0.25}]
spot metal3 metal4 $x_tap [dict get $row_p busy $level] 0.25 0.2
rect metal3 [expr {$x_div - 0.3}] [expr {$y_rail - 0.3}] [expr {$x_div + 0.3}] [expr {$y_head + 0.28}]
rect metal3 [expr {$x_end - 0.3}] [expr {$y_rail - 2.3}] [expr {$x_end + 0.3}] [expr {$y_head + 0.28}]
rect metal3 -45.0 [expr {$y_rail - 0.3}] [expr {$x_div + 0.3}] [expr {$y_rail + 0.3}]
rect metal3 6.7 [expr {$y_rail - 2.3}] 45.0 [expr {$y_rail - 1.7}]
set y_vss [dict get $row_n busy vss]
rect metal4 6.7 [expr {$y_rail - 2.3}] 7.3 [expr {$y_vss + 0.25}]
via via3 6.75 [expr {$y_rail - 2.25}] 7.25 [expr {$y_rail - 1.75}]
spot metal3 metal4 7.0 $y_vss 0.25 0.2
rect metal1 -17.6 $y_rail -17.0 [expr {$inverter_bottom + 1.5}]
stack metal1 metal3 -17.55 [expr {$y_rail - 0.25}] -17.05 [expr {$y_rail + 0.25}]

set capacitor [device cap_cmim w [size vco_band_bank CD w] l [size vco_band_bank CD l]]
if {[lindex [size vco_band_bank CD nets] 0] ne $level} {error "CD must have its top plate on $level"}
set x_cap 31.0
set y_cap [expr {$y_rail - 2.0}]
set cap_half [expr {[size vco_band_bank CD w] / 2}]
place $capacitor $x_cap $y_cap
set xv [expr {$x_cap - $cap_half - 1.4}]
stack metal3 metal5 $xv [expr {$y_cap - 0.3}] [expr {$xv + 0.5}] [expr {$y_cap + 0.3}]
rect metal5 [expr {$xv - 0.05}] [expr {$y_cap - 0.45}] [expr {$x_cap - $cap_half}] [expr {$y_cap + 0.45}]
rect metal6 [expr {$x_tap - 0.8}] [expr {$y_cap - 5.0}] $x_cap [expr {$y_cap - 2.0}]
stack metal4 metal6 [expr {$x_tap - 0.5}] [expr {$y_cap - 4.5}] [expr {$x_tap + 0.5}] [expr {$y_cap - 3.5}]
dict for {band xb} $band_x {vbar metal4 $xb [expr {$inverter_bottom - 3.0}] 4.0 0.5}
dict for {off xo} $off_x {vbar metal4 $xo [expr {[dict get $row_p busy $off] - 0.3}] 11.0 0.5}
set bias_ports [dict create vdd [list -45.0 $y_rail] vss [list 45.0 [expr {$y_rail - 2.0}]] band_low [expr {$inverter_bottom - 2.5}]]

cellname create vco_core
load vco_core

# Tank stripes on TopMetal2 from the coil pins at the bottom edge, x = 0 on the axis.
# Each row of tank devices has a TopMetal1 bar per net, tied by TopVia2 to its stripes.
set capacitor [device cap_cmim w [size vco_band_bank CP1 w] l [size vco_band_bank CP1 l]]
set cap [expr {[lindex $outline($capacitor) 2] - [lindex $outline($capacitor) 0]}]
set plate [expr {[size vco_band_bank CP1 w] / 2.0 - 0.8}]
set ng [size vco_band_bank MS1 ng]
set switch [mos sg13_lv_nmos [expr {[size vco_band_bank MS1 w] / $ng}] [size vco_band_bank MS1 l] $ng]
set switch_w [expr {[lindex $outline($switch) 2] - [lindex $outline($switch) 0]}]
set column [expr {$cap + $switch_w + 4.0}]
set stripes {}
for {set k -4} {$k < 4} {incr k} {
    set xc [expr {($k + 0.5) * $column}]
    lappend stripes [expr {$k % 2 == 0 ? "tank_p" : "tank_n"}] [expr {$xc - $cap / 2}] [expr {$xc + $cap / 2}] [expr {$k in {-1 0}}]
}

proc tank_bar {net x1 y1 x2 y2} {
    rect metal6 $x1 $y1 $x2 $y2
    foreach {stripe xl xr tall} $::stripes {
        set a [expr {max($x1, $xl) + 0.5}]
        set b [expr {min($x2, $xr) - 0.5}]
        if {$stripe eq $net && $b - $a >= 1.9} {via via6 $a [expr {$y1 + 0.35}] $b [expr {$y2 - 0.35}]}
    }
}

# Riser from an M3 tank bus to its TopMetal1 bar
proc riser {x bus bar} {
    stack metal3 metal5 [expr {$x - 0.95}] [expr {$bus - 0.5}] [expr {$x + 0.95}] [expr {$bus + 0.5}]
    rect metal5 [expr {$x - 1.0}] [expr {min($bus, $bar) - 0.55}] [expr {$x + 1.0}] [expr {max($bus, $bar) + 0.55}]
    via via5 [expr {$x - 0.85}] [expr {$bar - 0.4}] [expr {$x + 0.85}] [expr {$bar + 0.4}]
}

# Drop from a bank part to a channel track
proc drop {x y1 track} {
    lassign [dict get $::tracks $track] yt layer
    vbar metal2 $x $y1 $yt 0.4
    spot metal2 $layer $x $yt 0.15
}

# Bank rows: band2 at slots -3 -1 1 3, then band0 at 0 and band1 at -3 and 3. A unit's caps sit
# half a column either side of its switch, tank_p on the left except on the axis.
set by_band [dict create band0 {} band1 {} band2 {}]
for {set unit 1} {$unit <= [count vco_band_bank MS*]} {incr unit} {
    dict lappend by_band [lindex [size vco_band_bank MS$unit nets] 1] $unit
    foreach name [list CP$unit CN$unit] net {tank_p tank_n} {
        if {[size vco_band_bank $name w] != [size vco_band_bank CP1 w] || [size vco_band_bank $name l] != [size vco_band_bank CP1 l]} {error "$name differs from CP1 in size"}
        if {[lindex [size vco_band_bank $name nets] 0] ne $net} {error "$name must have its top plate on $net"}
    }
    if {[size vco_band_bank MS$unit w] != [size vco_band_bank MS1 w] || [size vco_band_bank MS$unit ng] != $ng} {error "MS$unit differs from MS1"}
}
if {[lmap band {band0 band1 band2} {llength [dict get $by_band $band]}] ne {1 2 4}} {error "the bank is drawn for 1, 2 and 4 units on band0, band1 and band2"}
set y1 [expr {22.0 + $cap / 2}]
set y2 [expr {$y1 + $cap + 8.0}]
set bank_top [expr {$y2 + $cap / 2 + 11.6}]

# Channel tracks between the rows, from the verticals on the left to the last drop
set tracks [dict create]
set x_vertical [dict create]
foreach net {off2 band2 vss band0 off0 band1 off1} layer {metal3 metal4 metal3 metal4 metal3 metal4 metal3} k {0 1 2 3 4 5 6} {
    set yt [expr {$y1 + $cap / 2 + 1.0 + $k}]
    set xv [expr {-4.0 * $column - 8.0 + 0.5 + $k}]
    dict set tracks $net [list $yt $layer]
    dict set x_vertical $net $xv
    hbar $layer [expr {$xv - 0.25}] [expr {$net eq "vss" ? 4.0 * $column + 4.5 : 4.0 * $column - 6.0}] $yt 0.5
}

set chain_l [size vco_band_bank RP1 l]
set segments [expr {int(ceil($chain_l / ($cap - 1.5)))}]
if {$segments % 2 == 0} {incr segments}
set resistor [device rppd w [size vco_band_bank RP1 w] l [expr {$chain_l / $segments}] bar 0 guard 0 vias 0]
set length [expr {$chain_l / $segments}]

proc bank_unit {unit slot y row} {
    global column cap switch switch_w resistor segments length plate
    lassign [size vco_band_bank MS$unit nets] a band c
    set off [lindex [size vco_band_bank RP$unit nets] 1]
    set xs [expr {$slot * $column}]
    set side [expr {$slot == 0 ? 1 : -1}]
    set x_a [expr {$xs + $side * $column / 2}]
    set x_c [expr {$xs - $side * $column / 2}]
    set ys [expr {$row == 1 ? $y + $cap / 2 - 4.5 : $y - $cap / 2 + 4.5}]
    set pitch [expr {$switch_w + 1.0}]
    set sw [mos_row [list [list $switch $a $c $band]] $xs $ys $pitch [list $a $c] 1.0]

    # Caps with TopVia2 arrays on their plates, bias resistors under them
    foreach node [list $a $c] xcap [list $x_a $x_c] {
        place $::capacitor $xcap $y
        via via6 [expr {$xcap - $plate + 0.3}] [expr {$y - $plate + 0.3}] [expr {$xcap + $plate - 0.3}] [expr {$y + $plate - 0.3}]
        set dir [expr {$xcap > $xs ? 1 : -1}]
        set yb [dict get $sw busy $node]
        set inner [expr {$xcap - $dir * $cap / 2}]
        set far [expr {$xs - $dir * $pitch / 2}]
        hbar metal4 $far [expr {$inner + $dir * 5.0}] $yb 1.1
        via via3 [expr {min($far, $inner) + 0.1}] [expr {$yb - 0.45}] [expr {max($far, $inner) - 0.1}] [expr {$yb + 0.45}]
        hbar metal3 $far [expr {$inner + $dir * 5.0}] $yb 1.0
        stack metal3 metal5 [expr {min($inner + 0.5 * $dir, $inner + 5.0 * $dir)}] [expr {$yb - 0.45}] [expr {max($inner + 0.5 * $dir, $inner + 5.0 * $dir)}] [expr {$yb + 0.45}]

        set x0 [expr {$xcap - ($segments - 1)}]
        resistor_chain $resistor $x0 2.0 $y $length $segments
        set low [expr {$y - $length / 2 - 0.33}]
        set high [expr {$y + $length / 2 + 0.1}]
        set x_end [expr {$x0 + 2.0 * ($segments - 1)}]
        lassign [expr {$row == 1 ? [list $x0 $low $x_end $high] : [list $x_end $high $x0 $low]}] x_stack y_stack x_drop y_drop
        stack metal1 metal5 [expr {$x_stack - 0.18}] $y_stack [expr {$x_stack + 0.18}] [expr {$y_stack + 0.23}]
        via via1 [expr {$x_drop - 0.18}] $y_drop [expr {$x_drop + 0.18}] [expr {$y_drop + 0.23}]
        drop $x_drop [expr {$y_drop + 0.1}] $off
    }

    # Substrate tie beside the switch and the gate rail, both to the channel
    set half [dict get $sw half]
    set x_tie [expr {$xs - $column / 2 + $cap / 2 + 0.7}]
    set x_gate [expr {$xs + $column / 2 - $cap / 2 - 0.7}]
    set rail [expr {[dict get $sw gate] + 0.3}]
    set y_tie [expr {$row == 1 ? $ys - $half - 1.2 : $ys + $half + 1.4}]
    if {$row == 2} {rect metal2 $xs [expr {$rail - 0.15}] [expr {$x_gate + 0.2}] [expr {$rail + 0.15}]}
    drop [expr {$row == 1 ? $xs + 4.0 : $x_gate}] $rail $band
    tap p [expr {$xs - $switch_w / 2}] [expr {$y_tie - 0.15}] [expr {$xs + $switch_w / 2}] [expr {$y_tie + 0.15}]
    rect metal1 [expr {$x_tie - 0.25}] [expr {$y_tie - 0.2}] [expr {$xs - $switch_w / 2}] [expr {$y_tie + 0.2}]
    spot metal1 metal2 $x_tie $y_tie 0.15 0.1
    drop $x_tie $y_tie vss
    return [list $a [expr {$x_a - $side * $cap / 2 + $side * 2.0}] [dict get $sw busy $a] $c [expr {$x_c + $side * $cap / 2 - $side * 2.0}] [dict get $sw busy $c]]
}

set bank_probes {}
foreach unit [dict get $by_band band2] slot {-3 -1 1 3} {lappend bank_probes $unit [bank_unit $unit $slot $y1 1]}
foreach unit [concat [dict get $by_band band0] [dict get $by_band band1]] slot {0 -3 3} {lappend bank_probes $unit [bank_unit $unit $slot $y2 2]}

# TopMetal1 bars below the bank, each from its net's first stripe to its last
foreach net {tank_p tank_n} y {0.5 12.5} first {-4 -3} last {2 3} {
    tank_bar $net [expr {($first + 0.5) * $column - $cap / 2}] $y [expr {($last + 0.5) * $column + $cap / 2}] [expr {$y + 8.0}]
}

# Narrow the pin stripes above the bank to their inner 15 um, where less current flows
set bank_stripes $stripes
set stripes {}
foreach {net xl xr tall} $bank_stripes {
    if {$tall && $xl < 0} {set xl [expr {$xr - 15.0}]}
    if {$tall && $xl > 0} {set xr [expr {$xl + 15.0}]}
    lappend stripes $net $xl $xr $tall
}

# Varactor rows of four a side, mirrored about the axis and flipped every other row so
# that neighbouring rows share a gate bar (tank_p under row 0)
set varactors [count vco_varactor CV*]
if {$varactors % 2} {error "the varactor count $varactors is odd"}
set per_row 4
set var_y0 [expr {$bank_top + 3.4}]
set var_pitch_y 16.0
set var_rows [expr {($varactors / 2 + $per_row - 1) / $per_row}]
set edges {}
for {set row 0} {$row < $var_rows} {incr row} {
    set y [expr {$var_y0 + $row * $var_pitch_y}]
    set cells [expr {min($per_row, $varactors / 2 - $row * $per_row)}]
    for {set i 0} {$i < $cells} {incr i} {
        set x [expr {-1.0 - 12.05 - $i * 13.55}]
        set y_place [expr {$row % 2 ? $y + 10.77 : $y}]
        place varactor_unit $x $y_place [expr {$row % 2 ? "v" : 0}]
        place varactor_unit [expr {-$x}] $y_place [expr {$row % 2 ? 180 : "h"}]
        foreach x1 [list $x [expr {-$x - 12.05}]] {
            foreach yc {0.04 10.53} low {-1.55 10.28} high {0.35 12.15} cut {-1.2 10.4} {
                via via1 [expr {$x1 + 0.8}] [expr {$y + $yc}] [expr {$x1 + 11.25}] [expr {$y + $yc + 0.2}]
                rect metal2 [expr {$x1 + 0.75}] [expr {$y + $low}] [expr {$x1 + 11.3}] [expr {$y + $high}]
                foreach xr [list [expr {$x1 + 2.0}] [expr {$x1 + 5.65}] [expr {$x1 + 9.3}]] {
                    stack metal2 metal5 [expr {$xr - 1.0}] [expr {$y + $low + 0.1}] [expr {$xr + 1.0}] [expr {$y + $high - 0.1}]
                    via via5 [expr {$xr - 0.9}] [expr {$y + $cut}] [expr {$xr + 0.9}] [expr {$y + $cut + 1.4}]
                }
            }
        }
        foreach {x1 x2} [list [expr {$x + 0.29}] [expr {$x + 0.49}] [expr {-$x - 0.49}] [expr {-$x - 0.29}]] {
            stack metal1 metal3 $x1 [expr {$y + 5.0}] $x2 [expr {$y + 5.77}]
        }
    }
    set edge [expr {-1.0 - 12.05 - ($cells - 1) * 13.55}]
    lappend edges $edge
    rect metal3 [expr {$edge + 0.2}] [expr {$y + 5.1}] [expr {-$edge - 0.2}] [expr {$y + 5.67}]
    via via3 -0.25 [expr {$y + 5.14}] 0.25 [expr {$y + 5.63}]
}

# Gate bars below the first row, between the rows and above the last
for {set row 0} {$row <= $var_rows} {incr row} {
    set y [expr {$var_y0 + $row * $var_pitch_y}]
    set net [expr {$row % 2 ? "tank_n" : "tank_p"}]
    set edge [lindex [lsort -real [lrange $edges [expr {max($row - 1, 0)}] $row]] 0]
    set low [expr {$row == 0 ? $y - 1.6 : $y - 6.0}]
    set high [expr {$row == $var_rows ? $y - 3.2 : $y + 1.2}]
    tank_bar $net [expr {$edge - 0.5}] $low [expr {-$edge + 0.5}] $high
}
set var_top [expr {$var_y0 + ($var_rows - 1) * $var_pitch_y + 12.2}]
rect metal4 -0.4 [expr {$var_y0 + 4.0}] 0.4 $var_top

# Cross-coupled pairs, four units a device in common centroid with dummies at the ends
proc pair_rows {kind device1 device2 source y0} {
    global source_columns
    set ng [size vco_pair $device1 ng]
    if {$ng % 4 || $ng != [size vco_pair $device2 ng]} {error "$device1 and $device2 need equal fingers, a multiple of 4"}
    set finger [expr {[size vco_pair $device1 w] / $ng}]
    set length [size vco_pair $device1 l]
    set nf [expr {$ng / 4}]
    # Keep Metal2 off the unit strips but at their bus, because it doubles the drain-source capacitance
    set unit [mos $kind $finger $length $nf 0]
    set a [list $unit $source tank_p tank_n]
    set b [list $unit $source tank_n tank_p]
    set d [list [mos $kind $finger $length 2] $source $source $source]
    set pitch [expr {$nf * ($length + 0.38) + 2.0}]
    set x0 [expr {-2.5 * $pitch}]
    set height [expr {$finger + 3.0}]
    set rows {}
    foreach order [list [list $d $a $b $b $a $d] [list $d $b $a $a $b $d]] y [list $y0 [expr {$y0 + $height}]] lower {tank_p tank_n} {
        set upper [expr {$lower eq "tank_p" ? "tank_n" : "tank_p"}]
        set row [mos_row $order $x0 $y $pitch [list $lower $source $upper] 1.2 0 rails]
        lappend rows $row
        lappend ::source_y($source) [dict get $row busy $source]
        foreach key {left right half} {set $key [dict get $row $key]}

        # Tank bars over the row's halves, tank_n inner so that the bars facing across the middle tie match
        set inner [expr {max(0.85, $half - 2.55)}]
        set bar($lower) [expr {$y - ($half + 0.1 + $inner) / 2}]
        set bar($upper) [expr {$y + ($half + 0.1 + $inner) / 2}]
        tank_bar $lower $left [expr {$y - $half - 0.1}] $right [expr {$y - $inner}]
        tank_bar $upper $left [expr {$y + $inner}] $right [expr {$y + $half + 0.1}]
        foreach xc [lrange [dict get $row centers] 0 end-1] {
            set xz [expr {$xc + $pitch / 2}]
            riser [expr {$xz - 1.25}] [dict get $row busy tank_p] $bar(tank_p)
            riser [expr {$xz + 1.25}] [dict get $row busy tank_n] $bar(tank_n)
        }

        # Feed each gate bar straight from the tank bar over it as well
        foreach xc [dict get $row centers] unit $order {
            set gate [lindex $unit 3]
            if {$gate ni [list $lower $upper]} continue
            set low [expr {$gate eq $lower ? $y - $half + 0.65 : $y + $inner + 0.35}]
            set high [expr {$gate eq $lower ? $y - $inner - 0.35 : $y + $half - 0.65}]
            stack metal4 metal5 [expr {$xc - 0.4}] $low [expr {$xc + 0.4}] $high
            via via5 [expr {$xc - 0.35}] $low [expr {$xc + 0.35}] $high
        }
        if {$source eq "vss"} {
            set yb [dict get $row busy vss]
            for {set k 0} {$k <= 6} {incr k} {
                set xz [expr {$left + $k * $pitch}]
                dict set source_columns $xz $yb
                via via2 [expr {$xz - 0.4}] [expr {$yb - 0.5}] [expr {$xz + 0.4}] [expr {$yb + 0.5}]
            }
        } else {
            set yb [dict get $row busy $source]
            rect metal3 [expr {$left - 1.4}] [expr {$yb - 0.6}] [expr {$right + 1.4}] [expr {$yb + 0.6}]
            foreach x [list [expr {$left - 1.0}] [expr {$right + 1.0}]] {spot metal1 metal3 $x $yb 0.3}
        }
    }

    # Body ties above, between and below the rows, joined at both ends
    set left [expr {[dict get [lindex $rows 0] left] - 1.0}]
    set right [expr {[dict get [lindex $rows 0] right] + 1.0}]
    set ties [list [expr {$y0 - $height / 2}] [expr {$y0 + $height / 2}] [expr {$y0 + 1.5 * $height}]]
    foreach y $ties {tap [expr {$kind eq "sg13_lv_nmos" ? "p" : "n"}] $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]}
    set rail [expr {$kind eq "sg13_lv_nmos" ? 1.0 : 0.3}]
    foreach x [list $left $right] {rect metal1 [expr {$x - $rail}] [lindex $ties 0] [expr {$x + $rail}] [lindex $ties end]}
    if {$kind ne "sg13_lv_nmos"} {rect nwell [expr {$left - 1.0}] [expr {[lindex $ties 0] - 1.0}] [expr {$right + 1.0}] [expr {[lindex $ties end] + 1.0}]}
    return [list [expr {$left - $rail}] [expr {[lindex $ties 0] - 1.0}] [expr {$right + $rail}] [expr {[lindex $ties end] + 1.0}] $ties]
}

# Carry the NMOS source current on Metal2 columns between the units down to the vss strip
set source_columns [dict create]
set y_vss_strip [expr {$var_top + 2.1}]
set nmos_box [pair_rows sg13_lv_nmos MN1 MN2 vss [expr {$y_vss_strip + 2.5 + ([size vco_pair MN1 w] / [size vco_pair MN1 ng] + 3.0) / 2}]]
dict for {xz yb} $source_columns {
    vbar metal2 $xz [expr {$y_vss_strip - 1.5}] [expr {$yb + 0.6}] 1.0
    foreach y [lindex $nmos_box 4] {spot metal1 metal2 $xz $y 0.4 0.1}
}
stack metal2 metal5 [expr {[lindex $nmos_box 0] - 1.0}] [expr {$y_vss_strip - 1.5}] [expr {4.0 * $column + 4.5}] [expr {$y_vss_strip + 1.5}]
set pmos_box [pair_rows sg13_lv_pmos MP1 MP2 top [expr {[lindex $nmos_box 3] + 6.0}]]

# vss from the strip down to the bank's channel on the right
set x_vss [expr {4.0 * $column + 3.5}]
vbar metal4 $x_vss [lindex [dict get $tracks vss] 0] $y_vss_strip 1.6
spot metal3 metal4 $x_vss [lindex [dict get $tracks vss] 0] 0.7 0.2

# TopMetal2 stripes and the coil pins
foreach {net xl xr tall} $bank_stripes {net xn1 xn2 -} $stripes {
    rect metal7 $xl 0.0 $xr $bank_top
    if {$tall} {rect metal7 $xn1 $bank_top $xn2 [lindex $pmos_box 3]}
}
foreach {net xl xr tall} [lrange $bank_stripes 12 19] {pin $net metal7 $xl 0.0 $xr 3.0}

# Band bias behind the bank on the left, turned over so its lines run down
set bias_x [expr {-3.0 * $column + 8.7}]
set bias_y [expr {$bank_top + 12.0}]
place band_bias $bias_x $bias_y 180
set jog_y [expr {$bank_top - 0.5}]
foreach net {band0 band1 band2 off0 off1 off2} {
    set xv [dict get $x_vertical $net]
    set xl [expr {$bias_x - [dict get [dict merge $band_x $off_x] $net]}]
    drop $xv $jog_y $net
    hbar metal3 $xv $xl $jog_y 0.5
    vbar metal4 $xl $jog_y [expr {$bias_y - ([string match band* $net] ? 4.0 : 11.0)}] 0.5
    spot metal2 metal3 $xv $jog_y 0.15
    spot metal3 metal4 $xl $jog_y 0.2
    set jog_y [expr {$jog_y - 1.0}]
}
lassign [dict get $bias_ports vss] xb yb
set xv [dict get $x_vertical vss]
set y_bias_vss [expr {$bias_y - $yb}]
drop $xv $y_bias_vss vss
hbar metal3 $xv [expr {$bias_x - $xb}] $y_bias_vss 0.6
spot metal2 metal3 $xv $y_bias_vss 0.15
lassign [dict get $bias_ports vdd] xb yb
set bias_vdd [list [expr {$bias_x - $xb}] [expr {$bias_y - $yb}]]

# Tail block above the PMOS pair
proc finger {name} {expr {[size vco_tail $name w] / [size vco_tail $name ng]}}

proc units_of {name per} {
    set ng [size vco_tail $name ng]
    if {$ng % $per} {error "$name has $ng fingers, no multiple of $per"}
    return [expr {$ng / $per}]
}

set base [expr {max([lindex $pmos_box 3], $bias_y - ($y_cap - $cap_half - 2.0) + 2.0)}]
set side_vdd 118.0
set side_vss 130.0
set filtered_x -125.0

# Check the thick-oxide devices share one finger
set hv_l [size vco_tail Mtail l]
set hv_w [finger Mtail]
foreach name {Mseg0 Mseg1 Mdiode} {if {[size vco_tail $name l] != $hv_l || [finger $name] != $hv_w} {error "$name differs from Mtail in finger or length"}}
set hv_nf [size vco_tail Mseg0 ng]
set tail_units [units_of Mtail $hv_nf]
if {$tail_units % 2} {error "Mtail needs an even number of $hv_nf-finger units"}
if {[units_of Mseg1 $hv_nf] != 2} {error "Mseg1 must be two $hv_nf-finger units"}
set hv_unit [mos sg13_hv_pmos $hv_w $hv_l $hv_nf]
set diode_nf [expr {[size vco_tail Mdiode ng] / 2}]
if {$diode_nf % 2} {error "Mdiode needs two units of an even finger count"}

# Place the enable and trim switches
set y_enable [expr {$base + 14.5}]
set row_enable [mos_row [list [list [mos sg13_lv_pmos [finger Menable] [size vco_tail Menable l] [size vco_tail Menable ng]] tail_drain top switch_gate]] 0.0 $y_enable 60.0 {top tail_drain} 3.5]
set y_switch [expr {$base + 30.5}]
set switch_rows {}
foreach name {Mswitch1 Mswitch0} xs {-25.0 25.0} {
    lassign [size vco_tail $name nets] drain gate source
    lappend switch_rows [mos_row [list [list [mos sg13_lv_pmos [finger $name] [size vco_tail $name l] [size vco_tail $name ng]] $drain $source $gate]] $xs $y_switch 24.0 [list $drain $source] 3.5]
}
foreach y [list [expr {$base + 6.5}] [expr {$y_enable + 8.0}] [expr {$y_switch + 8.0}]] {tap n -38.0 [expr {$y - 0.15}] 38.0 [expr {$y + 0.15}]}
rect nwell -40.0 [expr {$base + 4.0}] 40.0 [expr {$base + 50.0}]

# Place the thick-oxide rows (tail, segments, diode)
set hv_pitch 115.0
set hv_rows {}
set y [expr {$base + 58.5}]
set plan [lrepeat [expr {$tail_units / 2}] [list $hv_unit tail_drain bias_filtered 2]]
lappend plan [list $hv_unit seg1_drain bias_filtered 2] [list $hv_unit seg0_drain bias_filtered 1] [list [mos sg13_hv_pmos $hv_w $hv_l $diode_nf] bias_diode bias_diode 2]
foreach row $plan {
    lassign $row cell drain gate units
    set x0 [expr {$units == 2 ? -$hv_pitch / 2 : $hv_pitch / 2}]
    lappend hv_rows [mos_row [lrepeat $units [list $cell vdd $drain $gate]] $x0 $y $hv_pitch [list vdd $drain] 3.5]
    set y_diode $y
    set y [expr {$y + 16.0}]
}
set tail_rows [lrange $hv_rows 0 end-3]
lassign [lrange $hv_rows end-2 end] row_seg1 row_seg0 row_diode
set hv_bottom [expr {$base + 50.5}]
set hv_top [expr {$y_diode + 8.0}]
for {set y $hv_bottom} {$y <= $hv_top + 0.1} {set y [expr {$y + 16.0}]} {
    tap n -121.0 [expr {$y - 0.15}] 121.0 [expr {$y + 0.15}]
    foreach x [list -$side_vdd $side_vdd] {spot metal1 metal6 $x $y 0.6}
}
rect nwell -122.0 [expr {$hv_bottom - 1.0}] 122.0 [expr {$hv_top + 1.0}]

# Tie the row supplies and gate rails to the side columns
foreach row $hv_rows {
    set yb [dict get $row busy vdd]
    hbar metal3 -121.0 121.0 $yb 3.5
    foreach x [list -$side_vdd $side_vdd] {spot metal3 metal6 $x $yb 1.5}
    if {[dict get $row rail] ne "bias_filtered"} continue
    set yr [expr {[dict get $row gate] + 0.3}]
    hbar metal2 [expr {$filtered_x - 0.6}] [dict get $row left] $yr 0.3
    spot metal2 metal4 $filtered_x $yr 0.4 0.1
}

# Run the drain spine from the enable switch up through the tail rows
set spine_bottom [dict get $row_enable busy tail_drain]
vbar {metal4 metal5} 0.0 [expr {$spine_bottom - 1.75}] [expr {[dict get [lindex $tail_rows end] busy tail_drain] + 1.75}] 8.0
foreach row [list $row_enable {*}$tail_rows {*}$switch_rows] {spot metal3 metal5 0.0 [dict get $row busy tail_drain] 3.7 1.5}
foreach row $switch_rows xs {-25.0 25.0} {hbar metal3 $xs 0.0 [dict get $row busy tail_drain] 3.5}

# Route the segment drains to their switches
foreach row $switch_rows xs {-25.0 25.0} net {seg1_drain seg0_drain} target [list $row_seg1 $row_seg0] {
    set y1 [dict get $row busy $net]
    set y2 [dict get $target busy $net]
    vbar {metal4 metal5} $xs [expr {$y1 - 1.75}] [expr {$y2 + 1.75}] 4.0
    foreach yb [list $y1 $y2] {spot metal3 metal5 $xs $yb 1.7 1.5}
}

# Strap top from the pair's source buses to the enable switch
set y_top [dict get $row_enable busy top]
foreach side {-1 1} {
    set xs [expr {$side * 32.4}]
    hbar metal3 [expr {$side * 29.0}] [expr {$side * 33.9}] $y_top 3.5
    foreach yb $source_y(top) {
        rect metal3 [expr {$xs - 1.5}] [expr {$yb - 0.4}] [expr {$xs + 1.5}] [expr {$yb + 0.4}]
        stack metal3 metal5 [expr {$xs - 1.4}] [expr {$yb - 0.3}] [expr {$xs + 1.4}] [expr {$yb + 0.3}]
    }
    spot metal3 metal5 $xs $y_top 1.4 1.5
    vbar {metal4 metal5} $xs [expr {[lindex $source_y(top) 0] - 0.45}] [expr {$y_top + 1.75}] 3.0
}

# Place the mirror, its reference and the bypass switch
set mirror [mos sg13_lv_nmos [finger Mmirror] [size vco_tail Mmirror l] [units_of Mmirror 4]]
lassign [size vco_tail Mmirror nets] drain gate
set y [expr {$y_diode + 23.0}]
set mirror_rows {}
foreach k {0 1} {
    lappend mirror_rows [mos_row [lrepeat 2 [list $mirror vss $drain $gate]] -45.5 $y 91.0 [list vss $drain $gate] 2.0]
    set y [expr {$y + 17.0}]
}
set row_reference [mos_row [list [list [mos sg13_lv_nmos [finger Mref] [size vco_tail Mref l] [size vco_tail Mref ng]] vss iref iref]] -45.5 $y 20.0 {vss iref} 3.5]
set y_bypass [expr {$y + 16.0}]
lassign [size vco_tail Mbypass nets] drain gate source
set row_bypass [mos_row [list [list [mos sg13_lv_nmos [finger Mbypass] [size vco_tail Mbypass l] [size vco_tail Mbypass ng]] $drain $source $gate]] 45.5 $y_bypass 30.0 [list $drain $source] 1.2]
set nmos_ties [list [expr {$y_diode + 15.0}] [expr {$y_diode + 31.5}] [expr {$y_diode + 48.5}] [expr {$y_diode + 65.0}] [expr {$y_bypass + 5.5}]]
foreach y $nmos_ties {
    tap p -93.0 [expr {$y - 0.15}] 133.0 [expr {$y + 0.15}]
    spot metal1 metal6 $side_vss $y 0.6
}
foreach row [list {*}$mirror_rows $row_reference] {
    set yb [dict get $row busy vss]
    hbar metal3 [dict get $row left] 133.0 $yb [expr {$row eq $row_reference ? 3.5 : 2.0}]
    stack metal3 metal6 [expr {$side_vss - 1.5}] [expr {$yb - 0.8}] [expr {$side_vss + 1.5}] [expr {$yb + 0.8}]
    set yb [dict get $row busy iref]
    hbar metal3 -96.0 [dict get $row left] $yb 1.0
    spot metal3 metal4 -95.0 $yb 0.3
}
set iref_high [dict get $row_reference busy iref]
vbar metal4 -95.0 [expr {[dict get [lindex $mirror_rows 0] busy iref] - 0.5}] [expr {$iref_high + 2.0}] 1.0

# Raise bias_diode from the diode row to the filter chain
set diode_x 95.0
foreach row [list $row_diode {*}$mirror_rows $row_bypass] {
    set yb [dict get $row busy bias_diode]
    hbar metal3 [expr {min([dict get $row right], 90.0)}] 96.6 $yb [expr {$row eq $row_bypass ? 1.2 : 2.0}]
    stack metal3 metal5 [expr {$diode_x - 1.4}] [expr {$yb - 0.4}] [expr {$diode_x + 1.4}] [expr {$yb + 0.4}]
}
set yb [dict get $row_bypass busy bias_filtered]
hbar metal3 [expr {$filtered_x - 0.6}] [dict get $row_bypass left] $yb 1.2
spot metal3 metal4 $filtered_x $yb 0.4

# Draw the filter chain and its capacitors
set pieces 10
set piece [expr {[size vco_tail Rfilter1 l] / $pieces}]
set resistor [device rppd w [size vco_tail Rfilter1 w] l $piece bar 0 guard 0 vias 0]
set y_filter [expr {$y_bypass + 12.0 + $piece / 2}]
set count [expr {[llength [array names sizes vco_tail,Rfilter*]] * $pieces}]
set x_first 76.0
set y_head [resistor_chain $resistor $x_first -2.0 $y_filter $piece $count [list 0 [expr {$count - 1}]]]
rect metal3 [expr {$x_first - 0.3}] [expr {$y_head - 0.35}] 96.6 [expr {$y_head + 0.28}]
stack metal3 metal5 [expr {$diode_x - 1.4}] [expr {$y_head - 0.3}] [expr {$diode_x + 1.4}] [expr {$y_head + 0.23}]
vbar {metal4 metal5} $diode_x [dict get $row_diode busy bias_diode] [expr {$y_head + 0.28}] 3.0
rect metal3 [expr {$filtered_x - 0.6}] [expr {$y_head - 0.35}] [expr {$x_first - 2.0 * ($count - 1) + 0.3}] [expr {$y_head + 0.28}]
spot metal3 metal4 $filtered_x [expr {$y_head - 0.05}] 0.25

if {[count vco_tail Cfilter*] != 8} {error "the filter array is drawn for 8 capacitors, not [count vco_tail Cfilter*]"}
set capacitor [device cap_cmim w [size vco_tail Cfilter1 w] l [size vco_tail Cfilter1 l]]
set cap_half [expr {[size vco_tail Cfilter1 w] / 2}]
set cap_pitch [expr {2 * $cap_half + 5.0}]
set y_cap [expr {$y_filter + $piece / 2 + 12.0 + $cap_half}]
set cap_xs [list [expr {-1.5 * $cap_pitch}] [expr {-0.5 * $cap_pitch}] [expr {0.5 * $cap_pitch}] [expr {1.5 * $cap_pitch}]]
set cap_ys [list $y_cap [expr {$y_cap + $cap_pitch}]]
foreach yc $cap_ys {
    foreach xc $cap_xs {place $capacitor $xc $yc}
    hbar metal6 [lindex $cap_xs 0] [lindex $cap_xs end] $yc 4.0
    foreach xc [lrange $cap_xs 1 end] {rect metal5 [expr {$xc - $cap_pitch + $cap_half - 0.5}] [expr {$yc - 10.0}] [expr {$xc - $cap_half + 0.5}] [expr {$yc + 10.0}]}
}
foreach xc $cap_xs {
    vbar metal6 $xc [lindex $cap_ys 0] [lindex $cap_ys 1] 4.0
    rect metal5 [expr {$xc - 10.0}] [expr {$y_cap + $cap_half - 0.5}] [expr {$xc + 10.0}] [expr {$y_cap + $cap_pitch - $cap_half + 0.5}]
}
set x_edge [expr {[lindex $cap_xs end] + $cap_half}]
set y_strip [expr {$y_cap - $cap_half - 3.0}]
rect metal5 -$x_edge [expr {$y_strip - 2.5}] $x_edge [expr {$y_cap - $cap_half + 0.5}]
stack metal5 metal6 [expr {$side_vdd - 2.0}] [expr {$y_strip - 2.0}] [expr {$side_vdd + 2.0}] [expr {$y_strip}]
set x_plate [lindex $cap_xs 0]
set y_feed [expr {$y_strip - 6.0}]
vbar metal4 $filtered_x [dict get [lindex $tail_rows 0] gate] [expr {$y_feed + 1.0}] 1.0
stack metal4 metal6 [expr {$filtered_x - 0.5}] [expr {$y_feed - 0.5}] [expr {$filtered_x + 0.5}] [expr {$y_feed + 0.5}]
rect metal6 [expr {$filtered_x - 1.0}] [expr {$y_feed - 1.5}] [expr {$x_plate + 1.5}] [expr {$y_feed + 1.5}]
vbar metal6 $x_plate $y_feed $y_cap 3.0

# Place the enable, trim and delay logic beside the enable switch
set logic_columns {
    {Mtrim0an Mtrim0ap} {Mtrim1an Mtrim1ap} {Mlogic1n Mlogic1p} {Mlogic2n Mlogic2p}
    {Mlogic3n Mlogic3p} {Mdischarge Mcharge} {Mdelay1n Mdelay1p} {Mdelay2n Mdelay2p} {Mdelay3n Mdelay3p}
}
foreach name {units_n units_p inputs outputs_n outputs_p shared ports_at} {set $name {}}
foreach column $logic_columns {
    lassign $column name_n name_p
    lassign [size vco_tail $name_n nets] drain_n gate_n source_n
    lassign [size vco_tail $name_p nets] drain_p gate_p source_p
    if {$gate_n ne $gate_p || $source_n ne "vss" || $source_p ne "vdd"} {error "$name_n and $name_p are no inverter pair"}
    lappend units_n [list [mos sg13_lv_nmos [size vco_tail $name_n w] [size vco_tail $name_n l] 1] vss $drain_n $gate_n]
    lappend units_p [list [mos sg13_lv_pmos [size vco_tail $name_p w] [size vco_tail $name_p l] 1] vdd $drain_p $gate_p]
    lappend inputs $gate_n
    if {$drain_n ni $outputs_n} {lappend outputs_n $drain_n}
    if {$drain_p ni $outputs_p} {lappend outputs_p $drain_p}
}
foreach net [concat $outputs_n $outputs_p] {if {$net ni $shared} {lappend shared $net}}
set x_logic 62.0
set y_logic_n [expr {$base + 18.5}]
set y_logic_p [expr {$base + 38.5}]
set row_n [mos_row $units_n $x_logic $y_logic_n 4.0 [list vss {*}$outputs_n] 0.5 1 stack]
set row_p [mos_row $units_p $x_logic $y_logic_p 4.0 [list vdd {*}$shared] 0.5 1 stack]
set logic_left [dict get $row_n left]
set logic_right [dict get $row_n right]
tap p [expr {$logic_left - 1.0}] [expr {$y_logic_n + 3.45}] [expr {$logic_right + 0.5}] [expr {$y_logic_n + 3.75}]
rect metal1 [expr {$logic_left - 1.3}] [dict get $row_n busy vss] [expr {$logic_left - 0.7}] [expr {$y_logic_n + 3.8}]
spot metal1 metal3 [expr {$logic_left - 1.0}] [dict get $row_n busy vss] 0.2
tap n [expr {$logic_left - 1.0}] [expr {$y_logic_p + 5.85}] [expr {$logic_right + 0.5}] [expr {$y_logic_p + 6.15}]
rect nwell [expr {$logic_left - 2.0}] [expr {$y_logic_p - 5.5}] [expr {$logic_right + 2.0}] [expr {$hv_bottom}]
hbar metal3 [expr {$logic_left - 1.3}] $side_vss [dict get $row_n busy vss] 0.5
spot metal3 metal6 $side_vss [dict get $row_n busy vss] 0.6
hbar metal3 $logic_right $side_vdd [dict get $row_p busy vdd] 0.5
spot metal3 metal6 $side_vdd [dict get $row_p busy vdd] 0.6
rect metal1 [expr {$logic_right + 0.2}] [dict get $row_p busy vdd] [expr {$logic_right + 0.8}] [expr {$y_logic_p + 6.2}]
spot metal1 metal3 [expr {$logic_right + 0.5}] [dict get $row_p busy vdd] 0.2

# Join the outputs of both rows at the right end
set x_join [expr {$logic_right + 2.0}]
foreach net $shared {
    if {$net ni $outputs_n} continue
    set ends [list [dict get $row_n busy $net] [dict get $row_p busy $net]]
    vbar metal4 $x_join {*}$ends 0.5
    foreach yb $ends {
        hbar metal3 $logic_right [expr {$x_join + 0.3}] $yb 0.5
        spot metal3 metal4 $x_join $yb 0.2
    }
    set x_join [expr {$x_join + 1.2}]
}

# Run each gate line from the NMOS to the PMOS, tapped on its input
set xc $x_logic
foreach unit_n $units_n unit_p $units_p input $inputs {
    lassign $outline([lindex $unit_n 0]) x1 y1 x2 y2
    set gate_low [expr {$y_logic_n + ($y2 - $y1) / 2 + 0.0}]
    lassign $outline([lindex $unit_p 0]) x1 y1 x2 y2
    if {[dict exists [dict get $row_p busy] $input]} {
        spot metal3 metal4 $xc [dict get $row_p busy $input] 0.2
    } else {
        set gate_low [expr {$base + 3.0}]
        dict set ports_at $input $xc
    }
    vbar metal4 $xc $gate_low [expr {$y_logic_p + ($y2 - $y1) / 2 + 0.3}] 0.5
    set xc [expr {$xc + 4.0}]
}

# Route the logic outputs to the switches' gate rails
proc rail_y {row} {expr {[dict get $row gate] + 0.3}}
proc gate_link {x y_out bus_end row rail_end} {
    set rail [rail_y $row]
    hbar metal3 $bus_end $x $y_out 0.5
    spot metal3 metal4 $x $y_out 0.2
    vbar metal4 $x [expr {min($y_out, $rail) - 0.25}] [expr {max($y_out, $rail) + 0.25}] 0.5
    if {$rail_end ne ""} {hbar metal2 $rail_end $x $rail 0.3}
    spot [expr {$rail_end eq "" ? "metal3" : "metal2"}] metal4 $x $rail 0.2
}
gate_link 52.0 [dict get $row_n busy switch_gate] $logic_left $row_enable 30.0
gate_link 48.0 [dict get $row_n busy trim0_n] $logic_left [lindex $switch_rows 1] 37.0
gate_link 110.0 [dict get $row_p busy bypass] $logic_right $row_bypass [dict get $row_bypass right]

# Cross over the tail's drain spine to the left trim switch
set y_cross [expr {$y_switch + 11.0}]
gate_link 46.0 [dict get $row_n busy trim1_n] $logic_left [dict create gate [expr {$y_cross - 0.3}]] ""
gate_link -40.0 $y_cross 46.0 [lindex $switch_rows 0] -37.0

# Draw the delay resistor and capacitor right of the supply columns
set delay_pieces 20
set piece [expr {[size vco_tail Rdelay l] / $delay_pieces}]
set resistor [device rppd w [size vco_tail Rdelay w] l $piece bar 0 guard 0 vias 0]
set x_delay 140.0
set y_delay [expr {$base + 33.5}]
set y_head [resistor_chain $resistor $x_delay 2.0 $y_delay $piece $delay_pieces [list 0 [expr {$delay_pieces - 1}]]]
set x_end [expr {$x_delay + 2.0 * ($delay_pieces - 1)}]
lassign [size vco_tail Rdelay nets] charge node
set y_out [dict get $row_p busy $charge]
hbar metal3 $logic_right [expr {$x_delay + 0.3}] $y_out 0.5
via via3 [expr {$x_delay - 0.2}] [expr {$y_out - 0.2}] [expr {$x_delay + 0.2}] [expr {$y_out + 0.2}]
vbar metal4 $x_delay [expr {$y_head - 0.05}] [expr {$y_out + 0.25}] 0.5
via via3 [expr {$x_delay - 0.18}] $y_head [expr {$x_delay + 0.18}] [expr {$y_head + 0.23}]

set capacitor [device cap_cmim w [size vco_tail Cdelay w] l [size vco_tail Cdelay l]]
set delay_cap_half [expr {[size vco_tail Cdelay w] / 2}]
set x_cdelay 162.0
set y_cdelay [expr {$y_delay + $piece / 2 + 4.0 + $delay_cap_half}]
place $capacitor $x_cdelay $y_cdelay
set x_node [expr {$x_end + 3.5}]
set y_out [dict get $row_p busy $node]
hbar metal3 $logic_right [expr {$x_node + 1.0}] $y_out 0.5
stack metal3 metal6 [expr {$x_node - 0.8}] [expr {$y_out - 0.5}] [expr {$x_node + 0.8}] [expr {$y_out + 0.5}]
rect metal3 [expr {$x_end - 0.3}] [expr {$y_head - 0.35}] [expr {$x_node + 0.8}] [expr {$y_head + 0.5}]
stack metal3 metal6 [expr {$x_node - 0.8}] [expr {$y_head - 0.5}] [expr {$x_node + 0.8}] [expr {$y_head + 0.5}]
vbar metal6 $x_node [expr {$y_head - 0.85}] $y_cdelay 3.0
rect metal6 [expr {$x_cdelay - 1.5}] [expr {$y_cdelay - 1.5}] [expr {$x_node + 1.5}] [expr {$y_cdelay + 1.5}]
rect metal5 [expr {$side_vss - 1.0}] [expr {$y_cdelay - 2.0}] [expr {$x_cdelay - $delay_cap_half + 0.5}] [expr {$y_cdelay + 2.0}]
stack metal5 metal6 [expr {$side_vss - 1.0}] [expr {$y_cdelay - 1.5}] [expr {$side_vss + 1.0}] [expr {$y_cdelay + 1.5}]

# Draw the TopMetal1 supply columns, vdd beside the tail block and vss from the pair's strip
set vdd_low [expr {$base + 1.5}]
vbar metal6 -$side_vdd $vdd_low [expr {$hv_top + 7.0}] 6.0
vbar metal6 $side_vdd $vdd_low $y_strip 6.0
hbar metal6 -$side_vdd $side_vdd [expr {$hv_top + 4.0}] 6.0
vbar metal6 $side_vss [expr {$y_vss_strip - 1.5}] [expr {[lindex $nmos_ties end] + 1.0}] 6.0

# Run the vdd trunk down to the band bias divider
lassign $bias_vdd x_trunk y_trunk
vbar metal6 $x_trunk [expr {$y_trunk - 1.5}] [expr {$vdd_low + 6.0}] 6.0
hbar metal6 -$side_vdd $x_trunk [expr {$vdd_low + 3.0}] 6.0
stack metal3 metal6 [expr {$x_trunk - 1.5}] [expr {$y_trunk - 0.5}] [expr {$x_trunk + 1.5}] [expr {$y_trunk + 0.5}]

# Join the vss strip to the column
stack metal5 metal6 [expr {$side_vss - 2.0}] [expr {$y_vss_strip - 1.2}] [expr {$side_vss + 2.0}] [expr {$y_vss_strip + 1.2}]

# Label the ports and the probed nets
foreach {net xc} $ports_at {pin $net metal4 [expr {$xc - 0.25}] [expr {$base + 3.0}] [expr {$xc + 0.25}] [expr {$base + 4.0}]}
pin iref metal4 -95.5 [expr {$iref_high + 1.0}] -94.5 [expr {$iref_high + 2.0}]
pin vdd metal6 [expr {$side_vdd - 3.0}] [expr {$base + 60.0}] [expr {$side_vdd + 3.0}] [expr {$base + 66.0}]
pin vss metal6 [expr {$side_vss - 3.0}] [expr {$y_vss_strip - 1.5}] [expr {$side_vss + 3.0}] [expr {$y_vss_strip + 1.5}]
pin vtune metal4 -0.4 [expr {$var_top - 1.0}] 0.4 $var_top
dict for {band xb} $band_x {pin $band metal4 [expr {$bias_x - $xb - 0.25}] [expr {$bias_y - 3.0}] [expr {$bias_x - $xb + 0.25}] [expr {$bias_y - 2.0}]}
probe top metal4 -33.9 [expr {$y_top - 1.0}] -30.9 [expr {$y_top + 1.0}]
probe tail_drain metal4 -4.0 [expr {$spine_bottom + 4.0}] 4.0 [expr {$spine_bottom + 6.0}]
probe bias_filtered metal4 [expr {$filtered_x - 0.5}] [expr {$y_feed - 10.0}] [expr {$filtered_x + 0.5}] [expr {$y_feed - 9.0}]
foreach unit {1 2 4} {
    foreach {net x y} [dict get $bank_probes $unit] {probe $net metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]}
}

# Write the GDS, then add the EXTBlock that Magic leaves off the rppd resistors
select top cell
gds write $out/vco_magic.gds
set script [open $out/extblock.py w]
puts $script "import pya
layout = pya.Layout()
layout.read('$out/vco_magic.gds')
top = layout.cell('vco_core')
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marked = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly + marked).merged().interacting(marked).sized(200, 180).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write('$out/vco_core.gds')"
close $script
exec klayout -zz -r $out/extblock.py
file delete $out/vco_magic.gds
puts "wrote $out/vco_core.gds"
quit -noprompt
