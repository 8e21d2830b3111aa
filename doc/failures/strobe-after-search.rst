Latch reset kick after the search
=================================

The first macro run with the decision latch trimmed the offset to 0.24 mV and then showed a 14 mV
spike on the line 5 us after ``done``, which set the hold error to 15 mV.

Cause
  ``strobe`` was a register on the falling clock edge that followed the compare state, so it stayed
  high until the middle of the clock after the last decision and fell while the loop was closed.
  The latch's reset edge couples charge into ``line`` through its input devices.

Fix
  ``strobe`` is the falling-edge register gated by the compare state, so it falls at the rising
  edge that takes the decision. Every reset edge now lands at the start of a settle clock, and none
  after ``done``.
