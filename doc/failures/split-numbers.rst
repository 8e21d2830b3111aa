Numbers split by ngspice notes
==============================

A trim run failed with no value for residual_hot_200, though ngspice had computed it.

Cause
  ngspice writes its notes on stderr. With stdout and stderr in one file, the note of a later
  operating point landed in the middle of a printed line.

Fix
  The trim bench and the operating-point listing run ngspice under ``stdbuf -oL`` with stderr in a
  file of its own, and read figures from stdout only.
