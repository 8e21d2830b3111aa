Model's hand-over sweep stopped between two codes at ss_cold
============================================================

The model bench's hand-over deck sweeps ``thr`` from 0.2 to 0.8 V and then walks the NMOS pair's
code through 0, +31, -1 and -32 at 0.8 V in the same DC sweep, each point starting from the last.
At ss_cold it stopped on the way from +31 to -1 with "Timestep too small; trouble with node ibias",
after dynamic and true gmin stepping, source stepping and the transient operating point had all
failed (``signoff sim signoff/clasp.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 1``). tt, ss_hot
and ff_hot finished.

Cause
  The deck moved the code pins from one code to the next in 24 steps of 45 mV, so ``n5`` passed
  through the input threshold of its kit buffer (sg13g2_buf_1). Near that threshold the buffer's
  output swings by most of the supply within one step, and the point that failed had the sign bit
  half switched in both the buffer and the DAC's steering pair. No fallback found it from scratch.

Fix
  Each code is now a single step of the sweep with every pin at a full level, so no buffer is ever
  between states. The point after each step starts from the last code's solution and falls back to
  gmin stepping where that fails, as the operating points of the static deck do. The sweep has 28
  points in place of 97, and a copy of the deck run by hand at ss_cold finished in 22 s.
