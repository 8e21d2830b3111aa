Model's DC rejection blended by the share of gm
================================================

At thr = 0.8 V the transistors' DC supply rejection is 70.9 to 81.9 dB at the four corners, against
82.0 to 91.4 dB at 0.275 V, while the model keeps its value from 0.275 V at every threshold
(``signoff sim signoff/clasp.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 1``, the bench's ac
decks at both thresholds). As a trial, the model's DC coupling from the supply was given a second
level for the NMOS pair, from the sweep at 0.8 V, and both levels were weighted by each pair's share
of gm, as the offsets are. The model then met the transistors at 0.275 and 0.8 V by construction,
but at ss_hot it gave 96.0 dB at 0.2 V and 82.8 dB at 0.35 V, where the transistors give 90.4 and
89.4 dB (``signoff sim signoff/clasp.toml psrr --corner ss_hot --at vthr=0.2,0.35,0.45``). Without
the second level the model is within 1 and 2 dB there.

Cause
  At ss_hot the NMOS pair carries 5 % of the gm at 0.275 V, so the blend put half of the coupling
  measured there on the NMOS pair and took it away again at 0.2 V, where that share is 1 %. The
  transistors show no such part: their coupling is flat from 0.2 to 0.35 V and rises only within
  the hand-over (74.3 dB at 0.45 V). It does not follow the share of gm. ``vsw`` follows the supply,
  so the split of the tail itself moves with the supply in the hand-over, which the share alone
  does not describe.

Fix
  The trial was dropped. The model keeps one set of rejection parameters, fitted at 0.275 V, and
  its DC rejection within and above the hand-over is listed among what the model leaves out. The
  rejection record now holds the sweeps at 0.8 V beside those at 0.275 V, so the difference is
  recorded at every corner.
