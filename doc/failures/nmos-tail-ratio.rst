NMOS tail mirror rich at high thresholds
========================================

The summed input transconductance should stay within 10 % of its value at 0.275 V from 0.2 to
0.8 V. With the NMOS tail a 1:1 copy of the switch diode, it stood 10 % above at thr = 0.8 V at
tt and 16 % above at ff_hot, and with the ratio cut to match, it fell 12 % below at ss_cold near
0.5 V.

Cause
  The switch diode runs in weak inversion at about 0.25 V, while the NMOS tail's drain sits at
  ``thr`` less the NMOS pair's gate-source voltage, 0.1 to 0.5 V. In weak inversion these devices
  carry about 4 % more current for every 0.1 V of drain, so the NMOS pair gets 10 % (tt) to 18 %
  (ff_hot) more than the switch gives up. A self-cascoded diode and tail did no better, and a
  cascode has no room, because near the midpoint at ss_cold the NMOS tail already sits at the
  edge of saturation, where it delivers about 82 % of the switch current.

Attempts
  All figures are from the hand-over bench (``signoff sim signoff/clasp.toml handover --corner
  tt,ss_cold,ss_hot,ff_hot``) on the extracted core.

  1. The tail as 11 of 12 diode units of 4 um by 4 um, and the NMOS pair 26 um wide, a little
     richer in gm per current than the PMOS pair to fill the dip at ss_cold. The summed gm stayed
     within -9.7 % (ss_cold, 0.5 V) and +8.9 % (ff_hot, 0.8 V), but the locked step row then took
     209.5 ns at ss_cold (the switch-node note), so these units were given up.
  2. The same ratio in units of 2 um by 2 um. Settling is met, and the summed gm spans -12.5 %
     (ss_cold, 0.5 V) to +11.9 % (ff_hot, 0.8 V). The shorter units have more drain-induced
     current at high drain voltage and less room near triode.
  3. The NMOS pair at 28 um and at 24 um on the 2 um units. A wider pair lifts the dip at ss_cold
     and the peak at ff_hot together, and a narrower one lowers both, so the span between them
     stayed near 24 %, more than the 20 % of the budget, and no pair width brings both ends in.

Status
  The 2 um units and the 26 um pair stand. Rows handover_gm_low and handover_gm_high are listed
  in signoff/pending with these best figures. A tail unit between the two lengths would trade
  settling at ss_cold against this budget and has not been tried.
