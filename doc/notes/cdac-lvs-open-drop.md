# LVS: bottom-plate drops and a vss rail left open

## 1. Failure

The first LVS of the drawn array failed: 286 nets in the layout against 245 in the schematic. Every group's capacitors formed a net of their own, with no switch or driver on it, and port vss lacked 40 nfet sources.

## 2. Cause

The metal1 drop from each slice to its bus started at the top of the bottom-plate switch, 0.275 um above the end of the slice's own bottom-plate column, so the array and the drivers were never joined. The rail that takes the pull-down sources (vss2) was joined to no other vss rail.

## 3. Fix

The drop now starts at the switch's source row, where the slice's column ends, and a metal1 strap beyond the left end of the strip joins the three vss rails. LVS matches, with every device and port.
