DC supply rejection through the booster
=======================================

With the follower booster in place, the DC supply rejection fell to 42 to 48 dB at the four
corners (psrr bench, ``signoff sim`` on the schematic), against the stretch row's 70 dB. The first,
PMOS-pair booster had given 73 to 78 dB at tt, and the circuit without a booster 62 dB at worst.
The rejection at 1 MHz stays at 37 to 41 dB.

Cause
  The booster's NMOS pair works into a PMOS mirror, so the drain of its fold_b device sits one
  source-gate voltage below vdd and follows vdd one to one, while the drain on the output side is
  held by the cascode gate. Near 0.2 to 0.3 V of drain voltage the pair's gds is 1.3 to 1.5 uS
  against a gm near 40 uS, so vdd moves the booster's input-referred offset by about 35 mV/V. That
  error appears as a difference between fold_a and fold_b, and reaches the input through the
  folding sinks' gds over gm1.

Fix
  Not mended. Longer pair devices (8 um by 2 um in weak inversion) were tried and moved the
  rejection by less than 2 dB, because the gds at that drain voltage comes from drain-induced
  barrier lowering rather than length. A cascode on the pair would need about 0.15 V more than the
  booster output has at ff_hot. The row is a stretch row and is printed with its figure.
