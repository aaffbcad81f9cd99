# Design rules met on the first draw of the comparator

## 1. Failure

Magic's full rules found 104 violations on the first draw of layout/comparator.tcl, and 4 on the second. The kit's KLayout deck was run only after they were fixed, and found none.

## 2. Cause

Table 1 lists the rules and their cause.

| Rule | Count | Cause |
|---|---|---|
| licon.8a, poly overlap of a poly contact in one direction | 84 | the poly pad of each gate contact ended 0.05 um above the contact, and a gate of 0.15 um is narrower than the contact, so it did not make up the 0.08 um on that side |
| capm.8, MIM spacing to via2 | 34 | the via2 that ties each integration capacitor's bottom plate to vss lay under the MIM |
| capm.11, MIM spacing to unrelated metal3 | 48, then 4 | the vdd rails and the clk spines ran 0.5 to 0.7 um from the MIM, and the rule asks 1.34 um |

## 3. Fix

The gate contact's pad now reaches 0.08 um above the contact. The bottom plate of each capacitor reaches down past the MIM to a vss lane, with its via2 1.4 um from the MIM. The capacitors moved out to x = 13.6 um, 1.4 um clear of the clk spines, and the vdd rails start above them, since vdd has lanes only in the upper channels. Magic's full rules and the kit's KLayout deck find no violation in `signoff run signoff/comparator.toml --only drc,lvs`.
