# clasp-buffer

Clasp-buffer is a hard-macro reference buffer on IHP SG13G2 that holds the 0.2 to 0.35 V threshold
line of a processor's droop detectors. It drives 10 pF parallel with 10 kOhm from the shared 1.08 to
1.32 V core supply at -20 to 105 C, recovers from the comparators' charge kicks in both directions,
and has its offset trimmed in production by a 6-bit current DAC and a successive-approximation
search in SystemVerilog.

The amplifier is a PMOS-input folded cascode whose output `gp` drives the output PMOS directly. The
output NMOS gate `gn` is a quasi-floating gate, coupled to `gp` by Cq and held at a replica's gate
level by Rq, so both output devices move together on a fast edge and the replica sets the
quiescent current. The compensation capacitor returns from the line to `fold_a`, the source of the
folded NMOS cascode (Ahuja compensation), so there is no feedforward path and no nulling resistor.

```
                vdd
                 |
   ibias --> clasp_bias --(vbn vcn vbp vcp irep itrim)--------------------+
                                                                          |
   thr ---+--> clasp_mode --inp--> +-----------------------------+        |
          |        ^   --inn-->    | clasp_core                  |        |
   sense -+--------+               |  clasp_fold   gp ---+-------+--> line (10 pF || 10 kOhm)
          |    trim, strobe        |     fold_a <-- Cc --+ clasp_out      |
          |        |      cmp <--  |  clasp_qfg   gn (Cq, Rq, replica)    |
          |        |               +-----^--------^----------------+      |
          |        |                     | fold_a | fold_b               |
          |        |               clasp_trim (63 + 1 units) <-- itrim ---+
          |        |                     ^ c5..c0, trim
   clasp_sar (SystemVerilog) ------------+  code[5:0], trim, strobe, done
```

## Results

All figures come from `signoff run signoff/clasp.toml` on the schematic netlists in spice/ (the
leaf blocks as signoff assembles them, and spice/clasp_core.spice and spice/clasp_buffer.spice),
at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 105 C) and ff_hot
(1.32 V, 105 C), with thr = 0.2 and 0.35 V where the row says so. The layout of clasp_core is not
drawn yet, so no figure comes from an extracted layout and no row that the specification sets on
the extracted netlist is signed off. The worst value over the corners is given. The whole table,
with the least and greatest values, is in doc/results.md.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| unity-gain bandwidth | at least 15 MHz | 17.5 MHz | ss_hot, 0.2 V | loop |
| phase margin | at least 55 deg | 63.1 deg | ff_hot, 0.2 V | loop |
| buffer-node pole over unity-gain frequency | at least 5 | 6.05 | ss_cold, 0.35 V | loop |
| supply rejection at 1 MHz | at least 20 dB | 44.4 dB | ss_hot, 0.2 V | psrr |
| supply rejection at DC (stretch) | at least 70 dB | 61.7 dB, missed | ss_hot, 0.35 V | psrr |
| settling to 0.1 %, rising | at most 200 ns | 60.4 ns | ss_hot | step |
| settling to 0.1 %, falling | at most 200 ns | 75.2 ns | ss_hot | step |
| recovery to 1 mV, kick into the line | at most 150 ns | 20.6 ns | ss_hot, 0.2 V | kick |
| recovery to 1 mV, kick out of the line | at most 150 ns | 20.9 ns | ss_hot, 0.2 V | kick |
| residual offset after trim, 27 C | at most 0.8 mV | 0.34 mV | tt, 30 samples | trim |
| residual offset at -20 and 105 C after a 27 C trim (stretch) | at most 1.5 mV | 1.55 mV, missed in 1 of 30 | tt, 30 samples | trim |
| supply current | at most 0.7 mA | 0.43 mA | tt, 0.35 V | supply |
| start-up after a 10 us ramp | at most 20 us | 0 us | every corner | startup |
| line error after trim, kicks and ripple (function_typical) | at most 3 mV | 0.30 mV | tt, 2 samples | macro |
| line error after trim, kicks and ripple (function) | at most 3 mV | 0.32 mV | ss_cold, 2 samples | macro |

Before trim the offset is 0.9 mV mean and 2.6 mV sigma (-4.6 to +5.3 mV) over the 30 samples of
the trim bench at tt, and the search finds codes from -10 to +10. The residual offsets above are
taken after trim, with the code that the search found on the transistors. During the search the
supply current peaks at 0.71 to 1.22 mA (peak_idd_ma of the trim bench) while `gn` relaxes after
each compare clock. The verdict of
that run is SIGNOFF OPEN: the Verilog-A model, the logic bench, the reset test and the logic flow
are not built yet, and they stand in signoff/pending with every other open item. CI prints that
list after the verdict.

## Use

The macro at typical (a seeded offset trimmed by clasp_sar, then 10 mV of 1 MHz supply ripple and
kicks of both signs) runs and prints its figures (trimmed offset, code, hold error) with

    make macro

The tests and the sign-off run with

    make check

which builds the trim logic, runs the pytest suite of the waveform measurements, runs
`signoff run signoff/clasp.toml` whole and prints signoff/pending. CI calls it through .ci/run.

signoff is a tool that the project needs: it is the project's sign-off, it runs the benches at every
corner and judges every row. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending. The design-time targets are `make oplist` (the
operating-point listing, doc/operating_point.rst) and `make datasheet` (doc/results.md and the plots
in doc/plots from the last sign-off run).

Tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (also inside ngspice through
d_cosim), signoff, Python 3.11 with numpy, scipy, matplotlib and pytest. The kit is
ihp-sg13g2 under $PDK_ROOT.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| ibias | in | 10 uA bias current into the macro |
| thr | in | threshold, 0.2 to 0.35 V, a gate input with no DC current |
| sense | in | feedback sense, tied to the line at the load |
| line | out | threshold line, 10 pF parallel with 10 kOhm |
| trim, strobe | in | trim mode (opens the loop and adds the half step) and latch clock, from clasp_sar |
| c5 .. c0 | in | trim code, two's complement, from clasp_sar |
| cmp | out | latched decision, high when the line is above thr |

| Port of clasp_sar | Direction | Function |
|---|---|---|
| clk, rst_n | in | 100 kHz bench clock and asynchronous reset |
| start | in | begins a search on a rising clock edge |
| cmp | in | latched decision |
| fuse_code[5:0], fuse_valid | in | fused code, which replaces the register while valid and no search runs |
| code[5:0], trim, strobe, done | out | code to the DAC and to the pins, mode controls, search finished |

## Trim

Each bit takes two clocks of 10 us. In the settle clock the loop is closed with the trial code. In
the compare clock `trim` is high, `inn` moves from `sense` to `thr` and the trim-only unit shifts the
compared level down by half a step, so the open-loop amplifier integrates its net offset onto the
line. `strobe` rises in the middle of the compare clock and falls at the next rising edge, where the
register takes `cmp`. A search starts on the rising edge that sees `start` and asserts `done` 12
clocks later.

| Code | Binary | Correction, normal mode | Compared level, trim mode |
|---|---|---|---|
| -32 | 100000 | -15.75 mV | -16.0 mV |
| -1 | 111111 | -0.25 mV | -0.5 mV |
| 0 | 000000 | +0.25 mV | 0 mV |
| +31 | 011111 | +15.75 mV | +15.5 mV |

The correction is the input-referred voltage that the DAC removes from the line error, so a
positive offset needs a positive code. The trim bench measures it closed loop at 27 C as the
untrimmed offset (the mean of codes -1 and 0) less the line error at the code. Over the 30 samples
at tt the ends are -16.4 to -14.9 mV and +14.8 to +16.3 mV, and the mean step is 0.47 to 0.52 mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one hand-written subcircuit a file: the six leaf blocks, clasp_core and clasp_buffer |
| rtl | clasp_sar.sv |
| benches | plain ngspice decks of the rows, and design-time block benches in benches/blocks |
| clasp | the waveform measurements (post steps), the trim command bench, the operating-point listing and the datasheet plots |
| tests | pytest tests of the measurements, and tests/faults with the planted faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
| doc | design review, operating point, results, plots, and a note on each design failure in doc/failures |
