Planted tail fault not caught: the loop deck's second operating point
======================================================================

With Cc at 1.10 times its area, the planted fault that draws the tail-bias diode with twice its
units was not caught in .ci/run on a fresh clone at commit b4f46c5: one of the eight loop runs of
the row ugb, at ss_cold and thr = 0.35 V, gave no value, so the row under the fault stood in error
rather than failed. Its other seven runs gave 9.16 to 13.39 MHz against 15 MHz.

Cause
  The loop deck ran ``op`` and then ``ac``, and the ac analysis searches for its own operating
  point again. Under the fault at ss_cold the first search failed gmin stepping and finished by
  source stepping; the second, which starts from the first one's solution, failed gmin and source
  stepping and then the transient operating point ("timestep too small"). The same deck without
  ``op`` converges there by source stepping, from zero.

Fix
  The loop deck runs ``ac`` alone, which finds its own operating point. On the unfaulted design
  the 82 loop figures at the four corners agree with those of the run with ``op`` within 0.04 %
  (``signoff sim signoff/clasp.toml loop --corner tt,ss_cold,ss_hot,ff_hot``), and a run takes
  about two thirds of the CPU time. With the fault, every run gives a value and the row misses at
  every corner, 9.16 MHz worst at ss_hot (``signoff run signoff/clasp.toml --only faults``, stopped
  after the five faulted runs had reported).
