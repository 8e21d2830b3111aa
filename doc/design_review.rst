Design review
=============

The plan was broken by concrete cases before any circuit was designed, and again by a second
reading of the plan and the specification. The table keeps each case that held, its severity, the
fix, and the run or row that now covers it. Status is that of ``make check`` in .ci/run on a fresh
clone at commit 680f36d (commit 6ef667e for W2, 974c5ac for W6), which runs ``signoff run`` on signoff/clasp_core.toml and
signoff/clasp.toml. There every row
simulates clasp_core as its extracted layout (capacitance only) and clasp_bias, clasp_trim and
clasp_mode as schematics, at the four corners. Rows that name another run take their status from
it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A search clocked at 50 kHz with an inverter on the line resolves only 0.35 to 0.5 mV per
       decision, because reversing a decision moves about 1 pC through Cq, and the first decision
       is biased.
     - high
     - A settle clock with the loop closed and a compare clock from that linear start for every
       bit, a PMOS-input clocked latch fired in the middle of the compare clock, and one trim-only
       DAC unit that shifts the compared levels by half a step.
     - Rows offset_trimmed (30 samples) and function_typical, met.
   * - R2
     - At ff_hot with cap bcs the buffer-pole ratio reaches only 4.9 to 5.5 with gmc = 0.9 mS.
     - high
     - Cascodes at 2 x 60 uA near weak inversion, the DAC behind one cascode per side.
     - Row buffer_pole at every corner and both thresholds, met (6.0 to 6.6).
   * - R3
     - With series injection the input device on the fold_a side adds its own current, so
       v(fold_a)/v(line) misreads the buffer pole.
     - high
     - A second instance with the inputs at AC ground and the line driven through 1 F. The
       transistor runs showed that ``gp`` must be held at AC ground there too, because a finite
       cascode gain adds Z(gp)/(gms ro) to the source impedance.
     - Row buffer_pole, met. The operating-point listing prints gms at tt.
   * - R4
     - At ff_hot ``gp`` rises to 0.97 V, into the mirror's triode region.
     - high
     - Low-voltage cascode mirror with a replica-set ``vcp`` 0.28 V below vdd, wide mirror
       cascodes, output PMOS at 0.44 V source-gate voltage at ff_hot.
     - Operating-point listing at ss_cold and ff_hot, ``gp`` at 0.83 to 0.88 of its window at
       ff_hot. Loop, psrr and kick rows at ff_hot, met.
   * - R5
     - Wired straight, the binary groups put code -1 at +15.75 mV and code 0 at -15.75 mV.
     - high
     - c5 inverted inside clasp_trim.
     - The trim bench prints the correction at codes -32, -1, 0 and +31. Rows trim_step_carry,
       trim_span_low and trim_span_high, met.
   * - R6
     - At ff_hot and thr = 0.2 V the input pair has 0 to 30 mV of margin.
     - medium
     - Folding nodes set by a resistor drop under a cascode replica, near 0.28 V.
     - Operating-point listing at ff_hot, thr = 0.2 V: 65 mV of margin. Row offset_trimmed across
       the thresholds, met.
   * - R7
     - A slow decision edge reaches the register at mid-level, so the register latches an unknown.
     - medium
     - The latch of R1 resolves in 4 to 7 ns and ``cmp`` is taken at the next rising edge.
     - Trim and macro benches, met. The logic bench with a random comparator is not built yet
       (listed).
   * - R8
     - With a constant itrim the step grows about 25 % from 27 to 105 C.
     - medium, stretch
     - Drift budgeted. The tracking itrim is not built.
     - Stretch row offset_trimmed_ends, printed.
   * - R9
     - A plain replica diode makes Iq 30 to 50 % low at thr = 0.2 V.
     - low
     - The replica drain is held at the line by an amplifier (case C3).
     - Rows supply_current, quiescent_current and phase_margin at both thresholds, met.
   * - S1
     - No row holds bandwidth, rejection and kick recovery on the extracted layout, so layout
       parasitics could take the bandwidth under 15 MHz with every row green.
     - high
     - clasp_core is drawn, and signoff/clasp.toml lists it with its layout, so every row of the
       specification runs on clasp_buffer with the extracted core, at all four corners and both
       thresholds, against the same limits. signoff/clasp_core.toml holds the core's DRC, LVS and
       the locked loop row on its own.
     - Every row met on the extraction (README, Results).
   * - S2
     - A DAC 40 % low in current (0.3 mV step, 9.5 mV span) passes every row, because 30 samples
       never reach the outer codes and the macro's 3 mV limit accepts an untrimmed offset.
     - high
     - The trim bench measures the closed-loop correction at codes -32, -1, 0 and +31 at 27 C,
       and rows hold the mean step to 0.5 mV within 10 %, the major-carry step within half a
       step, and both ends to 15.75 mV within 10 %. The macro bench holds its trimmed offset to
       0.8 mV and requires ``done``.
     - Rows trim_step_mean, trim_step_carry, trim_span_low, trim_span_high, macro_trim_done and
       macro_trimmed_offset, met.
   * - C1
     - The DC loop gain is 52 to 58 dB, so the gain error thr/A of 0.3 to 0.75 mV moves with corner
       and is spent from the residual offset and its temperature ends.
     - high
     - Both folding cascodes are regulated. PMOS followers lift fold_a, fold_b and a cascode
       replica fold_ref by about 0.4 V into NMOS pairs whose outputs drive the cascode gates, each
       held above the boosters' bandwidth by a 6 um by 6 um gate capacitor. The two boosters share
       one reference side, so the drain of that side, which follows vdd, moves both folding nodes
       alike. The replica amplifier of C3 makes the output NMOS a current source at DC, so the
       second stage's gain is set by the output PMOS and the load. Three boosters were tried, as
       the failure notes "Booster headroom at ss_cold", "Cascode gate following fold_a" and "DC
       supply rejection through the booster" describe.
     - Project row dc_gain (at least 70 dB) at every corner and both thresholds: 73.5 to 83.6
       dB, met. Stretch rows psrr_dc 83.9 to 94.6 dB and offset_trimmed_ends at most 1.25 mV,
       both met (62 dB and 1.55 mV before).
   * - C2
     - The bias mirrors are simple, with one NMOS narrowed (5.6 um against 6 um) to offset
       channel-length modulation at one operating point, so the tail, sink, replica and trim
       currents move with supply and corner (tail bias 9.44 to 10.36 uA, trim reference 2.48 to
       3.13 uA over the four corners in the listing of the simple mirrors).
     - medium
     - A diode-connected cascode stack under ``ibias`` biases cascoded NMOS mirrors of whole
       reference units, and ``vcp`` biases the cascode of the ``vbn`` source. The ``vcp`` sink
       and the ``vcn`` and ``irep`` sources stay simple for lack of room at ss_cold, as do the
       vbp and vbn mirrors of the drawn core. The operating-point listing names each with the
       voltage that stops it.
     - ``make oplist``: every device of clasp_bias keeps 58 mV or more at ss_cold and ff_hot.
       With the ss_hot listing, the tail bias stays within 9.88 to 10.01 uA and the trim
       reference within 2.82 to 2.86 uA. Rows quiescent_current, supply_current and the trim
       rows, met. The branches left simple are in the operating-point listing, section Bias
       network.
   * - C3
     - The replica sits at 1 mV of saturation margin at ff_hot with its drain at 0.15 to 0.17 V,
       below the line, so Iq is 25 % high and does not track the line.
     - medium
     - A PMOS-input amplifier compares the replica drain with the line and drives the replica gate,
       and a PMOS cascode on ``vcp`` keeps the line's swing off ``irep`` and ``vbp``. The replica
       and the output NMOS share all three terminal voltages.
     - Quiescent bench (output NMOS current from a transient), project row quiescent_current (120
       to 180 uA, 15 times the 10 uA replica within the spread of the bias mirrors) at every
       corner and both thresholds: 143.9 to 148.0 uA, met.
   * - C4
     - The line settles during the 10 us supply ramp of the start-up bench, so its row reads 0 us
       at every corner and can tell neither a slow start nor a bias that stays at zero current.
     - medium
     - A second start-up bench with a 100 ns supply ramp and the 10 uA bias current 4 us later,
       and with the bias current 4 us before the supply. The ready time runs from the later of the
       two, and the idle current is read from the end of the transient, not from an operating
       point.
     - Rows startup_bias_late and startup_bias_first (at most 20 us), idle_bias_late and
       idle_bias_first (0.2 to 0.7 mA) at every corner and both thresholds: 0.19 to 0.48 us with
       the bias late, 0.10 to 1.18 us with the bias first, 0.360 to 0.392 mA at rest, met.
   * - C5
     - The code, trim and strobe pins of the macro and trim benches come straight from XSPICE
       bridges with zero source impedance and 100 ps edges, and ``cmp`` drives only a bridge, so
       the switch charge of real drivers and a gate load on ``cmp`` are not simulated.
     - medium
     - Each of those pins is driven by the kit's sg13g2_buf_1 on the buffer's supply, fed by the
       bridges or sources, and ``cmp`` drives the input of one more sg13g2_buf_1 ahead of the
       bridge.
     - Rows offset_trimmed (at most 0.25 mV over 30 samples), macro_trimmed_offset (-0.09 to
       0.20 mV) and function (at most 0.35 mV at the four corners), met. When the buffers were
       added, ``signoff sim signoff/clasp.toml macro --corner tt`` and ``signoff sim
       signoff/clasp.toml trim --corner tt --samples 4`` gave the same codes and residuals as
       without them, on the circuit of that time.
   * - C6
     - The latch offset was estimated by a script that ran ngspice and the kit outside signoff,
       and the DAC block bench sank the planned 2.4 uA in place of the 2.8 uA that clasp_bias
       delivers.
     - low
     - The latch offset is the design bench mode: the line ramps through ``thr`` by about 0.5 mV
       a strobe, and the post step reads the input at the one flip of ``cmp``. The script is
       removed, and the DAC bench takes itrim from clasp_bias.
     - ``signoff sim signoff/clasp.toml mode --corner tt --samples 20`` at commit 8a10ae0 gives a
       latch offset of 0.02 mV mean and 3.28 mV sigma (-5.3 to +7.1 mV) on the schematic, so 3
       sigma is 9.8 mV against the 15 mV of the plan (Clasp-buffer architecture, Operating point).
       The untrimmed offset of the buffer is -0.29 mV mean and 2.01 mV sigma over the 30 samples
       of the trim bench. The DAC bench reads a 44 nA unit with the bias's itrim.
   * - D1
     - On a fresh clone ``make macro`` stops at once, because the macro bench simulates the drawn
       core and the target did not draw it.
     - high
     - Every target that simulates the buffer builds what it reads (layout, logic, model), and
       .ci/run runs ``make macro`` on its clean clone before ``make check``.
     - .ci/run on a fresh clone, which fails when ``make macro`` fails. Met: .ci/run on a fresh
       clone at commit 680f36d ran ``make macro`` and then ``make check`` and passed.
   * - D2
     - With ten mismatch samples the DC supply rejection of the extracted core falls to 66.7 dB
       at ss_hot and 0.35 V, against the stretch row's 70 dB.
     - medium
     - The psrr_mismatch bench ranks the devices by their share. The boosters and their
       followers lead at ss_hot, the folding sinks at ss_cold, through the folding nodes' common
       swing with the supply and the uncascoded tail. Larger booster devices and a longer tail
       reach 75 dB on the first revision's schematic, but are not drawn in the second revision
       (the psrr-mismatch failure note).
     - Stretch row psrr_dc over ten samples at every corner, printed: 49.9 dB worst (ss_cold,
       0.35 V) in ``make check`` on the tree of commit 0aad3a5, where the hand-over has begun and
       the NMOS pair and the switch-current copies lead (the psrr-mismatch failure note). Open.
   * - D3
     - At the crossings ss_hot_bcs and ff_hot_wcs the fold mirror keeps 19 mV and its cascodes
       are 13 to 15 mV into triode, because the folding level and the mirror drop are rppd drops.
     - medium
     - ``vcn`` and ``vcp`` come from dense diodes of the cascodes' own lengths, with no resistor,
       so both levels follow the transistors (the crossing-levels failure note, three attempts).
     - Crossing record (doc/crossings.md, ``make -k -j3 crossings`` on the tree of commit
       42dbf5b). The fold stage keeps 50 mV at ss_cold_high and ff_cold_high; ss_hot_bcs reads
       as ss_hot (fold mirror 48 mV at 0.2 V, gp-side folded cascode 29 mV at 0.8 V, listed as
       handover_headroom). At ff and 105 C the mirror and its cascode have
       0.448 V for the 0.470 V they need with both margins, so the cascodes keep 27 to 42 mV
       there, and with thr = 0.2 V the wide PMOS pair keeps -7 to 10 mV. Listed as
       crossing_headroom in signoff/pending.
   * - W1
     - At ss_cold the first revision's PMOS tail keeps its 50 mV only up to 0.41 V, so a
       hand-over above that starves the tail.
     - high
     - A 72 um PMOS pair at 7 uA a device (gm/ID near 26 at tt) on a 14 uA tail, a switch of
       twice one pair device, and ``vsw`` at three eighths of vdd, so the hand-over sits near
       0.41 V at 1.08 V and near 0.49 V at 1.32 V.
     - ``make oplist`` (schematic): the tail keeps 108 mV at ss_cold and 155 mV at ss_hot up to
       0.8 V. Row handover_midpoint (0.40 to 0.50 V): 0.411 to 0.496 V on the extracted core
       (``make record-handover``).
   * - W2
     - DAC references that follow the pairs' share settle in microseconds, so a trimmed sample
       would still carry half its outgoing correction 200 ns after a wide step.
     - high
     - Constant DAC references and steering pairs at each DAC's output, with a second DAC for the
       NMOS pair.
     - Rows settle_wide_trimmed_rise and settle_wide_trimmed_fall (the trim bench's step from 0.2
       to 0.8 V and back with each sample's found codes, 30 samples at tt): at most 82.8 ns
       rising and 100.9 ns falling against 200 ns. Row dac_share (each DAC's passed share within
       3 % of its pair's share of the tail, every corner): at most 1.9 % at ss_cold. Row
       trim_residual_wide (after both trims, 0.2 to 0.8 V): at most 0.44 mV. All met in .ci/run
       at commit 6ef667e.
   * - W3
     - The first revision's pair at gm/ID 17 to 19 is in moderate inversion, so gm bulges 16 to
       18 % through the hand-over.
     - medium
     - Both pairs in weak inversion (PMOS near 26 at tt, the NMOS pair 32 um wide, above it). The
       NMOS tail is 11 of 12 diode units of 1 um by 3 um, because in weak inversion it runs rich
       at its higher drain voltage (the nmos-tail-ratio failure note, five attempts).
     - Rows handover_gm_low and handover_gm_high (within 10 % of the value at 0.275 V, every
       corner): -8.3 % at ss_cold and 0.5 V, +8.4 % at ff_hot and 0.8 V, on the extracted core
       (``make record-handover``, the hand-over record doc/records/handover.md).
   * - W4
     - Above the hand-over the fold mirror would carry 78 uA, and its margin falls to 5 to 20 mV
       at ff_hot.
     - medium
     - Each folding node gets back a copy of the full switch current, so the mirror carries 55
       to 61 uA at every threshold and corner.
     - ``make oplist`` at thr = 0.4 to 0.8 V (doc/operating_point.rst). The mirror keeps 50 to
       55 mV at ff_hot, where its cascodes keep 26 to 29 mV (crossing_headroom).
   * - W5
     - The supply current at 0.8 V is about 0.49 mA against the plan's 0.45 mA.
     - low
     - 0.50 mA budgeted.
     - Row supply_current_wide (at most 0.7 mA at tt and 0.8 V): 0.508 mA in .ci/run at commit
       680f36d.
   * - W6
     - At ff, 1.08 V and -20 C the margin is 53.4 deg at 0.35 V.
     - medium
     - Cc 1.10 times larger (fast-cold-margin failure note).
     - Row phase_margin_fast_cold_low: 56.39 deg, met.
