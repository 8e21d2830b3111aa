# clasp-buffer

Clasp-buffer is a hard-macro reference buffer on IHP SG13G2 that holds the 0.2 to 0.8 V threshold
line of a processor's droop detectors. It drives 10 pF parallel with 10 kOhm from the shared 1.08 to
1.32 V core supply at -20 to 105 C, recovers from the comparators' charge kicks in both directions,
and has its offset trimmed in production by a 6-bit current DAC for each of its two input pairs
and a successive-approximation search in SystemVerilog.

The amplifier is a folded cascode with a complementary input stage, whose output `gp` drives the
output PMOS directly. A PMOS pair carries the tail current at low thresholds. A current switch
beside it, its gate at `vsw` (three eighths of the supply, from clasp_bias), takes that current as
`thr` rises through about 0.4 to 0.5 V and hands it through an NMOS mirror to an NMOS pair, whose
drains fold into the sources of the fold mirror's cascodes. Both pairs run in weak inversion, where
gm follows the current, so the sum of their transconductances stays within 10 % of its value at
0.275 V across the range: from -8.3 % (ss_cold, 0.5 V) to +8.4 % (ff_hot, 0.8 V) on the
extracted core (doc/records/handover.md). A copy of the switch current is fed back into each
folding node, so the fold mirror carries the same current on both sides of the hand-over. The
output NMOS gate `gn` is a quasi-floating gate, coupled to `gp` by Cq and held by Rq at the gate of
a replica, whose drain an amplifier holds at the line, so both output devices move together on a
fast edge and the replica sets the quiescent current at every threshold. The compensation
capacitor returns from the line to `fold_a`, the source of the folded NMOS cascode (Ahuja
compensation), so there is no feedforward path and no nulling resistor. Both folded cascodes are
regulated by boosters that hold the folding nodes at a cascode replica, which takes the DC loop
gain above 73 dB.

```
                vdd
                 |
   ibias --> clasp_bias --(vbn vcn vbp vcp irep vsw itrim itrim_n)--------+
                                                                          |
   thr ---+--> clasp_mode --inp--> +-----------------------------+        |
          |        ^   --inn-->    | clasp_core                  |        |
   sense -+--------+               |  clasp_fold   gp ---+-------+--> line (10 pF || 10 kOhm)
          |    trim, strobe        |     fold_a <-- Cc --+ clasp_out      |
          |        |      cmp <--  |  clasp_qfg   gn (Cq, Rq, replica)    |
          |        |               +-----^--------^----------------+      |
          |        |                     | fold_a | fold_b               |
          |        |          two clasp_trim (63 + 1 units each) <-- itrim, itrim_n
          |        |                     ^ c5..c0, n5..n0, trim, steered by thr and vsw
   clasp_sar (SystemVerilog) ------------+  code_p, code_n, trim, strobe, done
```

## Views

| View | Source | Built by |
|---|---|---|
| SPICE schematics, one hand-written subcircuit a block | spice/ | read as they are |
| layout of clasp_core | layout/clasp_core.py (KLayout script on the kit's PCells) | `make layout` |
| Verilog-A model of clasp_buffer | model/clasp_buffer.va | `make model` (OpenVAF) |
| trim logic | rtl/clasp_sar.sv (SystemVerilog) | `make rtl` (Icarus), `make flow` |
| stock OpenROAD flow of the trim logic | flow/ and clasp/sar_flow.py | `make flow` |
| datasheet | doc/datasheet.md and doc/plots | `make datasheet` |

## Results

Every figure below comes from one run of .ci/run on a fresh clone at commit 974c5ac, which runs
`make macro` and then `make check`; `make check` runs `signoff run` on signoff/clasp_core.toml and
signoff/clasp.toml. In both, clasp_core is its drawn layout, extracted by Magic (capacitance
only), while clasp_bias, clasp_trim and clasp_mode are the schematics in spice/ with estimated wire
loads. signoff prints such rows as met "on the schematic", because not every block of the netlist
is drawn. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V,
105 C, wcs) and ff_hot (1.32 V, 105 C, bcs). The specification's rows run at thr = 0.2 and 0.35 V
where the row says so; the project's rows named "thresholds across the hand-over" repeat them at
0.5, 0.65 and 0.8 V, with the step from 0.2 to 0.8 V and back and the supply current at 0.8 V. The
project's row phase_margin_fast_cold_low runs the loop deck at ff_hot's transistors and passives with the
supply at 1.08 V and -20 C, a crossing of the supply and temperature ends that the four corners do
not pair, where the unity-gain frequency is highest. The worst value over the corners is given, or
the range where the row has two limits. The netlist is that transistor netlist for every row but
these: the model rows compare the Verilog-A model,
fitted from block runs of the same transistors, with them; sar_bench and sar_reset run
rtl/clasp_sar.sv in Icarus; and sar_flow times clasp_sar routed by the stock OpenROAD flow. The
datasheet (doc/datasheet.md) is generated from the same run and gives every row with its source.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| unity-gain bandwidth, 10 pF parallel with 10 kOhm | at least 15 MHz | 16.55 MHz | ss_hot thr = 0.2 | loop |
| phase margin, 10 pF parallel with 10 kOhm | at least 55 deg | 61.48 deg | ff_hot thr = 0.35 | loop |
| buffer-node pole over unity-gain frequency | at least 5 | 6.631 | ss_cold thr = 0.35 | loop |
| supply rejection at 1 MHz | at least 20 dB | 43.85 dB | ff_hot thr = 0.35 | psrr |
| supply rejection at DC, over ten mismatch samples | at least 70 dB | 47.97 dB (stretch, missed) | ss_cold thr = 0.35 sample 4 | psrr |
| settling of a 0.2 to 0.35 V step to 0.1%, rising | at most 200 ns | 144.5 ns | ss_cold | step |
| settling of a 0.35 to 0.2 V step to 0.1%, falling | at most 200 ns | 88.48 ns | ss_hot | step |
| recovery to 1 mV after a 5 ns, 0.1 mA kick into the line | at most 150 ns | 22.49 ns | ss_hot thr = 0.2 | kick |
| recovery to 1 mV after a 5 ns, 0.1 mA kick out of the line | at most 150 ns | 23.2 ns | ss_hot thr = 0.35 | kick |
| residual offset after trim at 27 C, across 0.2 to 0.35 V | at most 0.8 mV | 0.2951 mV | tt sample 14 | trim |
| residual offset after a 27 C trim, at -20 C and 105 C | at most 1.5 mV | 1.518 mV (stretch, missed) | tt sample 23 | trim |
| supply current | at most 0.7 mA | 0.4466 mA | tt thr = 0.35 | supply |
| time from the end of a 10 us supply ramp until the line stays within 1 mV | at most 20 us | 0 us | tt thr = 0.2 | startup |
| line error after trim, through kicks and 10 mV supply ripple | at most 3 mV | 0.2465 mV | tt sample 2 | macro |
| line error after trim, through kicks and 10 mV supply ripple, every corner | at most 3 mV | 0.4227 mV | ss_cold sample 2 | macro |
| model unity-gain bandwidth against the transistors | at most 10 % | 0.6651 % | tt | model |
| self-checking bench failures | at most 0 | 0 | tt | sar_bench |
| outputs unknown after reset, in Icarus | at most 0 | 0 | tt | sar_reset |
| routing violations after the stock flow | at most 0 | 0 | tt | sar_flow |
| setup slack at the slow corner with 5% derate | at least 0 ns | 2998.8 ns | tt | sar_flow |
| hold slack at the slow corner with 5% derate | at least 0 ns | 0.3422 ns | tt | sar_flow |
| setup slack at the fast corner with 5% derate | at least 0 ns | 2999.4 ns | tt | sar_flow |
| hold slack at the fast corner with 5% derate | at least 0 ns | 0.1166 ns | tt | sar_flow |

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| loop gain at 10 Hz, 10 pF parallel with 10 kOhm | at least 70 dB | 74.77 dB | ff_hot thr = 0.2 | loop |
| output nmos current at rest, from a transient | at least 120, at most 180 uA | 152.2 to 161 uA | every corner and threshold | quiescent |
| mean trim step from code -32 to +31, closed loop at 27 C | at least 0.45, at most 0.55 mV | 0.4678 to 0.4955 mV | tt, every sample | trim |
| trim step from code -1 to 0, the major carry, within half a step of 0.5 mV | at least 0.25, at most 0.75 mV | 0.2945 to 0.6102 mV | tt, every sample | trim |
| correction at code -32, -15.75 mV within 10 % | at least -17.3, at most -14.2 mV | -15.52 to -14.67 mV | tt, every sample | trim |
| correction at code +31, +15.75 mV within 10 % | at least 14.2, at most 17.3 mV | 14.8 to 15.7 mV | tt, every sample | trim |
| the pmos pair's search at thr = 0.2 V finished in the macro run (done high) | at least 0.9 | 1 | tt sample 1 | macro |
| the nmos pair's search at thr = 0.8 V, the second, finished in the macro run (done high) | at least 0.9 | 1 | tt sample 1 | macro |
| line error at thr = 0.275 V after both searches in the macro run, before ripple and kicks | at least -0.8, at most 0.8 mV | -0.0234 to 0.1702 mV | tt, every sample | macro |
| line error at thr = 0.8 V after both searches in the macro run | at least -0.8, at most 0.8 mV | -0.1675 to 0.1538 mV; 11.73 and 13.91 mV at ss_cold (pending), where the miss also reaches the top of 0.2 to 0.35 V | every corner, both samples | macro |
| time from a bias current arriving 4 us after a 100 ns supply ramp until the line stays within 1 mV | at most 20 us | 0.8016 us | ff_hot thr = 0.2 | startup_order |
| time from a 100 ns supply ramp 4 us after the bias current until the line stays within 1 mV | at most 20 us | 1.253 us | ff_hot thr = 0.35 | startup_order |
| supply current at the end of the bias-late run, from the transient | at least 0.2, at most 0.7 mA | 0.4056 to 0.4533 mA | every corner and threshold | startup_order |
| supply current at the end of the bias-first run, from the transient | at least 0.2, at most 0.7 mA | 0.4056 to 0.4533 mA | every corner and threshold | startup_order |
| unity-gain bandwidth, 10 pF parallel with 10 kOhm, thresholds across the hand-over | at least 15 MHz | 16.31 MHz | ss_hot thr = 0.65 | loop |
| phase margin, 10 pF parallel with 10 kOhm, thresholds across the hand-over | at least 55 deg | 58.61 deg | ff_hot thr = 0.5 | loop |
| buffer-node pole over unity-gain frequency, thresholds across the hand-over | at least 5 | 6.497 | tt thr = 0.8 | loop |
| loop gain at 10 Hz, thresholds across the hand-over | at least 70 dB | 70.48 dB | ss_hot thr = 0.8 | loop |
| supply rejection at 1 MHz, thresholds across the hand-over | at least 20 dB | 44.07 dB | ff_hot thr = 0.5 | psrr |
| recovery to 1 mV after a 5 ns, 0.1 mA kick into the line, thresholds across the hand-over | at most 150 ns | 22.43 ns | ss_hot thr = 0.5 | kick |
| recovery to 1 mV after a 5 ns, 0.1 mA kick out of the line, thresholds across the hand-over | at most 150 ns | 23.03 ns | ss_hot thr = 0.5 | kick |
| settling of a 0.2 to 0.8 V step to 0.1%, rising through the hand-over | at most 200 ns | 117.8 ns | ss_hot | step_wide |
| settling of a 0.8 to 0.2 V step to 0.1%, falling through the hand-over | at most 200 ns | 97.67 ns | ss_hot | step_wide |
| supply current at the top of the threshold range, where the load draws the most | at most 0.7 mA | 0.5132 mA | tt thr = 0.8 | supply |
| output nmos current at rest, from a transient, thresholds across the hand-over | at least 120, at most 180 uA | 139.9 to 158.1 uA | every corner and threshold | quiescent |
| phase margin, 10 pF parallel with 10 kOhm, ff transistors and bcs passives at 1.08 V and -20 C | at least 55 deg | 56.39 deg | ff_hot's transistors and passives, 1.08 V, -20 C, thr = 0.35 | loop_fast_cold |
| largest gap from 0.2 to 0.8 V between a dac's passed share and its own input pair's share of the tail | at most 3 % | 1.943 % | ss_cold | handover |
| residual offset after both trims at 27 C, across 0.2 to 0.8 V in 0.05 V steps | at most 0.8 mV | 0.4492 mV | tt sample 12 | trim |
| settling of a 0.2 to 0.8 V step to 0.1%, rising, with the sample's found codes applied | at most 200 ns | 95.89 ns | tt sample 12 | trim |
| settling of a 0.8 to 0.2 V step to 0.1%, falling, with the sample's found codes applied | at most 200 ns | 110 ns | tt sample 29 | trim |
| mean step of the nmos pair's dac from code -32 to +31, closed loop at 27 C and thr = 0.8 V | at least 0.45, at most 0.55 mV | 0.4626 to 0.4945 mV | tt, every sample | trim |
| step of the nmos pair's dac from code -1 to 0, the major carry, at thr = 0.8 V | at least 0.25, at most 0.75 mV | 0.2764 to 0.6601 mV | tt, every sample | trim |
| correction of the nmos pair's dac at code -32 and thr = 0.8 V, -15.75 mV within 10 % | at least -17.3, at most -14.2 mV | -15.57 to -14.51 mV | tt, every sample | trim |
| correction of the nmos pair's dac at code +31 and thr = 0.8 V, +15.75 mV within 10 % | at least 14.2, at most 17.3 mV | 14.64 to 15.58 mV | tt, every sample | trim |
| model unity-gain bandwidth against the transistors at thr = 0.8 V | at most 10 % | 2.892 % | ss_hot | model |
| threshold at which the switch carries half of the pmos tail | at least 0.4, at most 0.5 V | 0.4109 to 0.4961 V | every corner | handover |
| lowest input transconductance from 0.2 to 0.8 V, against its value at 0.275 V | at least -10 % | -8.288 % | ss_cold | handover |
| highest input transconductance from 0.2 to 0.8 V, against its value at 0.275 V | at most 10 % | 8.37 % | ff_hot | handover |
| share of the tail current in the other pair at 0.2 V (nmos) and at 0.8 V (pmos), the larger | at most 1 % | 0.7898 % | ss_hot | handover |

signoff/clasp_core.toml passes DRC (the kit's KLayout deck, one thread), LVS (Magic and netgen, 60
devices and 14 ports), extraction (834 fF of wiring) and its row, the unity-gain bandwidth with the
extracted core inside the whole buffer, 16.55 MHz worst (ss_hot, 0.2 V). The core's area is
11016 um2. The project's own measurement of the kit rules LU.b and the wide-metal spacing (`make
kit-rules`) finds no violation on the core's GDS.

Before trim the PMOS pair's offset at 0.275 V spans -5.09 to +4.99 mV (2.25 mV sigma) over the 30
samples, and the searches find codes of -11 to +10 (PMOS) and -8 to +10 (NMOS). Each change of the
drawn core renumbers its extracted devices, which gives the seeded mismatch samples new draws of
the same spread. The residual
offsets are taken after both trims, with the codes that the searches found on the transistors. At
ss_cold the NMOS pair's search at 0.8 V ends at code -32, because the latch's PMOS preamplifier has
no room there (the latch-room failure note); a latch for the whole range is pending. That code
also moves the line at the top of 0.2 to 0.35 V, where at 1.08 V the NMOS pair already carries part
of the tail. After a trim at ss_cold the line error there fails 0.8 mV. In the same macro runs the
hold error stays at or under 0.423 mV at every corner.

The DC supply rejection, a stretch row that gates nothing, falls to 47.97 dB at ss_cold and 0.35 V
over the ten mismatch samples. There the hand-over has begun, and because `vsw` follows the supply,
the blend of the two pairs' offsets and the mismatch of the switch-current copies move with it
(the psrr-mismatch failure note). At 0.2 V it is 68.8 dB or more. The residual after a 27 C trim at
-20 and 105 C, also a stretch row, reaches 1.518 mV on one of the 30 samples (sample 23, untrimmed
4.99 mV, codes +10 and +10) and at most 1.11 mV on the others.

The five planted faults are caught in the same run: the compensation capacitor returned to `gp`
(layout and schematic, phase margin 45.98 deg at ss_cold), the bias network's tail diode drawn with
twice its units (unity-gain frequency 9.16 MHz at ss_hot), `vsw` taken from the wrong tap of its
divider (hand-over midpoint 0.822 V at ff_hot), the search register taking `cmp` half a clock early
(169170 logic-bench failures), the NMOS DAC's steering gates swapped (its passed share 100 % off its
pair's at ss_cold), and, in clasp_core's own run, the input pair's n-well tied to vdd in the layout
(LVS).

The verdicts are SIGNOFF PASS for clasp_core and SIGNOFF OPEN for clasp, whose only open row is the
macro's line error at 0.8 V at ss_cold (signoff/pending). signoff/pending also lists the design
cases of headroom and of the corner crossings, the stretch rows psrr_dc and offset_trimmed_ends,
the trim latch for the whole range and the rejection record at 0.8 V. The whole .ci/run took
48 min 4 s on 8 cores (336 CPU-minutes), with no other work on the machine.

## Model and long records

The Verilog-A model (model/clasp_buffer.va, described in doc/model.rst) carries the offset, the
loop gain with its two poles, the supply rejection at DC and its rise, the trim DAC with trim mode,
clipping at the rails, the class-AB current limits and the decision latch. The model bench fits it
at every corner from block runs of the transistors and runs the same loop deck on it. Its
unity-gain frequency is within 0.67 % of the transistors' at every corner, and within 2.9 % of
theirs at thr = 0.8 V, where the NMOS pair carries the tail (the model bench of the run under
Results). It carries both pairs' offsets and both DACs, each weighted by its pair's share of gm
against `thr`. The records too long for CI run on the model and are committed in doc/records with
the command that made each:

| Record | Target | Result |
|---|---|---|
| both production searches with clasp_sar over 200 seeded pairs of offsets, tt | `make record-trim` | worst residual 0.251 mV after both trims from 0.2 to 0.8 V, none above 0.8 mV, none at a rail (tree of commit 06bc74c) |
| supply rejection from 10 Hz to 100 MHz at each corner, beside the transistors | `make record-rejection` | model within 0.1 dB at DC and 1.7 dB at 1 MHz of the transistors, 4.9 dB at most (ss_cold, 1.3 MHz) |
| output noise at each corner, an estimate from `.noise` | `make record-noise` | 299 to 424 uV rms from 10 Hz to 100 MHz at thr = 0.275 V (transistors, extracted core, tree of commit 0aad3a5) |
| pair currents, summed input gm, unity-gain frequency and phase margin against `thr` from 0.2 to 0.8 V, each corner | `make record-handover` | midpoint 0.411 to 0.496 V, gm within -8.3 and +8.4 % of its value at 0.275 V, lowest unity-gain frequency 16.2 MHz and phase margin 58.6 deg (transistors, extracted core) |

## Trim logic

clasp_sar has a self-checking Icarus bench (benches/logic/sar_bench.sv) around a behavioural model
of the buffer and its latch that decides at random within 0.1 mV of a decision level. It runs 4000
searches as 2000 pairs, the PMOS pair's code and then the NMOS pair's with the first applied, and
checks both fused paths and that the register not searched stays on its pins. A reset test
(benches/logic/sar_reset.sv) counts unknown or floating outputs; `make logic` runs both.
`make flow` takes it through the stock OpenROAD flow for ihp-sg13g2 at $FLOW_HOME with the 100 kHz
clock and times the routed design at the slow and fast corners with a 5 % derate (doc/sar_flow.rst).

## Layout

![clasp_core layout](doc/plots/clasp_core_layout.png)

The core is drawn by layout/clasp_core.py, a KLayout script that places the kit's PCells and draws
its own wires. The input stage sits in a band above the fold mirror and the crossing rails, and the
rest keeps the first revision's placement. The area and wiring capacitance of the drawn core are
given with the sign-off run under Results.

| Group | Arrangement |
|---|---|
| PMOS input pair | 2 by 2 common centroid (dABd over dBAd) of nine-finger units in its own n-well tied to the tail, dummies on the tail |
| current switch | two 18-finger rows beside the PMOS pair in the same well, with a well tie between them |
| NMOS input pair | 2 by 2 common centroid (dABd over dBAd) of four-finger units above the fold mirror, dummies on its tail |
| NMOS tail mirror | switch diode (12 units), NMOS tail (11) and copy sink (5) interdigitated in three rows of 1 um by 3 um fingers, dummies on vss |
| switch-current copies | dabDbad, the copy diode between the fold_a and fold_b copies, in a well on vdd |
| folding sinks | interdigitated dABABABAd over dBABABABd, dummies on vss |
| fold mirror | interdigitated in two rows of eight two-finger units, dummies on vdd |
| folded and mirror cascodes | one PCell each, the cascode sources on the inner strips to keep the folding nodes small |
| boosters | each pair ABBA beside its tail, three followers in wells tied to their sources |
| output stage | 15-finger output NMOS with the replica finger beside it and a dummy at each end, output PMOS, the replica's PMOS diode and source |
| replica drain amplifier | PMOS pair and NMOS pair with their mirrors beside the output stage, the Miller capacitor (cap_cmim) over Rq |
| Cc, Cq | cap_cmim, bottom plates on the line and on `gp`, Cc (28.4 um by 25.8 um) beside the fold_a cascode and Cq (25.8 um square) above it |
| Rq | rhigh, ten straight 17 um segments in series |

Every port is labelled on metal in the top cell. `make layout` writes build/gds/clasp_core.gds
(never committed), and `make layout-plot` renders the picture.

## Use

The macro at typical (a seeded offset trimmed by clasp_sar, then 10 mV of 1 MHz supply ripple and
kicks of both signs) runs and prints its figures (trimmed offset, code, hold error) with

    make macro

The tests and the sign-off run with

    make check

which builds the trim logic and the model, runs the pytest suite, draws the core (`make layout`), measures the
kit rules LU.b and wide-metal spacing on it (`make kit-rules`), runs `signoff run` on
signoff/clasp_core.toml and on signoff/clasp.toml whole, and prints signoff/pending. CI calls it
through .ci/run.

signoff is a tool that the project needs: it is the project's sign-off, it runs the benches at every
corner and judges every row, and for the drawn core it runs DRC, LVS and extraction. Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. The design-time targets are `make oplist` (the operating-point listing),
`make crossings` (the leaf blocks' benches at the corner crossings, recorded in doc),
`make logic` and `make flow` (the trim logic's benches and flow), the three record targets above,
and `make datasheet` (doc/datasheet.md and the plots in doc/plots from the last sign-off run).

Tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (also inside ngspice through
d_cosim), OpenVAF for the model, KLayout 0.30 with the kit's PCells, Magic and netgen (inside
signoff), OpenROAD-flow-scripts at $FLOW_HOME with OpenROAD and Yosys (read_slang built in),
signoff, Python 3.11 with numpy, scipy, matplotlib, pytest and the klayout module. The kit is
ihp-sg13g2 under $PDK_ROOT.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| ibias | in | 10 uA bias current into the macro; the pin sits at 0.48 V (ff_hot) to 0.78 V (ss_cold) |
| thr | in | threshold, 0.2 to 0.8 V, a gate input with no DC current |
| sense | in | feedback sense, tied to the line at the load |
| line | out | threshold line, 10 pF parallel with 10 kOhm |
| trim, strobe | in | trim mode (opens the loop and adds the half step) and latch clock, from clasp_sar |
| c5 .. c0 | in | trim code of the PMOS pair, two's complement, from clasp_sar |
| n5 .. n0 | in | trim code of the NMOS pair, two's complement, the same table, from clasp_sar |
| cmp | out | latched decision, high when the line is above thr |

| Port of clasp_sar | Direction | Function |
|---|---|---|
| clk, rst_n | in | 100 kHz bench clock and asynchronous reset |
| start | in | begins a search on a rising clock edge |
| pair | in | the register that the search sets, taken with start: 0 the PMOS pair's code, 1 the NMOS pair's |
| cmp | in | latched decision |
| fuse_code_p[5:0], fuse_code_n[5:0], fuse_valid | in | fused codes, which replace both registers while valid and no search runs |
| code_p[5:0], code_n[5:0] | out | codes to the DACs and to the pins (c5..c0 and n5..n0) |
| trim, strobe, done | out | mode controls, search finished |

## Trim

Each bit takes two clocks of 10 us. In the settle clock the loop is closed with the trial code. In
the compare clock `trim` is high, `inn` moves from `sense` to `thr` and the trim-only unit shifts the
compared level down by half a step, so the open-loop amplifier integrates its net offset onto the
line. `strobe` rises in the middle of the compare clock and falls at the next rising edge, where the
register takes `cmp`. A search starts on the rising edge that sees `start` and asserts `done` 12
clocks later.

Each input pair has its own DAC and code. Production runs two searches: the PMOS pair's code
(`pair` low) at thr = 0.2 V, then the NMOS pair's code (`pair` high) at thr = 0.8 V with the PMOS
code applied. At both thresholds the other pair carries under 1 % of the tail at every corner. Each
DAC's two output currents reach the folding nodes through a steering pair that copies the input
stage's split (gates at `thr` and `vsw`), so each correction fades as its own pair hands over and
the blend of the two corrections follows the blend of the two offsets. Both DACs keep a constant
reference, so the share settles with the folding nodes in nanoseconds rather than with the
reference gates.

| Code | Binary | Correction, normal mode | Compared level, trim mode |
|---|---|---|---|
| -32 | 100000 | -15.75 mV | -16.0 mV |
| -1 | 111111 | -0.25 mV | -0.5 mV |
| 0 | 000000 | +0.25 mV | 0 mV |
| +31 | 011111 | +15.75 mV | +15.5 mV |

The correction is the input-referred voltage that the DAC removes from the line error, so a
positive offset needs a positive code. The trim bench measures it closed loop at 27 C as the
untrimmed offset (the mean of codes -1 and 0) less the line error at the code. Over the 30 samples
at tt the PMOS pair's DAC ends at -15.52 to -14.67 mV and +14.80 to +15.70 mV with a mean step of
0.468 to 0.496 mV, and the NMOS pair's, at thr = 0.8 V, at -15.57 to -14.51 mV and +14.64 to
+15.58 mV with a mean step of 0.463 to 0.494 mV (the run under Results).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one hand-written subcircuit a file: the six leaf blocks, clasp_core and clasp_buffer |
| layout | the KLayout script that draws clasp_core, and its picture script |
| rtl | clasp_sar.sv |
| model | clasp_buffer.va |
| flow | the stock flow's design configuration and constraints for clasp_sar |
| benches | plain ngspice decks of the rows, design-time block benches in benches/blocks, and the Icarus benches of the logic in benches/logic |
| clasp | the waveform measurements (post steps), the trim, quiescent and model command benches, the model fit, the logic and flow scripts, the records, the operating-point listing, the kit-rule measurement and the datasheet |
| tests | pytest tests of the measurements, their inputs in tests/cases, and tests/faults with the planted faults |
| signoff | the two configurations, the copies of the locked limits, and the pending list |
| design | the configurations of the corner crossings and of the long trim record, run by hand |
| doc | datasheet, design review, operating point, corner crossings, model, flow, long records, plots, and a note on each design failure in doc/failures |
