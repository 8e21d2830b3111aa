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

Every figure below is from one run of `make -k -j3 crossings` at commit 3d81cde, on the schematic
netlists (no extracted layout), with both cascode boosters in clasp_fold and the cascoded bias of
the operating-point listing. All 25 runs finished without an error, in 2 min 32 s.

## Rows

Each entry is the worse of the two thresholds, and the quiescent current gives both.

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_high | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| ugb | at least 15 MHz | 24.48 | 20.82 | 28.48 | 20.54 | 17.92 |
| phase_margin | at least 55 deg | 65.72 | 61.17 | 60.02 | 60.71 | 67.33 |
| buffer_pole | at least 5 | 7.39 | 8.01 | 7.70 | 7.93 | 7.58 |
| dc_gain | at least 70 dB | 85.28 | 72.29 | 83.16 | 73.56 | 72.13 |
| quiescent_current | 120 to 180 uA | 144.9 to 145.2 | 146.9 to 147.2 | 145.9 to 146.2 | 144.6 to 144.9 | 148.6 to 148.9 |

Every row is met at every crossing. The DC loop gain comes within 2.3 dB of its limit at ff_hot_low
and ff_hot_wcs (thr = 0.2 V).

## Operating point

Smallest Vds - Vdsat over both thresholds, from the oplist runs. Core devices include the trim
DAC's units and cascodes. Gate capacitors, switches and logic are not counted.

| Corner | Smallest in clasp_bias | Smallest in the core | `gp` position |
|---|---|---|---|
| ss_cold_high | 143 mV, Mrep | 61 mV, Mhold_line | 0.48 to 0.50 |
| ff_hot_low | 56 mV, Mrep | 30 mV, Mmir_b (Mboost_in_a and Mboost_in_b 31 mV) | 0.68 to 0.72 |
| ff_cold_high | 109 mV, Mrep | 75 mV, Mhold_line | 0.65 to 0.66 |
| ss_hot_bcs | 40 mV, Mrep | 19 mV, Mmir_b (Mmir_a and Msink_a 20 mV) | 0.37 to 0.41 |
| ff_hot_wcs | 60 mV, Mref | -15 mV, Mmc_a and Mmc_b | 0.81 to 0.83 |

The two crossings of transistors against passives leave devices short of the 50 mV that the
architecture's headroom rule asks for, and at ff_hot_wcs the fold-mirror cascodes Mmc_a and Mmc_b
are 13 to 15 mV into triode. No row misses, but the dc_gain of 72.1 dB there is the lowest of any
corner. The cause is in clasp_bias: the folding-node level follows the drop across Rcn_fold
(through ``vcn`` and the cascode replica that sets fold_ref) and the fold mirror's drain voltage
is the drop across Rcp_mirror, both rppd at 10 uA, and rppd moves +-10 % with its corner while the
windows that these drops must hit move with the transistors.

- ss_hot_bcs: the low resistors put the folding nodes close to the sinks' Vdsat and the fold
  mirror's source-drain voltage 19 to 20 mV above its Vdsat.
- ff_hot_wcs: the high resistors widen the fold mirror's source-drain voltage, which leaves its
  cascodes no room, because `gp` sits high in its window at fast and hot. The simple `vcp` sink
  adds to this, because its drain follows the supply and it runs near 11 uA here.

A single resistor value cannot serve both crossings, because each needs the drop moved the other
way. A folding-node level that follows the transistors instead of rppd was studied for the mend,
and it does not serve either.

A level from one weak NMOS diode (1 um by 4 um at 10 uA, no resistor) was compared with the
present resistor level in the design-time bench fold_level (benches/blocks/fold_level.sp), with
`signoff sim design/crossings.toml fold_level --corner tt,ss_cold,ss_hot,ff_hot,ss_hot_bcs,ff_hot_wcs,ss_cold_high,ff_hot_low,ff_cold_high -j 2`
on the kit's models alone. Each figure is the source of a cascode replica at 10 uA, in mV.

| Corner | tt | ss_cold | ss_hot | ff_hot | ss_hot_bcs | ff_hot_wcs | ss_cold_high | ff_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|---|---|---|
| rppd and diode (present) | 302 | 319 | 334 | 291 | 279 | 346 | 325 | 284 | 274 |
| weak diode | 374 | 310 | 474 | 485 | 474 | 485 | 316 | 475 | 319 |

The weak diode is free of the resistor corner, but its overdrive rises with temperature, so the
level climbs 111 mV from 27 to 105 C. At fast and hot the window between the sinks' Vdsat plus
50 mV (about 279 mV) and the input pair's Vdsat plus 50 mV below its source (about 296 mV at
thr = 0.2 V) is only 18 mV wide, so neither source of the level meets the 50 mV rule on both
sides there. The case stays listed in signoff/pending as crossing_headroom.
Both crossings stay open.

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

