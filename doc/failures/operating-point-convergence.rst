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
  Both configurations run ngspice with ``itl1=500`` beside ``method=gear reltol=1e-4``. The
  hand-over bench is one DC sweep, each point starting from the last, in place of an operating
  point per threshold.
