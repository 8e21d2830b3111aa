Switch node slow on a step at ss_cold
=====================================

With the NMOS tail mirror in units of 4 um by 4 um, the locked step from 0.2 to 0.35 V took
209.5 ns to settle to 0.1 % on its rising edge at ss_cold (``signoff run signoff/clasp.toml``,
extracted core), against 200 ns.

Cause
  At ss_cold the hand-over begins below 0.35 V, so the step moves part of the tail current into
  the switch. The switch node carries the gates of the switch diode, the NMOS tail and the copy
  sink, 28 units of 16 um2 each, and the switch current that charges them is a fraction of a
  microampere at the start of the step. The NMOS pair's share, and with it the copies into the
  folding nodes, follows that node slowly, and the line's last 0.1 % waits for it.

Fix
  The mirror units are small: first 2 um by 2 um, a quarter of the gate area, with which the step
  settled in 127.6 ns (rise) and 44 ns (fall) at ss_cold on the schematic, and now 1 um by 3 um,
  3 um2 each, chosen for the gm budget of the hand-over (the NMOS tail note). With these the
  locked step settles in 140.7 ns (rise, ss_cold) and 87.2 ns (fall, ss_hot) on the extracted
  core (``signoff sim signoff/clasp.toml step step_wide --corner ss_cold,tt,ss_hot,ff_hot``).
