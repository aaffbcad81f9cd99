# Bootstrap device stress above the supply

## 1. Failure

The bootstrap_stress row holds the largest voltage between any two terminals of a bootstrap device to the corner's supply. After the delay stage was mended (see the note on the delay stage) the cell still exceeded the supply by 20 to 56 mV at every corner, and after the three attempts of Table 1 by 32 to 36 mV.

## 2. First reading of the cause

Three things were held to remain. The cell's input, phi_s, is driven in the bench like the output of the dfrtn_1 that drives it in the logic, and that output overshoots the supply by about 30 mV through the Miller capacitance of its own output stage, so MINVN sees 30 mV more than vdd from gate to source whatever the cell does. When MTOP turns on, the charge that it moves into the switch gates pulls cbot below vss through MBOT, and gatep follows it through MGON. When phi_s rises, its edge kicks gatep above vdd through MGOFF and MGON before MGON conducts.

Table 1 gives the attempts made on that reading.

| Attempt | Change | Largest stress at fast (vdd 1.98 V) |
|---|---|---|
| 1 | MBOT 4 to 6 um, 2 um by 2 um MIM on gatep and on phib, bench driver sized like the dfrtn_1 output | 2.012 V (gatep kicked above vdd, phi_s overshoot) |
| 2 | ramped boost for the top-plate reset (MIN weak, MIM on cbot, MPRE and MEN) | 2.036 V (cbot dip on MPRE, MEN and MGON) |
| 3 | MBOT 6 to 10 um | 2.012 V (MCHG and MTOP, MINVN from phi_s) |

The row then read -0.032 V at tt, -0.036 V at slow and -0.032 V at fast, and was listed in the open items with the driver's overshoot as its cause.

## 3. Why that reading was wrong

The node voltages of the old cell were written out from the deck that `signoff sim` made for bootstrap_track at fast on commit 5aa8ded. At the rise of phi_s with vin at 0.85 V, MEN (gate on phi_s) conducted from 1100.3 ns while phid was still above 1.7 V and MBOT was fully on. pre fell from 0.765 V to 0.17 V within 0.2 ns and on to -0.025 V, the charge it gave lifted cbot by 30 mV against MBOT, and ctop followed cbot to 2.006 V while vgate was still at 0 V. That put 2.012 V across MCHG (gate to source) and MTOP (drain to source), the largest pair of the run. phi_s itself peaked at 2.002 V, 10 mV lower, so the driver's overshoot was not what set the figure. The cause was the cell's own sequencing: MEN opened onto cbot before MBOT had let go of it and before MTOP had lifted vgate.

The same bench also loaded the cell with one 40 um switch in place of the array (see the note on the bootstrap bench on the real load). On the real load the old cell read -36.6 mV at fast, from the same MEN event in the reset driver (2.017 V across its MCHG and MTOP at 1100.4 ns).

## 4. Fix

MEN and the pull-downs are now driven from the delayed phase, so that the cell steps through its sequence in order at both edges.

| Edge | Order |
|---|---|
| phi_s rises | MHN drops hold, so MOFF releases the gate line and holdb turns MGOFF off. MGON turns MTOP on and the boost charge reaches the gates while MBOT holds cbot. holdb starts the delay of phid (MDLYN, MSTV, CDLY), which falls 0.4 to 2 ns later and turns MBOT off. en, held low by MENN on phid, rises only then, and MEN lifts cbot. |
| phi_s falls | en follows phi_s down through MENP at once. phid rises over 2 to 5 ns through the weak MPHDP, so MBOT takes cbot down gradually while MTOP, still on, brings ctop and vgate down with it. hold follows phidx through MHP and CHOLD and reaches the threshold of MOFF as cbot reaches vss (0.2 ns before at fast, 0.35 ns after at slow). MOFF and MGOFF then take vgate to vss and turn MTOP off. |

The other changes of the attempts in Section 6 are kept: MTOP 4 um, so that vgate follows ctop within about 0.1 V while cbot falls; MBOT 20 um, so that cbot stays within 10 mV of vss while the charge moves; MOFF 2 um and MPROT 4 um, which hold the gate line against the array's drivers now that MOFF no longer races MBOT; phidx, a stiff copy of phid that takes the phase edges coupled by MENP and MHP; a 6 um by 6 um MIM on the cell's input, which cuts the overshoot of the driving flop to about 5 mV at fast and slows the edges that reach the inner nodes; and MIM loads on lag, phidb, phid, phidx, en, hold, holdb and mid. Every routed net carries its wire estimate. The reason for each size is beside its device in the schematic.

## 5. Figures

Table 2 gives the figures of bootstrap_track on commit 43f264e: `signoff sim signoff/betsar.toml bootstrap_track` at tt (run folder build/run_boot) and at slow and fast (build/run_boot_sf), and `signoff sim benches/crossings.toml bootstrap_track -j 2` (build/run_boot_cross). All are on the schematic of the cell with the extracted array as its load.

| Corner | boost_v (V) | boost_droop_pct | track_error_mv | stress_max_v (V) | stress_headroom_v (V) | Largest on |
|---|---|---|---|---|---|---|
| tt | 1.6213 | -0.00003 | 0.0030 | 1.8164 | -0.0164 | xboott.mdlyn |
| slow | 1.4370 | -0.0005 | 0.0016 | 1.6360 | -0.0160 | xboott.mdlyn |
| fast | 1.7786 | 0.0037 | 0.0344 | 1.9965 | -0.0165 | xboott.mhbp |
| ss, 1.98 V, -40 C | 1.8066 | 0.0054 | 0.0013 | 1.9999 | -0.0199 | xbootp.mbot |
| ff, 1.62 V, 125 C | 1.4199 | 0.0050 | 0.0206 | 1.6328 | -0.0128 | xboott.mdlyn |
| ss, 1.62 V, -40 C, RC low | 1.4512 | -0.0009 | 0.0009 | 1.6414 | -0.0214 | xboott.mdlyn |
| ff, 1.98 V, 125 C, RC high | 1.7719 | 0.0236 | 0.0359 | 1.9928 | -0.0128 | xboott.mhbp |

The boost is about 70 mV lower than on the old bench because the real gate line, with its wiring in the extraction, and the wider MTOP and MPROT add to the load that shares the boost charge. The reset driver sees 4 um of switches and boosts about 75 mV more than the input drivers.

The sequencing also moves the top-plate reset. Table 3 gives the rows of top_reset and powerup that the cell bears on, from `signoff sim` of each bench on 5aa8ded and on 43f264e. cdac_settle drives the gate lines from the bench and read the same before and after (3.877e-5 LSB at tt).

| Bench and corner | Figure | 5aa8ded | 43f264e |
|---|---|---|---|
| top_reset, tt | top_residue_lsb | 0.0061 | 0.0088 |
| top_reset, tt | reset_switch_headroom_v | 0.0343 | 0.0901 |
| top_reset, slow | top_residue_lsb | 0.0249 | 0.0341 |
| top_reset, slow | reset_switch_headroom_v | 0.0254 | 0.0158 |
| powerup, tt | vref_settle_us | 0.6755 | 0.6753 |
| powerup, tt | reset_switch_headroom_v | 0.0225 | 0.0777 |

At the four crossings top_reset on 43f264e gave a reset switch headroom of 0.055 to 0.107 V and a residue of 0.0036 to 0.0156 LSB. At slow the reset switch now turns fully on a few ns later, after MBOT lets go of cbot, so the top plate thrown up by the N bottom plates reaches 1.604 V against 1.566 V before.

## 6. Attempts on the sequencing

The row is still not met, so Table 4 records the three attempts made on the new reading. Attempts 1 and 2 were judged in ngspice on the first 1.4 us of the deck that `signoff sim` wrote for the new bench at fast, with the cell's netlist replaced. Attempt 3 is the committed cell.

| Attempt | Change | Worst headroom | What the waveforms showed |
|---|---|---|---|
| 1 | MEN gated by an inverse of phid fed from phi_s, MOFF by hold fed from phid, phib removed | -132 mV at fast, then -77 mV with a weaker MDLYP | With MOFF late, vgate lagged cbot by 0.3 V through MTOP as MBOT pulled cbot down in about 0.2 ns, 2.11 V on MIN and MGFOL from gate to source. Slowing phid left it held only by the starved pull-down, and phi_s pushed it 67 mV below vss through the channels of MENP and MHP. |
| 2 | phid made by lag, phidb and a weak final inverter, phidx as a stiff copy for MENP and MHP, MGOFF from holdb, 35 fF on the input | -29 mV at fast | Without holdb on MGOFF, MGOFF charged cbot 0.12 V above vin through MGFOL before MBOT turned on. With it, cbot still dipped 20 mV below vss while MTOP moved the boost charge, and phid rose 9 mV above vdd. |
| 3 | MTOP 4 um, MBOT 14 um, 76 fF on the input, MIM loads on the inner nodes (commit c539012), then the delay started by holdb, MENN on phid, MBOT 20 um, MHN 1 um (commit 43f264e) | c539012: -12.3 mV at tt (-14.3 at slow and -18.3 at fast in runs just before that commit, whose bench differed only in three wire estimates, by under 1%). 43f264e: -12.8 to -21.4 mV over seven corners | c539012 left MEN so late that top_reset at slow kept only 7.3 mV of reset switch headroom (`signoff sim` of top_reset at slow on c539012), so it was reworked at the cost of 4 mV here. |

c539012 gave the best figure of the row at tt, -12.3 mV. The committed cell gives -16.4 mV at tt, -16.0 mV at slow and -16.5 mV at fast.

## 7. Residue

Every peak that is left is a node pushed a few mV past a rail by an edge that couples into it, never a sequence running out of order. In the reset driver at tt, lag rises 16 mV above vdd when holdb rises at the start of tracking, through the overlap of MDLYN, while only the minimum MDLYP, which phi_top is turning off, holds it. At slow holdb itself is pulled 8 mV below vss by the fall of hold. At fast holdb rises 10 mV above vdd as hold starts to rise at the end of tracking, while hold sits 7 mV below vss from the fall of phi_top through MHN. The input drivers show the same at 10 to 20 mV, and the gate lines are pulled up to 15 mV below vss by the edges of hold and of the array's enable. cbot dips up to 47 mV below vss at fast as the gate of MBOT falls, but phi_s is then still pulled down by the charge that en draws, so no pair of MGON or MEN passes the supply there.

A node that a device holds at a rail moves by the coupled current times that device's resistance, and a node whose holding device is turning off keeps the coupled charge. Slower edges and more capacitance on a node make the excursion smaller but never zero, and each node damped in the attempts above handed the worst case on to the next one at 10 to 20 mV. The row allows nothing above the supply, so it stays listed in the open items with the figures of Table 2.
