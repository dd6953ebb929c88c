# hingeramp core layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# It writes build/layout/core.gds.
#
# Plan, bottom to top: rows of transistors from the kit's generators, then
# the 6 x 6 MIM array (4 x 4 common centroid inside a ring of dummies).
# A vertical bus of metal3 tracks, one per net, runs up the left side.
# Every transistor terminal reaches its track on a horizontal bar:
# source and drain bars on metal2, gate bars and taps on metal1.
# Coordinates are in um; the grid is Magic's internal 5 nm.

snap internal
drc off
cellname create core
load core

proc U {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [U $x0] [U $y0] [U $x1] [U $y1]
    paint $layer
}

# square contact of side s centred on (x, y)
proc cut {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- bus
# Track order gives A and B mirrored neighbours: X between them, OUT and FB
# (one node in the oscillator) outside.
set bus_nets {VDD VSS EN ENB PARK NBIAS VREFF SXA SXB SGA SGB PT CN PC PQ TAIL F1 F2 P7 P8 D2 OUT B X A FB}
set track_pitch 0.8
set track_width 0.4
set bus_x0 1.0
set i 0
foreach net $bus_nets {
    set track($net) [expr {$bus_x0 + $i * $track_pitch}]
    set span($net) {}
    incr i
}
set bus_x1 [expr {$bus_x0 + $i * $track_pitch}]
set x_devices [expr {$bus_x1 + 1.5}]

proc reach {net y} {
    global span
    lappend span($net) $y
}

# metal2 bar from the track of net to x1 at height y, with via1 on each strip in xs
proc bar {net y x1 xs} {
    global track
    set x0 $track($net)
    rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    foreach x $xs { cut via1 $x $y 0.32 }
    cut via2 $x0 $y 0.4
    reach $net $y
}

# metal1 line from the track of net to x1, from y0 to y1, with a via stack at the track
proc bar1 {net y0 y1 x1} {
    global track
    set x0 $track($net)
    rect metal1 [expr {$x0 - 0.2}] $y0 $x1 $y1
    set y [expr {($y0 + $y1) / 2.0}]
    cut via1 $x0 $y 0.32
    cut via2 $x0 $y 0.4
    reach $net $y
}

# ---------------------------------------------------------------- transistors
# A device is {name type w l nf gate side source drain}: w per finger, side top or bottom.
# Strip k of a device is its source for even k and its drain for odd k.

# Generated cells are measured rather than assumed: with gate contacts on one
# side only, the generator shifts the diffusion off the cell origin.
proc device_cell {type w l nf side} {
    global geometry
    if {$side eq "top"} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 0 topc $tc botc $bc]
    if {![info exists geometry($g)]} {
        if {[string match p* $type]} { set diffc pdiffc } else { set diffc ndiffc }
        load $g
        select top cell
        set bb [box values]
        select clear
        box values {*}$bb
        select area $diffc
        lassign [select bbox] dx0 dy0 dx1 dy1
        select clear
        box values {*}$bb
        select area polycont
        lassign [select bbox] px0 py0 px1 py1
        select clear
        # strip centres and the metal1 extents of strips and gate pads, in um
        set xs {}
        set p [expr {$l + 0.29}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend xs [expr {$dx0 / 200.0 + 0.085 + $k * $p}]
        }
        set geometry($g) [list $xs [expr {$dy0 / 200.0 - 0.06}] [expr {$dy1 / 200.0 + 0.06}] \
            [expr {$py0 / 200.0 - 0.03}] [expr {$py1 / 200.0 + 0.03}]]
        load core
    }
    return $g
}

# One row of devices that share a well. Strip tops are aligned; gate bars of
# side top lie above the strips, of side bottom below them.
set y_cursor 1.0
set x_max 0
proc row {well devices} {
    global y_cursor x_devices x_max geometry
    # cells, widths and the nets that need a bar
    set nets {}
    set x $x_devices
    set placed {}
    foreach d $devices {
        lassign $d name type w l nf gate side source drain
        set g [device_cell $type $w $l $nf $side]
        lassign $geometry($g) xs sy0 sy1 gy0 gy1
        set width [expr {[lindex $xs end] - [lindex $xs 0] + 0.29}]
        # cell origin x, so that the first strip sits 0.145 right of x
        set ox [expr {$x + 0.145 - [lindex $xs 0]}]
        lappend placed [list $name $g $gate $side $source $drain $ox]
        set x [expr {$x + $width + 0.7}]
        foreach n [list $source $drain] { if {[lsearch $nets $n] < 0} { lappend nets $n } }
    }
    set x_end [expr {$x - 0.7}]
    if {$x_end > $x_max} { set x_max $x_end }

    # heights relative to the strip tops at 0
    set low 0
    set high 0
    set i 0
    foreach n $nets {
        dict set ybar $n [expr {-0.3 - 0.6 * $i}]
        set low [expr {min($low, -0.46 - 0.6 * $i)}]
        incr i
    }
    set bottom_gate {}
    foreach pl $placed {
        lassign $pl name g gate side source drain ox
        lassign $geometry($g) xs sy0 sy1 gy0 gy1
        set oy [expr {-$sy1}]
        set low [expr {min($low, $oy + $sy0, $oy + $gy0)}]
        set high [expr {max($high, $oy + $gy1)}]
        if {$side ne "top"} { set bottom_gate [list [expr {$oy + $gy0}] [expr {$oy + $gy1}]] }
    }
    set yb $y_cursor
    set ys1 [expr {$yb + 0.9 - $low}]

    # tap along the row bottom
    set tx0 [expr {$x_devices - 0.2}]
    set tx1 [expr {$x_end + 0.2}]
    if {$well eq "VSS"} { set diff psd; set con psc } else { set diff nsd; set con nsc }
    rect $diff $tx0 $yb $tx1 [expr {$yb + 0.5}]
    rect $con [expr {$tx0 + 0.12}] [expr {$yb + 0.165}] [expr {$tx1 - 0.12}] [expr {$yb + 0.335}]
    rect locali [expr {$tx0 + 0.04}] [expr {$yb + 0.085}] [expr {$tx1 - 0.04}] [expr {$yb + 0.415}]
    rect mcon [expr {$tx0 + 0.2}] [expr {$yb + 0.165}] [expr {$tx1 - 0.2}] [expr {$yb + 0.335}]
    bar1 $well [expr {$yb + 0.09}] [expr {$yb + 0.41}] $tx1

    # devices, bars and gates
    set bar_x {}
    set bar_strips {}
    set gate_x {}
    foreach pl $placed {
        lassign $pl name g gate side source drain ox
        lassign $geometry($g) xs sy0 sy1 gy0 gy1
        set oy [expr {$ys1 - $sy1}]
        getcell $g child 0 0 parent [U $ox] [U $oy]
        identify $name
        set bot [expr {$oy + $sy0}]
        if {$side eq "top" && [llength $bottom_gate] > 0} {
            if {$bot - 0.14 < $ys1 + [lindex $bottom_gate 1]} { error "$name: strips reach the bottom gate bar" }
        }
        set k 0
        foreach x0 $xs {
            set xk [expr {$ox + $x0}]
            if {$k % 2 == 0} { set n $source } else { set n $drain }
            set y [expr {$ys1 + [dict get $ybar $n]}]
            # short devices reach lower bars on a longer strip
            if {$y - 0.16 < $bot} {
                if {$side ne "top"} { error "$name: a bottom-gated device must cover its bars" }
                rect metal1 [expr {$xk - 0.115}] [expr {$y - 0.16}] [expr {$xk + 0.115}] [expr {$bot + 0.1}]
            }
            dict lappend bar_strips $n $xk
            if {![dict exists $bar_x $n] || [dict get $bar_x $n] < $xk} { dict set bar_x $n $xk }
            incr k
        }
        set left [expr {$ox + [lindex $xs 0] - 0.2}]
        set right [expr {$ox + [lindex $xs end] + 0.2}]
        set key "$side $gate"
        if {![dict exists $gate_x $key] || [dict get $gate_x $key] < $right} { dict set gate_x $key $right }
        rect metal1 $left [expr {$oy + $gy0}] $right [expr {$oy + $gy1}]
    }
    foreach n $nets {
        bar $n [expr {$ys1 + [dict get $ybar $n]}] [expr {[dict get $bar_x $n] + 0.16}] [dict get $bar_strips $n]
    }
    dict for {key right} $gate_x {
        lassign $key side gate
        set g [lindex $placed 0 1]
        foreach pl $placed {
            if {[lindex $pl 3] eq $side && [lindex $pl 2] eq $gate} { set g [lindex $pl 1]; break }
        }
        lassign $geometry($g) xs sy0 sy1 gy0 gy1
        set oy [expr {$ys1 - $sy1}]
        bar1 $gate [expr {$oy + $gy0}] [expr {$oy + $gy1}] $right
    }

    # well
    set top [expr {$ys1 + $high + 0.5}]
    if {$well ne "VSS"} {
        rect nwell [expr {$x_devices - 0.6}] [expr {$yb - 0.3}] [expr {$x_end + 0.6}] [expr {$top + 0.3}]
    }
    set y_cursor $top
}

proc well_gap {} {
    global y_cursor
    set y_cursor [expr {$y_cursor + 2.0}]
}

# bias and enable logic, substrate
row VSS {
    {XME2 nfet_01v8 0.5 0.15 1 EN top VSS ENB}
}
row VSS {
    {XME3 nfet_01v8 2 0.15 1 ENB top VREFF X}
}
row VSS {
    {XMB1 nfet_01v8 2 1 1 NBIAS top VSS PT}
    {XM3A nfet_01v8 5.4 2.4 4 NBIAS top VSS F1}
    {XM4A nfet_01v8 5.4 2.4 4 NBIAS top VSS F2}
    {XM4B nfet_01v8 5.4 2.4 4 NBIAS top VSS F2}
    {XM3B nfet_01v8 5.4 2.4 4 NBIAS top VSS F1}
    {XMB5 nfet_01v8 2 1 1 NBIAS top VSS PC}
}
row VSS {
    {XMB4 nfet_01v8 0.5 3 1 CN top VSS CN}
    {XM5A nfet_01v8 4 0.5 1 CN top F1 OUT}
    {XM6A nfet_01v8 4 0.5 1 CN top F2 D2}
    {XM6B nfet_01v8 4 0.5 1 CN top F2 D2}
    {XM5B nfet_01v8 4 0.5 1 CN top F1 OUT}
}
well_gap

# input pair in its own well at TAIL, split in four and cross-coupled
row TAIL {
    {XM1A pfet_01v8 10 0.35 24 X top TAIL F1}
    {XM2A pfet_01v8 10 0.35 24 VREFF bottom TAIL F2}
}
row TAIL {
    {XM2B pfet_01v8 10 0.35 24 VREFF top TAIL F2}
    {XM1B pfet_01v8 10 0.35 24 X bottom TAIL F1}
}
well_gap

# tail, loads and cascodes, well at VDD
row VDD {
    {XMB2 pfet_01v8 10 0.5 2 PT top VDD PT}
    {XMT pfet_01v8 10 0.5 40 PT top VDD TAIL}
    {XMB3 pfet_01v8 10 0.5 2 PT top VDD CN}
}
row VDD {
    {XM7A pfet_01v8 10 0.5 2 D2 top VDD P7}
    {XM8A pfet_01v8 10 0.5 2 D2 top VDD P8}
    {XM8B pfet_01v8 10 0.5 2 D2 top VDD P8}
    {XM7B pfet_01v8 10 0.5 2 D2 top VDD P7}
}
row VDD {
    {XMB6 pfet_01v8 0.5 0.5 1 PC top VDD PQ}
    {XMB7 pfet_01v8 5 0.5 1 PC top PQ PC}
    {XM7CA pfet_01v8 10 0.5 2 PC top P7 D2}
    {XM8CA pfet_01v8 10 0.5 2 PC top P8 OUT}
    {XM8CB pfet_01v8 10 0.5 2 PC top P8 OUT}
    {XM7CB pfet_01v8 10 0.5 2 PC top P7 D2}
}
row VDD {
    {XME1 pfet_01v8 1 0.18 1 EN top VDD ENB}
    {XME4 pfet_01v8 8 0.18 1 EN top PARK OUT}
}
well_gap

# reversal switches, X side and ground side
row VSS {
    {XSXA nfet_01v8 2 0.15 1 SXA top A X}
    {XSXB nfet_01v8 2 0.15 1 SXB bottom B X}
}
row VSS {
    {XSGB nfet_01v8 2 0.15 1 SGB top B VSS}
    {XSGA nfet_01v8 2 0.15 1 SGA bottom A VSS}
}

# ---------------------------------------------------------------- capacitors
# 0.5 pF units in a 6 x 6 array: the inner 4 x 4 holds C1 (8 units, X over FB),
# CL (4, OUT over VSS) and C2 (4), the ring is dummies with both plates at VSS.
# C2's units P have A on the top plate, N have B; each kind sits on one diagonal
# of the centre, so both orientations share the array's centroid.
set plan {
    {dummy dummy dummy dummy dummy dummy}
    {dummy CL    C1    C1    CL    dummy}
    {dummy C1    P     N     C1    dummy}
    {dummy C1    N     P     C1    dummy}
    {dummy CL    C1    C1    CL    dummy}
    {dummy dummy dummy dummy dummy dummy}
}
array set top_net    {C1 X CL OUT P A N B}
array set bottom_net {C1 FB CL VSS P B N A}

# unit geometry from the generator, relative to its origin
set plate_x 8.76
set plate_y 8.03
set topplate_y 7.635
# Metal3 keeps 1.2 um from a bottom plate (capm.2b) and 1.34 um from capm (capm.11).
set channel_x 4.0
set channel_y 4.6
set line_x {1.4 2.2 3.0}
set line_y {1.6 2.3 3.0}
set pitch_x [expr {2 * $plate_x + $channel_x}]
set pitch_y [expr {2 * $plate_y + $channel_y}]

# collectors on metal1 below the array, one per bottom-plate net
set collector_nets {VSS FB A B}
set y0 [expr {$y_cursor + 1.0}]
set i 0
foreach net $collector_nets {
    set collector($net) [expr {$y0 + 0.3 + $i * 0.8}]
    set collector_x($net) 0
    incr i
}
set array_x [expr {$bus_x1 + 3.0}]
set array_y [expr {$y0 + $i * 0.8 + 1.5}]

proc unit_x {c} { global array_x plate_x pitch_x; return [expr {$array_x + $plate_x + $c * $pitch_x}] }
proc unit_y {r} { global array_y plate_y pitch_y; return [expr {$array_y + $plate_y + $r * $pitch_y}] }

set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66]
load core
set names {}
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        getcell $unit child 0 0 parent [U [unit_x $c]] [U [unit_y $r]]
        identify XC_${r}_${c}
    }
}

# lines of each channel: row channel r lies below row r, column channel c left of column c
# A line is identified by channel and net; its slot is its order of first use.
proc line_slot {kind channel net} {
    global lines
    set key "$kind $channel"
    if {![info exists lines($key)]} { set lines($key) {} }
    set i [lsearch $lines($key) $net]
    if {$i < 0} { lappend lines($key) $net; set i [expr {[llength $lines($key)] - 1}] }
    return $i
}

for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set kind [lindex $plan [expr {5 - $r}] $c]
        set ux [unit_x $c]
        set uy [unit_y $r]
        if {$kind eq "dummy"} {
            # short the plates: top plate to the bottom plate's metal4 strip
            rect metal4 [expr {$ux + 6.8}] [expr {$uy - 2.0}] [expr {$ux + 8.74}] [expr {$uy + 2.0}]
            continue
        }
        # top plate down to its line in the row channel
        set net $top_net($kind)
        set j [line_slot row $r $net]
        set ly [expr {[unit_y [expr {$r - 1}]] + $plate_y + [lindex $line_y $j]}]
        rect metal4 [expr {$ux - 0.2}] [expr {$ly - 0.2}] [expr {$ux + 0.2}] [expr {$uy - $topplate_y + 0.5}]
        cut via3 $ux $ly 0.4
        lappend row_units($r,$net) $ux
        # bottom plate left to its line in the column channel
        set net $bottom_net($kind)
        set j [line_slot column $c $net]
        set lx [expr {[unit_x [expr {$c - 1}]] + $plate_x + [lindex $line_x $j]}]
        rect metal3 $lx [expr {$uy - 0.2}] [expr {$ux - $plate_x + 0.1}] [expr {$uy + 0.2}]
        cut via2 $lx $uy 0.4
        lappend column_units($c,$net) $uy
    }
}

# dummy ring joined on metal4 and taken to the VSS collector
for {set i 0} {$i < 5} {incr i} {
    foreach r {0 5} {
        rect metal4 [expr {[unit_x $i] + 8.5}] [expr {[unit_y $r] - 2.0}] [expr {[unit_x [expr {$i + 1}]] - 8.0}] [expr {[unit_y $r] + 2.0}]
    }
    foreach c {0 5} {
        rect metal4 [expr {[unit_x $c] - 2.0}] [expr {[unit_y $i] + 7.0}] [expr {[unit_x $c] + 2.0}] [expr {[unit_y [expr {$i + 1}]] - 7.0}]
    }
}
set vx [unit_x 0]
set vy $collector(VSS)
rect metal4 [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {[unit_y 0] - $topplate_y + 0.5}]
cut via3 $vx $vy 0.4
cut metal3 $vx $vy 0.6
cut via2 $vx $vy 0.4
cut via1 $vx $vy 0.4
if {$vx > $collector_x(VSS)} { set collector_x(VSS) $vx }

# row lines: metal3 to the array's left edge, then metal2 across the bus
set x_drop [expr {$array_x - 1.0}]
foreach key [array names row_units] {
    lassign [split $key ,] r net
    set j [line_slot row $r $net]
    set ly [expr {[unit_y [expr {$r - 1}]] + $plate_y + [lindex $line_y $j]}]
    set xr [expr {[lindex [lsort -real $row_units($key)] end] + 0.2}]
    rect metal3 $x_drop [expr {$ly - 0.2}] $xr [expr {$ly + 0.2}]
    cut via2 $x_drop $ly 0.4
    bar $net $ly $x_drop {}
}

# column lines: metal2 down to their collector
foreach key [array names column_units] {
    lassign [split $key ,] c net
    set j [line_slot column $c $net]
    set lx [expr {[unit_x [expr {$c - 1}]] + $plate_x + [lindex $line_x $j]}]
    set yt [expr {[lindex [lsort -real $column_units($key)] end] + 0.2}]
    rect metal2 [expr {$lx - 0.2}] [expr {$collector($net) - 0.2}] [expr {$lx + 0.2}] $yt
    cut via1 $lx $collector($net) 0.4
    if {$lx > $collector_x($net)} { set collector_x($net) $lx }
}
foreach net $collector_nets {
    set y $collector($net)
    bar1 $net [expr {$y - 0.2}] [expr {$y + 0.2}] [expr {$collector_x($net) + 0.2}]
}

# ---------------------------------------------------------------- tracks
# FB runs as high as OUT, so that A sees beside it what B sees beside OUT.
reach FB [lindex [lsort -real $span(OUT)] end]
proc tracks {} {
    global bus_nets track span track_width
    foreach net $bus_nets {
        if {[llength $span($net)] == 0} { continue }
        set ys [lsort -real $span($net)]
        set y0 [expr {[lindex $ys 0] - 0.3}]
        set y1 [expr {[lindex $ys end] + 0.3}]
        set h [expr {$track_width / 2.0}]
        rect metal3 [expr {$track($net) - $h}] $y0 [expr {$track($net) + $h}] $y1
    }
}
tracks

# ports, labelled on their tracks
foreach net {VDD VSS EN X FB OUT VREFF NBIAS SXA SXB SGA SGB PARK} {
    set y [lindex [lsort -real $span($net)] end]
    set x $track($net)
    box values [U [expr {$x - 0.2}]] [U [expr {$y + 0.1}]] [U [expr {$x + 0.2}]] [U [expr {$y + 0.3}]]
    label $net c metal3
}

box values 0 0 0 0
gds write build/layout/core.gds
save build/layout/core.mag
quit -noprompt
