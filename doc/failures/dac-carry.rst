Trim step at the major carry
============================

The first full run gave a trim step of 0.14 to 0.82 mV from code -1 to code 0 over the 30 samples,
against 0.5 mV, while the mean step was 0.47 to 0.52 mV.

Cause
  The units were 0.4 um by 12 um (4.8 um2) PMOS sources in moderate inversion, where the current
  mismatch is about 2 % a unit. At the major carry 32 units are exchanged for 31, so the error of the
  step is about sqrt(63) times that of one unit.

Fix
  The units, the reference and the bias copy are 0.8 um by 24 um (19 um2) at the same W/L, which
  halves the mismatch and keeps the reference voltage. The same 30 samples then gave 0.32 to
  0.65 mV.
