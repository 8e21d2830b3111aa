Operating-point listing
=======================

``make oplist`` runs the design-time bench oplist (clasp/oplist.py) on the schematic of
clasp_buffer at tt with thr = 0.275 V, and at ss_cold and ff_hot with thr = 0.2 V and 0.35 V. It
prints Vds - Vdsat of every transistor (Vdsat as the kit's PSP model gives it), the position of
``gp`` in its window, and the gms of the fold_a cascode. The window runs from fold_a plus the
cascode's Vdsat to vdd less the Vdsat of the mirror and of its cascode. The listing is not part of
CI. The figures below are from its last run on the present netlists.

.. list-table::
   :header-rows: 1

   * - Corner, thr
     - gp (V)
     - Window (V)
     - Position
     - Smallest margin of an analog device
   * - tt, 0.275 V
     - 0.656
     - 0.400 to 0.888
     - 0.53
     - 35 mV, replica NMOS (Mrep)
   * - ss_cold, 0.2 V
     - 0.485
     - 0.378 to 0.811
     - 0.25
     - 60 mV
   * - ss_cold, 0.35 V
     - 0.460
     - 0.377 to 0.811
     - 0.19
     - 60 mV
   * - ff_hot, 0.2 V
     - 0.883
     - 0.431 to 0.946
     - 0.88
     - 1 mV, replica NMOS (Mrep)
   * - ff_hot, 0.35 V
     - 0.855
     - 0.430 to 0.946
     - 0.82
     - 1 mV, replica NMOS (Mrep)

Every device keeps a positive margin at both corners, but the plan's 50 mV is not reached at
ff_hot by these devices:

- the mirror (Mmir_a, Mmir_b) at 31 mV and the mirror cascodes (Mmc_a, Mmc_b) at 32 to 50 mV,
  because the low-voltage cascode mirror has only about 80 mV of slack in all at ff_hot
- the folding sinks at 48 mV
- the output NMOS at 34 mV with the line at 0.2 V
- the replica (Mrep) at 1 mV and its level shifter (Mrep_x) at 8 mV, and the replica at 35 mV at tt

The replica drain sits at 0.15 to 0.17 V, below the line, so Iq is about 25 % above the 150 uA
target at tt (188 uA). That costs supply current and no row. Switches and logic gates sit in triode
by design and are not counted.

At tt the cascode gms is 1.23 mS. The loop bench reads the buffer pole at 148 MHz, which puts
Cc + Cfold at gms/(2 pi 148 MHz) = 1.32 pF, so Cfold is about 0.3 pF with Cc at 1.0 pF, twice the
plan's budget of 0.15 pF. Most of it is the 40 um cascode and the 42 um folding sink. The buffer
ratio still stays between 6.0 and 6.5 at every corner.

Bias network
------------

clasp_bias takes the 10 uA bench current into a stack of two diode-connected NMOS devices, the
reference Mref (seven 3 um / 6 um units) under its cascode Mref_casc. The reference gate ``ref``
drives every NMOS mirror, and the ``ibias`` node, one cascode Vgs higher, drives their cascodes.
A cascoded sink therefore holds its drain at the reference's own Vds, and its current follows
neither the supply nor the node that it feeds. The PMOS branches mirror ``vbp``, the diode of five
tail units (4 um / 2 um). The PMOS branch that is cascoded (``vbn``) takes ``vcp`` as the gate of
its cascode Mbn_casc, which runs at a third of the density of the ``vcp`` diode, so its mirror
sits near 0.3 V. Both cascode gates are set as soon as ``ibias`` flows, so the network has no
zero-current state and needs no start-up circuit. Every mirror device is a whole number of units:
seven NMOS units for 10 uA, two for the 2.86 uA trim reference, five PMOS units for 10 uA.

A low-voltage reference, with the gate of Mref taken from the drain of its cascode, does not fit at
ff_hot. It needs the reference Vgs to cover both saturation voltages and both 50 mV margins, about
0.45 V, and the reference Vgs there is 0.26 V. The stack costs input compliance instead: ``ibias``
sits at 0.48 V at ff_hot, 0.65 V at tt and 0.78 V at ss_cold. The unit density balances the two
ends. The tightest device is the cascode under ``vbp`` (0.53 V) at ss_cold and the reference diode
at ff_hot.

The margins below are the smallest of each branch over both thresholds, from ``make oplist`` on
the schematic (ss_cold and ff_hot at thr = 0.2 V and 0.35 V); the currents are from its tt run.
Every device of clasp_bias keeps 50 mV at both corners. The ss_hot run (``signoff sim
signoff/clasp.toml oplist --corner ss_hot --schematic --at vthr=0.2,0.35``) gives 87 mV or more.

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
     - 9.80 uA
     - PMOS
     - 152 mV (Mbn_src)
     - 87 mV (Mbn)
   * - mirror-cascode gate, ``vcp``
     - Mcp_sink, Mcp_diode
     - 10.45 uA
     - none
     - 166 mV (Mcp_sink)
     - 181 mV (Mcp_diode)
   * - folded-cascode gate, ``vcn``
     - Mcn_src, Mcn_diode
     - 9.99 uA
     - none
     - 212 mV (Mcn_src)
     - 90 mV (Mcn_diode)
   * - replica current, ``irep``
     - Mrep
     - 9.76 uA
     - none
     - 120 mV
     - 70 mV

Over the four corners the cascoded branches give 9.88 to 10.01 uA (``vbp``) and 2.82 to 2.86 uA
(``itrim``). The simple ``vcp`` sink gives 9.69 uA at ss_cold and 11.07 uA at ff_hot, because its
drain follows the supply, and that moves the drop across the fold mirror with it.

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
     - 0.30 V, ``vcp``
     - 0.34 V
   * - ``vcn`` source (Mcn_src)
     - clasp_bias
     - 0.36 V, vdd less ``vcn``
     - 0.35 V, which leaves no room for the spread of a cascode gate. With ``vcp`` as the gate,
       as for ``vbn``, the mirror takes 0.30 V and the cascode gets 0.06 V.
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
   * - level-shifter sources (Mshift_src_a, Mshift_src_b)
     - clasp_fold
     - 0.38 V
     - 0.35 V. It fits, and is left simple because clasp_fold is drawn.
   * - booster tail (Mboost_tail)
     - clasp_fold
     - 0.37 V
     - 0.35 V. It fits, and is left simple because clasp_fold is drawn.
