Buffer-pole bench reading the gp node
=====================================

The loop bench first measured the buffer pole with the line driven through a large capacitor and
both inputs at AC ground, leaving ``gp`` free. The phase of v(fold_a)/v(line) fell through 45
degrees at 2 to 4 MHz, so the buffer ratio read 0.1, while the same circuit had a phase margin of
65 to 78 degrees.

Cause
  The cascode source impedance is 1/gms + Z(gp)/(gms ro), not 1/gms. With the line forced, ``gp``
  is the high-impedance first-stage output, and between the first-stage pole and about
  1/(2 pi ro Cgp) (35 MHz here) the second term is capacitive. v(fold_a)/v(line) is then nearly
  real, and the 45 degree point marks that doublet rather than gms/(Cc + Cfold). In closed loop the
  output stage holds ``gp`` at a low impedance through Cc, so the doublet does not limit the loop.

Fix
  The second instance of the loop bench holds ``gp`` at AC ground with 1 F, the condition under
  which v(fold_a)/v(line) = s Cc/(gms + s(Cc + Cfold)). The leaf blocks are wired there as in
  clasp_buffer, because ``gp`` is not a port of clasp_buffer. The phase then starts at 90 degrees
  and falls through 45 degrees at 136 to 148 MHz. The operating-point listing prints gms for the
  comparison with gms/(Cc + Cfold).
