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
     - every output but ``clkc``
     - 3.125 ns max (20% of the period), 0 min
   * - Output delay
     - ``clkc``
     - 4.3725 ns max, 0 min

``rst_n`` and ``wake`` come from chip logic on the same clock. ``q`` follows ``clkc``, which the
logic launches at the falling edge in the middle of c15, and is taken into the decision register
of the encoder at the rising edge that ends c15. The input delay of ``q`` allows 3.34 ns from
the falling edge to ``clkc`` at its port, about 0.4 ns for the kit buffer of the column, and
1.76 ns for the slowest comparator in use to settle after its clock for a 1 mV input at ss_cold
(``strongarm_p`` at T6, StrongARM comparators, Tap assignment). The output delay of ``clkc``
holds the port to the same 3.34 ns, because it is half a period less 3.34 ns and the clock
uncertainty. Both delays are derived in the SDC from one value (``clkc_launch``). The outputs
drive the kit buffers of the columns and the row drivers.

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
     - 0.33 ns (slow corner, ``armed`` register of the sequencer to ``clkc``)
   * - ``hold_slack_ns``
     - 0.18 ns (fast corner, ``load`` register of the sequencer to ``valid``)
   * - ``violations``
     - 0 (no routing, antenna, slew, fanout or capacitance violation)
   * - Cells
     - 681 without fill (140 tap cells), 106 of them registers, 5,943 um2
   * - Die
     - 108.1 um by 108.1 um
   * - CPU time
     - 409 s with ``make flow`` and 394 s with ``signoff sim`` (6 min 55 s and 6 min 35 s wall,
       one thread, user and system time of ``/usr/bin/time -v``), with a column transient on
       the machine during the second run

About three quarters of the time goes to routing (global routing 104 s and detailed routing
202 s of CPU in the second run).

The worst setup path leaves ``armed`` at the falling edge in the middle of c15 and raises
``clkc`` through the gate that also gates all 64 ``sel`` outputs, within half a cycle and the
output delay of ``clkc``. ``clkc`` reaches its port 3.02 ns after the falling edge, with the late
derate. The worst ``sel`` output has 0.46 ns of slack (``sel[33]``) under the common output
delay. ``q`` goes through its input buffer straight into the decision register of
the encoder, with 2.31 ns of slack at the slow corner, and the encoder has a whole cycle from
the decision register to ``bin`` (11.33 ns of slack). These three figures come from OpenSTA on
the final netlist and parasitics of the same run, with the SDC of its last step.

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

Switching power of the per-column logic
---------------------------------------

The logic runs in ``d_cosim`` in the column benches and draws nothing there, so its switching
power during a burst is estimated from the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib`` for the
same mapped encoder as the leakage. ``make build`` writes it to
``build/leakage/encoder_power.txt`` with ``python3 -m lynrow.logic_power``. Most of it is the
clock, because all ten registers take every edge of it, while the data change at most once a
row. The count assumes the following activity.

- The clock net switches twice a cycle at 64 MHz through the whole burst, and reaches only clock
  pins.
- ``rst_n`` holds.
- Every other net, inputs and outputs included, rises and falls once a row of 250 ns. The
  comparator outputs, the decision register and the code change at most once a row, while the
  ``load`` strobe rises and falls within one and the gates that it reaches can follow it. Glitches
  within a cycle are not counted.

Each transition of a net costs the internal energy of every pin on it and half of its
capacitance charged at 1.8 V. The capacitance is the sum of the input pins on the net (the
largest of ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``), plus 20 fF on each
output, the load that the constraints put on every output. Wire capacitance is not counted,
because the netlist is not placed.

The internal energy of a pin comes from its ``internal_power`` tables. Rise and fall are averaged
point by point, because a net rises and falls in turn, and the largest average of the table is
used, over its whole range of input transition (0.01 to 1.5 ns) and load (0.5 to 175 fF for an
output). Linear interpolation never exceeds the largest table point, and the flow keeps every
transition and load within these limits (no slew or capacitance violation), so the energy of
each pin bounds that of the real case. Rise and fall are not bounded separately, because the kit's output tables split
the energy between them and the fall is negative at a large load. Where a pin has several tables,
one for each related pin or state, the largest counts. The script fails on a cell that is not in
the Liberty, on a table that cannot be read or does not match its index, and on a clock net that
reaches a data pin.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Internal power of the ten clock pins
     - 27.057 uW
   * - Clock pin capacitance charged
     - 3.880 uW
   * - Data nets and outputs
     - 6.319 uW
   * - ``logic_power_uw``
     - 37.256 uW

``lynrow.column_post`` adds ``logic_power_uw`` to the column's own power and prints the sum as
``active_power_uw`` (Column benches, column). It adds the same tt figure at every corner.

The estimate was compared once with OpenSTA's ``report_power`` on the routed result of
``make flow`` (``make flow-power``, outside CI). That run reads the tt Liberty and the extracted
parasitics, gives the clock its two transitions a cycle and every input but ``rst_n`` two
transitions a row, and lets OpenSTA carry the activity through the logic. It counts the ten
registers of the encoder and the 27 gates between the decision and bin registers.

.. list-table::
   :header-rows: 1

   * - Part
     - OpenSTA
     - Estimate
   * - Registers, internal
     - 28.136 uW
     - 27.057 uW for the clock pins
   * - Registers, switching of their outputs
     - 2.261 uW
     -
   * - Gates, internal and switching
     - 3.745 uW
     -
   * - Data nets and outputs
     -
     - 6.319 uW
   * - Sum
     - 34.142 uW
     - 33.376 uW

OpenSTA books the charge of the clock pins to the clock tree buffer that drives them, so the sum
of the estimate leaves out its 3.880 uW. The internal power of the registers in OpenSTA also
holds that of their data pins and outputs, which the estimate counts under data. OpenSTA's sum is
0.77 uW higher, because the flow maps the encoder into more gates than ``make build`` (27
against 21) and its nets carry wire capacitance, which the estimate leaves out.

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
     - remakes ``build/leakage/encoder.txt`` and ``build/leakage/encoder_power.txt`` (part of
       ``make build``)
   * - ``make flow-power``
     - prints OpenSTA's power of the encoder at tt on the result of the last ``make flow``

The ``flow`` bench has no corners of its own (``no_corners``), because the flow times the two
Liberty corners itself and routing has no analog corner. signoff prints its rows at tt.
