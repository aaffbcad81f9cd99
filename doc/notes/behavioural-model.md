# Behavioural model

## 1. Design

The model in model/ follows the reference "Behavioral Model for High-Speed SAR ADCs With On-Chip References". Each top plate keeps its charge after the sampling instant (Section II, equations 1 and 2), so its voltage is its sampled value plus the gain-weighted change of every bottom plate. The gains of the 40 bottom-plate nodes (halves a and b of decisions 1 to 9, the unit of decision 10 and C0, on each side) on both top plates come from the extracted array and carry the top-plate attenuation. Every switching event shares charge between the decap and the halves that it puts on vref (Section III, equations 17 and 18, and Appendix B), and vref then recovers with the two closed-loop poles fitted to the buffer's kick run. Halves on vref follow vref while it recovers, so each decision sees the reference of its own instant (equation 19). The switches enter as in Section IV: the top-plate switch's step at the sampling instant, the bottom-plate switches' step when they open, and the charge that the phases draw from vref. While the array tracks, each bottom plate lags the bench's source through the input network, and the charge is frozen an aperture delay after phi_top falls (design note on the model's input network).

Comparator offset and noise are added to every decision. The noise is the comp_noise estimate from .noise, drawn from a fixed seed. A decision whose input the latch can't resolve within half a period keeps the previous decision, as the output latch does. Each seed also draws capacitor mismatch of every node from sw_mm_cmim over the root of its area.

## 2. Block runs

measure() runs three decks at the corner through its header and netlist, anew for every command. Table 1 lists them with the CPU time of each at tt (run build/runs/sndr_tt, at most two at once).

| Run | Deck | Parameters | CPU at tt |
|---|---|---|---|
| array | benches/cdac_halves.sp | gains of every half on both top plates, top-plate capacitance matrix, capacitance of every bottom plate, charge of the phases, switch steps and on-resistance, and the input network (capacitance that each input drives, top-plate switches, ramp delays and aperture) | 46 s, 74 s with the input network (run build/run_sine_conv) |
| kick | circuit of benches/refbuf_kick.sp | vref's DC value, the two poles, the decap that the start pattern meets | 28 s |
| comparator | circuit and noise estimate of benches/comp_noise.sp | offset, noise, preamp gain, integration and latch times | 2 s |

The wiring capacitance between bottom-plate nets is read from the cdac subcircuit of the netlist. A corner whose netlist holds no extracted cdac stops the model.

## 3. Parameters at the corners

Table 2 gives the main parameters, from runs build/runs/sndr_tt, build/runs/sndr_slow and build/runs/sndr_fast.

| Parameter | tt | slow | fast |
|---|---|---|---|
| vref DC value (V) | 0.89959 | 0.89926 | 0.90004 |
| Attenuation, P and N | 0.950, 0.963 | 0.958, 0.969 | 0.940, 0.955 |
| Top plate, P (pF) | 5.26 | 6.29 | 4.37 |
| Start-pattern kick (mV) | 90.2 | 79.5 | 97.4 |
| Reference poles (1/us) | -36.3 ± 25.6j | -31.8 ± 18.0j | -41.4 ± 34.5j |
| Decap met by the kick (pF) | 42.0 | 53.4 | 35.0 |
| Start-pattern charge, measured and modelled (pC) | 4.39, 4.33 | 4.81, 4.75 | 4.07, 3.95 |
| Comparator noise, an estimate from .noise (uV rms) | 211 | 165 | 291 |
| Sampled kT/C, a side (uV rms) | 28 | 23 | 36 |

## 4. SNDR

Table 3 gives the sndr bench: 4096 samples at 1 MS/s, 489.99 kHz at -0.5 dBFS, worst of eight mismatch seeds, from the same runs.

| Corner | sndr_db | sfdr_db | enob |
|---|---|---|---|
| tt | 60.36 | 81.93 | 9.734 |
| slow | 60.64 | 81.15 | 9.781 |
| fast | 59.67 | 78.93 | 9.620 |

## 5. Agreement with the transistors

The conversion bench at tt (run build/runs/conversion_tt) converted its 20 inputs on the whole circuit with the extracted array and on the model, each job from reset with nominal matching and no noise. Every model code equalled the transistor code, so model_code_error_lsb = 0, with a DC error of 0.52 LSB. The bench was not run at slow and fast.

## 6. Limits

The poles are fitted to the start pattern's kick of about 90 mV, during which the buffer slews. Smaller kicks recover faster in the transistors than in the model, so the model's vref error before D8 to D11 errs high. At tt, after the history +0.899, -0.899, +0.899 V, the model gives +0.35, +0.25, +0.16 and +0.10 LSB before D8 to D11 of a -0.400 V conversion (parameters of run build/runs/sndr_tt), where the ref_settling bench on the schematic array gave +0.105, +0.051, +0.053 and +0.033 LSB (note on the reference error against a recovering vref). Both are positive, on the overshoot of the recovery.

convert() takes the bench's source voltage at the fall of phi_top and its slope. A bench that converts a moving input must pass the slope, or the model sees the input 6 to 9 ns later than the transistors do.
