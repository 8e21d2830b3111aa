Replica cascode out of room above 0.65 V
========================================

With the complementary replica amplifier in place, the loop bench's buffer-pole instance read an
extra low-frequency path from the line to ``fold_a`` at thr = 0.65 and 0.8 V, and the operating
point at ss_cold and 0.8 V put the replica's PMOS cascode 78 mV into triode (126 mV at ss_hot).

Cause
  The replica took its 10 uA from a PMOS source in clasp_bias on ``vbp`` through a PMOS cascode on
  ``vcp``, with its drain at the line. Above about 0.65 V at 1.08 V a source and a cascode cannot
  both stay in saturation, and the cascode in triode passed the line's swing to ``irep``, and from
  there through the source's gate capacitance to ``vbp``, which feeds the tail, the cascode gate
  ``vcn`` and the folding sinks. Its own gate capacitance coupled the line into ``vcp`` as well.
  With ``vbp`` and ``vcp`` held in a copy of the deck, the extra path went away.

Fix
  clasp_bias now sinks 10 uA from ``irep`` through a cascoded NMOS copy of the reference, and the
  core mirrors it with a local PMOS diode and source of 8.8 um by 0.5 um onto the replica drain.
  The line's swing reaches only that diode's gate, a low impedance, and no shared bias line. The
  source keeps its margin at 0.8 V and 1.08 V.
