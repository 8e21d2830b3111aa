Booster headroom at ss_cold
===========================

The first fold_a booster was a PMOS pair comparing fold_a with fold_b, on an NMOS mirror, with
its output on the cascode gate. It raised the loop gain at 10 Hz to 70.3 to 79.4 dB over the four
corners, but the operating-point listing at ss_cold put its input device at 0 mV of saturation
margin. With the pair's n-well moved to vdd and the cascodes shortened to 0.2 um, the same device
went 40 to 50 mV into triode at ss_cold, ss_hot and tt.

Cause
  At ss_cold the cascode gate sits near 0.69 V (fold_a near 0.27 V plus a weak-inversion
  gate-source voltage of 0.42 V). The pair's tail must then stay above 0.69 V plus the pair's
  saturation voltage, and below 1.08 V less the tail source's 0.15 V. A PMOS pair in strong
  inversion has too large a saturation voltage for that window, and one in weak inversion too
  small a source-gate voltage.

Fix
  Two PMOS followers in weak inversion lift fold_a and fold_b by about 0.4 V into an NMOS pair with
  a PMOS mirror load. The booster output then swings up to vdd less one saturation voltage, and
  every booster device keeps at least 26 mV of margin at the four corners (listing at ff_hot, thr
  = 0.2 V, the least).
