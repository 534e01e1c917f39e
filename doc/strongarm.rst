StrongARM comparators
=====================

Each of the seven ladder taps has its own clocked comparator, which decides whether the amplifier
output OUT lies below the tap. Two cells serve the range. ``strongarm_n`` has an nfet input pair
and is used at the upper taps, close to VREF. ``strongarm_p`` has a pfet input pair and is used at
the lower taps. Both have the same ports, timing and output logic, so the column can use either
at any tap.

Circuit
-------

While TRK is high, lvt transmission gates connect INP and INN to two matched sampling capacitors
(cap_mim_m3_1, to VSS). The complement of TRK is made inside the cell. TRK falls 7.8 ns before
CLK rises, so the input pair of the latch sees two isolated nodes that hold the tap and OUT.

The latch is a StrongARM stage. While CLK is low, its internal nodes are precharged (to VDD in
``strongarm_n``, to VSS in ``strongarm_p``, which inverts CLK internally). When CLK rises, the
tail turns on, the input pair integrates the held difference and the cross-coupled pair
regenerates it to full swing. Each latch output drives an inverter, and the two inverters drive a
set-reset latch (NOR in ``strongarm_n``, NAND in ``strongarm_p``). The inverters keep the load on
both latch outputs the same whatever the set-reset latch holds. Without them the decision at
1 mV followed the previous one.

Q is 1 when INP was above INN at the decision, that is when the charge exceeds the threshold of
the tap. Q settles during the CLK high phase, is read at the falling edge and holds through the
reset and track phases until the next decision.

.. list-table:: Sizes
   :header-rows: 1

   * - Item
     - ``strongarm_n``
     - ``strongarm_p``
   * - Input pair
     - nfet_01v8, 12/0.5 um
     - pfet_01v8_lvt, 6/0.5 um
   * - Tail
     - nfet_01v8, 3/0.15 um
     - pfet_01v8, 6/0.15 um
   * - Sampling capacitors
     - 2 x 72 fF
     - 2 x 64 fF
   * - kT/C of the pair, referred to OUT
     - 0.34 mV rms
     - 0.36 mV rms

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - CLK
     - input
     - high to evaluate (7.8 ns), low to reset
   * - TRK
     - input
     - high to track INP and INN, must fall 7.8 ns before CLK rises and stay low until CLK falls
   * - INP
     - input
     - ladder tap
   * - INN
     - input
     - amplifier output OUT
   * - Q
     - output
     - 1 when INP was above INN at the last decision, full swing, drives one logic input

Tap assignment
--------------

Neither type spans the whole range at ss_cold. The table gives the worst time from the rising CLK
edge to a settled Q for a 1 mV input at each tap, from the ``n_tK_delay_ns`` and
``p_tK_delay_ns`` figures of the testbench. A dash marks a tap where the cell decided wrongly.
The budget is 5 ns at ss_cold.

.. list-table:: Delay at 1 mV (ns)
   :header-rows: 1

   * - Tap
     - Level (V)
     - n, tt
     - n, ss_cold
     - n, ff_hot
     - p, tt
     - p, ss_cold
     - p, ff_hot
   * - T1
     - 1.077
     - 0.58
     - 0.96
     - 0.46
     - 1.02
     - \-
     - 0.48
   * - T2
     - 1.060
     - 0.60
     - 0.96
     - 0.48
     - 0.96
     - \-
     - 0.48
   * - T3
     - 1.031
     - 0.62
     - 0.98
     - 0.50
     - 0.90
     - \-
     - 0.46
   * - T4
     - 0.979
     - 0.68
     - 1.06
     - 0.56
     - 0.80
     - \-
     - 0.44
   * - T5
     - 0.889
     - 0.88
     - 1.38
     - 0.72
     - 0.70
     - 3.71
     - 0.42
   * - T6
     - 0.733
     - 2.75
     - 6.50
     - 1.86
     - 0.60
     - 1.76
     - 0.38
   * - T7
     - 0.461
     - \-
     - \-
     - \-
     - 0.54
     - 1.34
     - 0.36

``strongarm_n`` must serve T1 to T4 and ``strongarm_p`` must serve T6 and T7. Both cells work at T5
at every corner. ``strongarm_n`` is the better choice there, because it settles in 1.4 ns at
ss_cold against 3.7 ns and its offset sigma is a third of the pfet cell's. Every cell also decides
correctly when OUT is at 0.3 V or 1.1 V, the ends of its range.

Performance
-----------

All figures are simulated on the schematic with ``benches/strongarm.sp``. The 1 mV figures are
taken on the T1 cell of ``strongarm_n`` and on the T6 cell of ``strongarm_p``. The offset sigma
comes from 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - n, tt
     - n, ss_cold
     - n, ff_hot
     - p, tt
     - p, ss_cold
     - p, ff_hot
   * - Wrong decisions at 1 mV (``*_errors``)
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Delay at 1 mV (``*_delay_ns``)
     - ns
     - 0.58
     - 0.96
     - 0.46
     - 0.60
     - 1.76
     - 0.38
   * - Kickback (``*_kickback_mv``)
     - mV
     - 0.28
     - 0.25
     - 0.27
     - 0.24
     - 0.15
     - 0.32
   * - Q disturbance while holding (``*_hold_mv``)
     - mV
     - 5.9
     - 4.6
     - 7.3
     - 33
     - 20
     - 36
   * - Energy per decision (``*_energy_fj``)
     - fJ
     - 237
     - 192
     - 312
     - 208
     - 133
     - 339
   * - Power at 4 M decisions/s (``*_power_uw``)
     - uW
     - 1.02
     - 0.82
     - 1.56
     - 0.85
     - 0.55
     - 1.64
   * - Offset without mismatch (``*_offset_mv``)
     - mV
     - -0.06
     - -0.06
     - -0.06
     - -0.06
     - -0.06
     - -0.19
   * - Offset sigma, 30 samples (``*_offset_mv``)
     - mV
     - 2.41
     -
     -
     - 7.59
     -
     -

The offset search has a resolution of 0.125 mV, and the offsets without mismatch lie within it.
With 30 samples the sigma is known to about 25%, so the 2.41 mV of ``strongarm_n`` meets the
2.5 mV budget of the T1 comparator with little margin. The pfet pair is smaller, because its area is
set by the kickback limit. Kickback is the change of the difference of the
two sampled nodes over the evaluation phase, at 1 mV input. It grows with the input (about a
quarter of it), so it reduces the effective input but never reverses it. While the latch
regenerates, the difference swings by a few millivolts and returns, after the decision is taken.

Notes
-----

The input pair pulls the sampled nodes when CLK rises, by about 220 mV down at T1 in
``strongarm_n`` and 110 mV up at T6 in ``strongarm_p``. Both nodes move together. TRK rises as CLK
falls, before the reset has undone the move, so OUT and the tap take a charge step. In the
testbench, with one cell of each type on a copy of OUT, OUT dips by about 8 mV and the tap by
about 9 mV, and both are back within 1 mV 7.8 ns later. With seven cells on OUT the dip of OUT is
larger, and the amplifier and the ladder must settle from it within the track phase.

Each comparator on OUT loads it with its sampling capacitor, about 72 fF for ``strongarm_n`` and
64 fF for ``strongarm_p``. The T1 and T2 cells sit behind preamplifiers (``doc/preamp.rst``) and
track the preamplifiers' held outputs in place of their tap and OUT. The capacitors are larger than kT/C alone requires because the kickback must stay
below 0.3 mV at the sizes that the offset needs.

Testbench
---------

``benches/strongarm.sp`` places one cell of each type at every tap. Each tap is driven through
20 kOhm with 0.25 pF, and OUT through 5 kOhm with 0.3 pF, one copy per tap. CLK and TRK come from
``sky130_fd_sc_hd__buf_2`` cells, and each Q drives an ``adc_bridge`` with 5 fF. Every 62.5 ns the
cells track, decide and reset. OUT visits 1 mV above and below each tap (twice in a row each, to
check that Q holds) and the two ends of its range. A bisection over the first decision then finds
the offset of the T1 and T6 cells. Run it with::

   signoff sim signoff/lynrow.toml strongarm --corner tt
   signoff sim signoff/lynrow.toml strongarm --corner tt --samples 30 -j 2

A run takes about 40 s of CPU time.
