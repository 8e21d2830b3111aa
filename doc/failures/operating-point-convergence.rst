Operating point lost at ss_cold and 0.8 V
=========================================

On the extracted core the loop bench at ss_cold and thr = 0.8 V, and the hand-over sweep near
0.8 V, stopped with "Timestep too small; trouble with node ibias" after gmin stepping had failed.
The schematic converged at the same point.

Cause
  ``ibias`` is the cascode gate line of the reference stack, fed by the 10 uA bench current with
  only 10 MOhm beside it. Newton's method reached the iteration limit of the first operating point
  on the way there, and ngspice then fell back to a transient operating point that failed. Raising
  the limit, or any of several gmin or shunt settings, let it converge, so the circuit has one
  operating point there.

Fix
  Both configurations run ngspice with ``itl1=1000 rshunt=1e13`` beside ``method=gear
  reltol=1e-4``. The hand-over bench is one DC sweep, each point starting from the last, in place
  of an operating point per threshold.

Model's static deck
  With the NMOS tail mirror in 2 um units, every operating point of the model's static deck at
  ss_cold after the current-limit points failed, and the model bench stopped there. The forced
  copy of the buffer shares the code pins and was left with its line held 50 mV above ``thr``,
  sinking at its limit, when the codes changed. It now goes back to ``thr`` first.

  With the mirror in 1 um by 3 um units and the NMOS pair at 32 um, the first operating point,
  which began with the forced copy's line held 50 mV below ``thr``, sourcing at its limit, failed
  at ss_cold through gmin stepping, source stepping and the transient operating point, with every
  node at NaN. Starting the copy at ``thr`` and taking a second operating point at the source
  point finished in one ngspice run and failed in the next, with one thread. The deck now sweeps
  the forced line from ``thr`` to each current-limit point in 5 mV steps, each starting from the
  last, and reads the current at the end: a copy of that deck, run by hand at ss_cold with the
  start-up file and the single thread that signoff gives ngspice, finished every point in 4 min
  23 s, and gave the same source and sink currents as the run that had finished.
