Unknown outputs counted inside the reset's time step
====================================================

The first reset test counted 2 unknown outputs with the present logic, both at 0 us.

Cause
  The test sampled the outputs at every change. At power-up the asynchronous reset reaches trim,
  strobe and code in successive delta cycles of the time step that applies it, so the first change
  was sampled while the other outputs still held their unknown power-up values.

Fix
  A change is sampled 1 ps later, at the settled value of its time step, beside the samples taken
  every 100 ns. Zero-delay logic passes through these intermediate values, and no gate shows them.
