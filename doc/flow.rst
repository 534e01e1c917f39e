Logic place and route
=====================

The column logic (sequencer and encoder) is placed and routed by the stock OpenROAD-flow-scripts
flow of the kit (sky130hd), taken from ``$FLOW_HOME``. The project adds three files under
``flow/``: the script ``run.sh``, the design configuration ``config.mk`` and the constraints
``lynrow_logic.sdc``. Nothing of the flow itself is copied into the project.

The top of the flow is ``lynrow_logic_top`` (``rtl/lynrow_logic_top.sv``), a thin wrapper around
``lynrow_logic`` that gives every signal its own port. The vectors ``din`` and ``dout`` of
``lynrow_logic`` are there for the ``d_cosim`` bridges. With named ports the constraints can give
the clock, the comparator inputs and the chip inputs their own delays, and the timing reports name
the signals of the logic's manual page. The wrapper holds no logic. The row driver is not part of
the top, because it belongs to the matrix.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``PLATFORM``
     - ``sky130hd``
     - the kit's high-density cells, as in the column benches
   * - ``CORNERS``
     - ``slow fast``
     - the flow repairs and reports both corners in one session
   * - ``SLOW_LIB_FILES``
     - ``sky130_fd_sc_hd__ss_n40C_1v60.lib``
     - ss at 1.60 V, the kit's nearest supply below 1.62 V, and at -40 C, which is slower than
       100 C (a ``dfrtp_1`` clock-to-output is 0.594 ns against 0.572 ns)
   * - ``FAST_LIB_FILES``
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     - ff at 1.95 V, the kit's highest ff supply, and at -40 C, which is faster than 100 C
       (0.176 ns against 0.188 ns)
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair aims above zero
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.6
     - small die, still routable
   * - ``NUM_CORES``
     - 1
     - one thread, for repeatable runs

The kit has no Liberty at 1.62 V or 1.98 V, so the slow corner lies just below the
specification's supply range and the fast corner just inside it. Synthesis maps to the typical
Liberty, as the stock flow does.

Constraints
-----------

Every delay is given against the 64 MHz clock at the ``clk`` port. The derate is set in the SDC
and carried by the flow from step to step into the SDC of the final report.

.. list-table::
   :header-rows: 1

   * - Item
     - Ports
     - Value
   * - Clock
     - ``clk``
     - 15.625 ns, uncertainty 0.1 ns, propagated after clock tree synthesis
   * - Derate
     - every cell and net
     - 0.95 early, 1.05 late, at both corners
   * - Driving cell
     - every input
     - ``sky130_fd_sc_hd__buf_2``
   * - Load
     - every output
     - 20 fF
   * - Input delay from the rising edge
     - ``rst_n``, ``wake``
     - 4.69 ns max (30% of the period), 0.2 ns min
   * - Input delay from the falling edge
     - ``q[7:1]``
     - 5.5 ns max, 1.0 ns min
   * - Output delay
     - every output
     - 3.125 ns max (20% of the period), 0 min

``rst_n`` and ``wake`` come from chip logic on the same clock. ``q`` follows ``clkc``, which the
logic launches at the falling edge in the middle of c15, and is taken into the decision register
of the encoder at the rising edge that ends c15. At the slow corner ``clkc`` leaves the logic
3.0 ns after the falling edge (the flow's own path to the port), the kit buffer of the column adds
about 0.4 ns, and the slowest comparator in use settles 1.76 ns after its clock for a 1 mV input
at ss_cold (``strongarm_p`` at T6, StrongARM comparators, Tap assignment). The outputs drive the kit buffers of the columns and the row drivers.

Figures
-------

``flow/run.sh`` empties ``build/flow/orfs``, runs the flow there up to its final report
(``WORK_HOME``), and then prints the figures with ``python3 -m lynrow.flow_report``. The flow's
log is ``build/flow/orfs/flow.log``. The parser fails on a missing report, on a section or line
that it cannot read, on a path at a corner other than ``slow`` or ``fast``, and when the SDC of the
final report lacks the derates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``setup_slack_ns``
     - worst slack of the paths under ``report_checks -path_delay max`` in ``6_finish.rpt``, that is the worst path of each path group over both corners, setup and recovery
   * - ``hold_slack_ns``
     - the same under ``report_checks -path_delay min``, hold and removal
   * - ``route_drc_violations``
     - last violation count of the detailed router (``DRT-0199`` in ``5_2_route.log``)
   * - ``antenna_nets``
     - nets that ``check_antennas`` finds after detailed routing (last ``ANT-0002`` in ``5_2_route.log``)
   * - ``max_slew_violations``, ``max_fanout_violations``, ``max_cap_violations``
     - violation counts of the final report
   * - ``violations``
     - sum of the five counts above

The final report times the routed layout with parasitics extracted by OpenRCX. Setup and hold
violation counts are left out of ``violations``, because the two slack figures cover them.

Results
-------

The figures below come from the routed layout of ``flow/run.sh`` on the committed sources. A run
of ``make flow`` and a run of ``signoff sim signoff/lynrow.toml flow`` gave the same figures. The
paths, cells and die below are those of the second run, because both write to
``build/flow/orfs``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``setup_slack_ns``
     - 0.48 ns (slow corner, ``armed`` register of the sequencer to ``sel[33]``)
   * - ``hold_slack_ns``
     - 0.18 ns (fast corner, the ``bin[1]`` register through its own load multiplexer)
   * - ``violations``
     - 0 (no routing, antenna, slew, fanout or capacitance violation)
   * - Cells
     - 680 without fill, 106 of them registers, 5,948 um2
   * - Die
     - 108.1 um by 108.1 um
   * - CPU time
     - 374 s with ``make flow`` and 342 s with ``signoff sim`` (6 min 15 s and 5 min 41 s wall,
       one thread, ``/usr/bin/time -v``), with other simulations on the machine

About three quarters of the time goes to routing (global routing 98 s and detailed routing
161 s of CPU in the second run).

The worst setup path leaves ``armed`` at the falling edge in the middle of c15 and drops the row
select through the gate of all 64 ``sel`` outputs, within half a cycle and the output delay.
``clkc`` takes the same path to its own port and has 1.55 ns of slack. The comparator inputs are
no longer critical. ``q`` goes through its input buffer straight into the decision register of
the encoder, with 2.33 ns of slack at the slow corner, and the encoder has a whole cycle from the
decision register to ``bin`` (11.29 ns of slack). These three figures come from OpenSTA on the
final netlist and parasitics of the same run, with the SDC of its last step.

Leakage of the per-column logic
-------------------------------

The sequencer is shared by the columns of a chip, while each column has its own encoder and code
register. ``make build`` maps ``rtl/encoder.sv`` to the kit's cells with Yosys at the typical
Liberty (``mk/flow.mk``) and sums the leakage of its cells from
``sky130_fd_sc_hd__ff_100C_1v95.lib`` with ``python3 -m lynrow.leakage``. The kit has no ff
Liberty at 85 C, so the nearest one that is not cooler is used, at 1.95 V against the 1.98 V of
ff_hot. Each cell counts at its worst input state, because the state held through sleep depends
on the last code. The result is written to ``build/leakage/encoder.txt``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Cells
     - 31 (ten ``dfrtp_1`` registers)
   * - Leakage at ff, 100 C, 1.95 V
     - 0.3275 uA

``lynrow.wake_post`` adds this current to the column's own sleep current (``column_sleep_ua``)
and prints the sum as ``sleep_current_ua``. It adds the same figure at every corner, so the sleep
current at tt and ss_cold is an upper bound. It fails when ``build/leakage/encoder.txt`` is
missing or cannot be read. In ``signoff sim signoff/lynrow.toml wake --corner ff_hot``, with the
extracted ``cds_amp`` core and the other blocks as schematics, the column drew 1.1382 uA. That
run was made before the encoder had its decision register, and with the encoder's leakage of
then (0.2007 uA) the sleep current came to 1.3389 uA. The column's share does not depend on the
encoder, so with the present 0.3275 uA the sum is 1.4657 uA. The ff_hot run has not been
repeated since.

Use
---

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make flow``
     - runs ``flow/run.sh`` and prints the figures
   * - ``signoff sim signoff/lynrow.toml flow``
     - runs the ``flow`` command bench once and judges its rows
   * - ``make leakage``
     - remakes ``build/leakage/encoder.txt`` (part of ``make build``)

The ``flow`` bench has no corners of its own (``no_corners``), because the flow times the two
Liberty corners itself and routing has no analog corner. signoff prints its rows at tt.
