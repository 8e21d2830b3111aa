Model rejection with a single zero
==================================

The first model carried the supply as an input-referred term that is flat at DC and rises from
one zero, fitted to the transistors' sweep up to 1 MHz. At tt it gave 34 dB at 1 MHz against the
transistors' 53 dB, and 14 dB against 23 dB at 10 MHz.

Cause
  The transistors' transfer from vdd to the line has three parts. The input-referred coupling rises
  from about 1 kHz and levels off near 100 kHz, a second path feeds vdd onto the output where the
  loop does not divide it, and the two cancel near 1.6 MHz. A single zero misses the level and the
  feed, and the fit of its zero was pulled to 2 kHz by the hump near 1 MHz.

Fix
  The input-referred coupling has a zero (psrr_rise) and a pole (psrr_level), and a band-pass feed
  (feed_gain, feed_peak) is added to the output drive. All five are fitted together on the complex
  sweep through the fitted loop gain, as the model combines them. The model then follows the
  transistors within about 1 dB from 10 Hz to 100 MHz at tt, away from the notch.
