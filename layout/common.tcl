# ----------------------------------------------------------------------------
# common.tcl
# Magic settings and units of the drawn cells
# ----------------------------------------------------------------------------

crashbackups stop
drc off
locking disable
snap internal

# GDS path from the environment (CDAC_GDS for cdac), else under build/layout
proc gds_path {cell} {
    set name [string toupper $cell]_GDS
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return build/layout/$cell.gds
}

proc um {value} {
    return [format %.3fum $value]
}

# Internal units of 5 nm; box values sets the box without printing it
proc grid {value} {
    return [expr {int(round($value * 200))}]
}
