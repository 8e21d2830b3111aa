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
