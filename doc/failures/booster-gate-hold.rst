Cascode gate following fold_a
=============================

With the booster first wired to the fold_a cascode gate and nothing else on that node, the loop
bench read the buffer pole at 111 MHz at tt, a ratio of 4.6 against the row's 5. The bias line
``vcn`` had held that gate before.

Cause
  The booster's output resistance is several megaohms, so above its bandwidth the cascode gate
  is held only by the booster's drain capacitance. The cascode's gate-source capacitance then
  carries fold_a onto the gate, and the cascode's effective gms falls.

Fix
  A 6 um by 6 um NMOS gate capacitor (about 0.5 pF) from the cascode gate to vss holds the gate
  above the booster's bandwidth. The buffer-pole ratio returned to 7.2 to 8.3 at the four corners.
