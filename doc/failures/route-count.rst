Route violation count from an earlier pass
==========================================

The first parser of the detailed router's log returned 5 for a log whose last count line read
``Number of violations = none.``, where it should have failed.

Cause
  It matched only well-formed count lines, so a garbled last line was skipped and the count of the
  pass before it was taken.

Fix
  Every ``DRT-0199`` line is found, and the last one must read as a count, followed by the router's
  ``Complete detail routing``. The test with the garbled count stays in tests/test_sar_flow.py.
