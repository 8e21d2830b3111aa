Buffer pole misread above the hand-over
=======================================

The loop bench printed no buffer pole at thr = 0.65 and 0.8 V, although the response of
v(fold_a)/v(line) above 30 MHz was the same as at 0.2 V, with its 45 degree point near 160 MHz.

Cause
  Below the boosters' band the phase of v(fold_a)/v(line) wanders with the low-frequency paths
  around the regulated cascode. Above the hand-over it passed 180 degrees at a tenth of the
  unity-gain frequency, where the search starts, and the phase unwrapped from there started near
  -160 degrees, so it never fell through 45 degrees.

Fix
  The measurement fixes the turn of the unwrapped phase at the top of the sweep, where the
  response of a current into a capacitor leads by less than a turn, and then looks for the fall
  through 45 degrees from a decade below the unity-gain frequency up. A test with a low-frequency
  lead past 180 degrees covers it.
