# Bootstrap bottom plate below ground at turn-on

## 1. Failure

In the first bootstrap cell, MBOT (cbot to vss) was gated by phib, the plain inverse of phi_s, and MTOP was W = 4 um. bootstrap_track at tt gave stress_max_v = 2.30 on MGOFF, against 1.8 V of supply. At the rising edge of phi_s, cbot fell to -0.51 V and gatep followed it to -0.50 V. A second peak of 1.99 V appeared on MPROT (vgate to mid) at the falling edge of phi_s with vin at 0.85 V.

## 2. Cause

MBOT turned off together with the rising phi_s, so cbot floated while MTOP was dumping the charge of the boost capacitor into the switch gates. With cbot floating the boost capacitor moved down as a whole, until MIN turned on and lifted cbot to vin. MGON then carried the negative cbot onto gatep.

At the falling edge, MOFF (W = 2 um) pulled mid to ground before MBOT had brought cbot, and with it ctop and vgate, down by vin. MPROT then held the whole of vin + vdd minus its threshold.

## 3. Fix

MBOT is gated by phid, a copy of phib from an inverter with a weak long pull-down (MDLYN, W = 0.42 um, L = 4 um) and a 2 um by 2 um MIM load, so phid falls about 1 ns after phi_s rises and rises at once when phi_s falls. MBOT was widened to 4 um, MTOP narrowed to 2 um and MGON lengthened to 0.5 um to slow the charge surge, and MOFF narrowed to 0.5 um so that cbot falls before vgate. The same bench then gave stress_max_v = 1.86 at tt, 1.74 at slow and 2.03 at fast (vdd 1.98 V). The remaining 0.03 to 0.07 V above vdd is a short undershoot of gatep at the rising edge of phi_s.
