# Supply rejection of the model

The model's rejection from vdd to the line, from 10 Hz to 100 MHz at thr = 0.275 V into 10 pF parallel with 10 kOhm, beside the transistors' at each corner of the macro. The model's parameters at each corner were fitted from block runs of the transistors at that corner, in the same run of the model bench, whose rejection deck also gives the transistors' column. The model column is from the model, the transistor column from the schematic blocks with the extracted core.

Made by `make record-rejection`, which runs `signoff sim signoff/clasp.toml model --corner CORNER -j 1` at tt, ss_cold, ss_hot, ff_hot and then `python3 -m clasp.records rejection`, on the tree of commit 0aad3a5. The longest of these runs took 285 s. rejection.csv holds four points a decade.

## Summary

| Corner | DC, transistors (dB) | DC, model (dB) | 1 MHz, transistors (dB) | 1 MHz, model (dB) | Largest difference (dB) | at (Hz) |
|---|---|---|---|---|---|---|
| tt | 89.2 | 89.2 | 52.0 | 52.0 | +2.1 | 1e+08 |
| ss_cold | 91.6 | 91.5 | 56.7 | 58.4 | +4.9 | 1.26e+06 |
| ss_hot | 91.1 | 91.1 | 49.1 | 49.9 | +4.3 | 1e+08 |
| ff_hot | 81.9 | 81.9 | 44.6 | 44.6 | +1.9 | 1e+08 |

## tt

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 89.2 | 89.2 |
| 31.6 | 89.2 | 89.2 |
| 100 | 89.1 | 89.1 |
| 316 | 88.8 | 88.8 |
| 1e+03 | 86.4 | 86.5 |
| 3.16e+03 | 79.2 | 79.3 |
| 1e+04 | 69.7 | 69.8 |
| 3.16e+04 | 60.0 | 60.1 |
| 1e+05 | 52.3 | 52.1 |
| 3.16e+05 | 49.5 | 49.2 |
| 1e+06 | 52.0 | 52.0 |
| 3.16e+06 | 39.8 | 39.8 |
| 1e+07 | 25.4 | 24.0 |
| 3.16e+07 | 19.8 | 19.5 |
| 1e+08 | 27.9 | 30.0 |

## ss_cold

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 91.6 | 91.5 |
| 31.6 | 91.6 | 91.5 |
| 100 | 91.5 | 91.5 |
| 316 | 91.1 | 91.1 |
| 1e+03 | 88.2 | 88.3 |
| 3.16e+03 | 80.5 | 80.7 |
| 1e+04 | 70.8 | 71.1 |
| 3.16e+04 | 61.6 | 61.6 |
| 1e+05 | 55.6 | 54.7 |
| 3.16e+05 | 54.2 | 53.0 |
| 1e+06 | 56.7 | 58.4 |
| 3.16e+06 | 39.9 | 39.3 |
| 1e+07 | 25.3 | 24.0 |
| 3.16e+07 | 19.4 | 19.4 |
| 1e+08 | 26.6 | 29.1 |

## ss_hot

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 91.1 | 91.1 |
| 31.6 | 91.1 | 91.1 |
| 100 | 91.0 | 91.0 |
| 316 | 90.2 | 90.2 |
| 1e+03 | 85.7 | 85.9 |
| 3.16e+03 | 77.0 | 77.3 |
| 1e+04 | 67.2 | 67.5 |
| 3.16e+04 | 57.6 | 57.7 |
| 1e+05 | 50.3 | 49.7 |
| 3.16e+05 | 48.0 | 46.7 |
| 1e+06 | 49.1 | 49.9 |
| 3.16e+06 | 36.6 | 36.2 |
| 1e+07 | 23.6 | 22.4 |
| 3.16e+07 | 22.0 | 21.3 |
| 1e+08 | 28.4 | 32.7 |

## ff_hot

| Frequency (Hz) | Transistors (dB) | Model (dB) |
|---|---|---|
| 10 | 81.9 | 81.9 |
| 31.6 | 81.9 | 81.9 |
| 100 | 81.9 | 81.9 |
| 316 | 81.8 | 81.8 |
| 1e+03 | 81.1 | 81.1 |
| 3.16e+03 | 77.0 | 77.0 |
| 1e+04 | 68.5 | 68.5 |
| 3.16e+04 | 58.8 | 58.8 |
| 1e+05 | 49.7 | 49.7 |
| 3.16e+05 | 44.3 | 44.3 |
| 1e+06 | 44.6 | 44.6 |
| 3.16e+06 | 39.7 | 40.5 |
| 1e+07 | 25.7 | 24.7 |
| 3.16e+07 | 22.1 | 21.4 |
| 1e+08 | 31.0 | 32.9 |

## Model parameters

| Parameter | Meaning | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| a0 | DC loop gain |  | 1.225e+04 | 1.462e+04 | 7315 | 6088 |
| fp1 | dominant pole | kHz | 2.277 | 2.007 | 2.784 | 4.143 |
| fp2 | non-dominant pole | MHz | 42.54 | 47.6 | 36.9 | 36.09 |
| vos | offset at code -1/2 | mV | -0.005276 | -0.01351 | 0.008245 | 0.03077 |
| trim_lsb | trim step, lower five bits | mV | 0.4848 | 0.4165 | 0.5999 | 0.598 |
| trim_msb | weight of c5 | mV | 15.51 | 13.31 | 19.18 | 19.13 |
| psrr_dc_db | DC rejection | dB | 89.18 | 91.54 | 91.12 | 81.91 |
| psrr_rise | rise of the input-referred coupling | kHz | 1.071 | 0.9507 | 0.6543 | 2.195 |
| psrr_level | level of the input-referred coupling | kHz | 118.9 | 88.93 | 122 | 200.7 |
| feed_gain | feed onto the output |  | 0.3423 | 0.3611 | 0.3155 | 0.283 |
| feed_peak | peak of the feed | MHz | 8.363 | 8.619 | 6.89 | 7.343 |
| drop_high | line below vdd in trim mode | mV | 22.11 | 24.81 | 37.64 | 21.41 |
| drop_low | line above vss in trim mode | mV | 0.009091 | 7.996e-05 | 0.08165 | 0.8559 |
| isource | source current, line 50 mV low | mA | 2.392 | 1.521 | 1.079 | 3.255 |
| isink | sink current, line 50 mV high | mA | 0.1239 | 0.1201 | 0.1207 | 0.126 |
