# Supply rejection of the model

The model's rejection from vdd to the line, from 10 Hz to 100 MHz at thr = 0.275 V into 10 pF parallel with 10 kOhm, beside the transistors' at each corner of the macro. The model's parameters at each corner were fitted from block runs of the transistors at that corner, in the same run of the model bench, whose rejection deck also gives the transistors' column. The model column is from the model, the transistor column from the schematic blocks with the extracted core.

Made by `make record-rejection`, which runs `signoff sim signoff/clasp.toml model --corner CORNER -j 1` at tt, ss_cold, ss_hot, ff_hot and then `python3 -m clasp.records rejection`, on the tree of commit 2833250. The longest of these runs took 43 s. rejection.csv holds four points a decade.

## Summary

| Corner | DC, transistors (dB) | DC, model (dB) | 1 MHz, transistors (dB) | 1 MHz, model (dB) | Largest difference (dB) | at (Hz) |
|---|---|---|---|---|---|---|
| tt | 88.8 | 88.8 | 53.1 | 53.1 | -3.1 | 1.58e+06 |
| ss_cold | 90.9 | 90.9 | 58.4 | 59.8 | +2.1 | 1.12e+06 |
| ss_hot | 87.5 | 87.5 | 51.3 | 52.1 | +1.6 | 1e+08 |
| ff_hot | 86.8 | 86.8 | 45.6 | 46.0 | -3.5 | 2e+06 |

## tt

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 88.8 | 88.8 |
| 31.6 | 88.8 | 88.8 |
| 100 | 88.8 | 88.8 |
| 316 | 88.4 | 88.4 |
| 1e+03 | 86.0 | 86.0 |
| 3.16e+03 | 78.8 | 78.7 |
| 1e+04 | 69.2 | 69.1 |
| 3.16e+04 | 59.6 | 59.5 |
| 1e+05 | 51.8 | 52.0 |
| 3.16e+05 | 49.2 | 49.5 |
| 1e+06 | 53.1 | 53.1 |
| 3.16e+06 | 38.8 | 38.9 |
| 1e+07 | 23.2 | 24.0 |
| 3.16e+07 | 20.4 | 20.6 |
| 1e+08 | 31.0 | 30.8 |

## ss_cold

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 90.9 | 90.9 |
| 31.6 | 90.9 | 90.9 |
| 100 | 90.8 | 90.8 |
| 316 | 90.3 | 90.3 |
| 1e+03 | 87.2 | 87.3 |
| 3.16e+03 | 79.4 | 79.5 |
| 1e+04 | 69.7 | 69.8 |
| 3.16e+04 | 60.4 | 60.4 |
| 1e+05 | 54.4 | 53.9 |
| 3.16e+05 | 53.3 | 52.6 |
| 1e+06 | 58.4 | 59.8 |
| 3.16e+06 | 37.6 | 36.8 |
| 1e+07 | 22.1 | 23.1 |
| 3.16e+07 | 19.1 | 20.1 |
| 1e+08 | 30.2 | 29.8 |

## ss_hot

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 87.5 | 87.5 |
| 31.6 | 87.5 | 87.5 |
| 100 | 87.4 | 87.4 |
| 316 | 87.0 | 87.0 |
| 1e+03 | 84.2 | 84.2 |
| 3.16e+03 | 76.5 | 76.6 |
| 1e+04 | 66.9 | 67.0 |
| 3.16e+04 | 57.3 | 57.3 |
| 1e+05 | 50.0 | 49.7 |
| 3.16e+05 | 47.9 | 47.2 |
| 1e+06 | 51.3 | 52.1 |
| 3.16e+06 | 34.1 | 33.5 |
| 1e+07 | 20.9 | 21.7 |
| 3.16e+07 | 22.0 | 21.8 |
| 1e+08 | 31.2 | 32.9 |

## ff_hot

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 86.8 | 86.8 |
| 31.6 | 86.8 | 86.8 |
| 100 | 86.7 | 86.7 |
| 316 | 86.5 | 86.5 |
| 1e+03 | 84.7 | 84.7 |
| 3.16e+03 | 78.3 | 78.2 |
| 1e+04 | 68.9 | 68.8 |
| 3.16e+04 | 59.1 | 59.0 |
| 1e+05 | 50.0 | 50.0 |
| 3.16e+05 | 44.6 | 45.1 |
| 1e+06 | 45.6 | 46.0 |
| 3.16e+06 | 40.0 | 39.7 |
| 1e+07 | 24.3 | 25.2 |
| 3.16e+07 | 22.7 | 22.8 |
| 1e+08 | 34.0 | 34.0 |

## Model parameters

| Parameter | Meaning | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| a0 | DC loop gain |  | 1.215e+04 | 1.507e+04 | 7183 | 5267 |
| fp1 | dominant pole | kHz | 2.144 | 1.778 | 2.721 | 4.591 |
| fp2 | non-dominant pole | MHz | 48.44 | 52.98 | 42.47 | 41.31 |
| vos | offset at code -1/2 | mV | 0.002587 | -0.008123 | 0.014 | 0.04653 |
| trim_lsb | trim step, lower five bits | mV | 0.4992 | 0.4433 | 0.6042 | 0.5937 |
| trim_msb | weight of c5 | mV | 15.97 | 14.17 | 19.32 | 18.99 |
| psrr_dc_db | DC rejection | dB | 88.82 | 90.87 | 87.47 | 86.77 |
| psrr_rise | rise of the input-referred coupling | kHz | 1.037 | 0.8834 | 0.9439 | 1.268 |
| psrr_level | level of the input-referred coupling | kHz | 104.9 | 80.53 | 109.2 | 180.3 |
| feed_gain | feed onto the output |  | 0.3299 | 0.384 | 0.3534 | 0.2685 |
| feed_peak | peak of the feed | MHz | 7.888 | 7.502 | 5.966 | 6.806 |
| drop_high | line below vdd in trim mode | mV | 16.31 | 18.91 | 23.34 | 15.63 |
| drop_low | line above vss in trim mode | mV | 0.01015 | 9.528e-05 | 0.08882 | 0.974 |
| isource | source current, line 50 mV low | mA | 2.38 | 1.497 | 1.089 | 3.287 |
| isink | sink current, line 50 mV high | mA | 0.1134 | 0.1117 | 0.1134 | 0.1142 |
