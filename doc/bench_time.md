# Bench time

The trim and macro benches are long transients of the whole buffer with the trim logic in
d_cosim. Their step is bounded at 100 ns (`tran 10n T 0 100n`) rather than at the 10 ns print step.
Every edge of the clock, of the logic outputs and of the PWL sources is a breakpoint, so the
simulator still steps finely through each edge and each latch decision, and between them the
local truncation error sets the step. The table compares both bounds on the same runs, at tt
without mismatch (transistors with the extracted core, schematic bias, trim and mode blocks, tree
of commit 46a9247 with the bound changed by hand in the run folder's deck).

| Bench | Figure | Step at most 10 ns | Step at most 100 ns |
|---|---|---|---|
| trim, both searches | PMOS and NMOS codes | -1, -1 | -1, -1 |
| trim, both searches | line error with fused code -1 at 0.2 V | +0.2165 mV | +0.2165 mV |
| trim, both searches | line error with fused code 0 at 0.2 V | -0.2596 mV | -0.2596 mV |
| trim, both searches | supply current peak | 1.093415 mA | 1.093421 mA |
| trim, both searches | CPU time of the search deck | 7 min 46 s | 3 min 16 s |
| macro | PMOS and NMOS codes | -1, -1 | -1, -1 |
| macro | line error after both searches at 0.275 V | +0.2099 mV | +0.2099 mV |
| macro | line error after both searches at 0.8 V | +0.2217 mV | +0.2216 mV |
| macro | hold error through ripple and kicks | 0.28336 mV | 0.28335 mV |
| macro | CPU time | 7 min 15 s | 3 min 9 s |

Every figure moves by less than 0.1 % of its limit. The CPU times were taken with other runs on
the machine, so only their ratio carries over.

The residual deck of the trim bench sweeps `thr` rather than taking one operating point per
threshold (the static-operating-points failure note), and the trimmed step across the hand-over
is taken at a 1 ns print step over 2.1 us.
