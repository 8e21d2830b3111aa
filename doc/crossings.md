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
| ff_cold_low | ff | 1.08 V | -20 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 105 C | wcs |

The configuration design/crossings.toml includes signoff/clasp.toml and adds these six
`[[corner]]` entries. `signoff validate` accepts it, and `signoff sim` runs its benches at the new
corners with the rows of the included files. `make -k -j3 crossings` runs each leaf block's
shortest bench and the hand-over bench at every crossing, one corner and one thread a run, each
into its own folder build/crossings/BENCH-CORNER:

    signoff sim design/crossings.toml BENCH --corner CORNER --schematic -j 1 --out build/crossings/BENCH-CORNER

| Block | Bench | Rows |
|---|---|---|
| clasp_core | loop, thr = 0.2, 0.35, 0.5 and 0.8 V | ugb, phase_margin, buffer_pole, dc_gain and their wide twins |
| clasp_core | handover, thr from 0.2 to 0.8 V | handover_midpoint, handover_gm_low, handover_gm_high, handover_ends, dac_share |
| clasp_bias | quiescent, thr = 0.2, 0.35, 0.5 and 0.8 V | quiescent_current |
| clasp_bias | oplist, thr = 0.2, 0.35, 0.5 and 0.8 V (with `--at vthr=0.2,0.35,0.5,0.8`) | none, margins of every device |
| clasp_trim | dac (benches/blocks/dac.sp) | none |
| clasp_mode | mode (benches/blocks/mode.sp) | none |

Every figure below is from one run of `make -k -j3 crossings` on the tree of commit b4f46c5, on
the schematic netlists (no extracted layout), with Cc at 28.4 um by 25.8 um. All 36 runs finished
without a simulation error in 10 min 57 s, with a run of .ci/run beside them; make stops with an
error because three of them miss a row, as listed below. In this run the loop bench also carried
the row phase_margin_fast_cold_low, which sets its own supply and temperature (1.08 V, -20 C) over
each corner's transistors and passives; those figures are not crossings and are left out here. That
row now has its own bench, loop_fast_cold, so the crossings' loop runs no longer print it.

## Rows

Each entry is the worst of the four thresholds, and the quiescent current gives the range.

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_high | ff_cold_low | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| ugb | at least 15 MHz | 23.62 | 19.42 | 27.77 | 26.40 | 19.04 | 16.71 |
| phase_margin | at least 55 deg | 62.40 | 59.17 | 55.03 (0.5 V) | 56.65 (0.35 V) | 59.38 | 64.99 |
| buffer_pole | at least 5 | 6.31 | 7.14 | 6.30 | 6.55 | 7.45 | 6.78 |
| dc_gain | at least 70 dB | 82.86 | **68.97** (0.8 V) | 81.90 | 77.24 | 70.49 | 74.17 |
| quiescent_current | 120 to 180 uA | 148.5 to 158.1 | 147.0 to 158.1 | 151.9 to 161.9 | 143.3 to 158.0 | 143.6 to 154.5 | 153.7 to 161.0 |
| handover_midpoint | 0.40 to 0.50 V | **0.5006** | 0.4076 | 0.4979 | 0.4094 | 0.4109 | 0.4961 |
| handover_gm_low | at least -10 % | -3.7 | -1.6 | -0.4 | -2.8 | -2.7 | -1.1 |
| handover_gm_high | at most +10 % | +3.3 | +4.9 | +6.6 | +3.8 | +2.8 | +8.4 |
| handover_ends | at most 1 % | 0.002 | **1.39** | 0.007 | 0.070 | 0.79 | 0.69 |
| dac_share | at most 3 % | 1.77 | 1.22 | 1.60 | 1.72 | 1.38 | 1.18 |

Three figures miss on the schematic (bold), none at the macro's four corners, and all three are
listed in signoff/pending as crossing_wide, with the phase margin at ff_cold_high below:

- dc_gain at ff_hot_low and 0.8 V, 69.0 dB. With the line at 0.8 V from a 1.08 V supply the
  output PMOS has 0.28 V across it and the output stage loses gain; at ss_hot_bcs, the other
  low-supply hot crossing, the gain is 70.5 dB.
- handover_midpoint at ss_cold_high, 0.5006 V, and handover_ends at ff_hot_low, 1.39 %. The
  midpoint follows `vsw`, three eighths of the supply, so it spans 0.408 to 0.501 V over the
  supply range, nearly the whole window. At ff_hot_low the midpoint is lowest and the switch,
  in weak inversion, still passes 1.39 % of the tail at thr = 0.2 V. Lowering `vsw` would mend
  the first and worsen the second, so `vsw` stays.

The phase margin is lowest at fast transistors and -20 C, where the unity-gain frequency is
highest: at ff_cold_high in the middle of the hand-over (0.5 V), and at ff_cold_low at 0.35 V,
where at 1.08 V the switch already takes part of the tail. In both the common-mode current through
the switch node, whose pole lies near the unity-gain frequency there, adds lag (the hand-over phase
and fast-cold-margin failure notes). Both hold on the schematic with the Cc of 28.4 um by 25.8 um,
ff_cold_high by 0.03 deg. With the extracted core, ff_cold_high at 0.5 V gives 54.69 deg, and
56.04 deg at 0.45 V (`signoff sim design/crossings.toml loop --corner ff_cold_high --at
vthr=0.45,0.5`, same tree), so that crossing misses by 0.3 deg there and stays listed as
crossing_wide.

## Operating point

Smallest Vds - Vdsat over the four thresholds, from the oplist runs. Core devices include the trim
DACs' units and the steering devices that carry current. Gate capacitors, switches, logic gates,
the latch and switches of clasp_mode, and diode-connected devices are not counted, nor the replica
amplifier's pair whose input has no room at that threshold by design (its NMOS pair and tail at 0.2
and 0.35 V, its PMOS pair and tail at 0.5 and 0.8 V).

| Corner | Smallest in clasp_bias | Smallest in the core | `gp` position |
|---|---|---|---|
| ss_cold_high | 111 mV, Mbn_src | 51 mV, Mhold_ntail (0.5 V) | 0.47 to 0.52 |
| ff_hot_low | 70 mV, Mtr_sink | 10 mV, Mina and Minb (0.2 V); Mboost_in 29 to 35 mV, Mmc 33 to 42 mV, the DACs' steering devices 33 and 35 mV, Mout_n and Mrep 35 mV (0.2 V), Mout_p 40 mV (0.8 V), Mmir 44 to 49 mV | 0.53 to 0.69 |
| ff_cold_high | 113 mV, Mbn_src | 57 mV, Mmir_a (0.2 V) | 0.62 to 0.67 |
| ff_cold_low | 104 mV, Mbn_src | 50 mV, Mmir_b (0.2 V) | 0.43 to 0.51 |
| ss_hot_bcs | 92 mV, Mtr_casc | 29 mV, Mcasc_a (0.8 V); Mout_p 37 mV (0.8 V), Mout_n 41 mV and Mntail 41 to 42 mV (0.2 and 0.35 V), Mmir 48 to 49 mV | 0.11 to 0.29 |
| ff_hot_wcs | 80 mV, Mtr_sink | -7 mV, Mina and Minb (0.2 V); the DACs' steering devices 17 and 18 mV (0.2 V), Mboost_in 19 to 26 mV, Mmc 27 to 44 mV, Mout_n 34 mV (0.2 V), Mmir 49 mV | 0.75 to 0.83 |

The folding level ``vcn`` and the fold-mirror level ``vcp`` are diodes of the cascodes' own length
at 20 to 30 times the cascodes' current density, so both follow the transistors and neither holds a
resistor. The listings at ss_hot_bcs and ff_hot_wcs therefore read as those at ss_hot and ff_hot.
Every device of the fold stage, the bias and the trim DACs keeps 50 mV at ss_cold_high,
ff_cold_high and ff_cold_low.

At fast and hot the fold mirror and its cascode have 0.448 V of room (thr = 0.2 V) against the
0.470 V that their saturation voltages and two margins need, so no level serves both. The mirror
level is set to give the mirror 50 mV at ss and 105 C, and the mirror cascodes take the shortfall:
27 to 44 mV at ff_hot_wcs, 33 to 42 mV at ff_hot_low. The booster inputs keep 19 to 35 mV there
for reasons of the fold stage alone. The wide PMOS pair in weak inversion needs so little
source-gate voltage at fast and hot that with thr = 0.2 V it keeps 131 mV across it against a
138 mV Vdsat (ff_hot_wcs, as at ff_hot), while the folding nodes stay where the sinks need them,
because the folding-node window has no width at fast and hot with thr = 0.2 V. The PMOS pair's
DAC steering devices, whose sources sit as the pair's do, keep 17 to 35 mV there for the same
reason (17 and 18 mV at ff_hot too, `signoff sim signoff/clasp.toml oplist --corner ff_hot
--schematic --at vthr=0.2`). The failure note
"Folding and mirror levels at the corner crossings" gives the three attempts on the levels. At
ss_hot_bcs and 0.8 V the gp-side folded cascode and the output PMOS keep 29 and 37 mV, as at
ss_hot (handover_headroom). The cases stay listed in signoff/pending as crossing_headroom and
handover_headroom; every row but the four above holds at them.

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

| Figure | ss_cold_high | ff_hot_low | ff_cold_high | ff_cold_low | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| DAC unit (nA) | 44.27 | 44.04 | 44.58 | 44.29 | 43.75 | 44.70 |
| DAC nonlinearity (LSB) | 0.016 | 0.013 | 0.011 | 0.015 | 0.022 | 0.011 |
| DAC unit shift, fold nodes 0.15 to 0.3 V (%) | 0.0005 | 0.043 | 0.0007 | 0.005 | 0.027 | 0.006 |
| latch offset (mV) | 0.67 | 0.17 | 0.66 | 0.18 | 0.17 | 0.15 |

Both blocks work at every crossing.

