# LVS: dummy fingers of the input pair on the drain

## 1. Failure

The first LVS of the drawn comparator failed: 16 nfet_01v8 in the layout against 14 in the schematic, with intp and intn unmatched.

## 2. Cause

Each half of the input pair had a dummy gate on vss at both ends of its diffusion, and the far row beyond each dummy was tied to the drain beside it, so that each dummy had its source and drain on intp or intn and its gate on vss. LVS kept them as devices on intp and intn, two in parallel on each, with no match in the schematic.

## 3. Fix

Each dummy is now a diffusion of its own with every terminal on vss, at the pair's gate pitch, 0.3 um from the end row of the active diffusion. LVS drops them, and matches with every device and port. Each half of the pair is then one diffusion of two fingers on a shared tail, so intp and intn each have one end row in every half, of the same area and perimeter.
