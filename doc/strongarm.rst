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
edge to a settled Q for a 1 mV input at each level of the testbench, from the ``n_tK_delay_ns``
and ``p_tK_delay_ns`` figures. A dash marks a level where the cell decided wrongly. The budget is
5 ns at ss_cold.

.. list-table:: Delay at 1 mV (ns)
   :header-rows: 1

   * - Level
     - Voltage (V)
     - n, tt
     - n, ss_cold
     - n, ff_hot
     - p, tt
     - p, ss_cold
     - p, ff_hot
   * - T1
     - 1.090
     - 0.58
     - 0.88
     - 0.46
     - 1.04
     - \-
     - 0.48
   * - T2
     - 1.060
     - 0.58
     - 0.90
     - 0.48
     - 0.94
     - \-
     - 0.48
   * - T3
     - 1.037
     - 0.60
     - 0.92
     - 0.48
     - 0.88
     - \-
     - 0.46
   * - T4
     - 0.997
     - 0.64
     - 0.96
     - 0.52
     - 0.82
     - \-
     - 0.44
   * - T5
     - 0.900
     - 0.84
     - 1.22
     - 0.68
     - 0.70
     - 4.15
     - 0.42
   * - T6
     - 0.784
     - 1.68
     - 3.13
     - 1.24
     - 0.64
     - 2.00
     - 0.42
   * - T7
     - 0.461
     - \-
     - \-
     - \-
     - 0.56
     - 1.32
     - 0.38

``strongarm_n`` must serve T1 to T4 and ``strongarm_p`` must serve T6 and T7. Both cells work at T5
at every corner. ``strongarm_n`` is the better choice there, because it settles in 1.2 ns at
ss_cold against 4.2 ns and its offset sigma is a third of the pfet cell's. Every cell also decides
correctly when OUT is at 0.3 V or 1.1 V, the ends of its range.

Performance
-----------

All figures are simulated on the schematic with ``benches/strongarm.sp`` (``signoff sim
signoff/lynrow.toml strongarm --corner C`` on commit 0510bf5). The error, delay and kickback
figures cover the taps that each type serves in the column, T1 to T5 for ``strongarm_n`` and T6
and T7 for ``strongarm_p``. The hold, energy, power and offset figures are taken on the T1 cell of
``strongarm_n`` and on the T6 cell of ``strongarm_p``. The offset sigma comes from 30 mismatch
samples at tt with the former testbench (clock and track from a ``buf_2``, default charge
tolerance) and has not been measured again.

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
   * - Wrong decisions, 14 at each served tap (``*_errors``)
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Delay at 1 mV, worst served tap (``*_delay_ns``)
     - ns
     - 0.84
     - 1.22
     - 0.68
     - 0.64
     - 2.00
     - 0.42
   * - Kickback at 1 mV, worst served tap (``*_kickback_mv``)
     - mV
     - 0.28
     - 0.25
     - 0.29
     - 0.24
     - 0.20
     - 0.32
   * - Q disturbance while holding (``*_hold_mv``)
     - mV
     - 6.3
     - 4.8
     - 7.4
     - 35.9
     - 23.7
     - 36.3
   * - Energy per decision (``*_energy_fj``)
     - fJ
     - 232
     - 188
     - 302
     - 199
     - 126
     - 325
   * - Power at 4 M decisions/s (``*_power_uw``)
     - uW
     - 1.11
     - 0.82
     - 1.52
     - 0.87
     - 0.50
     - 1.61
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
The kickback of ``strongarm_p`` at T6 is 0.32 mV at ff_hot, above the 0.3 mV budget by about the
same amount as with the former testbench. It is not reduced, because a larger sampling capacitor
would add to the load on OUT.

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

``benches/strongarm.sp`` places one cell of each type at each of seven levels. T3, T4 and T6 are
the column's taps, T1 lies near the preamplifier outputs, and T2, T5 and T7 mark the ends of the
ranges that the two types serve. Each level is driven through 20 kOhm with 0.25 pF, and OUT
through 5 kOhm with 0.3 pF, one copy per level. CLK and TRK reach the cells as in the column,
from sources with 50 ps edges through 1 kOhm into a ``sky130_fd_sc_hd__buf_4``. Each buffer
drives a group of seven cells. Group a holds the column's assignment (``strongarm_n`` at T1 to T5,
``strongarm_p`` at T6 and T7) and group b the other type at each level. Each Q drives an
``adc_bridge`` with 5 fF.

Every 62.5 ns the cells track, decide and reset. OUT stays at each level for whole decisions, so a
decision that follows the clock edge or the one before is counted as an error.

.. list-table:: Decisions
   :header-rows: 1

   * - Decisions
     - OUT against the level
     - Expected Q
   * - 1 to 3
     - 1 mV above
     - 0
   * - 4 to 6
     - 1 mV below
     - 1
   * - 7 and 8
     - 3 mV above
     - 0
   * - 9 and 10
     - 3 mV below
     - 1
   * - 11
     - 0.3 V
     - 1
   * - 12
     - 1.1 V
     - 0
   * - 13
     - 1 mV below
     - 1
   * - 14
     - 1 mV above
     - 0

A bisection over the first decision then finds the offset of the T1 and T6 cells. The deck sets
``chgtol`` to 1e-16 C. With the default of 10 fC the step control crossed the regeneration of the
latch in a few steps at ff_hot and the decisions followed the steps (Design notes, Comparator
decisions near balance at ff_hot). Run it with::

   signoff sim signoff/lynrow.toml strongarm --corner tt
   signoff sim signoff/lynrow.toml strongarm --corner tt --samples 30 -j 2

A run takes 13 to 20 s of CPU time.
