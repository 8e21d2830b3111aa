Replica drain amplifier out of range above 0.5 V
================================================

With the threshold range raised to 0.8 V, the replica drain amplifier of clasp_qfg (a PMOS pair on
a 2 uA tail from ``vbp``) lost its tail current as the line rose. On the schematic at ss_cold the
tail carried 1.78 uA at 0.5 V, 0.47 uA at 0.65 V and 3.6 nA at 0.8 V, with 0.12 mV across it. The
drain loop then crossed unity at 0.2 MHz instead of about 55 MHz (loop broken at the pair's
drain input), and the replica drain sat 7.6 mV from the line at 0.8 V against 2.5 mV at 0.5 V.
Over 20 mismatch samples at ss_cold the error reached 14.5 mV. The qfg block bench shows the same
trend at ss_hot (0.16 uA and 6.9 mV at 0.8 V).

Cause
  The pair's common source sits one source-gate voltage above the line, about 0.47 V at ss_cold,
  so the tail runs out of room once the line passes about 0.45 V at 1.08 V. Above that the pair
  works in deep weak inversion on whatever current the tail still passes, and the loop is nearly
  open.

Fix
  An NMOS pair now sits beside the PMOS pair, on a 1.2 um / 3 um tail from ``vbn``. Its drains go
  to two PMOS diodes. One mirror copies the ``rep_drain`` side into ``rep_gate``, and the other
  copies the line side into the diode of the PMOS pair's NMOS mirror, so both pairs drive
  ``rep_gate`` with the same sign and whichever has room holds the loop. At ss_cold the NMOS tail
  carries 1.1 uA at 0.4 V and the PMOS tail 1.5 uA at 0.5 V, so the two ranges overlap. Over 0.2 to
  0.8 V the replica drain now stays within 4.0 mV of the line at the four corners on the
  schematic, and the output NMOS carries 143.9 to 148.3 uA.

  The replica's own PMOS cascode (``vcp`` from clasp_bias) is not changed. It leaves saturation
  above about 0.65 V at ss_cold and ss_hot (78 and 126 mV into triode at 0.8 V, with 13 mV of margin at tt), where the bias
  PMOS that feeds ``irep`` still holds the replica at 9.6 to 9.7 uA, so the output current stays
  within 0.7 % of its value at 0.5 V. That cascode keeps less than the 50 mV of the headroom rule
  there until the bias levels of the second revision move ``vcp``.
