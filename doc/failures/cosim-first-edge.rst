Search never starting in the macro bench
========================================

The first macro run never asserted ``done``. The trim logic stayed in reset state with the code at
zero, and the buffer still held the line within 3 mV because the untrimmed offset of that sample was
1.5 mV.

Cause
  ``start`` was high only over the first rising clock edge of the run (5 us). The register under
  d_cosim did not take that edge. The same logic took ``start`` on every later edge.

Fix
  ``start`` is held over the second rising edge (15 us) in the macro bench, and over the fifth in
  the trim bench. The macro bench prints the code, and the row macro_trim_done holds ``done``.
