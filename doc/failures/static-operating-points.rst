Separate operating points in the trim residual deck
===================================================

The residual deck of the trim bench took more than five minutes a sample at tt once it read the
offset before and after trim at every 50 mV from 0.2 to 0.8 V, which would have added some 150
CPU-minutes to the 30 samples.

Cause
  Every ``op`` starts from zero and takes about 6.5 s on the whole buffer, whatever the point
  (``rusage`` after each analysis of the deck), and the deck held 56 of them.

Fix
  Each code setting is one ``dc`` sweep of the threshold source from 0.2 V in 25 mV steps, whose
  points start from the last one, and the figures are read at their indices on that grid. The
  deck now holds 13 analyses. The printed errors agree with those of separate operating points to
  the sixth digit (untrimmed errors at 0.2 and 0.8 V, the table at code -32, mismatch sample of
  the nominal run at tt).
