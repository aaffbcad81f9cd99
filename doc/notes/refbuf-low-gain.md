# Reference buffer gain with short pfets

## 1. Failure

The first reference buffer had a simple pfet_01v8_lvt mirror load (L=0.5) and a single output pfet M6 (W=400, L=0.35). refbuf_loop at tt gave a0_db = 48.3, against the 70 dB target, and an output 8 mV above vin.

## 2. Cause

The LVT pfet has an Early voltage of only about 1.2 V at L=0.35 and 1.4 V at L=0.5. M6 showed gds = 193 uS at 230 uA and each load device 7 uS at 10 uA, so the first stage gave a gain of 17 and the second 15.

## 3. Fix

The pair went to L=2 (gds 1.3 uS), the load and M6 to L=0.7, and M6 got a cascode M6c (L=0.7) biased from the weak diode M8. A0 is now 71.6 dB at tt, 71.1 dB at slow and 67.8 dB at fast (refbuf_loop).
