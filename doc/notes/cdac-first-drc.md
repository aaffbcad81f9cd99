# Design rules met on the first draw of the CDAC

## 1. Failure

Magic's full rules found 11,630 violations on the first draw of layout/cdac.tcl. The kit's KLayout deck was run only after they were fixed, and found none.

## 2. Cause

Table 1 lists the rules and their cause.

| Rule | Count | Cause |
|---|---|---|
| via2.4a, metal2 overlap of via2 in one direction | 4096 | the metal2 island under each unit's via2 was exactly the via's width |
| met1.5 and met1.4, metal1 overlap of mcon | 3089 | metal1 columns ended 0.015 um past the contact at their ends |
| li.5, local interconnect overlap of licon | 836 | source and drain rows and tap rows had no 0.08 um of li past their contacts |
| met2.5, metal2 overlap of via1 | 626 | hops of 0.26 um width ended at the via |
| licon.8, poly overlap of a poly contact | 410 | a gate comb ended 0.075 um past its contact |
| poly.4, poly spacing to diffusion | 390 | the comb was drawn as one block that reached the diffusion between gates |
| li.6, local interconnect area | 60 | the unconnected middle row of each NAND pull-down |
| met3.4, metal3 overlap of via2 | 20 | via2 to the vss rail placed outside the shield |

## 3. Fix

Each cause was corrected in the script (enclosures widened, columns extended by 0.15 um, contacts inset by 0.08 um, the comb drawn as a bar only, a stub of li on the unconnected row). Magic's full rules and the kit's KLayout deck find no violation in signoff run.
