# ----------------------------------------------------------------------------
# cdac.tcl
# Magic layout of the betsar CDAC array and drivers
# ----------------------------------------------------------------------------
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac.tcl
# CDAC_GDS names the GDS written (default build/layout/cdac.gds). The floor plan
# for the layout figures goes beside it (cdac_plan.txt).

source [file join [file dirname [info script]] common.tcl]

set gds_out [gds_path cdac]

# ---------------------------------------------------------------- drawing helpers
proc put {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    erase $layer
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Port label on a metal rectangle of the top cell
proc port {name layer x1 y1 x2 y2} {
    put $layer $x1 $y1 $x2 $y2
    set ::port_at($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# ================================================================ array
# 34 x 34 sites of 4.4 um: 32 x 32 units of both sides and one ring of dummies.
# Columns alternate P N N P so that both sides share the centre. Sites left of
# the centre are drawn as they are, sites right of it turned by 180 degrees,
# so that the whole array is point-symmetric.
set pitch 4.4
set sites 34
set array_size [expr {$sites * $pitch}]

proc site_centre {index} {
    return [expr {($index + 0.5) * $::pitch}]
}

proc side_of_column {active} {
    return [expr {($active % 4 == 0 || $active % 4 == 3) ? "p" : "n"}]
}

# ---------------------------------------------------------------- unit cell
# Coordinates are about the unit's centre, and the cell is symmetric about its
# vertical axis, so that every unit couples equally to the straps of the
# columns on either side. The bottom plate leaves through a tab below the
# plate: via2 to an island in the grounded metal2 plane, via1 to a metal1 pad
# and a contact to the local-interconnect stub below. The tab covers the whole
# hole in the plane, so no wire of another bit under the plane sees a top plate.
load cdac_unit
put mimcap  -1.0 -1.0 1.0 1.0
put m3      -1.14 -1.14 1.14 1.14
put m3      -0.52 -1.8 0.52 -0.23
put mimcc   -0.16 -0.8 0.16 0.8
put m4      -0.2 -0.85 0.2 0.85
put via2    -0.14 -1.42 0.14 -1.14
put m2      -0.14 -1.465 0.14 -0.61
put via1    -0.13 -0.9 0.13 -0.64
put m1      -0.145 -0.93 0.145 -0.3
put mcon    -0.085 -0.55 0.085 -0.38

# ---------------------------------------------------------------- dummy cell
# Both plates grounded: the bottom plate through the same via2 onto the plane,
# the top plate through a contact off the strap line and via3 onto the plate.
load cdac_dummy
put mimcap  -1.0 -1.0 1.0 1.0
put m3      -1.14 -1.14 1.14 1.14
put m3      -0.52 -1.8 0.52 -0.23
put m3      1.14 -0.25 1.71 0.25
put mimcc   0.52 -0.8 0.84 0.8
put m4      0.515 -0.85 0.845 0.85
put m4      0.515 -0.225 1.685 0.225
put via3    1.3 -0.16 1.62 0.16
put via2    -0.14 -1.42 0.14 -1.14

load cdac
# ---------------------------------------------------------------- unit assignment
# Columns of the left half of one side, as {net, net of the mirrored unit, units}.
# The first decision takes every other column and the others share the rest, so
# that no column needs more than six trunks and no net more trunks than it must.
# The second net differs only where a half has an odd count: that unit's mirror
# belongs to the other half of the same decision, so each decision stays
# symmetric about the centre. The right half is the point mirror.
set left_columns {
    {{d1a d1a 15} {d1b d1b 14} {d6a d6a 1} {d8a d8a 1} {d9a d9b 1}}
    {{d2a d2a 16} {d2b d2b 16}}
    {{d1a d1a 14} {d1b d1b 15} {d6b d6b 1} {d8b d8b 1} {d10u c0 1}}
    {{d3a d3a 8} {d3a d3b 1} {d3b d3b 9} {d4a d4a 6} {d4b d4b 5} {d5a d5a 2} {d5a d5b 1}}
    {{d1a d1a 14} {d1b d1b 14} {d6a d6a 2} {d7a d7a 1} {d7a d7b 1}}
    {{d2a d2a 15} {d2a d2b 1} {d2b d2b 15} {d5b d5b 1}}
    {{d1a d1a 14} {d1b d1b 14} {d6b d6b 2} {d7b d7b 1} {d5b d5b 1}}
    {{d3a d3a 9} {d3b d3b 8} {d4a d4a 4} {d4b d4b 5} {d5a d5a 3} {d5b d5b 3}}
}
set group_units {d1a 114 d1b 114 d2a 63 d2b 63 d3a 35 d3b 35 d4a 20 d4b 20 d5a 11 d5b 11
                 d6a 6 d6b 6 d7a 3 d7b 3 d8a 2 d8b 2 d9a 1 d9b 1 d10u 1 c0 1}

# Load of each driver in unit capacitors: the group's units and its bottom-plate
# wiring as extracted from this array (as in the schematic's wire parameter)
set group_load {d1a 171 d1b 171 d2a 94 d2b 94 d3a 60 d3b 60 d4a 41 d4b 41 d5a 31 d5b 31
                d6a 20 d6b 20 d7a 12 d7b 12 d8a 10 d8b 10 d9a 6 d9b 6 d10u 6}

# Active columns of each side, left to right
foreach side {p n} {
    set columns($side) {}
    for {set active 0} {$active < 32} {incr active} {
        if {[side_of_column $active] eq $side} {
            lappend columns($side) $active
        }
    }
}

# Rows spread each net evenly over its column
foreach side {p n} {
    for {set j 0} {$j < 8} {incr j} {
        set units {}
        set order 0
        foreach entry [lindex $left_columns $j] {
            lassign $entry own mirrored count
            for {set i 0} {$i < $count} {incr i} {
                lappend units [list [expr {($i + 0.5) / $count}] [incr order] $own $mirrored]
            }
        }
        if {[llength $units] != 32} {
            error "column $j holds [llength $units] units"
        }
        set row 0
        foreach unit [lsort -real -index 0 $units] {
            lassign $unit key order own mirrored
            set left [lindex $columns($side) $j]
            set right [lindex $columns($side) [expr {15 - $j}]]
            set net($left,$row) b${side}_$own
            set net($right,[expr {31 - $row}]) b${side}_$mirrored
            incr row
        }
    }
}

# Every group must hold its units exactly
foreach side {p n} {
    foreach {group units} $group_units {
        set found($side,$group) 0
    }
}
for {set active 0} {$active < 32} {incr active} {
    for {set row 0} {$row < 32} {incr row} {
        regexp {^b(.)_(.*)$} $net($active,$row) all side group
        incr found($side,$group)
    }
}
foreach side {p n} {
    foreach {group units} $group_units {
        if {$found($side,$group) != $units} {
            error "b${side}_$group has $found($side,$group) units, not $units"
        }
    }
}

# ---------------------------------------------------------------- trunk slots
# Metal1 trunks run up every column under the plane, from the buses to the last
# unit of their net, one for each net that the column holds, 0.8 um apart to
# keep their coupling low. The slot under the unit's pad stays free.
set slots {-0.4 0.4 -1.2 1.2 -2.0 2.0}
for {set active 0} {$active < 32} {incr active} {
    set sign [expr {$active < 16 ? 1 : -1}]
    set nets_here {}
    for {set row 0} {$row < 32} {incr row} {
        if {[lsearch $nets_here $net($active,$row)] < 0} {
            lappend nets_here $net($active,$row)
        }
    }
    if {[llength $nets_here] > [llength $slots]} {
        error "column $active needs [llength $nets_here] trunks"
    }
    set trunks($active) {}
    foreach name $nets_here slot [lrange $slots 0 [expr {[llength $nets_here] - 1}]] {
        set track($active,$name) [expr {$sign * $slot}]
        lappend trunks($active) $name
    }
}

# ---------------------------------------------------------------- floor plan
# extent of the grounded metal2 plane, which also lies under the top-plate routes
set plane_bottom -1.0
set plane_left   -8.5
set plane_top    [expr {$array_size + 1.0}]
set plane_right  [expr {$array_size + 1.0}]

# ---------------------------------------------------------------- units and dummies
set drawn {}
for {set site_x 0} {$site_x < $sites} {incr site_x} {
    for {set site_y 0} {$site_y < $sites} {incr site_y} {
        set cx [site_centre $site_x]
        set cy [site_centre $site_y]
        set orient [expr {$site_x < $sites / 2 ? 0 : 180}]
        set active [expr {$site_x - 1}]
        set row [expr {$site_y - 1}]
        if {$active < 0 || $active > 31 || $row < 0 || $row > 31} {
            place cdac_dummy $cx $cy $orient
        } else {
            place cdac_unit $cx $cy $orient
            lappend drawn [list $net($active,$row) $active $row]
        }
    }
}

# ---------------------------------------------------------------- first moments
# Every switched pair (P b with N a, P a with N b) and each decision on each
# side must have its first moment about the array's centre within one pitch in
# x and in y, which is the least that the single-unit halves of decision 9 can
# reach: a P site's point mirror is a P site, so one P unit and one N unit can
# never cancel exactly. Moments are summed from the units drawn, in half
# pitches, so that the comparison is exact. Decision 10 moves one unit alone.
set tolerance 2
foreach side {p n} {
    foreach {group units} $group_units {
        set drawn_units(b${side}_$group) 0
        set moment_x(b${side}_$group) 0
        set moment_y(b${side}_$group) 0
    }
}
foreach unit $drawn {
    lassign $unit name active row
    incr drawn_units($name)
    incr moment_x($name) [expr {2 * $active - 31}]
    incr moment_y($name) [expr {2 * $row - 31}]
}
for {set decision 1} {$decision <= 9} {incr decision} {
    foreach set [list [list bp_d${decision}b bn_d${decision}a] [list bp_d${decision}a bn_d${decision}b] \
                     [list bp_d${decision}a bp_d${decision}b] [list bn_d${decision}a bn_d${decision}b]] {
        set count 0
        set sum_x 0
        set sum_y 0
        foreach name $set {
            incr count $drawn_units($name)
            incr sum_x $moment_x($name)
            incr sum_y $moment_y($name)
        }
        set offset [format "centroid (%.3f, %.3f) um off the centre, first moment (%.1f, %.1f) um" \
                        [expr {$sum_x * $pitch / 2 / $count}] [expr {$sum_y * $pitch / 2 / $count}] \
                        [expr {$sum_x * $pitch / 2}] [expr {$sum_y * $pitch / 2}]]
        if {abs($sum_x) > $tolerance || abs($sum_y) > $tolerance} {
            error "cdac: [join $set { + }] has its $offset, more than one pitch"
        }
        puts "cdac: [join $set { + }] $offset"
    }
}

# ---------------------------------------------------------------- ground plane
put m2 $plane_left $plane_bottom $plane_right $plane_top
for {set active 0} {$active < 32} {incr active} {
    set cx [site_centre [expr {$active + 1}]]
    set sign [expr {$active < 16 ? 1 : -1}]
    for {set row 0} {$row < 32} {incr row} {
        set cy [site_centre [expr {$row + 1}]]
        if {$sign > 0} {
            cut m2 [expr {$cx - 0.42}] [expr {$cy - 1.745}] [expr {$cx + 0.42}] [expr {$cy - 0.33}]
        } else {
            cut m2 [expr {$cx - 0.42}] [expr {$cy + 0.33}] [expr {$cx + 0.42}] [expr {$cy + 1.745}]
        }
    }
}

# ---------------------------------------------------------------- stubs
for {set active 0} {$active < 32} {incr active} {
    set cx [site_centre [expr {$active + 1}]]
    set sign [expr {$active < 16 ? 1 : -1}]
    for {set row 0} {$row < 32} {incr row} {
        set cy [site_centre [expr {$row + 1}]]
        set pad $cx
        set x [expr {$cx + $track($active,$net($active,$row))}]
        set y1 [expr {$cy - $sign * 0.55}]
        set y2 [expr {$cy - $sign * 0.38}]
        put li [expr {min($pad, $x) - 0.085}] [expr {min($y1, $y2)}] [expr {max($pad, $x) + 0.085}] [expr {max($y1, $y2)}]
        put mcon [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
        put m1 [expr {$x - 0.115}] [expr {min($y1, $y2) - 0.06}] [expr {$x + 0.115}] [expr {max($y1, $y2) + 0.06}]
    }
}

# ================================================================ driver strip
# One slice for each group, 4.4 um wide, below the array. Transistors have
# horizontal gates; every gate is contacted on the left and every source or
# drain row runs right in local interconnect to a metal1 column. Horizontal
# metal2 rails cross all slices. The vertical plan is the same in every slice.
set strip_top -26.0

# x of the slice's columns, from its left edge
set col(L2) 0.3
set col(L1) 0.7
set col(RN) 3.1
set col(R0) 3.5
set col(R1) 3.9
set col(R2) 4.3
set diff_x  2.0
set far_pc  1.03
set near_pc 1.58

# Fingers of at most limit um that make up a width, on the 5 nm grid
proc fingers {width limit} {
    set count [expr {int(ceil($width / $limit - 1e-9))}]
    return [list $count [expr {round($width / $count * 200) / 200.0}]]
}

# Rows of the plan: rails, tap rows and device tops, from the strip top. The
# pull-up and pull-down regions are as tall as the largest group needs.
proc stack_height {count l} {
    return [expr {0.12 + ($count + 1) * 0.17 + $count * ($l + 0.11)}]
}
set most(mnd) 1
set most(mpd) 1
foreach {group load} $group_load {
    set most(mnd) [expr {max($most(mnd), [lindex [fingers [expr {max(0.42, 0.02 * $load)}] 1.2] 0])}]
    set most(mpd) [expr {max($most(mpd), [lindex [fingers [expr {max(0.42, 0.1 * $load)}] 1.2] 0])}]
}
set plan(vg_rail)      0.35
set plan(tap_top)     -0.205
set plan(ms_top)      -0.68
set plan(mnd_top)     -1.67
set plan(well_b_top)   [expr {$plan(mnd_top) - [stack_height [expr {max(2, $most(mnd))}] 0.15] - 0.34}]
set plan(tap_vref)     [expr {$plan(well_b_top) - 0.385}]
set plan(mpd_top)      [expr {$plan(tap_vref) - 0.475}]
set plan(well_b_bot)   [expr {$plan(mpd_top) - [stack_height $most(mpd) 0.35] - 0.18}]
set plan(hop_gp)       [expr {$plan(well_b_bot) - 0.31}]
set plan(hop_gn)       [expr {$plan(well_b_bot) - 0.81}]
set plan(well_c_top)   [expr {$plan(well_b_bot) - 1.27}]
set plan(tap_vdd)      [expr {$plan(well_c_top) - 0.385}]
set plan(nandp_top)    [expr {$plan(tap_vdd) - 0.475}]
set plan(norp_top)     [expr {$plan(nandp_top) - 1.42}]
set plan(well_c_bot)   [expr {$plan(norp_top) - 2.19}]
set plan(nandn_top)    [expr {$plan(well_c_bot) - 0.34}]
set plan(norn_top)     [expr {$plan(nandn_top) - 1.42}]
set plan(tap_bottom)   [expr {$plan(norn_top) - 1.625}]
set plan(strip_bottom) [expr {$plan(tap_bottom) - 0.585}]
set plan(rst_rail)     [expr {$plan(tap_vref) - 4.5}]
set plan(hop_en_b)     [expr {$plan(tap_vref) - 3.5}]

proc y_of {name} {
    return [expr {$::strip_top + $::plan($name)}]
}

# ---------------------------------------------------------------- transistor stack
# A diffusion of width w from y_top down, with items {row NET} and {gate NET}
# alternating, rows first and last. Returns {kind net y} for every item.
proc stack {type x w y_top l items} {
    switch $type {
        nfet    {set diff ndiff; set contact ndc}
        pfet    {set diff pdiff; set contact pdc}
        pfetlvt {set diff pdiff; set contact pdc}
    }
    set found {}
    set y [expr {$y_top - 0.145}]
    set first 1
    foreach item $items {
        lassign $item kind net
        if {$kind eq "row"} {
            if {!$first} {
                set y [expr {$y - $l / 2.0 - 0.14}]
            }
            lappend found [list row $net $y]
        } else {
            set y [expr {$y - 0.14 - $l / 2.0}]
            lappend found [list gate $net $y]
        }
        set first 0
    }
    set y_bottom [expr {$y - 0.145}]
    put $diff $x $y_bottom [expr {$x + $w}] $y_top
    foreach item $found {
        lassign $item kind net yc
        if {$kind eq "row"} {
            put $contact [expr {$x + 0.08}] [expr {$yc - 0.085}] [expr {$x + $w - 0.06}] [expr {$yc + 0.085}]
        } else {
            put poly [expr {$x - 0.17}] [expr {$yc - $l / 2.0}] [expr {$x + $w + 0.13}] [expr {$yc + $l / 2.0}]
            if {$type eq "pfetlvt"} {
                put pfetlvt $x [expr {$yc - $l / 2.0}] [expr {$x + $w}] [expr {$yc + $l / 2.0}]
            }
        }
    }
    return $found
}

# Source or drain row to a right-hand column
proc row_to {x0 y column} {
    set x [expr {$x0 + $::col($column)}]
    put li [expr {$x0 + $::diff_x}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    put mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Gate contacted on its own, at the far or near position, to a left column
proc gate_to {x0 y l position column} {
    set pc [expr {$x0 + ($position eq "far" ? $::far_pc : $::near_pc)}]
    set x [expr {$x0 + $::col($column)}]
    put poly [expr {$pc - 0.08}] [expr {$y - 0.135}] [expr {$pc + 0.25}] [expr {$y + 0.135}]
    put poly [expr {$pc + 0.25}] [expr {$y - $l / 2.0}] [expr {$x0 + $::diff_x}] [expr {$y + $l / 2.0}]
    put pc $pc [expr {$y - 0.085}] [expr {$pc + 0.17}] [expr {$y + 0.085}]
    put li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$pc + 0.25}] [expr {$y + 0.085}]
    put mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Gates joined by a poly comb at the near position, contacted at y_contact
proc comb_to {x0 y_first y_last l y_contact column} {
    set pc [expr {$x0 + $::near_pc}]
    set x [expr {$x0 + $::col($column)}]
    set bottom [expr {min($y_last - $l / 2.0, $y_contact - 0.135)}]
    set top [expr {max($y_first + $l / 2.0, $y_contact + 0.135)}]
    put poly [expr {$pc - 0.08}] $bottom [expr {$pc + 0.25}] $top
    put pc $pc [expr {$y_contact - 0.085}] [expr {$pc + 0.17}] [expr {$y_contact + 0.085}]
    put li [expr {$x - 0.085}] [expr {$y_contact - 0.085}] [expr {$pc + 0.25}] [expr {$y_contact + 0.085}]
    put mcon [expr {$x - 0.085}] [expr {$y_contact - 0.085}] [expr {$x + 0.085}] [expr {$y_contact + 0.085}]
}

# Metal1 column between two heights
proc column {x0 name y1 y2} {
    set x [expr {$x0 + $::col($name)}]
    put m1 [expr {$x - 0.115}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.115}] [expr {max($y1, $y2) + 0.15}]
}

# Via1 from a column onto the rail at y
proc drop {x0 name y} {
    set x [expr {$x0 + $::col($name)}]
    put m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    put via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Horizontal metal2 from one column to another at y, with via1 at both ends
proc hop {x0 from to y} {
    drop $x0 $from $y
    drop $x0 $to $y
    set x1 [expr {$x0 + $::col($from)}]
    set x2 [expr {$x0 + $::col($to)}]
    put m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

# y of the items of a stack, by kind and order
proc item_y {found kind index} {
    set hits {}
    foreach item $found {
        if {[lindex $item 0] eq $kind} {
            lappend hits [lindex $item 2]
        }
    }
    return [lindex $hits $index]
}

proc rows_of {found net} {
    set hits {}
    foreach item $found {
        if {[lindex $item 0] eq "row" && [lindex $item 1] eq $net} {
            lappend hits [lindex $item 2]
        }
    }
    return $hits
}


# ---------------------------------------------------------------- group slice
# Sizes as in the schematic: bottom-plate switch 0.01 um of width a unit,
# pull-up 0.1 um and pull-down 0.02 um a unit of load, 0.42 um at least; NAND
# and NOR doubled above a load of 40 units.
# Driver device in fingers of at most 1.2 um. Its rows alternate between two
# nets, each strapped to its own column.
proc driver_stack {kind x0 total top length gate first second} {
    lassign $first first_net first_rail
    lassign $second second_net second_rail
    lassign [fingers $total 1.2] count width
    set items [list [list row $first_net]]
    for {set i 0} {$i < $count} {incr i} {
        lappend items [list gate $gate] [list row [expr {$i % 2 ? $first_net : $second_net}]]
    }
    set device [stack $kind [expr {$x0 + $::diff_x}] $width $top $length $items]
    foreach y [rows_of $device $first_net] {
        row_to $x0 $y $first_rail
    }
    foreach y [rows_of $device $second_net] {
        row_to $x0 $y $second_rail
    }
    return $device
}

proc group_slice {x0 units load} {
    set ws  [expr {max(0.42, 0.01 * $units)}]
    set wpd [expr {max(0.42, 0.1 * $load)}]
    set wnd [expr {max(0.42, 0.02 * $load)}]
    set wg  [expr {$load > 40 ? 0.84 : 0.42}]
    set wnp [expr {$load > 40 ? 0.84 : 0.42}]
    set xd  [expr {$x0 + $::diff_x}]

    # switch and pull-down
    set ms [stack nfet $xd $ws [y_of ms_top] 0.15 {{row vin} {gate vg} {row bottom}}]
    row_to $x0 [item_y $ms row 0] R0
    drop $x0 R0 [item_y $ms row 0]
    row_to $x0 [item_y $ms row 1] R1
    gate_to $x0 [item_y $ms gate 0] 0.15 near L1
    column $x0 L1 [item_y $ms gate 0] [y_of vg_rail]
    drop $x0 L1 [y_of vg_rail]

    set mnd [driver_stack nfet $x0 $wnd [y_of mnd_top] 0.15 gn {bottom R1} {vss R0}]
    column $x0 R0 [item_y $mnd row 1] [lindex [rows_of $mnd vss] end]
    drop $x0 R0 [item_y $mnd row 1]
    comb_to $x0 [item_y $mnd gate 0] [item_y $mnd gate end] 0.15 [item_y $mnd gate 0] L1
    column $x0 L1 [y_of hop_gn] [item_y $mnd gate 0]

    # pull-up from vref
    set mpd [driver_stack pfetlvt $x0 $wpd [y_of mpd_top] 0.35 gp {vref R0} {bottom R1}]
    column $x0 R0 [lindex [rows_of $mpd vref] end] [y_of tap_vref]
    drop $x0 R0 [y_of tap_vref]
    set ::bottom_low [lindex [rows_of $mpd bottom] end]
    comb_to $x0 [item_y $mpd gate 0] [item_y $mpd gate end] 0.35 [item_y $mpd gate 0] L2
    column $x0 L2 [y_of hop_gp] [item_y $mpd gate 0]
    column $x0 R1 $::bottom_low [item_y $ms row 1]
    set ::bottom_high [item_y $ms row 1]

    # NAND: pull-up gate, low only when enabled and dp high
    set nandp [stack pfet $xd $wg [y_of nandp_top] 0.15 {{row gp} {gate dp} {row vdd} {gate en} {row gp}}]
    set nandn [stack nfet $xd $wg [y_of nandn_top] 0.15 {{row gp} {gate dp} {row na} {gate en} {row vss}}]

    # NOR: pull-down gate, high only when enabled and dp low
    set norp [stack pfet $xd $wnp [y_of norp_top] 0.15 {
        {row vdd} {gate dp} {row no} {gate enx_b} {row gn} {gate enx_b} {row no} {gate dp} {row vdd}}]
    set norn [stack nfet $xd 0.42 [y_of norn_top] 0.15 {{row gn} {gate dp} {row vss} {gate enx_b} {row gn}}]

    foreach stack_found [list $nandp $nandn] {
        foreach y [rows_of $stack_found gp] {
            row_to $x0 $y R1
        }
        gate_to $x0 [item_y $stack_found gate 0] 0.15 far L2
        gate_to $x0 [item_y $stack_found gate 1] 0.15 near L1
        drop $x0 L1 [item_y $stack_found gate 1]
    }
    row_to $x0 [item_y $nandp row 1] R0
    set y [item_y $nandn row 1]
    put li $xd [expr {$y - 0.085}] [expr {$xd + 0.5}] [expr {$y + 0.085}]
    row_to $x0 [item_y $nandn row 2] R0
    foreach y [rows_of $norp vdd] {
        row_to $x0 $y R0
    }
    foreach y [rows_of $norp no] {
        row_to $x0 $y RN
    }
    column $x0 RN [item_y $norp row 1] [item_y $norp row 3]
    foreach stack_found [list $norp $norn] {
        foreach y [rows_of $stack_found gn] {
            row_to $x0 $y R2
        }
    }
    gate_to $x0 [item_y $norp gate 0] 0.15 far L2
    gate_to $x0 [item_y $norp gate 3] 0.15 far L2
    comb_to $x0 [item_y $norp gate 1] [item_y $norp gate 2] 0.15 [item_y $norp row 2] L1
    drop $x0 L1 [item_y $norp row 2]
    row_to $x0 [item_y $norn row 1] R0
    gate_to $x0 [item_y $norn gate 0] 0.15 far L2
    gate_to $x0 [item_y $norn gate 1] 0.15 near L1
    drop $x0 L1 [item_y $norn gate 1]

    # logic columns, hops and the dp input
    column $x0 R0 [lindex [rows_of $norp vdd] end] [y_of tap_vdd]
    drop $x0 R0 [y_of tap_vdd]
    column $x0 R0 [item_y $nandn row 2] [y_of tap_bottom]
    drop $x0 R0 [y_of tap_bottom]
    column $x0 R1 [item_y $nandn row 0] [y_of hop_gp]
    column $x0 R2 [lindex [rows_of $norn gn] end] [y_of hop_gn]
    hop $x0 R1 L2 [y_of hop_gp]
    hop $x0 R2 L1 [y_of hop_gn]
    column $x0 L2 [item_y $nandp gate 0] [y_of strip_bottom]

    # rail heights, the same in every slice
    set ::rail(vin)    [item_y $ms row 0]
    set ::rail(vss2)   [item_y $mnd row 1]
    set ::rail(en1)    [item_y $nandp gate 1]
    set ::rail(enx1)   [item_y $norp row 2]
    set ::rail(en2)    [item_y $nandn gate 1]
    set ::rail(enx2)   [item_y $norn gate 1]
}

# ---------------------------------------------------------------- termination slice
# C0 tracks the input with the others and is grounded while converting.
proc termination_slice {x0} {
    set xd [expr {$x0 + $::diff_x}]
    set ms [stack nfet $xd 0.42 [y_of ms_top] 0.15 {{row vin} {gate vg} {row bottom}}]
    row_to $x0 [item_y $ms row 0] R0
    drop $x0 R0 [item_y $ms row 0]
    row_to $x0 [item_y $ms row 1] R1
    gate_to $x0 [item_y $ms gate 0] 0.15 near L1
    column $x0 L1 [item_y $ms gate 0] [y_of vg_rail]
    drop $x0 L1 [y_of vg_rail]

    set mg [stack nfet $xd 0.42 [y_of mnd_top] 0.15 {{row bottom} {gate en} {row vss}}]
    row_to $x0 [item_y $mg row 0] R1
    row_to $x0 [item_y $mg row 1] R0
    drop $x0 R0 [item_y $mg row 1]
    comb_to $x0 [item_y $mg gate 0] [item_y $mg gate 0] 0.15 [item_y $mg gate 0] L1
    column $x0 L1 [item_y $mg gate 0] $::rail(en1)
    drop $x0 L1 $::rail(en1)
    column $x0 R1 [item_y $mg row 0] [item_y $ms row 1]
    set ::bottom_high [item_y $ms row 1]
    set ::bottom_low [item_y $mg row 0]
}

# ---------------------------------------------------------------- enable buffer slice
# Inverter with its pull-up in the vdd well and its pull-down below it.
proc inverter_slice {x0 wp wn} {
    set xd [expr {$x0 + $::diff_x}]
    lassign [fingers $wp 1.2] count width
    set items {{row vdd}}
    for {set i 0} {$i < $count} {incr i} {
        lappend items {gate in} [list row [expr {$i % 2 ? "vdd" : "out"}]]
    }
    set up [stack pfet $xd $width [y_of nandp_top] 0.15 $items]
    lassign [fingers $wn 1.2] count width
    set items {{row out}}
    for {set i 0} {$i < $count} {incr i} {
        lappend items {gate in} [list row [expr {$i % 2 ? "out" : "vss"}]]
    }
    set down [stack nfet $xd $width [y_of nandn_top] 0.15 $items]
    foreach y [rows_of $up vdd] {
        row_to $x0 $y R0
    }
    foreach y [concat [rows_of $up out] [rows_of $down out]] {
        row_to $x0 $y R1
    }
    foreach y [rows_of $down vss] {
        row_to $x0 $y R0
    }
    column $x0 R0 [lindex [rows_of $up vdd] end] [y_of tap_vdd]
    drop $x0 R0 [y_of tap_vdd]
    column $x0 R0 [lindex [rows_of $down vss] 0] [y_of tap_bottom]
    drop $x0 R0 [y_of tap_bottom]
    comb_to $x0 [item_y $up gate 0] [item_y $up gate end] 0.15 [item_y $up gate 0] L2
    comb_to $x0 [item_y $down gate 0] [item_y $down gate end] 0.15 [item_y $down gate 0] L2
    column $x0 L2 [item_y $up gate 0] [item_y $down gate 0]
    return [list [item_y $up gate 0] [item_y $down gate 0] [lindex [rows_of $up out] 0] [lindex [rows_of $down out] end]]
}

# ---------------------------------------------------------------- top-plate slice
# Reset switch to vref (boosted gate vgt) and the unboosted hold switch that
# keeps the top plate at vref while rst_n is low.
proc top_slice {x0 stack_y} {
    set xd [expr {$x0 + $::diff_x}]
    lassign [fingers 2.0 1.2] count width
    set reset [stack nfet $xd $width [y_of mnd_top] 0.15 {{row top} {gate vgt} {row vref} {gate vgt} {row top}}]
    set hold [stack pfetlvt $xd 1.0 [y_of nandp_top] 0.35 {{row vref} {gate rst_n} {row top}}]
    foreach y [concat [rows_of $reset top] [rows_of $hold top]] {
        row_to $x0 $y R1
    }
    row_to $x0 [item_y $reset row 1] R0
    row_to $x0 [item_y $hold row 0] R0
    column $x0 R0 [item_y $hold row 0] [item_y $reset row 1]
    drop $x0 R0 [y_of tap_vref]
    column $x0 R1 [item_y $hold row 1] $stack_y
    comb_to $x0 [item_y $reset gate 0] [item_y $reset gate 1] 0.15 [item_y $reset gate 0] L1
    column $x0 L1 [item_y $reset gate 0] [y_of vg_rail]
    drop $x0 L1 [y_of vg_rail]
    gate_to $x0 [item_y $hold gate 0] 0.35 near L1
    column $x0 L1 [item_y $hold gate 0] [y_of rst_rail]
    drop $x0 L1 [y_of rst_rail]

    # Grounded column beside the top plate's column, so that the gate columns
    # of the next slice, which switch in every decision, do not couple to it
    set ::shield_bottom [expr {[item_y $hold row 1] - 0.3}]
    column $x0 R2 $::shield_bottom [expr {$stack_y - 0.45}]
    drop $x0 R2 [y_of tap_top]

    # stack up to the top-plate route on metal4
    set x [expr {$x0 + $::col(R1)}]
    put m1 [expr {$x - 0.16}] [expr {$stack_y - 0.16}] [expr {$x + 0.16}] [expr {$stack_y + 0.16}]
    put via1 [expr {$x - 0.13}] [expr {$stack_y - 0.13}] [expr {$x + 0.13}] [expr {$stack_y + 0.13}]
    put m2 [expr {$x - 0.2}] [expr {$stack_y - 0.2}] [expr {$x + 0.2}] [expr {$stack_y + 0.2}]
    put via2 [expr {$x - 0.14}] [expr {$stack_y - 0.14}] [expr {$x + 0.14}] [expr {$stack_y + 0.14}]
    put m3 [expr {$x - 0.3}] [expr {$stack_y - 0.3}] [expr {$x + 0.3}] [expr {$stack_y + 0.3}]
    put via3 [expr {$x - 0.16}] [expr {$stack_y - 0.16}] [expr {$x + 0.16}] [expr {$stack_y + 0.16}]
}

# ================================================================ assembly
set groups {}
foreach {group units} $group_units {
    lappend groups $group
}
set bus_nets {}
foreach side {p n} {
    foreach group $groups {
        lappend bus_nets b${side}_$group
    }
}
proc slice_x {index} {
    return [expr {[site_centre $index] - $::col(R1)}]
}
set strip_left  [slice_x -5]
set strip_right [expr {[slice_x 39] + $pitch}]
set bus_left    1.0
set bus_right   $strip_right

proc bus_y {name} {
    return [expr {-1.5 - 0.6 * [lsearch $::bus_nets $name]}]
}

# ---------------------------------------------------------------- trunks and buses
# top of each trunk, at the stub of the last unit of its net in the column
for {set active 0} {$active < 32} {incr active} {
    set sign [expr {$active < 16 ? 1 : -1}]
    for {set row 0} {$row < 32} {incr row} {
        set cy [site_centre [expr {$row + 1}]]
        set trunk_end($active,$net($active,$row)) [expr {$sign > 0 ? $cy - 0.32 : $cy + 0.61}]
    }
}

# Each bus runs from its first to its last connection.
set index 0
foreach side {p n} {
    foreach group $groups {
        set reach(b${side}_$group) [list [site_centre $index] [site_centre $index]]
        incr index
    }
}
for {set active 0} {$active < 32} {incr active} {
    set cx [site_centre [expr {$active + 1}]]
    foreach name $trunks($active) {
        set x [expr {$cx + $track($active,$name)}]
        lassign $reach($name) low high
        set reach($name) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}
foreach name $bus_nets {
    set y [bus_y $name]
    lassign $reach($name) low high
    put m2 [expr {$low - 0.2}] [expr {$y - 0.13}] [expr {$high + 0.2}] [expr {$y + 0.13}]
}
set trunk_length(p) 0
set trunk_length(n) 0
for {set active 0} {$active < 32} {incr active} {
    set cx [site_centre [expr {$active + 1}]]
    foreach name $trunks($active) {
        set x [expr {$cx + $track($active,$name)}]
        set y [bus_y $name]
        put m1 [expr {$x - 0.07}] [expr {$y - 0.16}] [expr {$x + 0.07}] $trunk_end($active,$name)
        set side [string index $name 1]
        set trunk_length($side) [expr {$trunk_length($side) + $trunk_end($active,$name) - $y}]
        put m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        put via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

puts [format "cdac: bottom-plate trunks of %.0f um (P) and %.0f um (N)" $trunk_length(p) $trunk_length(n)]

# Grounded metal3 between the buses and the top-plate route at the left end,
# which also ties the plane to the strip's top vss rail
put m3 -1.0 [expr {[y_of tap_top] - 0.25}] 6.0 -0.5
put via2 1.0 -0.92 1.28 -0.64
put via2 4.0 -0.92 4.28 -0.64

# ---------------------------------------------------------------- slices
set index 0
foreach side {p n} {
    foreach {group units} $group_units {
        set x0 [slice_x $index]
        if {$group eq "c0"} {
            termination_slice $x0
        } else {
            group_slice $x0 $units [dict get $group_load $group]
        }
        # bottom-plate drop to the bus
        set y [bus_y b${side}_$group]
        column $x0 R1 $bottom_high $y
        drop $x0 R1 $y
        set slice_of($side,$group) $index
        incr index
    }
}
set stack_y [expr {$strip_top + 1.0}]
top_slice [slice_x -1] $stack_y
top_slice [slice_x -2] $stack_y
set buffer(1) [inverter_slice [slice_x -3] 0.84 0.42]
set buffer(2) [inverter_slice [slice_x -4] 4.0 2.0]
set buffer(3) [inverter_slice [slice_x -5] 4.0 2.0]

# drv_en into the first buffer, its output across to the second
column [slice_x -3] L2 [lindex $buffer(1) 0] [expr {[y_of mpd_top] - 1.0}]
column [slice_x -3] R1 [lindex $buffer(1) 3] [y_of hop_en_b]
set x1 [expr {[slice_x -3] + $col(R1)}]
set x2 [expr {[slice_x -4] + $col(L2)}]
drop [slice_x -3] R1 [y_of hop_en_b]
drop [slice_x -4] L2 [y_of hop_en_b]
column [slice_x -4] L2 [lindex $buffer(2) 0] [y_of hop_en_b]
put m2 [expr {$x2 - 0.16}] [expr {[y_of hop_en_b] - 0.16}] [expr {$x1 + 0.16}] [expr {[y_of hop_en_b] + 0.16}]

# en from the second buffer, enx_b from the third, onto their rails
column [slice_x -4] R1 [lindex $buffer(2) 2] [lindex $buffer(2) 3]
drop [slice_x -4] R1 $rail(en1)
drop [slice_x -4] R1 $rail(en2)
drop [slice_x -5] L2 $rail(en1)
column [slice_x -5] R1 [lindex $buffer(3) 2] $rail(enx2)
drop [slice_x -5] R1 $rail(enx1)
drop [slice_x -5] R1 $rail(enx2)

# ---------------------------------------------------------------- rails
proc rail {x1 x2 y} {
    put m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
proc span {first last} {
    return [list [expr {[slice_x $first] + 0.1}] [expr {[slice_x $last] + $::pitch - 0.1}]]
}
set whole [list $strip_left $strip_right]
rail {*}[span -2 -1] [y_of vg_rail]
rail {*}[span 0 19]  [y_of vg_rail]
rail {*}[span 20 39] [y_of vg_rail]
rail {*}[span 0 19]  $rail(vin)
rail {*}[span 20 39] $rail(vin)
rail {*}[span -2 -1] [y_of rst_rail]
foreach y [list [y_of tap_top] $rail(vss2) [y_of tap_vref] [y_of tap_vdd] $rail(en1) $rail(enx1) \
               $rail(en2) $rail(enx2) [y_of tap_bottom]] {
    rail {*}$whole $y
}
# vss rails joined beyond the left end of the strip
set x [expr {$strip_left - 0.5}]
foreach y [list [y_of tap_top] $rail(vss2) [y_of tap_bottom]] {
    put m2 [expr {$x - 0.2}] [expr {$y - 0.15}] $strip_left [expr {$y + 0.15}]
    put m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    put via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
put m1 [expr {$x - 0.115}] [y_of tap_bottom] [expr {$x + 0.115}] [y_of tap_top]

# the top vss rail also takes the shield above it
for {set index 0} {$index < 2} {incr index} {
    set x [expr {[slice_x $index] + 1.5}]
    put via2 [expr {$x - 0.14}] [expr {[y_of tap_top] - 0.14}] [expr {$x + 0.14}] [expr {[y_of tap_top] + 0.14}]
}

# ---------------------------------------------------------------- taps and wells
proc tap_row {y diff contact} {
    put $diff $::strip_left [expr {$y - 0.205}] $::strip_right [expr {$y + 0.205}]
    put $contact [expr {$::strip_left + 0.1}] [expr {$y - 0.085}] [expr {$::strip_right - 0.1}] [expr {$y + 0.085}]
    put li [expr {$::strip_left + 0.02}] [expr {$y - 0.085}] [expr {$::strip_right - 0.02}] [expr {$y + 0.085}]
    for {set index -5} {$index < 40} {incr index} {
        set x [expr {[slice_x $index] + 2.6}]
        put mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        put m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        put via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}
tap_row [y_of tap_top] psd psc
tap_row [y_of tap_vref] nsd nsc
tap_row [y_of tap_vdd] nsd nsc
tap_row [y_of tap_bottom] psd psc
put nwell [expr {$strip_left - 0.3}] [y_of well_b_bot] [expr {$strip_right + 0.3}] [y_of well_b_top]
put nwell [expr {$strip_left - 0.3}] [y_of well_c_bot] [expr {$strip_right + 0.3}] [y_of well_c_top]

# ---------------------------------------------------------------- top plates
# Straps on metal4 down every column. P columns and the dummy columns join the
# P spine above the array, N columns the N spine below it.
for {set site_x 0} {$site_x < $sites} {incr site_x} {
    set cx [site_centre $site_x]
    set active [expr {$site_x - 1}]
    if {$active < 0 || $active > 31 || [side_of_column $active] eq "p"} {
        put m4 [expr {$cx - 0.2}] 5.1 [expr {$cx + 0.2}] 145.5
    } else {
        put m4 [expr {$cx - 0.2}] 4.1 [expr {$cx + 0.2}] 144.5
    }
}
# Both plates reach the top-plate slices at the left end of the strip, where
# the comparator sits, along routes of equal length from the array's edge: the
# P route runs down from its spine, and the N route runs up from its spine and
# back down beside it. Every leg lies over the grounded plane or clear of the
# buses.
set topp_x [expr {[slice_x -2] + $col(R1)}]
set topn_x [expr {[slice_x -1] + $col(R1)}]
set rise_x -0.6
set spine_p 145.2
set spine_n 4.4
set port_y [expr {$stack_y + 1.3}]
set turn_y [expr {(-$topp_x + $spine_p + $rise_x + $spine_n - ($rise_x - $topn_x)) / 2.0}]
set route(topp) [list 0 $spine_p $topp_x $spine_p $topp_x $port_y]
set route(topn) [list 0 $spine_n $rise_x $spine_n $rise_x $turn_y $topn_x $turn_y $topn_x $port_y]
foreach plate {topp topn} {
    set length($plate) 0
    foreach {x1 y1} [lrange $route($plate) 0 end-2] {x2 y2} [lrange $route($plate) 2 end] {
        set length($plate) [expr {$length($plate) + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
}
if {abs($length(topp) - $length(topn)) > 0.01} {
    error "cdac: top-plate routes of $length(topp) and $length(topn) um"
}
puts [format "cdac: top-plate routes of %.2f um (P) and %.2f um (N)" $length(topp) $length(topn)]

put m4 [expr {$topp_x - 0.3}] [expr {$spine_p - 0.3}] [expr {[site_centre 33] + 0.2}] [expr {$spine_p + 0.3}]
put m4 [expr {$topp_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$topp_x + 0.3}] [expr {$spine_p + 0.3}]
put m4 [expr {$rise_x - 0.3}] [expr {$spine_n - 0.3}] [expr {[site_centre 31] + 0.2}] [expr {$spine_n + 0.3}]
put m4 [expr {$rise_x - 0.3}] [expr {$spine_n - 0.3}] [expr {$rise_x + 0.3}] [expr {$turn_y + 0.3}]
put m4 [expr {$topn_x - 0.3}] [expr {$turn_y - 0.3}] [expr {$rise_x + 0.3}] [expr {$turn_y + 0.3}]
put m4 [expr {$topn_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$topn_x + 0.3}] [expr {$turn_y + 0.3}]

# ---------------------------------------------------------------- ports
port topp m4 [expr {$topp_x - 0.3}] [expr {$stack_y + 1.0}] [expr {$topp_x + 0.3}] [expr {$stack_y + 1.6}]
port topn m4 [expr {$topn_x - 0.3}] [expr {$stack_y + 1.0}] [expr {$topn_x + 0.3}] [expr {$stack_y + 1.6}]
proc rail_port {name index y} {
    set x [expr {[slice_x $index] + 1.0}]
    port $name m2 $x [expr {$y - 0.15}] [expr {$x + 0.6}] [expr {$y + 0.15}]
}
rail_port vinp 0 $rail(vin)
rail_port vinn 20 $rail(vin)
rail_port vgp 0 [y_of vg_rail]
rail_port vgn 20 [y_of vg_rail]
rail_port vgt -2 [y_of vg_rail]
rail_port rst_n -2 [y_of rst_rail]
rail_port vref -5 [y_of tap_vref]
rail_port vdd -5 [y_of tap_vdd]
rail_port vss -5 [y_of tap_top]
set x [expr {[slice_x -3] + $col(L2)}]
port drv_en m1 [expr {$x - 0.115}] [expr {[y_of mpd_top] - 1.1}] [expr {$x + 0.115}] [expr {[y_of mpd_top] - 0.6}]
foreach side {p n} {
    for {set bit 0} {$bit < 19} {incr bit} {
        set x [expr {[slice_x $slice_of($side,[lindex $groups $bit])] + $col(L2)}]
        set y [y_of strip_bottom]
        port d$side$bit m1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.4}]
    }
}

# ---------------------------------------------------------------- write
select top cell
if {[info exists ::env(CDAC_DRC)]} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRC COUNT $count"
    drc off
}
file mkdir [file dirname $gds_out]
gds write $gds_out

# Floor plan for the layout figures: every site's net, the blocks, the
# top-plate routes and the ports, in um
set plan_file [open [file rootname $gds_out]_plan.txt w]
puts $plan_file "pitch $pitch"
foreach unit $drawn {
    lassign $unit name active row
    set site_net([expr {$active + 1}],[expr {$row + 1}]) $name
}
for {set site_x 0} {$site_x < $sites} {incr site_x} {
    for {set site_y 0} {$site_y < $sites} {incr site_y} {
        if {[info exists site_net($site_x,$site_y)]} {
            puts $plan_file "site $site_x $site_y $site_net($site_x,$site_y)"
        } elseif {$site_x == 0 || $site_y == 0 || $site_x == $sites - 1 || $site_y == $sites - 1} {
            puts $plan_file "site $site_x $site_y dummy"
        } else {
            puts $plan_file "site $site_x $site_y empty"
        }
    }
}
set bus_bottom [expr {[bus_y [lindex $bus_nets end]] - 0.3}]
proc plan_line {words} {
    set line {}
    foreach word $words {
        lappend line [expr {[string is double -strict $word] ? [format %.3f $word] : $word}]
    }
    puts $::plan_file [join $line]
}
plan_line [list block buses $bus_left $bus_bottom $bus_right -1.2]
foreach side {p n} {
    foreach group $groups {
        set x0 [slice_x $slice_of($side,$group)]
        plan_line [list block b${side}_$group $x0 [y_of strip_bottom] [expr {$x0 + $pitch}] $strip_top]
    }
}
foreach {name index} {topp -2 topn -1 buffer -5} {
    set x0 [slice_x $index]
    set width [expr {$name eq "buffer" ? 3 * $pitch : $pitch}]
    plan_line [list block $name $x0 [y_of strip_bottom] [expr {$x0 + $width}] $strip_top]
}
foreach index {-2 -1} {
    set x [expr {[slice_x $index] + $col(R2)}]
    plan_line [list shield $x $shield_bottom [expr {$stack_y - 0.3}]]
}
foreach plate {topp topn} {
    plan_line [concat route $plate $route($plate)]
}
foreach label [lsort [array names port_at]] {
    plan_line [concat port $label $port_at($label)]
}
close $plan_file
puts "cdac: wrote $gds_out"
quit -noprompt
