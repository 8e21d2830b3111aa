Planted vsw fault not caught above 0.8 V
========================================

``make check`` on the tree of commit 0aad3a5 failed its fault check: with ``vsw`` taken from the
wrong tap of its divider (tests/faults/vsw_wrong_tap.patch), the hand-over bench stopped at ff_hot
with "the nmos share goes from 0.006 to 0.382, with no midpoint", and signoff counts a run with no
value as no catch.

Cause
  The bench swept thr from 0.2 to 0.8 V only. At 1.32 V the wrong tap puts ``vsw`` near 0.83 V, so
  the midpoint lay above the sweep. The fault was caught at the other three corners.

Fix
  The sweep goes on above 0.8 V in 25 mV steps where the supply leaves the output PMOS 0.4 V, to
  0.9 V at 1.32 V, and the midpoint is sought over the whole sweep; the other figures are still
  read from 0.2 to 0.8 V. A midpoint beyond the sweep still fails the run. With the patch the
  bench gives 0.822 V at ff_hot, and the correct design gives the same figures as before
  (``signoff sim signoff/clasp.toml handover --corner tt,ss_cold,ss_hot,ff_hot`` on a patched
  copy, and on the tree, at ff_hot and tt).
