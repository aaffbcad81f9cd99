# Systematic offset from an unmatched load

## 1. Failure

With the load at L=1 (W=120) and M6 at L=0.35 (W=420), refbuf_loop gave vout 2.3 mV above vin at tt and 16 mV above at fast, where A0 also fell to 52.8 dB.

## 2. Cause

The drain of M4 sits at VDD less the source-gate voltage of M6, while M3's drain sits at VDD less its own. M6 in weak inversion at short L needed only 0.12 V at fast against 0.24 V for the longer load, so M4 had half the drain-source voltage of M3 and left saturation. The mirror error appears at the input divided by gm1.

## 3. Fix

M3, M4 and M6 have the same L (0.7) and the same current density (M6 is 21 times M4, as M7 is 21 times the tail half). M4 then sees the drain-source voltage of M3 at every corner. The output error is -0.4 mV at tt, -0.7 mV at slow and 0.04 mV at fast.
