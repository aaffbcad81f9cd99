# Kick switch too weak at the slow corner

## 1. Failure

The first refbuf_kick deck switched the 2.5 pF kick cap onto vout with an nfet_01v8 (W=20, L=0.15). At slow it read kick_mv = 35.8, against 43.6 at tt, although the larger decap at cap high should lower the kick by only a few percent.

## 2. Cause

At ss, 1.62 V and -40 C the switch has about 0.76 V of gate drive once the kick cap nears vout, which is close to its threshold. The charge sharing then took tens of nanoseconds, the buffer recovered during it, and the measured peak was low. The recovery figures were optimistic for the same reason.

## 3. Fix

The switch is an nfet_01v8_lvt (W=40, L=0.15, four fingers). The slow corner now reads kick_mv = 42.4, tau_ref_ns = 14.8 and decay_ns = 38.0.
