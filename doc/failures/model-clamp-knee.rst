Model output level below its clip
=================================

In trim mode at code -32 the model's line stopped at 1.164 V, 16 mV below the clip level of
1.18 V that its parameters asked for.

Cause
  The clip is a soft conductance on the dominant-pole node, a softplus with a 5 mV knee. The node is
  driven by a0 times a 17 mV error, so the clamp balances that drive while still well inside its
  knee, and the level depends on the drive.

Fix
  The knee is 1 mV, which leaves the level within a few millivolts of the clip for any drive that
  the search gives. tests/test_model_va.py holds both rails within 5 mV.
