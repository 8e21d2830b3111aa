Unknown decision hidden by the search register
==============================================

A copy of clasp_sar that took ``cmp`` at the falling edge that raises ``strobe``, before the latch
had fired, passed the reset test with no unknown output, although its first decision after
power-up came from a latch output that was still unknown.

Cause
  The register was written ``if (cmp) units <= trial;``. Icarus takes the else branch of an if
  whose condition is unknown, so an unknown decision left the register as it was and never reached
  the code pins.

Fix
  The register takes ``cmp ? trial : units``. An unknown select merges the two values, so the
  trial bit turns unknown on the pins and the reset test counts it (1316 unknown samples with the
  early sampling, none with the present logic). The code mux is written the same way for
  ``fuse_valid``. Yosys proves the new logic equivalent to the old.
