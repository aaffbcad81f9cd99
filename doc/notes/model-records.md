# Model records of the make targets

## 1. Runs

make model, make sweep-fs and make histogram each run one command bench of benches/model.toml at one corner (CORNER, tt unless given). The model takes its parameters from block runs made anew on the schematic netlists with the extracted cdac, draws capacitor mismatch and comparator noise from seed 1, and converts at 16 clock periods a conversion. Each run was made once at tt, and every figure below is from the model. The three targets were run again at tt on commit 1aa4ce0 and gave the same figures (SNDR 60.39 dB, the same sweep, DNL 0.338 and INL 0.34 LSB). Table 1 lists the run folders.

| Target | Run folder |
|---|---|
| make model FS=1e6 FIN=490e3 | build/model/spectrum/spec/model_spectrum/tt |
| make sweep-fs | build/model/sweep_fs/spec/model_sweep_fs/tt |
| make histogram | build/model/histogram/spec/model_histogram/tt |

## 2. Spectrum

Table 2 gives a -0.5 dBFS sine of 490.112 kHz (4015 cycles in 8192 samples) at 1 MS/s.

| SNDR (dB) | SFDR (dB) | SNR (dB) | THD (dB) | ENOB |
|---|---|---|---|---|
| 60.39 | 82.38 | 60.42 | -82.25 | 9.74 |

## 3. Rate sweep

Table 3 gives a -0.5 dBFS sine near Nyquist (0.49 of the rate) at each rate, all from one set of block runs.

| Rate (MS/s) | Input (kHz) | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|---|
| 0.250 | 122.528 | 60.55 | 81.00 | 9.77 |
| 0.375 | 183.792 | 60.54 | 80.96 | 9.76 |
| 0.500 | 245.056 | 60.43 | 80.98 | 9.75 |
| 0.625 | 306.320 | 60.47 | 82.92 | 9.75 |
| 0.750 | 367.584 | 60.37 | 82.85 | 9.74 |
| 0.875 | 428.848 | 60.36 | 82.29 | 9.73 |
| 1.000 | 490.112 | 60.41 | 81.29 | 9.74 |

SNDR stays within 0.2 dB of 60.4 dB over the whole sweep, so the faster clock costs nothing that the model can see at tt.

## 4. Histogram

A sine of 1.02 times full scale at 9.998 kHz (6487 cycles) gave 648,816 codes at 1 MS/s, where 630,084 reach 95% confidence of 0.1 LSB in every code at the fitted amplitude of 522.1 LSB. The fitted offset is -0.05 LSB. The largest DNL is +0.338 LSB at code 44 and the largest INL +0.340 LSB at code 979, both end-point figures. DNL grows towards both ends of the range, where the model's worst reference errors before D8 to D11 also lie (inputs of 0.76 to 0.89 V either side).
