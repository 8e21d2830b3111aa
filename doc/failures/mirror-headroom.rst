Mirror and folding-node headroom at ff_hot
==========================================

The first operating-point listing put ``gp`` at 0.925 V at ff_hot with thr = 0.2 V, above its window
(0.891 V), with both mirror cascodes in triode. The input pair had 0.10 V across it, 51 mV short of
its saturation voltage, and the bias cascodes of the reference were in triode.

Cause
  The output PMOS needed only 0.395 V of source-gate voltage at ff_hot. The low-voltage cascode
  mirror fits only while the mirror's source-gate voltage exceeds both saturation voltages with their
  margins, and a diode-made ``vcp`` did not track that. The folding nodes followed ``vcn`` from a
  long narrow diode, which rose at ff_hot.

Fix
  The output PMOS was narrowed to 36 um (source-gate voltage 0.44 V at ff_hot). The mirror cascodes
  were widened to 158 um to bring their saturation voltage to 0.15 V, and ``vcp`` is now a
  replica of the mirror cascode under a 28 kOhm rppd drop, which holds about 0.26 V across the
  mirror at every corner. ``vcn`` is a cascode replica over a 31 kOhm rppd drop, which holds the
  folding nodes near 0.28 V. The reference cascodes were removed. The listing after the fix is in
  the operating-point section of the datasheet.
