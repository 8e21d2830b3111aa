Verilog-A model of clasp_buffer
===============================

model/clasp_buffer.va is a continuous-time Verilog-A model of clasp_buffer with the same ports in
the same order. It carries the offset, the loop gain with two poles, the supply rejection, the trim
DAC and trim mode, the output levels and current limits, and the decision latch. Its parameters are
fitted at each corner from short block runs of the transistors, and it carries the records that
are too long for transistors: the trim search over many seeds and the rejection sweeps.
``make model`` compiles it with OpenVAF into build/model/clasp_buffer.osdi.

Equations
---------

Every logic pin is read as a smooth level against half the supply, with vlogic = 20 mV:

.. math::

   b_k = \tfrac12\left(1 + \tanh\frac{V(c_k) - V_{dd}/2}{v_{logic}}\right)

and likewise m for ``trim`` and g for ``strobe``. The DAC correction is centred on code -1/2:

.. math::

   C = \mathrm{trim\_lsb}\,(16 b_4 + 8 b_3 + 4 b_2 + 2 b_1 + b_0 - 15.5)
       - \mathrm{trim\_msb}\,(b_5 - \tfrac12) - m\,\mathrm{trim\_half}

so that with the ideal weights (0.5 mV, 16 mV, 0.25 mV) it is (code + 0.5) x 0.5 mV in normal mode
and code x 0.5 mV in trim mode. Trim mode moves the inverting input from ``sense`` to ``thr``, and
the supply enters through an input-referred coupling H:

.. math::

   v_{inn} = V(sense) + m\,(V(thr) - V(sense))

   e = V(thr) - v_{inn} + \mathrm{vos} - C + H(s)\,(V_{dd} - \mathrm{vdd\_fit})

   H(s) = 10^{-\mathrm{psrr\_dc\_db}/20}\,\frac{1 + s/\omega_{rise}}{1 + s/\omega_{level}}

The amplifier is two real poles. The dominant-pole node x is clipped between drop_low and
vdd - drop_high by a soft conductance with a 1 mV knee, and y follows it through the second pole:

.. math::

   (1 + s/\omega_1)\,x = \mathrm{a0}\,e \qquad (1 + s/\omega_2)\,y = x

The output drives the line toward y plus a band-pass feed F from the supply, which the loop does
not see at its input, through gout = 1 S, with the class-AB current limits:

.. math::

   F(s) = \mathrm{feed\_gain}\,\frac{s/\omega_f}{(1 + s/\omega_f)^2}

   i_{line} = \begin{cases}
       \mathrm{isource}\tanh(i/\mathrm{isource}) & i > 0 \\
       \mathrm{isink}\tanh(i/\mathrm{isink}) & i \le 0
   \end{cases}
   \qquad i = g_{out}\,(y + F(s)(V_{dd} - \mathrm{vdd\_fit}) - V(line))

Sourced current is drawn from vdd and sunk current returns to vss. Closed through ``sense``, the
line then sits at a0 (thr + vos - C) / (1 + a0), and its transfer from the supply is
(H T + F) / (1 + T) with T the two-pole loop gain. The latch is a track-and-hold of the comparison:

.. math::

   \tau_{track}\,\frac{dh}{dt} = g\,(d - h) \qquad
   d = \tfrac12 V_{dd}\left(1 + \tanh\frac{V(line) - V(thr)}{v_{decide}}\right)

with ttrack = 1 ns and a leak of 1 s while ``strobe`` is low. ``cmp`` is h, driven as a voltage.
``ibias`` sinks its current into 50 kOhm. ``thr``, ``sense`` and the logic pins draw no current.
The model uses no event, timer, transition, delay or ``idtmod``, which OpenVAF compiles but does not
simulate correctly.

Parameters
----------

Each corner's parameters come from three ngspice runs of the transistors at that corner, made by
the model bench (clasp/model.py) through the kit header and the netlist that signoff supplies, with
thr = 0.275 V, 10 pF parallel with 10 kOhm and the bench sources of the other testbenches:

* the ac deck, with one buffer in series injection between ``line`` and ``sense`` (10 Hz to 1 GHz,
  40 points a decade) and one closed buffer with 1 V of AC on its own supply (10 Hz to 100 MHz, 20
  points a decade);
* the static deck, a closed buffer at codes -32, -1, 0 and +31 in normal mode and at -32 and +31 in
  trim mode, with a second closed buffer whose line is held 50 mV below and above ``thr`` by a
  voltage source.

clasp/fit.py fits them. The loop gain is fitted as a0 / ((1 + s/fp1)(1 + s/fp2)) by least squares
on its complex logarithm, weighted by a Gaussian of 0.2 decade about the unity-gain frequency, with
the first point holding the DC gain. The five rejection parameters are fitted together on the
complex transfer from vdd to the line, through the fitted loop gain. The DAC weights are a least
squares fit of the four corrections of the table, and vos is the mean line error at codes -1 and 0
with the closed loop's thr/(1 + a0) removed. The trim-only half step is taken as half the fitted
step, since it is one DAC unit against the two of a code step, and is not measured.

The values at tt below are from ``signoff sim signoff/clasp.toml model --corner tt -j 1`` in
``make record-rejection``. They are the defaults of the Verilog-A parameters. The parameters of all
four corners are in the rejection record (doc/records/rejection.md).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
     - tt
   * - a0, fp1, fp2
     - DC gain, dominant and non-dominant pole
     - ac deck, series injection
     - 12254, 2.277 kHz, 42.54 MHz
   * - vos
     - offset midway between codes -1 and 0
     - static deck, codes -1 and 0
     - -0.005 mV
   * - trim_lsb, trim_msb
     - weight of the lower five bits and of c5
     - static deck, codes -32, -1, 0, +31
     - 0.485 mV, 15.51 mV
   * - trim_half
     - half step added in trim mode
     - half of trim_lsb
     - 0.242 mV
   * - psrr_dc_db, psrr_rise, psrr_level
     - DC rejection, and the frequencies where the input-referred coupling rises and levels off
     - ac deck, supply
     - 89.2 dB, 1.07 kHz, 119 kHz
   * - feed_gain, feed_peak
     - band-pass feed from the supply onto the output
     - ac deck, supply
     - 0.342, 8.36 MHz
   * - vdd_fit
     - supply of the corner
     - corner
     - 1.2 V
   * - drop_high, drop_low
     - line below vdd and above vss in trim mode
     - static deck, trim mode at -32 and +31
     - 22.1 mV, 0.01 mV
   * - isource, isink
     - output current with the line held 50 mV low and high
     - static deck, forced line
     - 2.39 mA, 0.124 mA

The model card is written to model_card.txt in the bench's run folder.

Model bench
-----------

The bench ``model`` of signoff/clasp.toml runs the block runs, fits the parameters, runs the same ac
deck on the model and prints ugb_error_pct, the relative difference of the model's unity-gain
frequency from the transistors', beside both unity-gain frequencies, both phase margins and every
fitted parameter. It fails on any failed simulation or fit. The specification's row model_ugb holds
ugb_error_pct to 10 % at every corner.

The bench then runs the loop at thr = 0.8 V, where the NMOS pair carries the tail, on the
transistors and on the model fitted at 0.275 V, and prints ugb_top_error_pct, the difference
between the two. The project's row model_ugb_top holds it to 10 % at every corner. It is met, so
the model carries no hand-over between the pairs. The figures below are from ``signoff sim
signoff/clasp.toml model --corner ss_cold,tt,ss_hot,ff_hot -j 4`` on the tree of commit 5cecee1
with the static deck's swept current-limit points (committed next), on the schematic blocks with
the extracted core (6 min 37 s).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - ugb_error_pct
     - Phase margin, transistors and model (deg)
     - Transistors at 0.8 V (MHz)
     - ugb_top_error_pct
   * - tt
     - 24.08
     - 24.24
     - 0.67
     - 60.51, 60.24
     - 24.48
     - 1.0
   * - ss_cold
     - 25.63
     - 25.80
     - 0.65
     - 61.71, 61.45
     - 24.86
     - 3.7
   * - ss_hot
     - 18.14
     - 18.25
     - 0.59
     - 63.85, 63.62
     - 17.93
     - 1.8
   * - ff_hot
     - 21.50
     - 21.63
     - 0.60
     - 59.30, 59.00
     - 22.81
     - 5.2

At ff_hot the NMOS pair gives 8.4 % more gm at 0.8 V than the PMOS pair at 0.275 V (the hand-over
record), which is most of the 5.2 %.

At ss_cold three operating points of the static deck (the trim table's codes) fall back to
ngspice's transient operating point, which finishes each of them, and the run takes about five
minutes against under one at the other corners. The forced copy of the buffer is swept from
``thr`` to each current-limit point and returned to ``thr`` after them, because taken at once
those points failed there (the operating-point-convergence failure note).

The model is loaded by ``pre_osdi`` at the head of the ``.control`` section of its own decks
(clasp.ngspice.Model and preload). Only the model bench and the records use it, whereas the
configuration's [spice] osdi key would load it into every simulation and make every bench depend
on ``make model``.

Records
-------

``make record-trim`` runs the production search on the model with clasp_sar by d_cosim over 200
seeds of untrimmed offset at tt (about 20 minutes with two ngspice runs side by side), and ``make
record-rejection`` the model's rejection beside the transistors' at each corner. Both write
doc/records only from complete runs and stop with an error otherwise. The results are in
doc/records/trim.md and doc/records/rejection.md. In the trim record no search ends at a rail and
none misses the specification's 0.8 mV, and the residual stays within the rounding of half a step.
In the rejection record (tree of commit 0aad3a5) the model follows the transistors within 0.1 dB
at DC and within 4.9 dB at every corner from 10 Hz to 100 MHz. The largest differences lie at the
notch near 1.3 MHz at ss_cold (4.9 dB) and at 100 MHz (up to 4.3 dB at ss_hot).

What the model leaves out
-------------------------

* Temperature and supply dependence within a corner. The parameters belong to the corner they were
  fitted at.
* Mismatch other than vos. The offset's dependence on thr is only the loop's thr/(1 + a0), and the
  DAC's nonlinearity is only the weight of c5 against the lower bits.
* Slewing inside the amplifier. Large steps are limited only by the output currents.
* The sink current of the class-AB drive during an edge. isink is the DC figure with ``gn`` held by
  Rq, about the quiescent current, while Cq lets the output NMOS sink more for a few hundred
  nanoseconds.
* The relaxation of ``gn`` after each compare clock, and the supply current peak that goes with it.
* The depth of the rejection's notch between 1 and 2 MHz, where the model differs from the
  transistors by up to 4.9 dB (ss_cold).
* Noise, the supply current, and the latch's own offset and decision time.
