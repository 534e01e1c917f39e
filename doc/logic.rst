Column logic
============

The column logic contains the row sequencer and the code encoder of the Lynrow column. It is
written in synthesisable SystemVerilog (``rtl/sequencer.sv``, ``rtl/encoder.sv``) under the top
module ``lynrow_logic`` (``rtl/lynrow_logic.sv``). In the transient benches the same code runs
inside ngspice through the XSPICE ``d_cosim`` model with Icarus Verilog, wrapped in the
subcircuit ``logic`` (``spice/logic.spice``).

The logic runs from the chip clock at 64 MHz (one cycle is 15.625 ns). The chip gates this clock
with ``wake`` or ``busy``, so the clock stops while the column sleeps. Every output is registered
on the rising edge except the pixel reset phases (``rst``, ``vrd`` and the flush clamp) and the
decision (``clkc``), which are set on a falling edge, half a cycle behind the amplifier phases.
All flops are reset asynchronously by ``rst_n``.

Signals
-------

The top module has one input vector ``din`` and one output vector ``dout``.

.. list-table::
   :header-rows: 1

   * - Signal
     - Bits
     - Reset
     - Function
   * - ``clk``
     - ``din[0]``
     - input
     - chip clock, gated by ``wake`` or ``busy``
   * - ``rst_n``
     - ``din[1]``
     - input
     - asynchronous reset, active low
   * - ``wake``
     - ``din[2]``
     - input
     - burst request from the chip
   * - ``q[7:1]``
     - ``din[9:3]``
     - input
     - comparator decisions, ``q1`` belongs to the lowest threshold T1
   * - ``sel[63:0]``
     - ``dout[63:0]``
     - 0
     - row select, one-hot, dropped in the middle of c15
   * - ``rst``
     - ``dout[64]``
     - 0
     - pixel reset gate (gated with ``sel`` in the column)
   * - ``vrd``
     - ``dout[65]``
     - 1
     - level of the VRD row line, low for a flush (gated with ``sel`` in the column)
   * - ``az``
     - ``dout[66]``
     - 1
     - amplifier auto-zero
   * - ``cin``
     - ``dout[67]``
     - 0
     - CDS input switch closed
   * - ``trk``
     - ``dout[68]``
     - 1
     - comparator track switches closed
   * - ``clkc``
     - ``dout[69]``
     - 0
     - comparator latch clock
   * - ``pd``
     - ``dout[70]``
     - 0
     - bias, amplifier and ladder powered down
   * - ``hold``
     - ``dout[71]``
     - 1
     - bias hold switches closed (refresh), low while the gates are held
   * - ``busy``
     - ``dout[72]``
     - 1
     - column active, keeps the chip clock running
   * - ``valid``
     - ``dout[73]``
     - 0
     - ``bin`` holds a new code
   * - ``bin[2:0]``
     - ``dout[76:74]``
     - 0
     - code of the last row
   * - ``clamp``
     - ``dout[77]``
     - 0
     - column clamp (``FLUSH`` of ``cds_amp``)

Burst
-----

The chip raises ``wake`` and holds it until it sees ``busy`` rise. The first rising edge that sees
``wake`` is the release edge, at which ``busy`` rises and ``pd`` falls. During the 8 cycles that
follow, ``az`` and ``cin`` are high and no row is selected, and ``clamp`` is high in the last of
them. Row 0 then starts, and the rows follow one another without a gap. The number of rows is the
parameter ``ROWS`` of the sequencer, 64 in the product. Each row takes 16 cycles (c0 to c15,
250 ns). The amplifier phases change at the rising edge that starts a cycle, the pixel phases at
the falling edge in its middle (written c6.5 and so on).

.. list-table::
   :header-rows: 1

   * - Time in the row
     - ``sel[i]``
     - ``az``
     - ``cin``
     - ``clamp``
     - ``rst``
     - ``vrd``
     - ``trk``
     - Phase
   * - c0 to c6
     - 1
     - 1 to c6
     - 1 to c6
     - 0
     - 0
     - 1
     - 1
     - signal sample, the follower charges column and Cs from ground
   * - c6 to c6.5
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - AZ opens, then CIN (two inverters later, inside ``cds_amp``)
   * - c6.5 to c7.5
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - flush of the pixel, column clamped
   * - c7.5 to c9.5
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - soft reset
   * - c9.5 to c10
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - RST has fallen before CIN closes
   * - c10 to c15
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - amplify
   * - c15 to c15.5
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 0
     - comparators hold OUT on their sampling capacitors
   * - c15.5 to c16
     - 0
     - 1
     - 1
     - 1
     - 0
     - 1
     - 0
     - ``clkc`` high, decision; column and Cs plate clamped in auto-zero for the next row

The signal sample thus gets 6 cycles after the clamp is released, and the reset sample 5 cycles
after CIN closes. The number of auto-zero cycles is the parameter ``AZ_CYCLES`` (6), and the
flush, soft reset and amplify phases move with it.

``clkc`` rises on the falling clock edge in the middle of c15 and falls at the rising edge that
ends c15. At that same edge the decision register of the encoder takes ``q[7:1]``. The bubble
correction and the encoding take the following cycle, c0 of the next row, and ``bin`` is loaded
at the edge that ends it. ``valid`` is high for the cycle after that edge. ``bin`` holds its value
until the next code.

.. list-table::
   :header-rows: 1

   * - Rising edge
     - Encoder
     - ``valid``
   * - end of c15 of row ``r``
     - ``q[7:1]`` into the decision register, ``clkc`` falls
     - 0
   * - end of c0 of row ``r + 1``
     - code of row ``r`` into ``bin``
     - rises
   * - end of c1 of row ``r + 1``
     - none
     - falls

The comparators must reach the decision register within half a cycle of ``clkc``, while the
bubble correction and the encoding get a whole cycle of their own. The comparator latches hold
their outputs from one ``clkc`` to the next, so ``q[7:1]`` is still the decision of row ``r``
while ``valid`` is high.

``hold`` rises at the start of row 16, 264 cycles (4.125 us) after the release edge, once the
bias mirror has settled. It stays high to the end of the burst. A burst of fewer than 17 rows
never reaches that edge, so its bias stays on the hold capacitors.

The release edge and row 0 c0 are 8 cycles apart, so the decision of row ``r`` is taken at edge
``24 + 16 r`` after the release edge and its code reaches ``bin`` at edge ``25 + 16 r``.

End of burst
------------

The edge that takes the decision of the last row ends the clamp and leaves ``az``, ``cin`` and
``trk`` high with no row selected. The end sequence then takes three more edges.

.. list-table::
   :header-rows: 1

   * - Edge after the last decision
     - Change
   * - 1
     - ``bin`` takes the last code, ``valid`` rises and ``hold`` falls
   * - 2
     - ``valid`` falls, ``pd`` rises, ``az``, ``cin`` and ``trk`` fall (``sel`` and ``clkc`` are
       already low)
   * - 3
     - ``busy`` falls

No further edge arrives until the next ``wake``. A burst of 64 rows therefore lasts 1035 cycles (16.17 us)
from the release edge to the fall of ``busy``. ``wake`` is not looked at from the release edge to
the fall of ``busy``. A request that is still high when ``busy`` falls keeps the clock running,
so the next edge becomes a release edge.

Power-on
--------

While ``rst_n`` is low every output takes its reset value from the signal table, so ``busy`` is
high, the bias is powered with ``hold`` high and the chip clock runs. After ``rst_n`` rises the
bias settles for 256 cycles (4 us), counted from the first rising edge. The sequencer then runs
one whole burst, with its 8 lead-in cycles and every row as in the table above, but with
``valid`` low and ``bin`` unchanged. Every pixel is thus reset by a row of a burst, and the first
judged burst reads pixels that were reset as they are in every later burst. A shorter power-on
flush left the pixels at other levels, and the first burst then read T1 about 60 e- higher at tt.
``hold`` stays high through the power-on. The end sequence follows, so with 64 rows ``busy``
falls 1291 cycles (20.2 us) after the release of ``rst_n``.

A ``wake`` seen at any edge of the settle time, the lead-in or the silent burst is remembered.
The burst then starts after the silent burst in place of the end sequence, with its own 8
lead-in cycles. ``hold`` stays high through such a burst because the bias has just settled.

``wake`` is sampled without a synchronizer. From sleep the clock gate gives it half a cycle of
setup, but during power-on the clock runs freely, so a request must then be held for at least
two cycles.

Encoder
-------

``q_k`` is high when the charge exceeds threshold ``k``. The encoder first removes single bubbles
by taking the majority of each decision and its two neighbours, with ``q_0 = 1`` and ``q_8 = 0``
at the ends of the ladder.

``q'_k = maj(q_(k-1), q_k, q_(k+1))``

``bin`` is the index of the highest ``q'_k`` that is high, or 0 when none is.

.. list-table::
   :header-rows: 1

   * - ``q[7:1]``
     - ``bin``
     - Case
   * - ``0000000`` to ``1111111``
     - 0 to 7
     - clean thermometer code
   * - ``0001011``
     - 3
     - ``q3`` missing
   * - ``0000110``
     - 3
     - ``q1`` missing
   * - ``0010111``
     - 4
     - ``q4`` missing
   * - ``1000000``
     - 0
     - lone ``q7``
   * - ``0100011``
     - 2
     - lone ``q6`` above a code of 2

The encoder takes ``q[7:1]`` into a 7-bit decision register on every rising edge, with no gate
between the inputs and the register, because the comparators settle late in the half cycle
after ``clkc``. Only the edge that ends c15 matters. The code is formed from the register, and
``bin`` is loaded only while the sequencer asserts ``load``, which is high in c0 of the row after
each judged decision. A silent burst never asserts ``load``.

Row driver
----------

``rtl/row_driver.sv`` gates ``rst`` and ``vrd`` with the row select and gives three lines a row:
``sel_line[i] = sel[i]``, ``rst_line[i] = rst & sel[i]`` and ``vrd_line[i] = vrd | ~sel[i]``, so a
deselected row keeps RST low and VRD high. In the column netlist each line is driven through
2.5 kohm, the output resistance of a ``sky130_fd_sc_hd__inv_1`` driving one pixel's gates (35 ps
falling and 87 ps rising, 10 to 90%, at tt), into 5 fF of row wire. The row drivers belong to the
matrix and are shared by every column, so they are not simulated as transistors. The row driver
is part of the co-simulation root only, and the signal table above is unchanged.

Cosimulation
------------

``make rtl`` compiles the logic into ``build/rtl/lynrow_logic.vvp``, which ``d_cosim`` loads.
The ngspice Icarus shim holds each port in a single 32-bit word and maps a wider port wrongly.
The build therefore uses the root ``lynrow_logic_cosim`` (compiled with ``LYNROW_COSIM``), whose
outputs are the row lines ``vrd``, ``rst`` and ``sel`` in halves of 32 bits and then
``dout[77:64]``. The Icarus shim finds no ports on a root with a parameter, so a short burst is
built with the macro ``LYNROW_ROWS`` (``build/rtl/lynrow_logic_short.vvp`` has one row).
``d_cosim`` takes the bits of each vector from the highest down, so its first input is
``din[9]`` and its first output is ``vrd[63]``.

The subcircuit ``logic`` has the ports below, in this order.

``VDD VSS CLK RSTN WAKE Q1 ... Q7 SEL0 ... SEL63 RST0 ... RST63 VRD0 ... VRD63 RST VRD AZ CIN TRK CLKC PD HOLD BUSY VALID BIN0 BIN1 BIN2 CLAMP``

``spice/logic.spice``, ``spice/column.spice`` and the instance lines under ``benches/include``
are written by ``python3 -m lynrow.netlist``, and a test checks that they agree with it.

``CLK`` is an event node, because the clock never reaches an analog block. The other inputs
switch at ``vdd/2`` above ``VSS``, and the outputs swing from ``VSS`` to ``VSS + vdd``, where
``vdd`` is the deck parameter. ``VDD`` is not used inside. Each group of outputs has its own
``dac_bridge``, because ngspice crashes on one bridge of 205 ports. The operating point sees
every output low, and the reset values appear 1 ns into the transient.

.. list-table::
   :header-rows: 1

   * - Element
     - Delay
   * - input bridges
     - 10 ps
   * - ``d_cosim`` outputs
     - 1 ns
   * - output bridges, rise and fall
     - 50 ps

The path of the ``.vvp`` file is the subcircuit parameter ``vvp``, whose default is
``$ROOT/build/rtl/lynrow_logic.vvp``. signoff expands ``$ROOT`` to the project root in every deck
and included file, so a signoff bench needs nothing more and works from any run folder. The
command bench ``thresholds`` pastes the project includes into its decks with ``$ROOT`` expanded.
A deck that is run by hand gives the absolute path on the instance instead.

.. code-block:: none

   xlogic vdd 0 clk rstn wake ... bin0 bin1 bin2 logic vvp="/path/to/build/rtl/lynrow_logic.vvp"

ngspice lowers the case of this path, and a path that Icarus cannot open makes ngspice hang rather
than stop. The checkout path must therefore be in lower case, and ``make rtl`` must have been run
before a bench.

``benches/include/chip_clock.spice`` contains the chip clock and its gate, ``chip_clock``, with
the ports ``WAKE BUSY CLK``. A ``d_osc`` gives the free-running 64 MHz clock, and ``CLK`` follows
it while ``WAKE`` or ``BUSY`` is high. The enable is taken by a latch that is open while the free
clock is low, so ``CLK`` has no short pulse. A ``dac_bridge`` on ``CLK``, loaded by 1 Mohm, puts an
analog breakpoint on every clock edge. The co-simulation cannot step back, and without the
breakpoints a rejected analog step after a clock edge left Icarus ahead of ngspice (``time
reversal``). While the clock is stopped the breakpoints cost nothing.

Verification
------------

Logic bench
~~~~~~~~~~~

The testbench ``rtl/test/tb_logic.sv`` runs ``lynrow_logic`` in Icarus with the chip clock gate
and a behavioural model of the seven comparators. The clock gate is the chip's: ``clk`` follows
the free-running 64 MHz clock while ``wake`` or ``busy`` is high, through an enable latch that is
open while the free clock is low. Each comparator tracks the charge of the selected row until
``trk`` falls and decides 1 ns after ``clkc`` rises. Comparator ``k`` decides high when the charge
exceeds threshold ``k``, and a row may invert chosen comparators to make a bubble. The latches
are not reset by ``rst_n``, so ``q[7:1]`` is unknown until the first decision of the power-on.

The charges, the thresholds and the expected bin of every row and of every decision word are
written by ``lynrow/logic_stimulus.py`` into the run folder before each run. The thresholds come
from its function ``thresholds()``, which at present returns the targets of the specification.
The expected bins follow from the bubble rule of the encoder section, computed in Python and
not taken from the RTL. The generator refuses a threshold list that is not seven rising values
above zero.

Every output is checked after each rising and each falling edge of ``clk`` against the tables
above. ``bin`` is checked after the edge that loads each code, and one edge earlier, where it
must still hold the code before. The bench runs these steps in order.

.. list-table::
   :header-rows: 1

   * - Step
     - Bursts
     - Checked
   * - ``rst_n`` held low for ten cycles, then released, and sleep
     - ``power_on`` (silent)
     - reset values, power-on, no clock edge in sleep
   * - ``wake`` raised in the high half of the free clock
     - ``staircase``
     - zero, 0.75 and 1.25 of each threshold and twice T7, rising and falling; each threshold
       and one electron above it; zero and twice T7 in turn
   * - ``wake`` raised in the low half
     - ``bubbles``
     - the bubble cases below, each after a clean row of another bin
   * - a request of 2.5 cycles in row 30
     - ``short_wake``
     - the burst and its end are unchanged, and the clock stops
   * - a request raised in row 40 and held until ``busy`` rises
     - ``held_wake``, ``after_held_wake``
     - the release edge of the next burst follows the fall of ``busy`` by one period
   * - ``rst_n`` asserted 4 ns into c5 of row 20
     - ``reset_mid_burst``, ``power_on_after_reset``, ``after_reset``
     - reset values 1 ns later and on four edges, then a power-on and a burst from sleep
   * - reset from sleep, request at edge 100 of the settle time
     - ``power_on_wake_in_settle``, ``kept_wake_in_settle``
     - the kept burst follows the silent burst with ``hold`` high
   * - reset from sleep, request in cycle 300 of the silent burst
     - ``power_on_wake_in_rows``, ``kept_wake_in_rows``
     - as above
   * - the encoder on its own
     - none
     - all 128 decision words, each loaded one edge after it was taken while ``q`` already
       carries its complement, and ``bin`` held without ``load``

The silent ``power_on`` burst carries the staircase, and ``after_reset`` carries it in reverse
order. The other bursts carry charges spread evenly in logarithm from 0.3 T1 to 2 T7, with one
row in ten at zero and one row in eight with a single inverted comparator, drawn from a fixed
seed. Throughout the run the bench also checks that every pulse of ``clk`` is half a period
wide, that no edge arrives while the column sleeps, and that the comparator model sees each
burst start.

.. list-table::
   :header-rows: 1

   * - Bubble case
     - ``q[7:1]``
     - ``bin``
   * - lone 1 above the level
     - ``0001001``, ``0100111``, ``0000100``
     - 1, 3, 0
   * - lone 1 two above the level
     - ``0001011``
     - 3
   * - lone 0 below the level
     - ``0011011``, ``1110111``
     - 5, 7
   * - lone 0 just under the top of the level
     - ``0000101``
     - 2
   * - lone ``q7``
     - ``1000000``, ``1001111``
     - 0, 4
   * - ``q1`` missing
     - ``1111110``, ``0000110``
     - 7, 3
   * - ``q7`` missing at the top
     - ``0111111``
     - 6
   * - lone ``q2`` at zero
     - ``0000010``
     - 1
   * - bubbles at both ends
     - ``1000110``
     - 3
   * - two adjacent 1s above the level
     - ``0110001``, ``1100000``
     - 6, 7
   * - two adjacent 0s below the top
     - ``0010011``, ``1001111``
     - 2, 4
   * - two lone bubbles
     - ``0100101``
     - 2

The majority of three cannot mend two adjacent bubbles, so the bins of the two kinds of pair lie
far from the charge. They are expected as the rule gives them.

Each failed check prints one line, ``FAIL at`` its time in ns and what differed, up to 30 lines.
The last two lines are the summary, ``summary: checks N failures N unknown_outputs N``, and
``logic bench finished``. ``vvp`` then exits with 1 if either count is not zero. A clock that
stops while the bench waits for an edge is counted as a failure and ends the run with its
summary. The bench stops itself without a summary at 1 ms of simulated time.

Reset test
~~~~~~~~~~

``rst_n`` falls 2 ns into the run, from an unknown level, so the flops start unknown. From then
until the first ``wake``, every bit of ``dout`` that is X or Z is counted 1 ns after each edge of
the free-running clock, and once 1 ns after ``rst_n`` falls. This covers the ten cycles with
``rst_n`` low, the power-on and the first sleep. The count is printed as ``unknown_outputs``.

Running the bench
~~~~~~~~~~~~~~~~~

``make logic-bench`` (or ``make rtl-test``) runs ``python3 -m lynrow.logic_bench --dir
build/logic --check``. It writes the stimulus, compiles the RTL and the testbench with
``iverilog -g2012 -Wall``, runs ``vvp`` and prints ``failures`` and ``unknown_outputs``. With
``--check`` it exits with 1 when either is not zero. signoff runs the same module as the command
bench ``logic`` of ``signoff/lynrow.toml``, in its run folder. Its rows ``logic_failures`` and
``logic_unknowns`` must both be 0, and are judged once, at tt, because no corner bears on the
bench. The command exits non-zero and prints no figure when the compile or the run fails, when
the log has no summary, a summary it cannot read or no finish line after it, or when the exit
status of ``vvp`` disagrees with the counts.

The planted fault ``tests/faults/encoder_keeps_top_bit.patch`` takes ``q7`` as it stands
instead of the majority of ``q6``, ``q7`` and ``q8``. signoff applies it to a copy of the
project and reruns ``logic_failures``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ``failures``
     - 0
     - ``signoff sim signoff/lynrow.toml logic``, RTL in Icarus
   * - ``unknown_outputs``
     - 0
     - the same run
   * - checks made
     - 55,755
     - ``make logic-bench``
   * - ``failures`` with the planted fault
     - 54 (32 decision words, and 11 burst rows counted at their load and again one row later,
       where ``bin`` must still hold their code)
     - ``make logic-bench`` in a copy of the project with the patch applied
   * - CPU time
     - 2.7 to 3.4 s in three runs, with the flow running on the machine
     - ``make logic-bench``, compile and run

Co-simulation smoke test
~~~~~~~~~~~~~~~~~~~~~~~~

``make cosim-smoke`` runs ``rtl/test/cosim_smoke.sp`` in ngspice through ``logic`` and
``chip_clock``, with ``q1``, ``q2`` and ``q4`` tied high. The target pastes the project's
includes into the deck with ``$ROOT`` expanded, as signoff does, and the run takes about 70 s. The figures below are from that run with the
row driver and the 1 ns output delay.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``flush_start_us``
     - 4.135
     - ``rst_n`` rise to the first select of row 0
   * - ``power_on_us``
     - 20.18
     - ``rst_n`` rise to the fall of ``busy``
   * - ``release_ns``
     - 16.2
     - ``wake`` rise to the rise of ``busy``
   * - ``first_valid_ns``
     - 406.8
     - ``wake`` rise to the first ``valid``
   * - ``row_ns``
     - 250
     - row 0 to row 1 select
   * - ``clkc_ns``
     - 7.81
     - width of the ``clkc`` pulse
   * - ``code``
     - 3
     - code with ``q3`` as a bubble
