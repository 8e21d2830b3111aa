Line signal on the bias line through the replica
================================================

Once the replica drain was held at the line level by its amplifier, the loop bench no longer
found a buffer pole: the phase of v(fold_a)/v(line) started near -178 deg at 10 Hz.

Cause
  The replica drain was the ``irep`` pin itself, so it followed the line one to one. The bias
  PMOS that feeds ``irep`` coupled that swing onto ``vbp`` through its drain, and ``vbp`` sets the
  tail and the booster currents, which moved fold_a far more than the capacitor Cc does at low
  frequency.

Fix
  A PMOS cascode on ``vcp``, at the mirror cascodes' current density, now sits between ``irep`` and
  the replica drain. With it ``irep`` moves little and the buffer pole is found again.
