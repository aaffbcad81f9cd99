# Wire-load estimates of the schematic blocks

## 1. Basis

Until a block is drawn, each of its routed nets carries a plain capacitor to vss named Cwire_NET (cwire_NET in spice/betsar.spice). Its value is an assumed route length times the kit's capacitance per length to substrate for the layer. The per-length figures are the nominal area and fringe capacitances of the kit's Magic extraction rules (sky130A.tech, nominal variant), with the fringe counted on both edges. Coupling to neighbouring routes is left out, and the supplies are wide rails that carry no estimate. The kit's own minimum and maximum variants are about 20% below and 30% above these figures.

Table 1 gives the layers and widths in use.

| Layer and width | Area (aF/um2) | Fringe (aF/um an edge) | Per length (fF/um) | Used for |
|---|---|---|---|---|
| metal 1, 0.14 um | 25.78 | 40.57 | 0.085 | signal nets inside the comparator, buffer and bias |
| metal 1, 1 um | 25.78 | 40.57 | 0.107 | the buffer's output-stage nets drive and vout |
| metal 2, 0.14 um | 17.5 | 37.76 | 0.078 | routes between blocks at the top level |
| metal 3, 10 um | 12.37 | 40.99 | 0.206 | the vref route from the buffer to the array |

## 2. Floor plan and lengths

The lengths come from a floor plan in which the drawn array (199 um x 201 um) sits in the middle with its driver strip along the lower edge. The comparator is placed on the top-plate side, the logic on the right, the three bootstrap cells at the left end of the driver strip, and the buffer with its 40 pF decap and the bias cell below the strip. Each schematic shows the length under each capacitor, and spice/betsar.spice gives them in its comments. Table 2 lists the nets that matter most.

| Net | Length (um) | Estimate (fF) |
|---|---|---|
| comparator intp, intn | 15 | 1.3 each, and 1 fF more on intp |
| comparator clk, clkb | 30 | 2.5 |
| comparator latp, latn | 20 | 1.7 |
| buffer first (M6 gate bus) | 120 | 10 |
| buffer ibias | 150 | 13 |
| buffer vout | 250 | 27 |
| bias pb | 60 | 5.1 |
| topp, topn to the comparator | 30 | 2.3 |
| comp_p, comp_n, comp_clk | 150 | 12 |
| dp0 to dp18, dn0 to dn18 | 120 on average | 9.4 |
| drv_en | 220 | 17 |
| phi_s, phi_top, rst_n | 300 | 23 |
| vgp, vgn, vgt | 30, 30, 100 | 2.3, 2.3, 7.8 |

The comparator's integration nodes carry a stated imbalance, a separate 1 fF capacitor (Cimbalance_intp) on intp. It stands for the routing mismatch that the drawn cell is allowed and sets the comparator's systematic offset.

The vref route is metal 3, 10 um wide and 150 um long, drawn as the kit's sky130_fd_pr__res_generic_m3 (0.69 ohm at nominal, 0.046 ohm/sq), with 15 fF at each end. The buffer's feedback is taken at its own output (vref_buf), and the array, the drivers and the reset-gate bootstrap sit at the far end (vref). ngspice does not know the model's tref parameter and warns about it, so the temperature coefficient is taken from 27 C in place of 30 C, about 1% of the resistance. refbuf_loop and refbuf_kick carry the same route between the buffer (vout) and the array (vref). refbuf_kick still reads the kick at vout, where the buffer's recovery is fitted.

## 3. Effect on the figures

Table 3 compares the figures before and after the estimates. Every run is `signoff sim signoff/betsar.toml BENCH` at one corner, on the schematics with the extracted array: before on commit 5aa8ded (runs build/run_wires_base_BENCH_CORNER), after on commit 538fbd0 (runs build/run_wires_after_BENCH_CORNER).

| Figure | Corner | Before | After |
|---|---|---|---|
| comp_offset_sigma (mV) | tt | 2.640 | 2.647 |
| mean of the 30 comp_offset samples (mV) | tt | 0.48 | 2.13 |
| comp_noise (uV) | tt, slow, fast | 211.1, 164.4, 291.6 | 206.4, 161.7, 283.9 |
| comparator decision time (ns) | tt, slow, fast | 7.26, 10.20, 5.87 | 7.74, 10.32, 6.27 |
| comparator input capacitance (fF) | tt, slow, fast | 15.9, 16.5, 15.4 | 16.8, 17.4, 16.3 |
| phase_margin_deg | tt, slow, fast | 67.34, 69.30, 66.07 | 67.25, 69.22, 65.97 |
| ugb_mhz | tt, slow, fast | 4.467, 3.585, 5.482 | 4.464, 3.583, 5.478 |
| refbuf_kick decay_ns (tau_ref) | tt, slow, fast | 30.72, 36.38, 26.63 | 30.85, 36.48, 26.73 |
| kick_mv | tt, slow, fast | 82.7, 72.5, 89.1 | 82.6, 72.5, 89.0 |
| bias_startup settle_error_pct | tt | 1.090 | 1.082 |
| bias ifinal_ua | tt | 10.37 | 10.37 |

The comparator moves most. The 1.3 fF of wiring on each integration node and the imbalance on intp lower the noise by 2 to 3% and slow the decision by up to 0.5 ns. The stated imbalance shifts the mean of the mismatch samples by 1.65 mV, as its systematic offset predicts, and leaves the sigma where it was. The buffer's figures move by less than 0.1 deg and 0.15 ns, because its nets are small beside the 40 pF decap and the 5 pF Miller capacitor. The bias start-up error moves by less than 0.01 percentage points.

The systematic offset and the peak of the closed-loop output impedance, which the benches now print, are given in Table 4 (runs after, as above).

| Figure | tt | slow | fast |
|---|---|---|---|
| systematic_offset_mv, 1 fF more on intp (comp_noise) | 1.60 | 1.21 | 2.23 |
| zout_peak_ohm, closed-loop output impedance on vref (refbuf_loop) | 400.1 | 413.0 | 383.9 |
| zout_peak_mhz (refbuf_loop) | 6.54 | 5.31 | 8.07 |

A positive systematic offset needs inp above inn to give outp high, as in comp_offset. A run of the same deck at tt with Cimbalance_intp taken out of its netlist gave -0.04 mV, within one search step (78 uV) of zero.
