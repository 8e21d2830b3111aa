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

Every figure below is from that single run of `make -k -j3 crossings` on the schematic netlists
(no extracted layout), with the bias network of the section Bias network in the operating-point
listing. All 25 runs finished without an error.

## Rows

Each entry is the worse of the two thresholds, and the quiescent current gives both.

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_high | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| ugb | at least 15 MHz | 25.51 | 21.54 | 29.54 | 21.25 | 18.77 |
| phase_margin | at least 55 deg | 65.36 | 60.07 | 59.14 | 59.43 | 66.90 |
| buffer_pole | at least 5 | 6.95 | 7.61 | 7.30 | 7.52 | 7.09 |
| dc_gain | at least 70 dB | 85.56 | 72.48 | 83.37 | 73.52 | 72.43 |
| quiescent_current | 120 to 180 uA | 144.9 to 145.2 | 146.9 to 147.2 | 145.9 to 146.2 | 144.6 to 144.9 | 148.6 to 148.9 |

Every row is met at every crossing. The DC loop gain comes within 2.5 dB of its limit at ff_hot_low
and ff_hot_wcs (thr = 0.2 V).

## Operating point

Smallest Vds - Vdsat over both thresholds, from the oplist runs. Core devices include the trim
DAC's units and cascodes. Gate capacitors, switches and logic are not counted.

| Corner | Smallest in clasp_bias | Smallest in the core | `gp` position |
|---|---|---|---|
| ss_cold_high | 143 mV, Mrep | 62 mV, Mhold_line | 0.48 to 0.50 |
| ff_hot_low | 56 mV, Mrep | 27 mV, Msink_b (Mboost_in 28 mV, Mmir 31 mV) | 0.69 to 0.73 |
| ff_cold_high | 109 mV, Mrep | 76 mV, Mhold_line | 0.65 to 0.67 |
| ss_hot_bcs | 40 mV, Mrep | 8 mV, Msink_a and Msink_b (Mmir 20 mV) | 0.39 to 0.43 |
| ff_hot_wcs | 60 mV, Mref | -15 mV, Mmc_a and Mmc_b (Mina 10 mV) | 0.81 to 0.83 |

The two crossings of transistors against passives leave devices short of the 50 mV that the
architecture's headroom rule asks for, and at ff_hot_wcs the fold-mirror cascodes Mmc_a and Mmc_b
are 15 mV into triode. No row misses, but the dc_gain of 72.4 dB there is the lowest of any
corner. The cause is in clasp_bias: the folding-node level is the drop across Rcn_fold and the
fold mirror's drain voltage is the drop across Rcp_mirror, both rppd at 10 uA, and rppd moves
+-10 % with its corner while the windows that these drops must hit move with the transistors.

- ss_hot_bcs: the low resistors put the folding nodes at 0.24 V, 8 mV above the sinks' Vdsat,
  and the fold mirror's source-drain voltage at 0.24 V, 20 mV above its Vdsat. Mrep in clasp_bias
  sits on the same drop through the replica cascode and keeps 40 mV.
- ff_hot_wcs: the high resistors lift the folding nodes to 0.34 V (0.29 V at ff_hot), which leaves
  the input pair 10 mV, and widen the fold mirror's source-drain voltage to 0.31 V (0.26 V at
  ff_hot), which leaves its cascodes none, because `gp` sits high in its window at fast and hot.
  The simple `vcp` sink adds to this: its drain follows the supply, so it runs at 10.95 uA here,
  and about 27 mV of the drop comes from that excess.

A single resistor value cannot serve both crossings, because each needs the drop moved the other
way. The mend is a folding-node level and a mirror drop that follow the transistors instead of
rppd. It has not been made, because it moves the operating point of the drawn core at every corner.
Both crossings stay open.

## Trim DAC and mode latch

These benches have no rows. The tt column is from `signoff sim signoff/clasp.toml dac --corner tt
--schematic` and `signoff sim signoff/clasp.toml mode --corner tt --schematic`.

| Figure | tt | ss_cold_high | ff_hot_low | ff_cold_high | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| DAC unit (nA) | 37.33 | 37.29 | 37.37 | 37.29 | 37.37 | 37.39 |
| DAC nonlinearity (LSB) | 0.006 | 0.006 | 0.006 | 0.004 | 0.014 | 0.003 |
| DAC unit shift, fold nodes 0.15 to 0.3 V (%) | 0.003 | 0.003 | 0.003 | 0.003 | 0.003 | 0.002 |
| latch decisions correct (of 6) | 6 | 6 | 6 | 6 | 6 | 6 |
| latch delay at 1 mV, the slower edge (ns) | 4.3 | 3.7 | 5.2 | 3.1 | 6.8 | 4.1 |
| switch resistance at 0.35 V (Ohm) | 776 | 605 | 987 | 474 | 1635 | 545 |
| `inn` step at the trim edges (mV) | 18 and 37 | 21 and 41 | 15 and 33 | 17 and 37 | 18 and 38 | 16 and 35 |
| kickback on the line (mV) | 0.35 | 0.39 | 0.31 | 0.42 | 0.27 | 0.40 |

Both blocks work at every crossing. Note that the DAC bench feeds its own 2.4 uA reference, so
its unit is 37.3 nA, while clasp_bias sinks 2.86 uA from the DAC in the buffer (44.7 nA a unit).
