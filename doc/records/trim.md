# Trim search on the model

The production search ran on the Verilog-A model of clasp_buffer for 200 seeds of untrimmed offset, with its parameters fitted from block runs of the transistors at tt in the same run. clasp_sar ran by d_cosim with the 100 kHz clock and the schedule of the trim bench, thr came through 1 kOhm and every logic pin through the kit's sg13g2_buf_1. After the search the code was held on the pins and the closed-loop residual (line - thr, normal mode) was taken at thr = 0.2, 0.275 and 0.35 V. The untrimmed offsets were drawn from a normal distribution of mean -0.29 mV and sigma 2.01 mV (typed in from the last sign-off trim run, because build/signoff holds no trim samples), one draw from a generator seeded with each seed number 1 to 200. Every figure here comes from the model.

Made by `make record-trim`, which runs `signoff sim design/records.toml model_trim --corner tt -j 1` and then `python3 -m clasp.records trim`, on the tree of commit 2833250. The run took 21 min with two ngspice runs side by side. The model's unity-gain frequency was 0.34 % from the transistors' in that run. The table of every seed is trim.csv.

## Residual after trim

| thr (V) | Mean (mV) | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| 0.2 | +0.008 | 0.147 | +0.254 |
| 0.275 | +0.002 | 0.147 | +0.248 |
| 0.35 | -0.004 | 0.147 | -0.252 |

The worst residual over the three thresholds is 0.254 mV against the specification's 0.8 mV. 0 of 200 searches miss it, and 0 end at a rail (code -32 or +31).

## Codes found

| Code | Seeds |
|---|---|
| -11 | 2 |
| -9 | 2 |
| -8 | 5 |
| -7 | 8 |
| -6 | 13 |
| -5 | 13 |
| -4 | 16 |
| -3 | 26 |
| -2 | 12 |
| -1 | 20 |
| 0 | 18 |
| +1 | 17 |
| +2 | 11 |
| +3 | 13 |
| +4 | 8 |
| +5 | 6 |
| +6 | 6 |
| +7 | 2 |
| +8 | 1 |
| +11 | 1 |

## Searches at a rail or above the limit

None.

## Model parameters

The vos below is the fit at tt without mismatch. Each seed replaces it with its own draw.

| Parameter | Meaning | Unit | tt |
|---|---|---|---|
| a0 | DC loop gain |  | 1.215e+04 |
| fp1 | dominant pole | kHz | 2.144 |
| fp2 | non-dominant pole | MHz | 48.44 |
| vos | offset at code -1/2 | mV | 0.002587 |
| trim_lsb | trim step, lower five bits | mV | 0.4992 |
| trim_msb | weight of c5 | mV | 15.97 |
| psrr_dc_db | DC rejection | dB | 88.82 |
| psrr_rise | rise of the input-referred coupling | kHz | 1.037 |
| psrr_level | level of the input-referred coupling | kHz | 104.9 |
| feed_gain | feed onto the output |  | 0.3299 |
| feed_peak | peak of the feed | MHz | 7.888 |
| drop_high | line below vdd in trim mode | mV | 16.31 |
| drop_low | line above vss in trim mode | mV | 0.01015 |
| isource | source current, line 50 mV low | mA | 2.38 |
| isink | sink current, line 50 mV high | mA | 0.1134 |
