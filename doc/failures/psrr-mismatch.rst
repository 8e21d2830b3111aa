DC supply rejection lost to mismatch
====================================

With ten mismatch samples at every corner the DC supply rejection of the extracted core fell to
66.7 dB at ss_hot with thr = 0.35 V (sample 5), against the stretch row's 70 dB and 83.9 dB without
mismatch. ss_cold at 0.35 V reached 68.3 dB. The schematic gives 71.0 dB and 71.4 dB at the same
points, from other draws (one per device rather than one per finger).

Cause
  The psrr_mismatch bench steps the threshold of every device by 1 mV in turn and prints the change
  of the line's response to the supply at 10 Hz, and that change scaled to the device's own
  one-sigma mismatch. On the schematic at thr = 0.35 V the devices add up (root sum of squares) as
  follows, in uV of line per V of supply. The nominal response is 64 uV/V at ss_hot and 43 uV/V at
  ss_cold, and 316 uV/V is the row's 70 dB.

  ========================================  ======  =======
  Group                                     ss_hot  ss_cold
  ========================================  ======  =======
  boosters with their followers              156      58
  folding sinks                               47     129
  fold mirror and its cascodes                27      51
  replica drain amplifier                     17       8
  folded cascodes                             11       8
  bias, trim DAC, input pair, output stage     5       3
  all devices                                166     151
  ========================================  ======  =======

  The prediction holds. Ten schematic samples of the same bench at ss_hot give -231 to +283 uV/V
  with a sigma of 164 uV/V. In five of them the drawn thresholds times the sensitivities, added to
  the nominal response, come within 12 uV/V of the sample's response, and in the others within
  110 uV/V, because current-factor and size mismatch are not stepped and the fold level interacts
  with the other errors. In the two worst samples the booster devices carry +189 of +283 uV/V
  (sample 9) and -254 of -231 uV/V (sample 5).

  Two supply paths are behind these terms.

  - The folding nodes follow the supply at 113 mV/V at ss_hot. fold_ref moves 61 mV/V, half from
    ``vcn`` and half from the replica device whose drain is on vdd. The boosters add 51 mV/V,
    because the drain of each reference-side input device is on the shared diode, which follows
    vdd (the booster-rejection note). Any threshold error in a booster or a follower offsets one
    folding node against the other. At ss_hot the sinks sit only 69 mV above saturation, where
    their gds changes fast with drain voltage, so the offset sets a differential current that
    moves with the common swing, 45 to 50 uV/V for each mV.
  - The tail has no cascode, and its drain-source voltage takes every change of the supply. The
    input pair's gm therefore rises 7.1 %/V at ss_hot and 10.8 %/V at ss_cold, while the sinks'
    and the mirror's gm rise about 4 %/V. The offset that a sink or mirror mismatch makes,
    its current error over gm1, then moves with the supply.

Candidate fix
  Both changes are in clasp_fold and were tried on the first revision's schematic
  (``--schematic``), so the figures below come from there.

  ========================================  ===============  ===============
  Device                                    before           after
  ========================================  ===============  ===============
  XMboost_in_a/b, XMboost_ref_a/b           8 um by 2 um     8 um by 4 um
  XMboost_load_a/b, XMboost_diode (m=2)     2 um by 1 um     8 um by 2 um
  XMboost_tail_a/b                          2.4 um by 3 um   3.6 um by 6 um
  XMtail (m=9)                              4 um by 2 um     8 um by 4 um
  ========================================  ===============  ===============

  The booster devices gain area without losing booster headroom. The wider loads lift the shared
  diode's node, which gives the reference-side input devices 122 mV over saturation at ss_hot
  (55 mV before). The longer tail halves its gds and the supply slope of gm1 (4.9 %/V at ss_hot,
  7.3 %/V at ss_cold) at the same current. The psrr_mismatch bench then predicts 117 uV/V at
  ss_hot with the booster change alone and 95 uV/V with both, and 75 uV/V at ss_cold (151 before).

  The worst of ten schematic samples, ``signoff sim signoff/clasp.toml psrr --corner
  tt,ss_cold,ss_hot,ff_hot --samples 10 --schematic``, with the 2 um mode switches:

  ============  ======  ========  ===========
  Corner, thr   before  boosters  boosters
                                  and tail
  ============  ======  ========  ===========
  tt, 0.2       82.9    83.2      85.1
  tt, 0.35      76.7    77.6      81.3
  ss_cold, 0.2  81.8    82.0      88.0
  ss_cold, 0.35 71.4    71.6      77.0
  ss_hot, 0.2   74.9    79.5      81.3
  ss_hot, 0.35  71.0    72.6      75.3
  ff_hot, 0.2   77.2    79.3      78.7
  ff_hot, 0.35  72.5    75.6      77.0
  ============  ======  ========  ===========

  With the 80 um mode switches (the sense-switch note) and both fixes, ss_hot gives 80.8 and
  75.0 dB. The extracted core keeps the old layout and gives 66.6 dB at ss_hot and 0.35 V.

  Costs, schematic with both fixes: the buffer-pole ratio falls from 7.52 to 7.30 at ss_cold, the
  phase margin by up to 0.4 deg, the unity-gain frequency moves by under 1.5 %, and settling at
  ss_hot grows from 84 and 96 ns to 111 and 125 ns (rise and fall, limit 200 ns). Kick recovery
  moves by under 1 ns.

  These did not work. A longer or wider booster pair (16 um by 4 um, 16 um by 2 um) leaves the
  output-side input device in triode at ff_hot (-11 and -23 mV). Wider followers (32 um by 0.5 um)
  lower the followers' level, and the folding nodes then follow the supply at 254 mV/V, with
  booster terms of up to 184 uV/V for one device. Longer followers (16 um by 1 um, 32 um by 1 um)
  take 10 to 80 mV from the booster pair's headroom, down to -47 mV at ff_hot, for a small gain.
  Holding fold_ref with an ideal source, as a diagnostic only and with the new booster sizes,
  halves the folding nodes' swing and cuts the booster terms to 38 uV/V at ss_hot, but the sinks'
  term rises to 92 uV/V, because the two supply paths above partly cancel in the sinks.

Second revision: the hand-over
  With the complementary input stage the stretch row falls further near the hand-over. ``make
  check`` on the tree of commit 0aad3a5 (extracted core, ten samples) gives at thr = 0.35 V
  56.6 dB at tt, 49.9 dB at ss_cold, 50.1 dB at ss_hot and 60.5 dB at ff_hot, and at 0.2 V 79.1,
  76.3, 69.5 and 65.6 dB. The psrr_mismatch bench, with the devices of the new stage added,
  ``signoff sim signoff/clasp.toml psrr_mismatch --corner ss_cold,tt --at vthr=0.35 --schematic``
  on the same tree, predicts these one-sigma terms in uV/V (root sum of squares in each group;
  316 uV/V is 70 dB):

  ==================================  ====  =======
  Group                               tt    ss_cold
  ==================================  ====  =======
  NMOS input pair                      750    1781
  switch-current copies                783    1353
  PMOS input pair and switch           287     682
  folding sinks                        107     121
  boosters with their followers         27      62
  fold mirror and its cascodes          55      43
  all others                           under 10 each
  ==================================  ====  =======

  ``vsw`` is three eighths of the supply, so at 0.35 V, where the hand-over has begun (the switch
  carries 0.7 uA at tt and 1.7 uA at ss_cold), a change of the supply moves part of the tail from
  one pair to the other. The buffer's offset is the gm-weighted blend of the two pairs' offsets,
  so it moves with the supply by the difference of those offsets times the change of the split.
  The same change of the switch current reaches the folding nodes through the two copies, and
  their mismatch turns it into a differential current. The nominal response is 27 uV/V at tt and
  48 uV/V at ss_cold; at 0.2 V the switch carries almost nothing and neither term appears.

  Not mended. Halving both terms would take four times the area of the NMOS pair and of the copies,
  which slows the switch-current path that already sets the phase dip in the middle of the
  hand-over (the hand-over phase note) and still leaves the row some 10 dB short at ss_cold. A
  ``vsw`` that does not follow the supply would remove the term, but the tail's headroom at 1.08 V
  is what sets the hand-over's place (Clasp-buffer architecture, Input stage). The second trim, the
  next part of the second revision, trims the NMOS pair on its own and is meant to take both
  offsets of the blend near zero; it is not built, so that has not been simulated.

Status
  Neither change is in the second revision. The booster and tail groups of the drawn core would
  have to be redrawn for them, and the second revision's tail is already a different device (seven
  units for 14 uA). The row stays a stretch row that gates nothing, and its figures over the ten
  samples are printed by every sign-off run.
