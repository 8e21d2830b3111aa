Trim logic through the stock flow
=================================

The trim logic ``clasp_sar`` is placed and routed by OpenROAD-flow-scripts for ihp-sg13g2 at
``$FLOW_HOME``, read through the slang front end of Yosys. ``python3 -m clasp.sar_flow FOLDER`` runs
the flow up to its final report with every result under FOLDER, then times the routed design at the
slow and the fast corner and prints the figures of the rows sar_route, sar_setup_slow, sar_hold_slow,
sar_setup_fast and sar_hold_fast. The bench ``sar_flow`` runs it in ``$SIGNOFF_DIR``, and ``make
flow`` runs it in build/flow. The design files are flow/config.mk and flow/constraint.sdc, and the
project's root is taken from the script's location.

Constraints
-----------

The clock is the bench clock on ``clk``. Every input is driven by an ``sg13g2_buf_1`` and every output
carries 20 fF.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - ``clk``
     - 10 us (100 kHz), uncertainty 0.2 ns setup and 0.05 ns hold
     - bench clock
   * - ``rst_n``, ``start``, ``pair``, ``fuse_code_p``, ``fuse_code_n``, ``fuse_valid``
     - input delay 0 to 2 us after the rising edge
     - the tester moves its inputs early in the clock
   * - ``cmp``
     - input delay 0 to 6 us after the rising edge
     - the latch decides after ``strobe`` rises in the middle of the compare clock, and resets at the
       next rising edge
   * - every output
     - output delay 0 to 2 us
     - the tester and the analog blocks read it up to 2 us before the next rising edge
   * - derate
     - 0.95 early, 1.05 late
     - the specification's 5 %, set in the SDC so that the flow repairs against it

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - the flow repairs setup and hold at both Liberty corners, not at the typical one alone
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold is repaired with a margin at both corners in one session
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30 %, 0.6
     - 202 cells after repair on a die of 124 um by 124 um
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - ``MAKE_TRACKS``
     - flow/make_tracks.tcl
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid
   * - ``FASTROUTE_TCL``
     - flow/fastroute.tcl
     - layer adjustment 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells, because fill is placed after detailed routing
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - the RTL is SystemVerilog
   * - ``NUM_CORES``
     - 2
     - the flow shares the machine with the transistor benches

Figures
-------

The route count is the detailed router's last ``Number of violations`` in its log, which must be
followed by the router's completion message. Each corner is timed in an OpenROAD session of its own
on 6_final.odb with the flow's 6_final.sdc and its extracted 6_final.spef, with only that corner's
Liberty loaded, clocks propagated, and the derate set on cell and net delays. Recovery and removal
checks count as setup and hold. The script fails, and prints no figure, when the flow stops, when
``check_setup`` reports anything (a port without a delay, an unclocked register, a loop), or when a
report lacks the path groups ``clk`` or ``asynchronous`` or a slack that it can read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - ``route_violations``
     - 0
     -
   * - ``setup_slack_slow_ns``
     - 2998.80
     - ``strobe_armed`` to ``strobe``
   * - ``hold_slack_slow_ns``
     - 0.342
     - ``fuse_code_p[0]`` to ``code_p[0]``
   * - ``setup_slack_fast_ns``
     - 2999.38
     - ``strobe_armed`` to ``strobe``
   * - ``hold_slack_fast_ns``
     - 0.117
     - ``fuse_code_p[0]`` to ``code_p[0]``

These come from ``make flow`` on the logic with two code registers, at commit 89d469a. A run of
``signoff sim signoff/clasp.toml sar_flow --corner tt`` on the logic before its unknown-decision fix
took 70 s of wall time on two threads. The flow's own steps took 25 s of it, with detailed routing the longest at 11 s and
global routing next at 5 s. Most of the rest is make reading the flow's variables at each step.

Limits
------

One parasitic file, extracted with the flow's nominal rules, serves both corners. The flow's
``make drc`` with the platform's minimal KLayout deck reports 15 errors on the block, all of them
density rules over the whole die (``M1.j/k`` to ``M5.j/k``, ``TM1.c/d``, ``TM2.c/d`` and the filler
rules), since no metal fill is drawn in the block. The flow's ``make lvs`` fails as installed and
is not run.
