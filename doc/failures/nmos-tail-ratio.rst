NMOS tail mirror rich at high thresholds
========================================

With the NMOS tail a 1:1 copy of the switch diode, the input transconductance at thr = 0.8 V
stood 10 % above its value at 0.275 V at tt and 16 % above at ff_hot, and with the ratio cut to
match, it fell 12 % below at ss_cold near 0.5 V, against the architecture's budget of 10 %.

Cause
  The switch diode runs in weak inversion at about 0.25 V, while the NMOS tail's drain sits at
  ``thr`` less the NMOS pair's gate-source voltage, 0.1 to 0.5 V. In weak inversion these devices
  carry about 4 % more current for every 0.1 V of drain, at 2 um and at 4 um length alike, so the
  NMOS pair got 10 % (tt) to 18 % (ff_hot) more than the switch gave up. A self-cascoded diode and
  tail did no better. Near the midpoint at ss_cold the NMOS tail also sits at the edge of
  saturation, where it delivers about 82 % of the switch current.

Fix
  The tail is 11 of 12 diode units of 4 um by 4 um, and the NMOS pair is 26 um wide, a little
  richer in gm per current than the PMOS pair, which fills the dip at ss_cold. The hand-over
  bench (``signoff sim signoff/clasp.toml handover``, extracted core) then gives the summed gm
  within -9.7 % (ss_cold, 0.5 V) and +8.9 % (ff_hot, 0.8 V) of its value at 0.275 V.
