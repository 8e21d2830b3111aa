Operating-point listing
=======================

``make oplist`` runs the design-time bench oplist (clasp/oplist.py) on the schematic of
clasp_buffer at tt with thr = 0.275 V, and at ss_cold, ss_hot and ff_hot with thr from 0.2 to 0.8 V. It
prints Vds - Vdsat of every transistor (Vdsat as the kit's PSP model gives it), the position of
``gp`` in its window, and the gms of the fold_a cascode. The window runs from fold_a plus the
cascode's Vdsat to vdd less the Vdsat of the mirror and of its cascode. Gate capacitors (drain and
source on one net), switches and logic gates are not counted in the smallest margin. The listing
is not part of CI. The figures below are from its commands run by hand on the tree of commit
42dbf5b. Diode-connected devices, whose drain is their gate, are not counted either, nor the
replica amplifier's NMOS pair and its tail at thr = 0.35 V and below, where its PMOS pair holds
the loop by design.

.. list-table::
   :header-rows: 1

   * - Corner, thr
     - gp (V)
     - Window (V)
     - Position
     - Smallest margin of an analog device
   * - tt, 0.275 V
     - 0.650
     - 0.375 to 0.889
     - 0.54
     - 54 mV, fold mirror (Mmir_a, Mmir_b)
   * - ss_cold, 0.2 V
     - 0.473
     - 0.339 to 0.809
     - 0.28
     - 52 mV, fold mirror
   * - ss_cold, 0.35 V
     - 0.463
     - 0.339 to 0.809
     - 0.26
     - -4 mV, NMOS tail (Mntail), at the start of the hand-over; then 52 mV, fold mirror
   * - ss_hot, 0.2 V
     - 0.519
     - 0.442 to 0.709
     - 0.29
     - 41 mV, output NMOS (Mout_n); NMOS tail 42 mV at 0.3 uA, replica 43 mV, fold mirror 48 mV
   * - ss_hot, 0.35 V
     - 0.508
     - 0.442 to 0.709
     - 0.25
     - 41 mV, NMOS tail; fold mirror 49 mV
   * - ff_hot, 0.2 V
     - 0.864
     - 0.443 to 0.948
     - 0.83
     - -7 mV, PMOS pair (Mina, Minb); booster inputs 25 mV
   * - ff_hot, 0.35 V
     - 0.854
     - 0.443 to 0.948
     - 0.81
     - 25 mV, booster inputs (Mboost_in_a, Mboost_in_b)

At tt and ss_cold every analog device outside the hand-over keeps 52 mV or more. Below the plan's
50 mV, all of them still in saturation or, for the PMOS pair, at the edge of it:

- the PMOS input pair at ff_hot and thr = 0.2 V at -7 mV (131 mV across it against its 138 mV
  Vdsat, gm/gds 28), because the 72 um pair in weak inversion needs little source-gate voltage at
  fast and hot while the folding nodes stay at the level that the folding sinks need; every row
  holds there
- the booster inputs Mboost_in_a and Mboost_in_b at ff_hot at 19 to 26 mV, because the cascode
  gates sit lowest at fast and hot while the followers lift the folding nodes by only 0.3 V there
- the fold-mirror cascodes (Mmc_a, Mmc_b) at ff_hot at 26 to 34 mV, because the room of the mirror
  and its cascode, ``vdd`` less ``gp``, is 0.448 V at thr = 0.2 V against the 0.470 V that both
  need with their margins, and the ``vcp`` level gives the shortfall to the cascodes; the mirror
  itself keeps 48 to 49 mV at ss_hot and ff_hot with thr at 0.2 or 0.35 V
- the output NMOS at 34 mV (ff_hot) and 41 mV (ss_hot) and its replica at 35 and 43 mV with the
  line at 0.2 V, where both share the same drain voltage
- the NMOS tail where the hand-over starts (next section)

The replica and the output NMOS now share all three terminal voltages, so the output current at
rest is 15 times the replica's: 157.0 uA at tt against 10.48 uA in the replica in this listing,
and the quiescent bench gives 143.6 to 161.9 uA at the five corner crossings over thr = 0.2, 0.5
and 0.8 V (corner-crossing record).

Both folding cascodes are regulated. Each booster holds its folding node at fold_ref, a cascode
replica under ``vcn``, so fold_a and fold_b sit at 0.25 V at tt and the sinks keep 71 mV. At tt
the fold_a cascode runs at gm/ID 21 with gms = 1.28 mS in this listing; at commit 5d38e00 it had
1.25 mS, and the loop bench then read the buffer pole at 178 MHz. Above the boosters' bandwidth the source admittance is gms alone, so Cc + Cfold is
about gms/(2 pi 178 MHz) = 1.12 pF, which puts Cfold near 0.12 pF on the schematic.

Input stage through the hand-over
---------------------------------

``make oplist`` also lists ss_cold, ss_hot and ff_hot at thr = 0.2, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7
and 0.8 V. The table gives the margin (Vds - Vdsat) and the current of the devices that the
hand-over moves, from those runs on the schematic on the tree of commit 42dbf5b (NMOS tail
mirror in 1 um by 3 um units, NMOS pair 32 um). Where a column stands for a pair of devices (fold
mirror, mirror cascode), it gives the one with the smaller margin.

.. list-table::
   :header-rows: 1

   * - Corner, thr (V)
     - tail
     - switch
     - nmos tail
     - fold mirror
     - mirror cascode
     - folded cascode a
     - folded cascode b
     - output pmos
     - gp (V)
   * - ss_cold, 0.4
     - 133 mV, 13.5 uA
     - 340 mV, 6.1 uA
     - -9 mV, 4.8 uA
     - 53 mV, 54.6 uA
     - 256 mV, 52.2 uA
     - 121 mV, 52.2 uA
     - 162 mV, 52.2 uA
     - 505 mV, 191.3 uA
     - 0.460
   * - ss_cold, 0.45
     - 115 mV, 13.5 uA
     - 321 mV, 11.1 uA
     - 2 mV, 9.0 uA
     - 54 mV, 55.0 uA
     - 255 mV, 50.5 uA
     - 119 mV, 50.5 uA
     - 162 mV, 50.5 uA
     - 453 mV, 195.4 uA
     - 0.457
   * - ss_cold, 0.5
     - 109 mV, 13.5 uA
     - 314 mV, 13.0 uA
     - 36 mV, 10.8 uA
     - 54 mV, 55.3 uA
     - 256 mV, 49.9 uA
     - 115 mV, 49.8 uA
     - 162 mV, 49.9 uA
     - 402 mV, 199.3 uA
     - 0.454
   * - ss_cold, 0.6
     - 108 mV, 13.5 uA
     - 313 mV, 13.5 uA
     - 121 mV, 11.7 uA
     - 54 mV, 55.5 uA
     - 256 mV, 49.7 uA
     - 109 mV, 49.7 uA
     - 161 mV, 49.7 uA
     - 298 mV, 206.8 uA
     - 0.447
   * - ss_cold, 0.7
     - 108 mV, 13.5 uA
     - 313 mV, 13.5 uA
     - 208 mV, 12.1 uA
     - 54 mV, 55.7 uA
     - 256 mV, 49.7 uA
     - 102 mV, 49.7 uA
     - 161 mV, 49.7 uA
     - 195 mV, 213.8 uA
     - 0.441
   * - ss_cold, 0.8
     - 108 mV, 13.5 uA
     - 313 mV, 13.5 uA
     - 294 mV, 12.4 uA
     - 54 mV, 55.9 uA
     - 257 mV, 49.7 uA
     - 94 mV, 49.7 uA
     - 161 mV, 49.7 uA
     - 90 mV, 219.9 uA
     - 0.433
   * - ss_hot, 0.4
     - 189 mV, 13.8 uA
     - 249 mV, 6.5 uA
     - 38 mV, 5.7 uA
     - 50 mV, 58.4 uA
     - 130 mV, 55.6 uA
     - 62 mV, 55.6 uA
     - 88 mV, 55.6 uA
     - 454 mV, 192.3 uA
     - 0.504
   * - ss_hot, 0.45
     - 169 mV, 13.8 uA
     - 229 mV, 10.1 uA
     - 48 mV, 8.9 uA
     - 50 mV, 58.8 uA
     - 130 mV, 54.3 uA
     - 59 mV, 54.3 uA
     - 88 mV, 54.3 uA
     - 402 mV, 196.6 uA
     - 0.501
   * - ss_hot, 0.5
     - 160 mV, 13.8 uA
     - 218 mV, 12.4 uA
     - 73 mV, 11.0 uA
     - 51 mV, 59.0 uA
     - 130 mV, 53.5 uA
     - 55 mV, 53.5 uA
     - 87 mV, 53.5 uA
     - 351 mV, 200.8 uA
     - 0.497
   * - ss_hot, 0.6
     - 156 mV, 13.8 uA
     - 213 mV, 13.6 uA
     - 150 mV, 12.4 uA
     - 51 mV, 59.3 uA
     - 130 mV, 53.1 uA
     - 47 mV, 53.1 uA
     - 87 mV, 53.1 uA
     - 247 mV, 209.0 uA
     - 0.489
   * - ss_hot, 0.7
     - 155 mV, 13.8 uA
     - 212 mV, 13.8 uA
     - 233 mV, 12.8 uA
     - 51 mV, 59.5 uA
     - 130 mV, 53.1 uA
     - 39 mV, 53.0 uA
     - 86 mV, 53.1 uA
     - 143 mV, 216.7 uA
     - 0.481
   * - ss_hot, 0.8
     - 155 mV, 13.8 uA
     - 212 mV, 13.8 uA
     - 317 mV, 13.1 uA
     - 50 mV, 59.6 uA
     - 131 mV, 53.1 uA
     - 29 mV, 53.0 uA
     - 86 mV, 53.1 uA
     - 37 mV, 223.6 uA
     - 0.472
   * - ff_hot, 0.4
     - 505 mV, 14.2 uA
     - 356 mV, 1.4 uA
     - 206 mV, 1.5 uA
     - 50 mV, 60.4 uA
     - 29 mV, 59.6 uA
     - 408 mV, 59.6 uA
     - 426 mV, 59.6 uA
     - 695 mV, 199.1 uA
     - 0.851
   * - ff_hot, 0.45
     - 465 mV, 14.2 uA
     - 341 mV, 3.8 uA
     - 204 mV, 3.8 uA
     - 52 mV, 60.2 uA
     - 28 mV, 58.3 uA
     - 405 mV, 58.3 uA
     - 426 mV, 58.3 uA
     - 644 mV, 203.6 uA
     - 0.847
   * - ff_hot, 0.5
     - 435 mV, 14.2 uA
     - 320 mV, 7.5 uA
     - 205 mV, 7.3 uA
     - 53 mV, 60.2 uA
     - 27 mV, 56.6 uA
     - 401 mV, 56.5 uA
     - 427 mV, 56.6 uA
     - 592 mV, 208.0 uA
     - 0.844
   * - ff_hot, 0.6
     - 410 mV, 14.2 uA
     - 293 mV, 13.0 uA
     - 248 mV, 12.5 uA
     - 54 mV, 60.5 uA
     - 26 mV, 54.3 uA
     - 395 mV, 54.2 uA
     - 426 mV, 54.3 uA
     - 489 mV, 216.8 uA
     - 0.837
   * - ff_hot, 0.7
     - 406 mV, 14.2 uA
     - 289 mV, 14.0 uA
     - 328 mV, 13.7 uA
     - 55 mV, 60.7 uA
     - 26 mV, 53.9 uA
     - 388 mV, 53.8 uA
     - 426 mV, 53.9 uA
     - 386 mV, 225.3 uA
     - 0.831
   * - ff_hot, 0.8
     - 406 mV, 14.2 uA
     - 289 mV, 14.1 uA
     - 413 mV, 14.1 uA
     - 55 mV, 60.9 uA
     - 27 mV, 53.8 uA
     - 381 mV, 53.8 uA
     - 425 mV, 53.9 uA
     - 282 mV, 233.6 uA
     - 0.824


The PMOS tail keeps 108 mV or more at ss_cold and 155 mV at ss_hot up to 0.8 V, where the switch
holds the tail node at ``vsw`` plus its own source-gate voltage. The fold mirror carries 55 to 61
uA at every threshold, because each folding node gets back a copy of the switch current. Three
groups fall short of 50 mV inside the range, while every row holds:

- the NMOS tail at ss_cold from 0.4 to 0.5 V (-9 to 36 mV) and at ss_hot from 0.4 to 0.45 V (38
  to 48 mV), where the NMOS pair takes over with its source near 0.1 V; the summed gm of the pairs
  stays within 10 % there because the NMOS pair is sized richer in gm (the nmos-tail-ratio failure
  note)
- the folded cascode on the ``gp`` side at ss_hot from 0.6 to 0.8 V (47 to 29 mV), and the output
  PMOS at ss_hot and 0.8 V (37 mV), because the output PMOS then sources 224 uA with 0.28 V across
  it and pulls ``gp`` down to 0.47 V, while the folding nodes sit near 0.3 V at 105 C
- the fold-mirror cascodes at ff_hot (26 to 29 mV), as at the lower thresholds (crossing_headroom)

These stand in signoff/pending as the listed case handover_headroom.

Bias network
------------

clasp_bias takes the 10 uA bench current into a stack of two diode-connected NMOS devices, the
reference Mref (seven 3 um / 6 um units) under its cascode Mref_casc. The reference gate ``ref``
drives every NMOS mirror, and the ``ibias`` node, one cascode Vgs higher, drives their cascodes.
A cascoded sink therefore holds its drain at the reference's own Vds, and its current follows
neither the supply nor the node that it feeds. The PMOS branches mirror ``vbp``, the diode of five
tail units (4 um / 2 um). The PMOS branch that is cascoded (``vbn``) takes ``vcp`` as the gate of
its cascode Mbn_casc, which is far wider than the dense ``vcp`` diode, so its mirror device keeps
0.25 to 0.32 V. Both cascode gates are set as soon as ``ibias`` flows, so the network has no
zero-current state and needs no start-up circuit. Every mirror device is a whole number of units:
seven NMOS units for 10 uA, two for the 2.86 uA trim reference, five PMOS units for 10 uA.

A low-voltage reference, with the gate of Mref taken from the drain of its cascode, does not fit at
ff_hot. It needs the reference Vgs to cover both saturation voltages and both 50 mV margins, about
0.45 V, and the reference Vgs there is 0.26 V. The stack costs input compliance instead: ``ibias``
sits at 0.48 V at ff_hot, 0.65 V at tt and 0.78 V at ss_cold. The unit density balances the two
ends. The tightest device is the cascode under ``vbp`` (0.53 V) at ss_cold and the reference diode
at ff_hot.

The levels of the core's cascodes come from dense diodes of the cascodes' own length. ``vcn`` is
three 0.32 um / 0.32 um NMOS units at 30 uA, about 20 times the folded cascodes' current density,
and the folding reference in clasp_fold (a cascode replica at the cascodes' density) sits one
saturation voltage of the sinks plus 50 to 80 mV above ground. ``vcp`` is one 0.84 um / 0.3 um PMOS
diode at 10 uA, about 30 times the mirror cascodes' density, whose source-gate voltage less the
mirror cascodes' sets the fold mirror's drop. Both excesses follow the saturation voltages that
they serve across process and temperature, and neither level holds a resistor, so the resistor
corner no longer moves them. The failure note "Folding and mirror levels at the corner crossings"
gives the sizing and what stays short at ff and 105 C.

The margins below are the smallest of each branch over both thresholds, from ``make oplist`` on
the schematic (ss_cold and ff_hot at thr = 0.2 V and 0.35 V); the currents are from its tt run.
Every device of clasp_bias keeps 50 mV at both corners. The ss_hot run (``signoff sim
signoff/clasp.toml oplist --corner ss_hot --schematic --at vthr=0.2,0.35``) gives 74 mV or more.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current at tt
     - Cascode
     - Smallest margin, ss_cold
     - Smallest margin, ff_hot
   * - reference, ``ibias``
     - Mref, Mref_casc
     - 9.94 uA
     - stack
     - 235 mV (Mref)
     - 60 mV (Mref)
   * - tail bias, ``vbp``
     - Mbp_sink, Mbp_casc, Mbp_diode
     - 9.94 uA
     - NMOS
     - 70 mV (Mbp_casc)
     - 81 mV (Mbp_sink)
   * - trim reference, ``itrim``
     - Mtr_sink, Mtr_casc
     - 2.84 uA
     - NMOS
     - 58 mV (Mtr_casc)
     - 80 mV (Mtr_sink)
   * - folding-sink gate, ``vbn``
     - Mbn_src, Mbn_casc, Mbn
     - 9.77 uA
     - PMOS
     - 102 mV (Mbn_src)
     - 87 mV (Mbn)
   * - mirror-cascode gate, ``vcp``
     - Mcp_sink, Mcp_diode
     - 10.53 uA
     - none
     - 225 mV (Mcp_sink)
     - 298 mV (Mcp_diode)
   * - folded-cascode gate, ``vcn``
     - Mcn_src, Mcn_diode
     - 30.02 uA
     - none
     - 265 mV (Mcn_src)
     - 216 mV (Mcn_diode)
   * - replica current, ``irep``
     - Mrep
     - 9.72 uA
     - none
     - 70 mV
     - 81 mV

Over the four corners the cascoded branches give 9.88 to 10.01 uA (``vbp``) and 2.82 to 2.86 uA
(``itrim``). The simple ``vcp`` sink gives 9.89 uA at ss_cold and 11.04 uA at ff_hot, because its
drain follows the supply, and that moves the drop across the fold mirror by a few millivolts.

The branches below are left simple. A cascode needs the Vdsat of the mirror device and of a wide
cascode (about 0.10 V at ss_cold) plus 50 mV for each, and the room is the voltage across the
branch at ss_cold, 1.08 V. The input-pair tail is taken at thr = 0.35 V.

.. list-table::
   :header-rows: 1

   * - Branch
     - Block
     - Room at ss_cold
     - Needed for a cascode
   * - ``vcp`` sink (Mcp_sink)
     - clasp_bias
     - 0.36 V, ``vcp``
     - 0.34 V, and about 0.44 V at ss_hot, where ``vcp`` is 0.38 V
   * - ``vcn`` source (Mcn_src)
     - clasp_bias
     - 0.41 V, vdd less ``vcn``
     - 0.35 V, and about 0.44 V at ss_hot, where the branch has 0.43 V
   * - ``irep`` source (Mrep)
     - clasp_bias
     - 0.27 V, vdd less ``irep``
     - 0.35 V
   * - input-pair tail (Mtail)
     - clasp_fold
     - 0.26 V
     - 0.35 V
   * - hold-amplifier tail (Mhold_tail)
     - clasp_qfg
     - 0.26 V
     - 0.35 V
   * - folding sinks (Msink_a, Msink_b)
     - clasp_fold
     - 0.27 V
     - 0.36 V
   * - level-shifter sources (Mshift_src_a, Mshift_src_b, Mshift_src_r)
     - clasp_fold
     - 0.38 V
     - 0.35 V. It fits, and is left simple because clasp_fold is drawn.
   * - booster tails (Mboost_tail_a, Mboost_tail_b)
     - clasp_fold
     - 0.38 V
     - 0.35 V. It fits, and is left simple because clasp_fold is drawn.
