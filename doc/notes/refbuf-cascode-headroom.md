# Cascoded first-stage load at the fast corner

## 1. Failure

A low-voltage cascode mirror (M3 and M4 at L=0.35, cascodes M3c and M4c gated by the output cascode bias) raised A0 to 72.6 dB at tt. refbuf_loop at fast then gave a0_db = 45.7 and an output 12 mV above vin.

## 2. Cause

The drain-source voltages of M4 and M4c add up to exactly the source-gate voltage of M3. At ff and 125 C the LVT pfet carries 16 uA at a source-gate voltage of only 0.19 V, so M4 and M4c were left 0.08 V and 0.07 V and both ran in the linear region.

## 3. Fix

The cascodes were removed from the first stage. Its gain now comes from L=2 on the pair and L=0.7 on the load, and the cascode is kept only on the output stage, where M6 has 0.19 to 0.41 V of drain-source voltage at every corner.
