Verilog-A model of clasp_buffer
===============================

model/clasp_buffer.va is a continuous-time Verilog-A model of clasp_buffer with the same ports in
the same order. It carries the offsets of both input pairs and the hand-over between them, the loop
gain with two poles, the supply rejection, both trim DACs and trim mode, the output levels and
current limits, and the decision latch. Its parameters are fitted at each corner from short block
runs of the transistors, and it carries the records that are too long for transistors: the trim
search over many seeds and the rejection sweeps. ``make model`` compiles it with OpenVAF into
build/model/clasp_buffer.osdi.

Equations
---------

Every logic pin is read as a smooth level against half the supply, with vlogic = 20 mV:

.. math::

   b_k = \tfrac12\left(1 + \tanh\frac{V(c_k) - V_{dd}/2}{v_{logic}}\right)

and likewise :math:`b_{n,k}` for ``n0`` to ``n5``, m for ``trim`` and g for ``strobe``. Each DAC's
correction is centred on code -1/2:

.. math::

   C_p = \mathrm{trim\_lsb}\,(16 b_4 + 8 b_3 + 4 b_2 + 2 b_1 + b_0 - 15.5)
       - \mathrm{trim\_msb}\,(b_5 - \tfrac12) - m\,\mathrm{trim\_half}

   C_n = \mathrm{trim\_lsb\_n}\,(16 b_{n,4} + 8 b_{n,3} + 4 b_{n,2} + 2 b_{n,1} + b_{n,0} - 15.5)
       - \mathrm{trim\_msb\_n}\,(b_{n,5} - \tfrac12) - m\,\mathrm{trim\_half\_n}

so that with the ideal weights (0.5 mV, 16 mV, 0.25 mV) each is (code + 0.5) x 0.5 mV in normal
mode and code x 0.5 mV in trim mode. The hand-over is the PMOS pair's share of the input gm, a
logistic function of ``thr``:

.. math::

   \sigma = \frac{1}{1 + \exp\left((V(thr) - \mathrm{handover\_mid}) / \mathrm{handover\_width}\right)}

Each pair's offset and DAC count by that pair's share, and the loop gain follows the summed gm:

.. math::

   v_{os} = \sigma\,(\mathrm{vos} - C_p) + (1 - \sigma)\,(\mathrm{vos\_n} - C_n)
   \qquad A = \mathrm{a0}\,(\sigma + \mathrm{gm\_ratio}\,(1 - \sigma))

The DAC weights follow from the circuit. Each DAC's output passes a steering pair that copies the
PMOS pair's share of the tail current (or the rest, for the NMOS DAC), and the correction current
is referred to the input through the summed gm. In weak inversion, where each pair's gm follows its
current, that makes each correction count by its pair's share of gm, the weight of its offset.
Trim mode moves the inverting input from ``sense`` to ``thr``, and the supply enters through an
input-referred coupling H:

.. math::

   v_{inn} = V(sense) + m\,(V(thr) - V(sense))

   e = V(thr) - v_{inn} + v_{os} + H(s)\,(V_{dd} - \mathrm{vdd\_fit})

   H(s) = 10^{-\mathrm{psrr\_dc\_db}/20}\,\frac{1 + s/\omega_{rise}}{1 + s/\omega_{level}}

The amplifier is two real poles. The dominant-pole node x is clipped between drop_low and
vdd - drop_high by a soft conductance with a 1 mV knee, and y follows it through the second pole:

.. math::

   (1 + s/\omega_1)\,x = A\,e \qquad (1 + s/\omega_2)\,y = x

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
line then sits at A (thr + v_os) / (1 + A), and its transfer from the supply is (H T + F) / (1 + T)
with T the two-pole loop gain. The latch is a track-and-hold of the comparison:

.. math::

   \tau_{track}\,\frac{dh}{dt} = g\,(d - h) \qquad
   d = \tfrac12 V_{dd}\left(1 + \tanh\frac{V(line) - V(thr)}{v_{decide}}\right)

with ttrack = 1 ns and a leak of 1 s while ``strobe`` is low. ``cmp`` is h, driven as a voltage.
``ibias`` sinks its current into 50 kOhm. ``thr``, ``sense`` and the logic pins draw no current.
The model uses no event, timer, transition, delay or ``idtmod``, which OpenVAF compiles but does not
simulate correctly.

Parameters
----------

Each corner's parameters come from four ngspice runs of the transistors at that corner, made by
the model bench (clasp/model.py) through the kit header and the netlist that signoff supplies, with
10 pF parallel with 10 kOhm and the bench sources of the other testbenches:

* the ac deck at thr = 0.275 V, with one buffer in series injection between ``line`` and ``sense``
  (10 Hz to 1 GHz, 40 points a decade) and one closed buffer with 1 V of AC on its own supply
  (10 Hz to 100 MHz, 20 points a decade);
* the same ac deck at thr = 0.8 V, which the model bench compares with the model and the rejection
  record records, and which sets no parameter;
* the static deck at thr = 0.275 V, a closed buffer at PMOS codes -32, -1, 0 and +31 in normal mode
  and at -32 and +31 in trim mode, with the NMOS code at 0, and a second closed buffer whose line is
  held 50 mV below and above ``thr`` by a voltage source;
* the hand-over deck, one DC sweep of a closed buffer with both codes at 0, first of ``thr`` from
  0.2 to 0.8 V in 25 mV steps, then of the NMOS code through 0, +31, -1 and -32 at 0.8 V with the
  PMOS code at 0, one code a step. It saves the gm of every device of both input pairs.

The runs go two at a time, the static deck beside the other three.

clasp/fit.py fits them. The loop gain at 0.275 V is fitted as a0 / ((1 + s/fp1)(1 + s/fp2)) by
least squares on its complex logarithm, weighted by a Gaussian of 0.2 decade about the unity-gain
frequency, with the first point holding the DC gain. The five rejection parameters are fitted
together on the complex transfer from vdd to the line at 0.275 V, through the fitted loop gain.

Each pair's gm in the hand-over deck is the summed gm of its devices over two, as in the hand-over
bench, and the logistic share is fitted to gm_p / (gm_p + gm_n) from 0.2 to 0.8 V by least squares.
The bench prints the largest difference between the two as share_error_pct. gm_ratio is the
value that gives the change of the summed gm from 0.275 to 0.8 V through the fitted share, and a0
is the fitted DC gain divided by sigma + gm_ratio (1 - sigma) at 0.275 V, so that the model's loop
at 0.275 V is the fitted one.

The two trim tables are read together. Each gives an offset (the mean line error at codes -1 and 0,
with the closed loop's thr/(1 + A) removed) and two weights by least squares over its four codes,
all with the model's loop gain A at its threshold. The weights are those of its own pair times that
pair's share, so they are divided by it. The offset holds both pairs' offsets and the other pair's
correction at code 0, each by its share, so the two offsets are solved from both tables at once. The
share of the other pair is at most 5 % at 0.275 V (ss_hot) and 0.15 % at 0.8 V (ff_hot). Each
trim-only half step is taken as half of its DAC's fitted step, since it is one DAC unit against the two
of a code step, and is not measured.

The values at tt below are from the model bench in .ci/run on a fresh clone at commit b4f46c5, and
they are the defaults of the Verilog-A parameters. The
rejection record (doc/records/rejection.md) lists every parameter at the four corners of its own
run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
     - tt
   * - a0, fp1, fp2
     - DC gain with the PMOS pair alone, dominant and non-dominant pole
     - ac deck at 0.275 V, series injection; hand-over deck
     - 12253, 2.057 kHz, 44.12 MHz
   * - vos, vos_n
     - offset of the PMOS and of the NMOS pair, midway between codes -1 and 0
     - static deck, codes -1 and 0; hand-over deck, NMOS codes -1 and 0
     - -0.005 mV, -0.034 mV
   * - trim_lsb, trim_msb
     - weight of c4 to c0 and of c5
     - static deck, codes -32, -1, 0, +31
     - 0.486 mV, 15.55 mV
   * - trim_lsb_n, trim_msb_n
     - weight of n4 to n0 and of n5
     - hand-over deck, NMOS codes -32, -1, 0, +31
     - 0.481 mV, 15.37 mV
   * - trim_half, trim_half_n
     - half step added by each DAC in trim mode
     - half of trim_lsb and trim_lsb_n
     - 0.243 mV, 0.240 mV
   * - handover_mid, handover_width
     - threshold where each pair has half of the gm, and the width of the logistic
     - hand-over deck, thr sweep
     - 0.4525 V, 36.2 mV
   * - gm_ratio
     - gm with the NMOS pair alone against the PMOS pair alone
     - hand-over deck, thr sweep
     - 1.027
   * - psrr_dc_db, psrr_rise, psrr_level
     - DC rejection, and the frequencies where the input-referred coupling rises and levels off
     - ac deck at 0.275 V, supply
     - 89.4 dB, 1.04 kHz, 126 kHz
   * - feed_gain, feed_peak
     - band-pass feed from the supply onto the output
     - ac deck at 0.275 V, supply
     - 0.319, 7.58 MHz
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

The model card is written to model_card.txt in the bench's run folder, and the swept and fitted
shares to share.csv.

.. list-table:: Hand-over parameters at each corner
   :header-rows: 1

   * - Corner
     - vos (mV)
     - vos_n (mV)
     - trim_lsb (mV)
     - trim_lsb_n (mV)
     - trim_msb_n (mV)
     - handover_mid (V)
     - handover_width (mV)
     - gm_ratio
     - share_error_pct
   * - tt
     - -0.005
     - -0.034
     - 0.486
     - 0.481
     - 15.37
     - 0.4525
     - 36.2
     - 1.027
     - 0.51
   * - ss_cold
     - -0.016
     - -0.044
     - 0.416
     - 0.429
     - 13.71
     - 0.4108
     - 30.0
     - 0.984
     - 0.52
   * - ss_hot
     - 0.009
     - -0.040
     - 0.593
     - 0.604
     - 19.31
     - 0.4077
     - 45.4
     - 1.010
     - 0.48
   * - ff_hot
     - 0.032
     - -0.010
     - 0.601
     - 0.570
     - 18.23
     - 0.4923
     - 47.0
     - 1.070
     - 0.64

Model bench
-----------

The bench ``model`` of signoff/clasp.toml runs the block runs, fits the parameters, runs the ac
deck on the model at 0.275 and at 0.8 V, and prints ugb_error_pct and ugb_top_error_pct, the
relative difference of the model's unity-gain frequency from the transistors' at each threshold,
beside both unity-gain frequencies at each, both phase margins at 0.275 V, share_error_pct and every
fitted parameter. It fails on any failed simulation or fit. The specification's row model_ugb holds
ugb_error_pct to 10 % at every corner, and the project's row model_ugb_top holds ugb_top_error_pct
to 10 % at every corner. The figures below are from the model bench in .ci/run on a fresh clone
at commit b4f46c5, on the schematic blocks with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - ugb_error_pct
     - Phase margin, transistors and model (deg)
     - Transistors at 0.8 V (MHz)
     - Model at 0.8 V (MHz)
     - ugb_top_error_pct
   * - tt
     - 22.32
     - 22.46
     - 0.67
     - 63.12, 62.94
     - 22.60
     - 22.95
     - 1.55
   * - ss_cold
     - 23.71
     - 23.86
     - 0.65
     - 64.26, 64.09
     - 22.92
     - 23.53
     - 2.69
   * - ss_hot
     - 16.75
     - 16.85
     - 0.59
     - 66.25, 66.11
     - 16.51
     - 16.99
     - 2.89
   * - ff_hot
     - 19.97
     - 20.09
     - 0.59
     - 62.00, 61.78
     - 21.12
     - 21.21
     - 0.40

At 0.8 V the model's loop gain follows the summed gm through gm_ratio, which takes most of the
difference at ff_hot, where the NMOS pair gives 7 % more gm than the PMOS pair. At ss_cold and
ss_hot the transistors' unity-gain frequency falls by 1.5 to 3.3 % from 0.275 to 0.8 V while the
summed gm changes by -1.6 and +1.0 %.

A run takes 3.0 (ff_hot) to 6.6 (ss_cold) CPU-minutes, about 4.5 on average, and 2 to 4 minutes
of wall time. The static deck takes most of it, since each of its operating points starts from
scratch and needs gmin stepping. The hand-over deck takes 20 to 35 s, because each of its
points starts from the last. The ac decks compute their own operating point, so they run no
separate one.

At ss_cold the static deck's forced copy of the buffer is swept from ``thr`` to each current-limit
point and returned to ``thr`` after them, because taken at once those points failed there (the
operating-point-convergence failure note). The hand-over deck steps each NMOS code at full pin
levels, because walked through the kit buffers' threshold it stopped at ss_cold (the
model-code-walk failure note).

The model is loaded by ``pre_osdi`` at the head of the ``.control`` section of its own decks
(clasp.ngspice.Model and preload). Only the model bench and the records use it, whereas the
configuration's [spice] osdi key would load it into every simulation and make every bench depend
on ``make model``.

Records
-------

``make record-trim`` runs the production search on the model with clasp_sar by d_cosim over 200
seeds of untrimmed offset at tt (about 20 minutes with two ngspice runs side by side), and ``make
record-rejection`` the model's rejection beside the transistors' at each corner, at thr = 0.275 V
and at 0.8 V, from the model bench's ac decks. Both write doc/records only from complete runs and
stop with an error otherwise. The results are in doc/records/trim.md and doc/records/rejection.md,
and the rejection sweeps in rejection.csv (0.275 V) and rejection_top.csv (0.8 V). In the trim
record no search ends at a rail and none misses the specification's 0.8 mV, and the residual stays
within the rounding of half a step. In the rejection record (tree of commit 0aad3a5, 0.275 V only)
the model follows the transistors within 0.1 dB at DC and within 4.9 dB at every corner from 10 Hz
to 100 MHz. The largest differences lie at the notch near 1.3 MHz at ss_cold (4.9 dB) and at 100
MHz (up to 4.3 dB at ss_hot). That record has not been made again with the sweeps at 0.8 V.

At 0.8 V, in the model bench runs above, the model keeps its DC rejection of 0.275 V while the
transistors' is lower (76.2 against 89.4 dB at tt, 70.9 against 91.4 dB at ss_hot), and the two
meet near 30 kHz. At 1 MHz they agree within 1.9 dB at every corner. Up to 100 MHz the difference
reaches 7.8 dB (ss_hot, 100 MHz), and between 50 and 80 MHz the transistors' transfer has a notch
at 0.8 V, where they reject up to 26 dB more than the model (tt, 71 MHz).

What the model leaves out
-------------------------

* Temperature and supply dependence within a corner. The parameters belong to the corner they were
  fitted at.
* Mismatch other than vos and vos_n. The offset's dependence on thr is only the loop's
  thr/(1 + A) and the blend of the two offsets, and each DAC's nonlinearity is only the weight of
  its sign bit against the lower bits.
* The bump of the summed gm within the hand-over (up to 8.4 % at ff_hot in the hand-over record).
  The model's loop gain only blends its values at the two ends.
* The fall of the DC rejection within and above the hand-over (to 70.9 dB at ss_hot and 0.8 V).
  ``vsw`` is three eighths of the supply, so in the hand-over the split itself moves with the
  supply, and the transistors' DC coupling does not follow the share of gm (the
  model-rejection-blend failure note). The model's rejection is the fit at 0.275 V at every
  threshold.
* The phase margin at 0.8 V, which the transistors raise by about 6 deg at tt while the model keeps
  fp2.
* Slewing inside the amplifier. Large steps are limited only by the output currents.
* The sink current of the class-AB drive during an edge. isink is the DC figure with ``gn`` held by
  Rq, about the quiescent current, while Cq lets the output NMOS sink more for a few hundred
  nanoseconds.
* The relaxation of ``gn`` after each compare clock, and the supply current peak that goes with it.
* The depth of the rejection's notch between 1 and 2 MHz, where the model differs from the
  transistors by up to 4.9 dB (ss_cold).
* Noise, the supply current, and the latch's own offset and decision time.
