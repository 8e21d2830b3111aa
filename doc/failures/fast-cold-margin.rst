Phase margin under 55 deg at fast transistors, 1.08 V and -20 C
===============================================================

The specification's margin row holds at every corner, and a crossing of the supply and
temperature ends with fast transistors is one: ff at 1.08 V and -20 C, with bcs passives. The
four corners of the sign-off pair fast transistors only with 1.32 V and 105 C, and the corner
crossing record ran ff at -20 C only at 1.32 V, and no threshold between 0.2 and 0.5 V. There
the loop bench on the extracted core gave 53.36 deg at thr = 0.35 V and 55.83 deg at 0.2 V
(``signoff sim signoff/clasp.toml loop --corner ff_hot --at vthr=0.2,0.35 --at vdd=1.08 --at
temp=-20``, tree of commit bb640a2), against 55 deg.

Cause
  At 1.08 V ``vsw`` is 0.405 V, so at 0.35 V the switch already takes part of the PMOS tail, and
  the line, which is also the input common mode, moves that share. The common-mode current reaches
  the NMOS pair and the copies into the folding nodes through the switch node, whose pole lies
  near the unity-gain frequency where that frequency is highest, about 30 MHz at fast transistors
  and -20 C (the mechanism of the hand-over phase note). The loop has little room there to begin
  with: the fold mirror's doublet and the buffer pole leave 55.8 deg at 0.2 V, where the switch
  carries nothing.

Attempts
  Attempts 1 to 3 ran the loop bench's deck of that corner on the schematic netlists, with the
  change written into the deck's netlist by hand; there the margin at 0.35 V was 53.73 deg, and
  55.74 deg at 0.2 V.

  1. ``vsw`` held higher by a source, so that the switch takes less of the tail at 0.35 V: 53.82,
     54.59 and 54.88 deg at 0.42, 0.44 and 0.46 V. The margin at 0.2 V bounds this lever, and
     ``vsw`` must stay at or below about 0.405 V at ss_cold for the PMOS tail's room (design
     review W1).
  2. A capacitor on the switch node (1, 3 and 10 pF), which moves its pole below the crossover:
     54.37, 54.49 and 54.54 deg. A slower switch node also slows the steps across the hand-over
     (the switch-node note).
  3. A larger Cc, which lowers the unity-gain frequency at every corner: 1.05 times the area gave
     55.24 deg; 1.10 times, 56.65 deg, with ss_hot's unity-gain frequency at 16.52 MHz (0.2 V);
     1.21 times, 59.36 deg, but 14.92 MHz at ss_hot and 0.5 V, under the 15 MHz row.

Fix
  Cc at 1.10 times its area, 28.4 um by 25.8 um, drawn wider to the right with the output column
  moved over; the core keeps its outline. On the extracted core (``signoff sim
  signoff/clasp.toml loop --corner tt,ss_cold,ss_hot,ff_hot``, tree of commit 3391fc1) the new
  row phase_margin_fast_cold_low gives 56.39 deg at 0.35 V and 58.72 deg at 0.2 V, while the
  unity-gain frequency keeps 16.55 MHz at ss_hot and 0.2 V and 16.31 MHz at 0.65 V, and the
  buffer-node pole 6.63 times the unity-gain frequency at ss_cold. .ci/run on a fresh clone at
  commit 974c5ac gives the same figures, with the rising step at 144.5 ns (ss_cold) and the step
  from 0.2 to 0.8 V at 117.8 ns (ss_hot) against 200 ns.

Status
  Met. The row phase_margin_fast_cold_low (bench loop_fast_cold, the loop deck under a name of its
  own) runs at ff_hot's transistors and passives with the supply at 1.08 V and -20 C, thr = 0.2
  and 0.35 V, on the extracted core in every ``make check``; the corner ff_cold_low and thr =
  0.35 V are in the corner-crossing record.
