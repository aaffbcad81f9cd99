# Top-plate reset switch stress at the first tracking phase

## 1. Failure

top_reset was rebuilt around the real buffer and the comparator, with the last conversion ending at +full scale (P bottom plates on vref, N bottom plates on ground) and the next input at -full scale, and with rst_n rising just before the first boosted edge. At fast it printed 2.23 V from gate to drain across the top-plate reset switch XMTp, against 1.98 V of supply (2.08 V at tt).

## 2. Cause

When tracking starts the P bottom plates fall by 0.9 V through switches that turn on within a nanosecond, and the P top plate follows them down to about 0.5 V. The reset gate vgt comes from the same bootstrap cell with vin at vref, so it reached vref + vdd before the small reset switch (W = 2 um) had pulled the top plate back, and the gate then stood vdd + 0.35 V above its drain.

## 3. Fix

The bootstrap now boosts in two steps. vgate first rises to about vdd through MTOP, which cannot stress a switch whose terminals are at or above ground. cbot then climbs to vin through a weak MIN (W = 0.42 um, L = 1 um) into a 15 um by 15 um MIM, so vgate gains the last vin over about 20 ns while the top plate recovers. With that alone the N top plate, thrown up by 0.9 V of bottom plate, rose to 1.626 V at slow (vdd 1.62 V), because the reset switch had only vdd - vref of gate drive during the first step. MPRE, a source follower from vdd gated by vin, and MEN, gated by phi_s, lift cbot to vin - Vt at once, which gives the switch enough drive to hold that plate lower. top_reset then printed a headroom of 0.030 V at tt, 0.022 V at slow and 0.044 V at fast. After MBOT was widened to 10 um for the bootstrap's own stress it printed 0.028 V, 0.010 V and 0.041 V, and the residue at the sampling instant stayed at 0.031 LSB or less.
