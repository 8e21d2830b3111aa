Wide single-finger devices
==========================

The first cut of the folded cascode had a 46 um mirror, a 24 um input device and a 40 um output PMOS,
each drawn as one finger. Its operating point sat at a rail: the PMOS mirror gave 49 uA at a
source-gate voltage of 0.67 V, where a 10 um device of the same length gives 40 uA.

Cause
  The kit's PSP model loses current per unit width on a single finger wider than about 15 um
  (a PMOS of L = 1 um gives 2.6 uA/um at 10 um and 0.5 uA/um at 40 um, at a source-gate voltage of
  0.6 V). Narrow NMOS fingers also carry less current per unit width than wide ones.

Fix
  Every device is drawn with fingers of 5 um or less (``ng``), and ratioed devices use the same
  finger width (the output NMOS is 15 fingers of the replica's 3 um).
