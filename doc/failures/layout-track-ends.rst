Touching source and drain tracks of neighbouring groups
=======================================================

The first drawing of the NMOS pair and its tail shorted ``hold_up`` to vss. LVS reported the
layout one net short, with vss carrying the extra pins of ``hold_up`` (``signoff extract``).

Cause
  The pair's ``hold_up`` track and the tail's ``vss`` track lay on the same level, and a Group's
  Metal2 tracks run 0.3 um past its devices with the wire's half width added at each end. A 0.9 um
  gap between the two groups left the track ends overlapping.

Fix
  The tail now sits 1.4 um from the pair, which leaves 0.3 um between the track ends.
