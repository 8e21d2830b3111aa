Headroom of the replica drain pairs at the range ends
=====================================================

In the first sizing of the complementary amplifier (PMOS pair 4 um / 1 um, PMOS mirrors
2 um / 0.5 um) the NMOS pair kept 21 mV over its saturation voltage with the line at 0.8 V at
ss_hot, and the PMOS pair's line input 20 mV at 0.2 V at ss_hot, against the 50 mV of the
architecture's headroom rule.

Cause
  The NMOS pair's drains sit one PMOS diode voltage below vdd, and its sources one gate-source
  voltage below the line, which is smallest when hot. The PMOS pair's line input has its drain on
  ``rep_gate``, which the replica sets near 0.45 V, while its source follows the line.

Fix
  The PMOS mirrors were widened to 4 um / 0.5 um, which lowers their diode voltage, and the PMOS
  pair was given a lower aspect ratio (3 um / 2.1 um), which raises its source. Since the NMOS pair
  takes over above about 0.45 V, the PMOS pair no longer needs a low source-gate voltage. Every
  device of the amplifier now keeps at least 56 mV at the four corners, except each pair's tail at
  the end of the range where the other pair holds the loop.
