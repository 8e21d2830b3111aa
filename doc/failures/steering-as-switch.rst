Steering pairs read as the current switch
=========================================

With the second trim DAC in place, the hand-over bench printed a gap of 7.7 % (PMOS pair's DAC)
and 8.7 % (NMOS pair's DAC) between each DAC's passed share and its pair's share of the tail at tt,
and put the pair's own half-way point 15 mV below the steering pairs'
(``signoff sim signoff/clasp.toml handover --corner tt --schematic``, tree of commit 78a2a70
before the fix).

Cause
  The bench finds the current switch as every PMOS whose gate is ``vsw``. The dump device of the
  PMOS pair's DAC and the pass device of the NMOS pair's DAC also have their gates on ``vsw``, so
  their currents were added to the switch current, and the tail split was read wrong by up to
  2.8 uA.

Fix
  The input devices are taken from the core alone (``xcore`` in their path), and the steering
  devices are found by their own names in each DAC. The gap is then 1.5 % at tt and at most 1.9 %
  (ss_cold) at the four corners, against the 3 % budget of the blend error (same command at
  tt, ss_cold, ss_hot and ff_hot).
