Trim step against gm1
=====================

With itrim at 2.4 uA from the plan, the closed-loop correction at code +31 was 9.6 mV instead of
15.75 mV in the first trim runs, and after the bias was corrected it was 18.5 mV.

Cause
  The step is 2 itrim/(64 gm1). The plan's 2.4 uA assumes gm1 = 150 uS, while the input pair runs
  near 165 to 185 uS to keep the unity-gain frequency above 15 MHz at ss_hot. The first cut also drew
  the trim sink in a narrow finger, whose current per unit width is lower.

Fix
  The trim sink is two of the seven reference units, cascoded, and gives 2.86 uA, which puts the
  step at 0.5 mV and both ends within 0.35 mV of 15.75 mV at tt (``signoff sim signoff/clasp.toml
  trim --corner tt --samples 4``, schematic). The rows trim_step_mean, trim_step_carry,
  trim_span_low and trim_span_high hold the step and span to the trim-code table.
