Phase margin of the replica drain loop
======================================

The replica drain loop had little phase margin even before the range was widened. With the loop
broken at the amplifier's ``rep_drain`` input on the schematic at tt, the first-revision amplifier
crossed unity at 37 to 55 MHz with 53 deg at a line of 0.2 V, falling to 25 deg at 0.65 and
0.8 V. The first cut of the complementary amplifier, with both pairs summed on the same 0.8 pF
gate capacitor at ``rep_gate``, crossed at 45 to 71 MHz with 39 deg at 0.2 V and -20 deg at
0.8 V. The operating point still converged, so no DC figure showed it.

Cause
  The capacitor from ``rep_gate`` to vss made the only integrator, and the replica followed it as
  a second gain stage (about 17 times at tt) whose drain pole sits at a few tens of megahertz. The
  replica's gain multiplies the crossover, and its drain resistance rises with the line, which
  raises the crossover and lowers the drain pole together. Where both pairs conduct the amplifier's
  transconductance doubles.

Fix
  The gate capacitor was removed and a 14 um by 14 um cap_cmim (about 0.3 pF) now sits across
  the replica, from ``rep_gate`` to ``rep_drain``. The crossover is then the amplifier's
  transconductance over that capacitor whatever the replica's gain, and the drain pole is split
  far above it. The PMOS mirrors of the NMOS pair run at 0.5 um length to keep their poles high.
  The qfg block bench reads a crossover of 6.6 to 16.4 MHz and a phase margin of 62.3 deg or more
  at the five line levels and four corners, and a 50 mV step of the line settles with at most
  3.8 % overshoot (ff_hot, 0.8 V).
