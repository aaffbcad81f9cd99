# Deck measurements that printed figures from missing inputs

## 1. Failure

The block decks' measurements were moved into .meas files and run on stand-ins of ideal sources with known waveforms. Most gave their known answers, but the following printed a figure where an input was missing, garbled or of the wrong kind. The table lists what each stand-in gave with the earlier measurement.

| Deck | Stand-in | Printed |
|---|---|---|
| bootstrap_track | node x1.mid missing | stress_max_v from the nodes of the device before |
| bootstrap_track | vgate missing | boost_v = 10 |
| top_reset | vgt missing | reset_switch_stress_v = 2.0 |
| powerup | vgts missing | reset_switch_stress_v = 10.0 |
| refbuf_kick | recovery settling 2 mV low, without overshoot, true decay 10 ns | decay_ns = 5.6, zeta = 0.946 |
| refbuf_loop | loop of the wrong sign, true margin 67.5 deg | phase_margin_deg = 247 |
| comp_offset | outp missing | offset_mv = 39.96 |
| comp_offset | a transient fails in the fourth step of the search | offset_mv = 25.04 |
| comp_noise | latch nodes never rise, or the clock never rises | comp_noise_uv = 1.5e-5 |
| comp_noise | latch node above a tenth of vdd before the clock | the noise of a 1 ns window |
| comp_noise | latn reaches a tenth of vdd 1 ns before latp | the noise of a 2 ns window, 32 uV against 45 uV |

## 2. Cause

An ngspice let that fails leaves its vector as it was, so a node that can't be read keeps the previous device's value, and a vector made by vector(N) keeps its start values 0 to N-1. A failed transient or meas leaves nothing in the new plot, and the search then compared empty strings. refbuf_kick clamped the decrement to 1e-4 when the recovery never rose above the level before the kick, which gives a damping of 0.946 whatever the waveform. comp_noise took an event that never came as 1 s, and it ended the window at latp alone, although its comment names the first of the two latch nodes.

## 3. Fix

Each measurement checks that its inputs were read before it prints: bootstrap_track judges a device only when its four nodes were read and needs all 23, top_reset and powerup need their top plates, vref and vgt, comp_offset voids the search when a step leaves no reading, and comp_noise needs the clock edge and a latch crossing inside the transient and in order. refbuf_kick fits only a recovery that overshoots the level before the kick. refbuf_loop needs the loop phase at its lowest frequency within 90 deg of zero. comp_noise ends the window at the first latch node to reach a tenth of vdd. Every deck printed the same figures at tt as before (signoff sim, schematic).
