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
  Unless said otherwise, figures are from the hand-over bench (``signoff sim
  signoff/clasp.toml handover --corner tt,ss_cold,ss_hot,ff_hot``) on the extracted core.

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
  4. Units of 1 um by 3 um, 3 um2 of gate each against 4 um2 of the 2 um units, with the NMOS
     pair at 26 um: -10.6 % (ss_cold, 0.5 V) to +7.4 % (ff_hot, 0.8 V), from hand-over bench
     runs on the schematic while the sizes were chosen (at DC they agree with the extracted
     core). The longer units pass less excess current at high drain voltage, so the span fell to
     18 %; the dip was still below the budget.
     Units of 1 um by 2 um with pairs of 26, 36 and 46 um gave -12.1/+8.6 %, -8.6/+11.7 % and
     -6.3/+14.7 %, which shows again that the pair width moves both ends together.
  5. The 1 um by 3 um units with the NMOS pair at 32 um. ``make record-handover`` (the hand-over
     bench on the extracted core, tt, ss_cold, ss_hot, ff_hot) gives -8.3 % (ss_cold, 0.5 V) and
     +8.4 % (ff_hot, 0.8 V), midpoints from 0.411 to 0.496 V, and 0.79 % for the pair that is
     meant to be off at 0.2 V (ss_hot). The locked step rows settle in 140.7 ns (rise, ss_cold)
     and 87.2 ns (fall, ss_hot), and the step from 0.2 to 0.8 V in 106.4 ns, on the extracted
     core (``signoff sim signoff/clasp.toml step step_wide --corner ss_cold,tt,ss_hot,ff_hot``).

Fix
  The NMOS tail mirror in units of 1 um by 3 um (switch diode 12, NMOS tail 11, copy sink 5) and
  the NMOS pair at 32 um, attempt 5.

Status
  Met: handover_gm_low and handover_gm_high hold at the four corners on the extracted core.
