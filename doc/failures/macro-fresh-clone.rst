The main command failed on a fresh clone
========================================

On a fresh clone ``make macro`` stopped at once, because signoff could not find
build/gds/clasp_core.gds.

Cause
  The macro bench simulates the extracted core, but the target built only the trim logic. CI ran
  ``make check``, which draws the core before it signs off, so the failure never showed there.

Fix
  Every target that simulates the buffer builds what it reads (layout, logic, model), and CI runs
  ``make macro`` on its clean clone before ``make check``.
