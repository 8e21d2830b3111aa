# Trim search on the model

Both production searches ran on the Verilog-A model of clasp_buffer for 200 seeds of untrimmed offsets, with its parameters fitted from block runs of the transistors at tt in the same run. clasp_sar ran by d_cosim with the 100 kHz clock and the schedule of the trim bench: the PMOS pair's code at thr = 0.2 V, then the NMOS pair's code at thr = 0.8 V with the PMOS code applied. thr came through 1 kOhm and every logic pin through the kit's sg13g2_buf_1. After the searches both codes were held on the pins and the closed-loop residual (line - thr, normal mode) was taken from 0.2 to 0.8 V in 50 mV steps and at 0.275 V. The untrimmed offsets of the PMOS pair (at 0.275 V) and of the NMOS pair (at 0.8 V) were drawn from normal distributions of mean -0.248 mV and sigma 2.48 mV, and of mean -0.0789 mV and sigma 2.98 mV (sign-off trim run, 30 samples), from a generator seeded with each seed number 1 to 200. Every figure here comes from the model.

Made by `make record-trim`, which runs `signoff sim design/records.toml model_trim --corner tt -j 1` and then `python3 -m clasp.records trim`, on the tree of commit 06bc74c. The run took 33 min with 4 ngspice runs side by side. The model's unity-gain frequency was 0.68 % from the transistors' in that run. The table of every seed is trim.csv.

## Residual after both trims

| thr (V) | Mean (mV) | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| 0.2 | -0.004 | 0.142 | +0.241 |
| 0.25 | -0.008 | 0.141 | -0.243 |
| 0.275 | -0.010 | 0.141 | -0.244 |
| 0.3 | -0.012 | 0.140 | -0.246 |
| 0.35 | -0.014 | 0.134 | -0.246 |
| 0.4 | -0.011 | 0.117 | -0.238 |
| 0.45 | -0.001 | 0.097 | +0.236 |
| 0.5 | +0.010 | 0.112 | +0.247 |
| 0.55 | +0.013 | 0.129 | +0.251 |
| 0.6 | +0.011 | 0.136 | +0.249 |
| 0.65 | +0.008 | 0.138 | +0.249 |
| 0.7 | +0.004 | 0.138 | +0.245 |
| 0.75 | +0.000 | 0.138 | +0.241 |
| 0.8 | -0.004 | 0.138 | -0.240 |

The worst residual from 0.2 to 0.8 V is 0.251 mV against the specification's 0.8 mV. 0 of 200 seeds miss it, and 0 end a search at a rail (code -32 or +31).

## Codes found

| Code | PMOS pair, seeds | NMOS pair, seeds |
|---|---|---|
| -20 | 0 | 1 |
| -19 | 0 | 2 |
| -17 | 0 | 2 |
| -15 | 0 | 1 |
| -14 | 2 | 0 |
| -13 | 0 | 2 |
| -12 | 0 | 2 |
| -11 | 2 | 3 |
| -10 | 3 | 2 |
| -9 | 5 | 7 |
| -8 | 6 | 7 |
| -7 | 14 | 7 |
| -6 | 8 | 6 |
| -5 | 12 | 10 |
| -4 | 24 | 13 |
| -3 | 13 | 10 |
| -2 | 9 | 9 |
| -1 | 17 | 10 |
| 0 | 10 | 15 |
| +1 | 17 | 20 |
| +2 | 12 | 10 |
| +3 | 8 | 10 |
| +4 | 11 | 11 |
| +5 | 6 | 9 |
| +6 | 9 | 7 |
| +7 | 2 | 7 |
| +8 | 4 | 6 |
| +9 | 3 | 2 |
| +10 | 1 | 4 |
| +11 | 1 | 3 |
| +13 | 0 | 1 |
| +14 | 1 | 1 |

## Seeds at a rail or above the limit

None.

## Model parameters

vos and vos_n below are the fit at tt without mismatch. Each seed replaces them with its own draws.

| Parameter | Meaning | Unit | tt |
|---|---|---|---|
| a0 | DC loop gain |  | 1.225e+04 |
| fp1 | dominant pole | kHz | 2.278 |
| fp2 | non-dominant pole | MHz | 42.49 |
| vos | pmos pair's offset at code -1/2 | mV | -0.005057 |
| trim_lsb | pmos pair's trim step, lower five bits | mV | 0.4863 |
| trim_msb | weight of c5 | mV | 15.55 |
| vos_n | nmos pair's offset at code -1/2 | mV | -0.03379 |
| trim_lsb_n | nmos pair's trim step, lower five bits | mV | 0.4807 |
| trim_msb_n | weight of n5 | mV | 15.37 |
| handover_mid | midpoint of the hand-over | V | 0.4525 |
| handover_width | width of the hand-over | mV | 36.23 |
| gm_ratio | gm of the nmos pair against the pmos pair |  | 1.027 |
| psrr_dc_db | DC rejection | dB | 89.42 |
| psrr_rise | rise of the input-referred coupling | kHz | 1.04 |
| psrr_level | level of the input-referred coupling | kHz | 120.6 |
| feed_gain | feed onto the output |  | 0.3206 |
| feed_peak | peak of the feed | MHz | 7.468 |
| drop_high | line below vdd in trim mode | mV | 22.12 |
| drop_low | line above vss in trim mode | mV | 0.009135 |
| isource | source current, line 50 mV low | mA | 2.392 |
| isink | sink current, line 50 mV high | mA | 0.1239 |
