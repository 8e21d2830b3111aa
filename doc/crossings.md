# Corner crossings

The macro's four corners pair slow transistors with low supply and worst-case passives, and fast
transistors with high supply and best-case passives. The supply (1.08 to 1.32 V), temperature
(-20 to 105 C) and passive ranges also allow the crossings below, which are run once at design
time, outside CI. The slow and cold crossing at 1.08 V is the corner ss_cold, which CI runs.

| Corner | Transistors | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ff_cold_high | ff | 1.32 V | -20 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 105 C | wcs |

The configuration design/crossings.toml includes signoff/clasp.toml and adds these five
`[[corner]]` entries. `signoff validate` accepts it, and `signoff sim` runs its benches at the new
corners with the rows of the included files. `make -k -j3 crossings` runs each leaf block's
shortest bench at every crossing, one corner and one thread a run, each into its own folder
build/crossings/BENCH-CORNER:

    signoff sim design/crossings.toml BENCH --corner CORNER --schematic -j 1 --out build/crossings/BENCH-CORNER

| Block | Bench | Rows |
|---|---|---|
| clasp_core | loop, thr = 0.2 and 0.35 V | ugb, phase_margin, buffer_pole, dc_gain |
| clasp_bias | quiescent, thr = 0.2 and 0.35 V | quiescent_current |
| clasp_bias | oplist, thr = 0.2 and 0.35 V (with `--at vthr=0.2,0.35`) | none, margins of every device |
| clasp_trim | dac (benches/blocks/dac.sp) | none |
| clasp_mode | mode (benches/blocks/mode.sp) | none |

Every figure below is from one run of `make -k -j2 crossings` at commit 5d38e00, on the schematic
netlists (no extracted layout), with both cascode boosters in clasp_fold and the folding and mirror
levels of clasp_bias taken from dense diodes. All 25 runs finished without an error, in 2 min 24 s.

## Rows

Each entry is the worse of the two thresholds, and the quiescent current gives both.

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_high | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| ugb | at least 15 MHz | 24.32 | 20.84 | 28.38 | 20.65 | 18.07 |
| phase_margin | at least 55 deg | 65.44 | 61.56 | 59.93 | 61.30 | 67.20 |
| buffer_pole | at least 5 | 7.30 | 8.03 | 7.64 | 8.06 | 7.41 |
| dc_gain | at least 70 dB | 83.52 | 72.98 | 82.24 | 76.03 | 73.70 |
| quiescent_current | 120 to 180 uA | 143.5 to 143.8 | 147.3 to 147.6 | 145.2 to 145.4 | 145.4 to 145.8 | 147.9 to 148.2 |

Every row is met at every crossing. The DC loop gain comes within 3.0 dB of its limit at ff_hot_low
(thr = 0.2 V).

## Operating point

Smallest Vds - Vdsat over both thresholds, from the oplist runs. Core devices include the trim
DAC's units and cascodes. Gate capacitors, switches and logic are not counted.

| Corner | Smallest in clasp_bias | Smallest in the core | `gp` position |
|---|---|---|---|
| ss_cold_high | 80 mV, Mrep | 62 mV, Mhold_line, Mmir_a and Mmir_b | 0.52 to 0.53 |
| ff_hot_low | 60 mV, Mref | 30 mV, Mmc_b (Mboost_in_a and Mboost_in_b 33 mV) | 0.67 to 0.71 |
| ff_cold_high | 80 mV, Mrep | 60 mV, Mmir_a and Mmir_b | 0.67 to 0.68 |
| ss_hot_bcs | 74 mV, Mrep | 22 mV, Mhold_line (fold stage 51 mV, Mmir_a and Mmir_b) | 0.26 to 0.31 |
| ff_hot_wcs | 60 mV, Mref | 23 mV, Mboost_in_a and Mboost_in_b (Mmc_a and Mmc_b 25 mV) | 0.82 to 0.85 |

The folding level ``vcn`` and the fold-mirror level ``vcp`` are diodes of the cascodes' own length
at 20 to 30 times the cascodes' current density, so both follow the transistors and neither holds a
resistor. The listings at ss_hot_bcs and ff_hot_wcs therefore read as those at ss_hot and ff_hot.
Every device of the fold stage, the bias and the trim DAC keeps 50 mV at ss_cold_high, ff_cold_high
and ss_hot_bcs. The replica amplifier's line input Mhold_line keeps 22 mV at ss_hot_bcs with the
line at 0.2 V, as it does at ss_hot, which is a case of clasp_qfg.

At fast and hot the fold mirror and its cascode have 0.448 V of room (thr = 0.2 V) against the
0.470 V that their saturation voltages and two margins need, so no level serves both. The mirror
level is set to give the mirror 50 mV at ss and 105 C, and the mirror cascodes take the shortfall:
25 mV at ff_hot_wcs and ff_hot, 30 to 34 mV at ff_hot_low. The booster inputs keep 23 to 34 mV
there for reasons of the fold stage alone, and the folding sinks at ff_hot_low keep 49.8 mV,
because the folding-node window has no width at fast and hot with thr = 0.2 V. The failure note
"Folding and mirror levels at the corner crossings" gives the three attempts and these figures.
The case stays listed in signoff/pending as crossing_headroom.

The design-time bench fold_level (benches/blocks/fold_level.sp) compares the folding level of the
first rppd drop, of a weak 1 um by 4 um diode and of the present dense diode, each as the source of
a cascode replica, with `signoff sim design/crossings.toml fold_level --corner tt,ss_cold,ss_hot,ff_hot,ss_hot_bcs,ff_hot_wcs,ss_cold_high,ff_hot_low,ff_cold_high -j 2`
on the kit's models alone, in mV. The dense diode is shown under clasp_fold's own folding
reference (1.2 um by 0.3 um at 1.7 uA), the other two under a 4 um by 0.4 um replica at 10 uA.

| Corner | tt | ss_cold | ss_hot | ff_hot | ss_hot_bcs | ff_hot_wcs | ss_cold_high | ff_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|---|---|---|
| rppd and diode (first) | 302 | 319 | 334 | 291 | 279 | 346 | 325 | 284 | 274 |
| weak diode | 374 | 310 | 474 | 485 | 474 | 485 | 316 | 475 | 319 |
| dense diode (present) | 243 | 231 | 294 | 276 | 294 | 276 | 236 | 269 | 210 |

The rppd level moves with the resistor corner (279 against 334 mV at ss and 105 C). The weak diode
is free of it, but its length differs from the cascodes', and its level climbs 111 mV from 27 to
105 C. The dense diode rises 33 to 51 mV over that range, about as much as the sinks' saturation
voltage (45 mV), and sits higher at ss than at ff, as the folding-node window does.

## Trim DAC and mode latch

These benches have no rows. The DAC bench takes itrim from clasp_bias, as the buffer does, and the
mode bench ramps the line through `thr` by about 0.5 mV a strobe and reads the input at the flip
of `cmp` (no mismatch, so the figure is the latch's systematic offset and the bench's
quantisation).

| Figure | ss_cold_high | ff_hot_low | ff_cold_high | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| DAC unit (nA) | 44.04 | 44.42 | 44.29 | 44.14 | 44.58 |
| DAC nonlinearity (LSB) | 0.007 | 0.007 | 0.004 | 0.017 | 0.004 |
| DAC unit shift, fold nodes 0.15 to 0.3 V (%) | 0.002 | 0.003 | 0.003 | 0.003 | 0.001 |
| latch offset (mV) | 0.17 | 0.17 | 0.16 | 0.17 | 0.17 |

Both blocks work at every crossing.

