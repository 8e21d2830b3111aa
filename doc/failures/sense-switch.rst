Sense switch above 0.5 V
========================

With the threshold range widened to 0.8 V, the 2 um transmission gate between ``sense`` and
``inn`` reached 47 kOhm at 0.56 V and ss_cold (mode_sense bench, schematic of clasp_mode). With
120 fF of input gates on ``inn`` its pole fell to 24 MHz, on the unity-gain frequency, and it took
45 deg of phase at 24 MHz. At tt the gate peaked at 3.7 kOhm (0.65 V, pole 314 MHz) and at ss_hot
at 9.1 kOhm (0.57 V, pole 126 MHz).

Cause
  At 1.08 V and -20 C neither device of the gate is well on between 0.5 and 0.65 V. The NMOS has
  about 0.5 V of gate drive with its source raised above the substrate, the PMOS about 0.55 V
  with its source below its well, and both thresholds rise at the slow, cold corner.

Fix
  Every input switch (the sense and thr gates and the dummy on ``inp``) is 80 um by 0.13 um in 20
  fingers, and the trim inverter driving them is four times wider. The mode_sense bench, with
  120 fF on ``inn`` and the switches' own capacitance included, gives:

  =======  =====================  ===========  =================
  Corner   worst on-resistance    lowest pole  phase at 24 MHz
  =======  =====================  ===========  =================
  tt       84 Ohm at 0.65 V       5.8 GHz      0.25 deg
  ss_cold  941 Ohm at 0.56 V      502 MHz      2.63 deg
  ss_hot   198 Ohm at 0.6 V       2.3 GHz      0.59 deg
  ff_hot   33 Ohm at 0.8 V        15 GHz       0.10 deg
  =======  =====================  ===========  =================

  The pole stays 20 times above the unity-gain frequency over 0.2 to 0.8 V. Widening further
  brings little, because the switches' own capacitance on ``inn`` grows with them (96 um gives
  546 MHz). Equal NMOS and PMOS widths keep the gate feedthrough of the two devices cancelling at
  the trim edges, and the thr gate and the dummy stay the size of the sense gate, so ``inp`` and
  ``inn`` carry the same capacitance and switch charge.

  The larger switches have three side effects. Their junctions leak about 1 nA at 105 C, which
  across the loop bench's 1 GOhm DC closure pulled ``sense2`` to 0.89 V and railed the
  buffer-pole instance (ratio read as 6.94 at ss_hot), so that resistor is now 1 MOhm. The step
  on ``inn`` at the trim edges grows from 15 and 31 mV to 92 and 302 mV on the mode_switches
  bench's 40 fF, because the two devices of a gate switch a few hundred picoseconds apart. It
  decays through the closed gate within nanoseconds, and the trim rows at tt (5 samples) give the
  same codes and residuals as before. The latch offset of the mode bench moves by one 0.5 mV step
  in 11 of 20 samples (mean 0.33 mV, sigma 3.29 mV, against 0.02 and 3.28 mV).
