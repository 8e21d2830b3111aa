Phase margin dip in the middle of the hand-over at fast and cold
================================================================

The corner-crossing record runs the loop bench at thr = 0.2, 0.5 and 0.8 V. At the crossing
ff_cold_high (ff, 1.32 V, -20 C) the phase margin at 0.5 V is 52.0 deg, against 55 deg, while it
is 56.2 deg at 0.2 V and 63.4 deg at 0.8 V (``make -k -j3 crossings``, schematic, tree of commit
42dbf5b). At the macro's four corners the lowest margin over 0.2 to 0.8 V is 55.7 deg, at ff_hot
and 0.5 V (``make record-handover``, extracted core).

Cause
  In the buffer the inverting input is the line, so the input common mode moves with the output.
  In the middle of the hand-over the share of the tail that the switch takes follows the common
  mode. The PMOS pair gives up that current at once, while the NMOS pair and the copies into the
  folding nodes receive it through the switch node, whose pole (the diode's gm over the gates of
  28 mirror units) lies near the unity-gain frequency at fast and cold, where that frequency is highest
  (31 MHz here). Above that pole the two halves of the common-mode current no longer cancel, and
  the rest adds phase to the loop. As a diagnosis only, a 100 pF capacitor on the switch node,
  which takes that path out of the loop's band, raised the margin at ff_cold_high and 0.5 V from
  51.6 to 55.7 deg on the design with 2 um by 2 um mirror units (``signoff sim
  design/crossings.toml loop --corner ff_cold_high --schematic --at vthr=0.5``).

Attempts
  1. Smaller mirror units, 1 um by 3 um against 2 um by 2 um, which raise the switch-node pole:
     52.0 against 51.6 deg. The gm budget of the hand-over (the NMOS tail note) sets a floor on
     their length.
  2. Cc at 1.10 times its area, which lowers the unity-gain frequency at every corner (the
     fast-cold-margin note): 55.03 deg on the schematic (``make -k -j3 crossings``, tree of
     commit b4f46c5) and 54.69 deg with the extracted core (``signoff sim design/crossings.toml
     loop --corner ff_cold_high --at vthr=0.45,0.5``, same tree), 56.04 deg at 0.45 V. A larger
     Cc takes the unity-gain frequency at ss_hot under 15 MHz (14.92 MHz at 0.5 V with 1.21 times
     the area).

Status
  Open, 0.3 deg short with the extracted core. The capacitor that mends the margin slows the
  switch node, which the step rows need fast (the switch-node note), so it is not built. Listed in
  signoff/pending as crossing_wide, with the other misses of the crossing record; every row holds
  at the macro's four corners.
