NMOS pair's search at a rail at ss_cold
=======================================

In the macro run at ss_cold both samples ended the NMOS pair's search at code -32 and left the
line 11.2 to 13.7 mV above thr = 0.8 V, while tt, ss_hot and ff_hot found codes of -6 to 0 and
left -0.20 to +0.33 mV (``signoff sim signoff/clasp.toml macro``, tree of commit b764a76). The line
error at 0.275 V and the hold rows are met at every corner, but after the search at ss_cold the
line error at the top of 0.2 to 0.35 V fails 0.8 mV too: at 1.08 V the NMOS pair already carries
part of the tail there, so its code moves the line.

Cause
  The decision latch of clasp_mode has a PMOS-input preamplifier. At 1.08 V and -20 C its tail
  has no room with its inputs at 0.8 V, so its decisions there do not follow the sign of the
  line error and the search walks to a rail. At tt the same latch still decides, and the trim
  bench's searches at 0.8 V found codes of -13 to +16 over its 30 samples.

Fix
  Not made. A latch that compares ``line`` with ``thr`` over 0.2 to 0.8 V at every corner
  (a complementary preamplifier) stands in signoff/pending as latch_wide_range, with the macro
  row at 0.8 V at ss_cold.
