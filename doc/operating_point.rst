Operating-point listing
=======================

``make oplist`` runs the design-time bench oplist (clasp/oplist.py) on the schematic of
clasp_buffer at tt with thr = 0.275 V, and at ss_cold and ff_hot with thr = 0.2 V and 0.35 V. It
prints Vds - Vdsat of every transistor (Vdsat as the kit's PSP model gives it), the position of
``gp`` in its window, and the gms of the fold_a cascode. The window runs from fold_a plus the
cascode's Vdsat to vdd less the Vdsat of the mirror and of its cascode. Gate capacitors (drain and
source on one net), switches and logic gates are not counted in the smallest margin. The listing
is not part of CI. The figures below are from its commands run by hand at commit 5d38e00.

.. list-table::
   :header-rows: 1

   * - Corner, thr
     - gp (V)
     - Window (V)
     - Position
     - Smallest margin of an analog device
   * - tt, 0.275 V
     - 0.657
     - 0.375 to 0.891
     - 0.55
     - 57 mV, fold mirror (Mmir_a, Mmir_b)
   * - ss_cold, 0.2 V
     - 0.479
     - 0.339 to 0.811
     - 0.30
     - 55 mV, fold mirror
   * - ss_cold, 0.35 V
     - 0.468
     - 0.339 to 0.811
     - 0.27
     - 55 mV, fold mirror
   * - ff_hot, 0.2 V
     - 0.873
     - 0.443 to 0.950
     - 0.85
     - 23 mV, booster inputs (Mboost_in_a, Mboost_in_b)
   * - ff_hot, 0.35 V
     - 0.861
     - 0.443 to 0.950
     - 0.82
     - 23 mV, booster inputs (Mboost_in_a, Mboost_in_b)

Every analog device keeps 55 mV or more at tt and ss_cold. At ff_hot these devices stay under the
plan's 50 mV, all of them still in saturation:

- the booster inputs Mboost_in_a and Mboost_in_b at 23 mV, because the cascode gates sit lowest
  at fast and hot while the followers lift the folding nodes by only 0.3 V there
- the fold-mirror cascodes (Mmc_a, Mmc_b) at 25 to 36 mV, because the room of the mirror and its
  cascode, ``vdd`` less ``gp``, is 0.448 V at thr = 0.2 V against the 0.470 V that both need with
  their margins, and the ``vcp`` level gives the shortfall to the cascodes (the mirror keeps 53 mV)
- the output NMOS at 36 mV and its replica at 38 mV with the line at 0.2 V, where both share the
  same drain voltage
- the hold amplifier's line input (Mhold_line) at 38 mV with the line at 0.2 V

The replica and the output NMOS now share all three terminal voltages, so the output current at
rest is 15 times the replica's: 145.3 uA at tt against 9.72 uA in the replica (the quiescent
bench gives 145.1 to 145.4 uA at tt over both thresholds, and 143.5 to 148.2 uA at the five corner
crossings).

Both folding cascodes are regulated. Each booster holds its folding node at fold_ref, a cascode
replica under ``vcn``, so fold_a and fold_b sit at 0.25 V at tt and the sinks keep 71 mV. At tt
the fold_a cascode runs at gm/ID 21 with gms = 1.25 mS, and the loop bench reads the buffer pole
at 178 MHz. Above the boosters' bandwidth the source admittance is gms alone, so Cc + Cfold is
about gms/(2 pi 178 MHz) = 1.12 pF, which puts Cfold near 0.12 pF on the schematic.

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
