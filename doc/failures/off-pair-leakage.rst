NMOS pair not off at 0.2 V and 105 C
====================================

At thr = 0.2 V the NMOS pair should carry under 1 % of the tail current, so that the pair
that is meant to be off takes no part in a trim search there. With the NMOS tail mirror in units
of 4 um by 4 um, the hand-over bench gave 1.06 % at ss_hot and 2.26 % at ff_hot (0.32 uA of
14 uA) on the extracted core.

Cause
  The switch carries 0.02 uA there, but the NMOS tail (44 um of width) leaks about 0.3 uA at zero
  gate voltage at 105 C with fast transistors, and the NMOS pair, whose gates sit 20 mV below its
  sources, passes that current. The tail node rises until the pair pinches it off.

Attempts
  1. A 0.2 to 0.4 uA sink from ``vbn`` on the switch node, to hold the diode and the tail at zero
     gate voltage until the switch carries more. ss_hot fell to 0.58 % with 0.4 uA, but ff_hot
     stayed at 2.27 %, because the leakage is that of the tail at zero gate voltage. It also cost
     0.5 % of gm at ss_cold near 0.5 V and was removed.
  2. The mirror in units of 2 um by 2 um, half the tail's width, which the step rows needed (the
     switch-node note). ``signoff sim signoff/clasp.toml handover --corner tt,ss_cold,ss_hot,ff_hot``
     on the extracted core gives 0.89 % at ss_hot and 1.50 % at ff_hot.

  3. The mirror in units of 1 um by 3 um, half the width again, with the NMOS pair at
     32 um (the NMOS tail note). ``make record-handover`` on the extracted core gives 0.79 % at
     ss_hot and 0.69 % at ff_hot.

Fix
  The narrower, longer tail units of attempt 3, which leak less at zero gate voltage.

Status
  Met: handover_ends holds at the four corners with 0.79 % at ss_hot.
