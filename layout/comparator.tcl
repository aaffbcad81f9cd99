# ----------------------------------------------------------------------------
# comparator.tcl
# Magic layout of the betsar comparator
# ----------------------------------------------------------------------------
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# COMPARATOR_GDS names the GDS written (default build/layout/comparator.gds).

source [file join [file dirname [info script]] common.tcl]

set gds_out [gds_path comparator]

# ---------------------------------------------------------------- drawing helpers
proc put {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

# Port label on a metal rectangle
proc port {name layer x1 y1 x2 y2} {
    put $layer $x1 $y1 $x2 $y2
    tag $name $layer $x1 $y1 $x2 $y2
}

load comparator

# ================================================================ floor plan
# The cell is symmetric about x = 0: the P half of every pair on the left, the
# N half on the right. Rows of devices from the bottom: the input pair with
# the tail source between its halves, the pfet row of the reset switches and
# the latch inputs, the nfet row of the latch, and the pfet row of the clock
# inverter and the output latch. Gates are vertical. Every gate is contacted
# below its diffusion and every source or drain row above it, each by a metal1
# stub to a metal2 lane in the channel beside the row. Nets that reach more
# than one channel climb on a metal3 spine.
#
# The inputs arrive from the array's top plates on the bottom edge. clk, outp
# and outn leave toward the logic on the right edge.

# channel above and below each row
set above(Q)  C2
set below(Q)  C1
set above(P1) C3
set below(P1) C2
set above(N2) C4
set below(N2) C3
set above(P3) C5
set below(P3) C4

# Lanes of each channel from the bottom, 0.6 um apart. A lane may hold two
# nets whose spans do not overlap. A name after a dot is a second lane of the
# same net. The lanes of each integration node and latch node pair lie side by
# side between two supply lanes, so that both see the same neighbours.
set lane_pitch 0.6
set lanes(C1) {vss clk inp inn}
set lanes(C2) {tail vss intp intn vss.2 clk clkb vss.3 latp latn vss.4}
set lanes(C3) {vdd {intp intn} {regp regn} ltail vdd.2 latp latn vdd.3 clkb clk outp outn}
set lanes(C4) {vss clkb {regp regn} vss.2 latp latn vss.3 outp outn clk}
set lanes(C5) {vdd clkb {outp outn}}

# Rows and channels from the bottom: a lane 0.45 um from a row's contacts,
# a row's gate contacts 0.81 um from the last lane.
set height(Q)  4
set height(P1) 2
set height(N2) 0.5
set height(P3) 1
set y 1.2
foreach {channel row} {C1 Q C2 P1 C3 N2 C4 P3 C5 {}} {
    set lane_base($channel) $y
    set y [expr {$y + ([llength $lanes($channel)] - 1) * $lane_pitch}]
    if {$row eq ""} {
        break
    }
    set row_y($row) [expr {ceil(($y + 0.81) * 20) / 20.0}]
    set y [expr {$row_y($row) + $height($row) + 0.45}]
}
set ring_top [expr {$y + 0.45 + 0.6}]

# The integration nodes change lanes at the axis: intp takes the lower lane
# on the left and the upper one on the right, intn the other two halves, so
# that each has the same neighbours as its mirror image.
set twisted {C2 intp intn}

proc lane_y {channel net {x -1}} {
    foreach {where first second} $::twisted {
        if {$where eq $channel && $x > 0} {
            if {$net eq $first} {
                set net $second
            } elseif {$net eq $second} {
                set net $first
            }
        }
    }
    set index 0
    foreach lane $::lanes($channel) {
        foreach name $lane {
            if {$name eq $net} {
                return [expr {$::lane_base($channel) + $index * $::lane_pitch}]
            }
        }
        incr index
    }
    error "no lane for $net in $channel"
}

# Spines on metal3: their x and the channels they join. The inputs come up
# from the bottom edge, and vdd has a rail at each side. clk climbs on both
# sides, so that the top plates of both integration capacitors cross it.
set spine(intp) {-9.1 {C2 C3}}
set spine(intn) {9.1 {C2 C3}}
set spine(regp) {-8.4 {C3 C4}}
set spine(regn) {8.4 {C3 C4}}
set spine(latp) {-7.7 {C2 C3 C4}}
set spine(latn) {7.7 {C2 C3 C4}}
set spine(outp) {-9.8 {C3 C4 C5}}
set spine(outn) {9.8 {C3 C4 C5}}
set spine(clk)  {{-10.5 10.5} {C1 C2 C3 C4}}
set spine(clkb) {0 {C2 C3 C4 C5}}
set spine(inp)  {-6.9 {C1}}
set spine(inn)  {6.9 {C1}}

# cell outline: guard ring and vdd rails
set ring_x   16.6
set ring_w   0.6
set vdd_x    15.3

# Lanes that leave the cell on the right edge
set exits {C3 outp C3 outn C4 clk}

# ================================================================ devices
# Pins are kept as {channel net x y direction}. The stub runs from y, at the
# contact, up or down to the net's lane.
set pins {}

proc pin {channel net x y direction} {
    if {$net eq "-"} {
        return
    }
    lappend ::pins [list $channel $net $x $y $direction]
}

# A transistor of one or more fingers from its diffusion's left edge x on a
# row. strips are the nets of the source and drain rows from the left, gates
# the nets of the gates between them. A row named "-" is shared inside a
# series stack and has no stub. Every finger has the same width w and length l.
proc device {row type x w l strips gates {strip 0.29}} {
    set y0 $::row_y($row)
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nfet" ? "ndc" : "pdc"}]
    set count [llength $gates]
    set width [expr {($count + 1) * $strip + $count * $l}]
    put $diff $x $y0 [expr {$x + $width}] [expr {$y0 + $w}]
    set top [expr {$y0 + $w}]
    for {set i 0} {$i <= $count} {incr i} {
        set xs [expr {$x + $strip / 2.0 + $i * ($strip + $l)}]
        put $contact [expr {$xs - 0.085}] [expr {$y0 + 0.08}] [expr {$xs + 0.085}] [expr {$top - 0.08}]
        put li [expr {$xs - 0.085}] $y0 [expr {$xs + 0.085}] $top
        set net [lindex $strips $i]
        if {$net ne "-"} {
            put mcon [expr {$xs - 0.085}] [expr {$top - 0.25}] [expr {$xs + 0.085}] [expr {$top - 0.08}]
        }
        pin $::above($row) $net $xs [expr {$top - 0.31}] up
    }
    for {set i 0} {$i < $count} {incr i} {
        set xg [expr {$x + $strip + $l / 2.0 + $i * ($strip + $l)}]
        set half [expr {max($l / 2.0, 0.135)}]
        put poly [expr {$xg - $l / 2.0}] [expr {$y0 - 0.21}] [expr {$xg + $l / 2.0}] [expr {$top + 0.13}]
        put poly [expr {$xg - $half}] [expr {$y0 - 0.51}] [expr {$xg + $half}] [expr {$y0 - 0.18}]
        put pc [expr {$xg - 0.085}] [expr {$y0 - 0.43}] [expr {$xg + 0.085}] [expr {$y0 - 0.26}]
        put li [expr {$xg - 0.085}] [expr {$y0 - 0.53}] [expr {$xg + 0.085}] [expr {$y0 - 0.18}]
        put mcon [expr {$xg - 0.085}] [expr {$y0 - 0.43}] [expr {$xg + 0.085}] [expr {$y0 - 0.26}]
        pin $::below($row) [lindex $gates $i] $xg [expr {$y0 - 0.2}] down
    }
    return $width
}

# n-well tap at the end of a pfet row, strapped up to the vdd lane
proc well_tap {row x} {
    set y0 $::row_y($row)
    put nsd $x $y0 [expr {$x + 0.41}] [expr {$y0 + 1.0}]
    put nsc [expr {$x + 0.12}] [expr {$y0 + 0.12}] [expr {$x + 0.29}] [expr {$y0 + 0.88}]
    put li [expr {$x + 0.12}] [expr {$y0 + 0.04}] [expr {$x + 0.29}] [expr {$y0 + 0.96}]
    put mcon [expr {$x + 0.12}] [expr {$y0 + 0.75}] [expr {$x + 0.29}] [expr {$y0 + 0.92}]
    pin $::above($row) vdd [expr {$x + 0.205}] [expr {$y0 + 0.69}] up
}

# Mirror of a device about the axis: strips reversed and P and N exchanged
set mirror_of [dict create intp intn intn intp latp latn latn latp regp regn regn regp \
                   outp outn outn outp inp inn inn inp]
proc swap {nets} {
    set out {}
    foreach net $nets {
        if {[dict exists $::mirror_of $net]} {
            lappend out [dict get $::mirror_of $net]
        } else {
            lappend out $net
        }
    }
    return $out
}

proc pair {row type x w l strips gates {strip 0.29}} {
    set width [device $row $type $x $w $l $strips $gates $strip]
    device $row $type [expr {-$x - $width}] $w $l [lreverse [swap $strips]] [lreverse [swap $gates]] $strip
}

# ---------------------------------------------------------------- input pair
# Common centroid A B B A along the row, A (inp) outside and B (inn) inside,
# each half one diffusion of two fingers on a shared tail, so that intp and
# intn each have one end row in every half. A dummy finger with every
# terminal on vss stands at each end of each half, at the same gate pitch.
# Halves mirrored about the axis, with the tail source between them.
set finger_w 4
set finger_l 0.5
foreach {x strips gates} {
    -7.42 {vss vss}             {vss}
    -6.04 {intp tail intn}      {inp inn}
    -3.87 {vss vss}             {vss}
     2.79 {vss vss}             {vss}
     4.17 {intn tail intp}      {inn inp}
     6.34 {vss vss}             {vss}
} {
    device Q nfet $x $finger_w $finger_l $strips $gates
}

# long triode tail source, L = 4 um
device Q nfet -2.29 1 4 {vss tail} {clk}

# ---------------------------------------------------------------- reset switches and latch inputs
pair P1 pfet -4.205 0.5 0.15 {intp vdd} {clk}
pair P1 pfet -2.975 1 0.15 {latp regp} {latn}
pair P1 pfet -1.745 2 0.3 {regp ltail} {intp}
device P1 pfet -0.365 2 0.15 {vdd ltail} {clkb}
well_tap P1 -5.1
well_tap P1 4.69

# ---------------------------------------------------------------- latch nfets and output pull-downs
device N2 nfet -0.365 0.5 0.15 {vss clkb} {clk}
pair N2 nfet -1.595 0.5 0.15 {vss latp} {latn}
pair N2 nfet -2.825 0.42 0.15 {vss latp} {clkb}
pair N2 nfet -4.055 0.42 0.15 {vss regp} {clkb}
pair N2 nfet -5.285 0.5 0.15 {vss outp} {latn}
pair N2 nfet -6.515 0.5 0.15 {vss outp} {outn}

# ---------------------------------------------------------------- clock inverter pull-up and output pull-ups
# The NOR pull-ups share their middle row (norp, norn). It is 0.36 um wide so
# that the two gate contacts keep their poly spacing.
device P3 pfet -0.365 1 0.15 {vdd clkb} {clk}
pair P3 pfet -2.465 1 0.15 {outp - vdd} {outn latn} 0.36
well_tap P3 -3.3
well_tap P3 2.89

# n-wells of the pfet rows
put nwell -5.4 [expr {$row_y(P1) - 0.7}] 5.4 [expr {$row_y(P1) + 2.3}]
put nwell -3.6 [expr {$row_y(P3) - 0.7}] 3.6 [expr {$row_y(P3) + 1.3}]

# ================================================================ stubs and lanes
# Both nodes of a pair must carry the same wiring. Where their lanes lie side
# by side, each stub is drawn on to the far lane of the two, so that every
# stub of the pair in that channel has the same length and crosses the other
# net's lane once.
set balanced {C2 intp intn C2 latp latn C3 latp latn C4 latp latn}

proc stub_end {channel net direction y_lane} {
    foreach {where first second} $::balanced {
        if {$where eq $channel && ($net eq $first || $net eq $second)} {
            set low [expr {min([lane_y $channel $first], [lane_y $channel $second])}]
            set high [expr {max([lane_y $channel $first], [lane_y $channel $second])}]
            return [expr {$direction eq "up" ? $high + 0.16 : $low - 0.16}]
        }
    }
    return [expr {$direction eq "up" ? $y_lane + 0.16 : $y_lane - 0.16}]
}

foreach item $pins {
    lassign $item channel net x y direction
    set y_lane [lane_y $channel $net $x]
    set y_end [stub_end $channel $net $direction $y_lane]
    put m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_end
    put via1 [expr {$x - 0.13}] [expr {$y_lane - 0.13}] [expr {$x + 0.13}] [expr {$y_lane + 0.13}]
    lappend stubs($channel) [list $net $x [expr {min($y, $y_end)}] [expr {max($y, $y_end)}]]
    lappend reach($channel,$net) $x
}

# Stubs of different nets must keep the metal1 spacing
foreach channel [array names stubs] {
    set list $stubs($channel)
    for {set i 0} {$i < [llength $list]} {incr i} {
        lassign [lindex $list $i] net1 x1 low1 high1
        for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
            lassign [lindex $list $j] net2 x2 low2 high2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.4 && $low1 < $high2 + 0.14 && $low2 < $high1 + 0.14} {
                error "$channel: stub of $net1 at $x1 meets stub of $net2 at $x2"
            }
        }
    }
}

# spines reach their lanes
foreach net [array names spine] {
    lassign $spine($net) xs channels
    foreach channel $channels {
        lappend reach($channel,$net) {*}$xs
    }
}

# The tail lane runs under every drain stub of the pair, intp's as well as
# intn's. intp's drains are the outer rows of the pair and its lane runs from
# the left spine to the outer drain on the right. intn's lane is drawn as its
# mirror image, out to the outer row on the left.
lappend reach(C2,tail) -5.895 5.895
lappend reach(C2,intn) -5.895
lappend reach(C2,intp) 5.895

# supplies reach the ring or the vdd rails, exits the right edge
foreach channel [array names lanes] {
    foreach lane $lanes($channel) {
        foreach name $lane {
            set net [lindex [split $name .] 0]
            if {$net eq "vss"} {
                set reach($channel,$name) [list [expr {-$ring_x + 0.3}] [expr {$ring_x - 0.3}]]
            }
            if {$net eq "vdd"} {
                lappend reach($channel,$name) -$vdd_x $vdd_x
            }
        }
    }
}
foreach {channel net} $exits {
    lappend reach($channel,$net) $ring_x
}

# Each lane from its first to its last connection
foreach key [array names reach] {
    lassign [split $key ,] channel name
    set y [lane_y $channel $name]
    set low [tcl::mathfunc::min {*}$reach($key)]
    set high [tcl::mathfunc::max {*}$reach($key)]
    set span($channel,$name) [list $low $high]
    if {[lsearch -exact [lrange $twisted 1 end] $name] >= 0 && $channel eq [lindex $twisted 0]} {
        continue
    }
    set right [expr {$high + 0.2}]
    if {$high >= $ring_x} {
        set right $ring_x
    }
    put m2 [expr {$low - 0.2}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
}

# The twisted pair: the first net crosses on metal3 from its lower lane to its
# upper one, the second on metal1 at the axis.
lassign $twisted channel first second
set lower [lane_y $channel $first -1]
set upper [lane_y $channel $second -1]
lassign $span($channel,$first) low high
put m2 [expr {$low - 0.2}] [expr {$lower - 0.16}] -0.4 [expr {$lower + 0.16}]
put m2 0.4 [expr {$upper - 0.16}] [expr {$high + 0.2}] [expr {$upper + 0.16}]
put via2 -0.74 [expr {$lower - 0.14}] -0.46 [expr {$lower + 0.14}]
put m3 -0.8 [expr {$lower - 0.2}] -0.4 [expr {$upper + 0.2}]
put m3 -0.8 [expr {$upper - 0.2}] 0.8 [expr {$upper + 0.2}]
put via2 0.46 [expr {$upper - 0.14}] 0.74 [expr {$upper + 0.14}]
lassign $span($channel,$second) low high
put m2 [expr {$low - 0.2}] [expr {$upper - 0.16}] 0.2 [expr {$upper + 0.16}]
put m2 -0.2 [expr {$lower - 0.16}] [expr {$high + 0.2}] [expr {$lower + 0.16}]
foreach y [list $lower $upper] {
    put via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
}
put m1 -0.13 [expr {$lower - 0.16}] 0.13 [expr {$upper + 0.16}]

# Lanes that share a height must not meet
foreach channel [array names lanes] {
    foreach lane $lanes($channel) {
        if {[llength $lane] == 2} {
            lassign $lane first second
            lassign $span($channel,$first) low1 high1
            lassign $span($channel,$second) low2 high2
            if {$high1 + 0.6 > $low2} {
                error "$channel: lanes of $first and $second overlap"
            }
        }
    }
}

# ---------------------------------------------------------------- spines
foreach net [array names spine] {
    lassign $spine($net) xs channels
    foreach x $xs {
        set ys {}
        foreach channel $channels {
            set y [lane_y $channel $net $x]
            lappend ys $y
            put via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net eq "inp" || $net eq "inn"} {
            set low 0
        }
        put m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }
}

# ---------------------------------------------------------------- supplies
# vss lanes land on the ring's metal1, vdd lanes on the rails
foreach channel [array names lanes] {
    foreach lane $lanes($channel) {
        foreach name $lane {
            set net [lindex [split $name .] 0]
            set y [lane_y $channel $name]
            foreach side {-1 1} {
                if {$net eq "vss"} {
                    set x [expr {$side * ($ring_x - 0.3)}]
                    put via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                }
                if {$net eq "vdd"} {
                    set x [expr {$side * $vdd_x}]
                    put via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                }
            }
        }
    }
}
# The rails stop above the integration capacitors, which need 1.34 um clear
# of any other metal3.
set rail_low  [expr {[lane_y C3 vdd] - 0.3}]
set rail_high [expr {[lane_y C5 vdd] + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * $vdd_x}]
    put m3 [expr {$x - 0.25}] $rail_low [expr {$x + 0.25}] $rail_high
}

# ---------------------------------------------------------------- guard ring
# One substrate ring round the cell on vss, in tap, local interconnect and
# metal1.
proc ring_side {x1 y1 x2 y2} {
    put psd $x1 $y1 $x2 $y2
    put psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    put li $x1 $y1 $x2 $y2
    put mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    put m1 $x1 $y1 $x2 $y2
}
ring_side -$ring_x 0 $ring_x $ring_w
ring_side -$ring_x [expr {$ring_top - $ring_w}] $ring_x $ring_top
ring_side -$ring_x 0 [expr {-$ring_x + $ring_w}] $ring_top
ring_side [expr {$ring_x - $ring_w}] 0 $ring_x $ring_top

# ================================================================ integration capacitors
# 3 um x 3 um MIM each, mirrored about the axis beside the input pair. The
# bottom plate reaches down past the MIM to the first vss lane of channel C2,
# since no via2 may lie within 1.34 um of the MIM. The top plate joins its
# spine on metal4.
set cap_x  13.6
set cap_via [lane_y C2 vss]
set cap_y  [expr {$cap_via + 3.05}]
foreach {net side} {intp -1 intn 1} {
    set cx [expr {$side * $cap_x}]
    put mimcap [expr {$cx - 1.5}] [expr {$cap_y - 1.5}] [expr {$cx + 1.5}] [expr {$cap_y + 1.5}]
    put m3 [expr {$cx - 1.64}] [expr {$cap_y - 1.64}] [expr {$cx + 1.64}] [expr {$cap_y + 1.64}]
    put m3 [expr {$cx - 1.64}] [expr {$cap_via - 0.35}] [expr {$cx + 1.64}] [expr {$cap_y - 1.64}]
    put mimcc [expr {$cx - 1.1}] [expr {$cap_y - 1.1}] [expr {$cx + 1.1}] [expr {$cap_y + 1.1}]
    put m4 [expr {$cx - 1.2}] [expr {$cap_y - 1.2}] [expr {$cx + 1.2}] [expr {$cap_y + 1.2}]
    foreach dx {-1.0 0 1.0} {
        set x [expr {$cx + $dx}]
        put via2 [expr {$x - 0.14}] [expr {$cap_via - 0.14}] [expr {$x + 0.14}] [expr {$cap_via + 0.14}]
    }
    set sx [lindex $spine($net) 0]
    put m4 $sx [expr {$cap_y - 0.3}] $cx [expr {$cap_y + 0.3}]
    put m4 [expr {$sx - 0.3}] [expr {$cap_y - 0.3}] [expr {$sx + 0.3}] [expr {$cap_y + 0.3}]
    put m3 [expr {$sx - 0.3}] [expr {$cap_y - 0.3}] [expr {$sx + 0.3}] [expr {$cap_y + 0.3}]
    put via3 [expr {$sx - 0.16}] [expr {$cap_y - 0.16}] [expr {$sx + 0.16}] [expr {$cap_y + 0.16}]
}

# ================================================================ labels and ports
# Inner nets carry the schematic's names, which the benches probe.
foreach {net channel} {tail C2 latp C4 latn C4 regp C3 regn C3 ltail C3 clkb C3} {
    set y [lane_y $channel $net]
    lassign $span($channel,$net) low high
    set x [expr {($low + $high) / 2.0}]
    tag $net m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach net {intp intn} {
    set y [lane_y C2 $net -3]
    tag $net m2 -3.1 [expr {$y - 0.1}] -2.9 [expr {$y + 0.1}]
}
foreach {net x} {norp -1.775 norn 1.775} {
    set y [expr {$row_y(P3) + 0.5}]
    tag $net li [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
}

# inputs on the bottom edge, outputs and clock on the right edge
foreach net {inp inn} {
    set x [lindex $spine($net) 0]
    port $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
}
foreach {channel net} $exits {
    set y [lane_y $channel $net]
    port $net m2 [expr {$ring_x - 0.4}] [expr {$y - 0.16}] $ring_x [expr {$y + 0.16}]
}
port vdd m3 [expr {-$vdd_x - 0.25}] [expr {$rail_high - 0.4}] [expr {-$vdd_x + 0.25}] $rail_high
port vss m1 -$ring_x [expr {$ring_top / 2.0}] [expr {-$ring_x + $ring_w}] [expr {$ring_top / 2.0 + 0.4}]

# ---------------------------------------------------------------- write
select top cell
if {[info exists ::env(COMPARATOR_DRC)]} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRC COUNT $count"
    foreach {rule boxes} [drc listall why] {
        puts "DRC [llength $boxes] $rule"
        foreach box [lrange $boxes 0 2] {
            puts "    at [lmap value $box {expr {$value / 200.0}}]"
        }
    }
    drc off
}
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "comparator: wrote $gds_out"
quit -noprompt
