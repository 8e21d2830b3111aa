Folding and mirror levels at the corner crossings
=================================================

The operating-point listing at the corner crossings put the fold-mirror cascodes (Mmc_a, Mmc_b)
13 to 15 mV into triode and the input pair at 3 mV at ff_hot_wcs, and left the fold mirror
(Mmir_a, Mmir_b) and the folding sinks 19 to 20 mV at ss_hot_bcs. No row missed.

Cause
  ``vcn`` was a cascode replica over 31 kOhm of rppd and ``vcp`` a mirror-cascode replica under
  28 kOhm, both at 10 uA, so the folding level and the fold mirror's drop were resistor drops. They
  move by 10 % with the resistor corner, while the windows they must hit move with the transistors.
  At the four corners the resistor corner moves with the transistors (wcs with ss, bcs with ff),
  which hid the error until the crossings pulled the two apart.

Fix
  Each level is now a diode of the cascodes' own length at 20 to 30 times their current density,
  with no resistor. The gate-source voltage of such a diode exceeds the cascode's by about one
  saturation voltage of the device below the cascode, and the excess follows that saturation
  voltage across process and temperature. The ``vcn`` diode is three 0.32 um by 0.32 um units at
  30 uA and puts the folding nodes at 0.25 V at tt and 0.28 to 0.30 V at 105 C. The ``vcp`` diode is
  0.84 um by 0.3 um at 10 uA.

Every device of the fold stage, the bias and the trim DAC now keeps 50 mV or more at tt, ss_cold,
ss_hot and at the crossings ss_hot_bcs, ss_cold_high and ff_cold_high. ff_hot and the two crossings
of fast transistors at 105 C (ff_hot_wcs, ff_hot_low) stay short, as described below. The rows at tt and the loop and psrr rows at
ss_cold, ss_hot and ff_hot still hold on the schematic, and the bias still starts on ``ibias``
alone (startup_order at tt).

Attempts
--------

Each attempt was judged by the listing at the four corners and the five crossings, at thr = 0.2 and
0.35 V on the schematic (``signoff sim signoff/clasp.toml oplist --corner CORNER --schematic --at
vthr=0.2,0.35 -j 1``, and ``design/crossings.toml`` for the crossings). The table gives the smallest
margin in mV of a device of the fold stage, the bias and the trim DAC over both thresholds.

.. list-table::
   :header-rows: 1

   * - Corner
     - rppd levels (before)
     - Attempt 1
     - Attempt 2
     - Attempt 3 (kept)
   * - tt
     - 81, Mmir
     - 45, Mmir
     - 49, Mmir
     - 57, Mmir
   * - ss_cold
     - 58, Mtr_casc
     - 44, Mmir
     - 40, Mmir
     - 55, Mmir
   * - ss_hot
     - 55, Mboost_ref
     - 38, Mmir
     - 50, Mmir
     - 51, Mmir
   * - ff_hot
     - 22, Mboost_in (Mmc 36)
     - 23, Mboost_in (Mmc 37)
     - 19, Mmc
     - 23, Mboost_in (Mmc 25)
   * - ss_hot_bcs
     - 19, Mmir
     - 38, Mmir
     - 50, Mmir
     - 51, Mmir
   * - ff_hot_wcs
     - -15, Mmc (Mina 3)
     - 23, Mboost_in (Mmc 37)
     - 19, Mmc
     - 23, Mboost_in (Mmc 25)
   * - ss_cold_high
     - 123, Mmir
     - 51, Mmir
     - 47, Mmir
     - 62, Mmir
   * - ff_hot_low
     - 30, Mmir
     - 32, Mboost_in (Mmir 35)
     - 25, Mmc
     - 30, Mmc (Msink 49.8)
   * - ff_cold_high
     - 87, Mmir
     - 49, Mmir
     - 49, Mmir
     - 60, Mmir

Attempt 1 replaced both drops by dense diodes of the cascodes' length, one 0.32 um by 0.32 um unit
at 10 uA for ``vcn`` and 0.93 um by 0.3 um for ``vcp``, the latter sized to share the shortfall at
ff and 105 C evenly between the mirror and its cascode. Because the diode's excess follows the
mirror's saturation voltage closely, the mirror then kept only 38 to 45 mV at tt, ss_cold and
ss_hot, where the rppd drop, helped by the correlated resistor corner, had given it 55 mV or more.

Attempt 2 made the ``vcp`` diode from the mirror's own length, 5 um by 2 um, in the hope that a
long device would carry more of the process spread of the mirror's source-gate voltage. Its spread
from ff to ss at 105 C was smaller instead, and its voltage rose less from hot to cold, so ss_cold
fell to 40 mV and the mirror cascodes at ff and 105 C to 19 mV.

Attempt 3 kept the short diode and narrowed it to 0.84 um, so the mirror keeps 50 mV at ss and
105 C and the cascode takes the whole shortfall at ff and 105 C. A single ``vcn`` unit doubled the
spread of the folding nodes (12.8 mV sigma against 5.6 mV with the rppd level, over 20 mismatch
seeds at tt and thr = 0.2 V in a hand run of the listing's circuit with the kit's mismatch
libraries). Three units in series, each row three wide, cut it to 7.3 mV, but their lower rows sit
130 to 240 mV into triode by design and the listing counts them. Three units in parallel at 30 uA
give 9.1 mV with every device in saturation, for 20 uA more supply current, and were kept.

What stays open
---------------

At ff and 105 C the fold mirror and its cascode cannot both keep 50 mV with the present fold stage.
Their room is the mirror's source-gate voltage, ``vdd`` less ``gp``, 0.448 V at thr = 0.2 V, and
their saturation voltages and two margins need 0.470 V. A hand sweep of an ideal source on ``vcp``
in the listing's circuit at ff_hot gave at most 37 mV to the worse of the two. The kept design leaves these devices short:

.. list-table::
   :header-rows: 1

   * - Corner
     - Device
     - Margin (mV)
     - Set by
   * - ff_hot, ff_hot_wcs
     - Mboost_in_a, Mboost_in_b
     - 23 to 24
     - the fold stage's booster, not a bias level
   * - ff_hot, ff_hot_wcs
     - Mmc_a, Mmc_b
     - 25 (thr = 0.2 V), 25 to 36 (0.35 V)
     - the mirror's room
   * - ff_hot_low
     - Mmc_a, Mmc_b
     - 30 to 34 (0.2 V), 31 to 46 (0.35 V)
     - the mirror's room, and the ``vcp`` sink's current, 4 % lower at 1.08 V
   * - ff_hot_low
     - Mmir_a, Mmir_b
     - 47 to 48
     - as above
   * - ff_hot_low
     - Mboost_in_a, Mboost_in_b
     - 33 to 34
     - the fold stage's booster
   * - ff_hot_low
     - Msink_a, Msink_b
     - 49.8
     - the folding-node window

The folding nodes have a window of no width at ff and 105 C with thr = 0.2 V (hand sweep of an
ideal source on ``vcn``, as above). The input pair keeps
50 mV below fold_a = 294.6 mV, and the sinks keep 50 mV above 285.4 mV at 1.32 V (where the folding
reference's sink binds) and 277.1 mV at 1.08 V. fold_a rises 17.5 mV from 1.08 to 1.32 V at a fixed
``vcn``, through the booster's offset and the drain-induced shift of the folding reference, which
together use the whole window. The ``vcn`` diode is therefore set so that the pair at ff_hot keeps
50.2 mV and the sinks at ff_hot_low 49.8 mV. A ``vcn`` source cascode to remove its own 1.8 mV rise
with the supply has no room at ss_hot (0.43 V across the branch against about 0.44 V needed).
