Column benches
==============

Five benches judge the column as a whole: ``threshold1``, ``decode_mismatch``, ``wake``,
``thresholds`` and ``column``. Each runs the column at transistor level with the kit models and
the kit's ``sky130_fd_sc_hd`` control buffers. ``column`` runs the whole 64-row column with the
co-simulated logic. The other four run a reduced form, because a whole-column transient costs
about 20 s of CPU a simulated microsecond of burst at tt and the mismatch samples and corners
multiply it: ``threshold1`` and ``decode_mismatch`` run a slice of the column with its controls
from sources, ``wake`` runs the whole column with a logic build whose bursts are one row long,
and ``thresholds`` the whole column with a build whose bursts of 18 rows read nine rows at each
end of the column.

.. list-table::
   :header-rows: 1

   * - Bench
     - Column
     - Logic
     - Run
     - Figures
   * - ``threshold1``
     - one pixel, the column wire and the select devices of 63 idle rows
     - sources at the sequencer's timing
     - power-on of a one-row build, 1.9 us of sleep, 22 rows of a burst
     - ``t1_e``
   * - ``decode_mismatch``
     - four pixels in rows 0 to 3, the column wire and the select devices of 60 idle rows
     - sources at the sequencer's timing
     - power-on of a four-row build, then two frames of 100 us of sleep, each followed by a
       four-row burst
     - ``bin_errors``
   * - ``wake``
     - 64 rows
     - one-row build (``lynrow_logic_short.vvp``)
     - power-on, then four one-row bursts, each after 100 us of sleep
     - ``first_row_ns``, ``sleep_current_ua``
   * - ``thresholds``
     - 64 rows
     - 18-row build (``lynrow_logic_ends.vvp``), its rows 9 to 17 wired to rows 55 to 63
     - power-on, then seven 18-row bursts, each after 100 us of sleep
     - ``t1_far_e`` to ``t7_far_e``, ``t1_near_e`` to ``t7_near_e``, ``worst_error_pct``
   * - ``column``
     - 64 rows
     - 64-row build
     - power-on, a frame, one judged burst
     - ``bin_errors``, ``active_power_uw``

Every bench starts from a supply ramp of 1 us, releases ``rst_n`` at 1.2 us and takes its
supplies, VREF and IREF from ``benches/include/supplies.spice``. A charge is a current pulse
into the pixel node, which carries a fixed 10.44 fF for the collection diode. The stimulus
includes under ``benches/include`` are written by ``python3 -m lynrow.stimulus`` and the slice
netlists by ``python3 -m lynrow.netlist``. Tests check that the committed files agree with both.

With the 64-row build the power-on lasts 1292 cycles (20.2 us) from ``rst_n``: 256 cycles of
settle time, a silent burst that resets every pixel, and the end sequence. With the one-row
build it lasts 284 cycles (4.4 us), and only the pixel of row 0 is reset. With the 18-row build
it lasts 556 cycles (8.7 us) and resets the 18 pixels that the build reads. The other pixels keep
their nodes near ground from the supply ramp, and their followers stay off.

The whole-column benches simulate sleep with a largest time step of 1 us, because nothing but
the held bias moves while the clock is stopped. The time steps of a burst are set by the clock
edges and are far shorter.

threshold1
----------

``benches/threshold1.sp`` reads one pixel 22 times with a charge that rises in equal steps
from 0.6 to 1.6 of T1 (403.8 to 1,076.8 e-, 32 e- a step). The figure ``t1_e`` is the geometric
mean of the last charge that reads ``q1`` low and the first that reads it high. The 30
mismatch samples of ``threshold1_sigma`` run this bench.

The slice (``column_slice`` in ``benches/include/column_slice.spice``) contains the following.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - read pixel
     - the ``row`` subcircuit of ``spice/column.spice`` in row 0, at the far end of the
       column: the pixel, its three row lines (2.5 kohm and 5 fF each) and 50 um of wire
   * - idle rows
     - 63 sections of column wire (6.25 ohm, 10 fF), and the pixel's select device in groups of
       nine (``m=9``) on the middle row of each group, gate on a grounded row line, drain on
       VDD
   * - column body
     - the control buffers, ``bias``, ``cds_amp``, ``ladder``, the preamplifiers of T1 and T2,
       the seven comparators and the output wire, from the same generator text as
       ``spice/column.spice``

The controls come from PWL sources written by ``lynrow/timing.py``, which holds the level of
every sequencer output in each half cycle. Each change reaches its source 1 ns after its clock
edge with a 50 ps edge, as the ``d_cosim`` output delay and the output bridges of
``spice/logic.spice`` give it. The sources drive the column buffers through 1 kohm and the row
lines directly, where the 2.5 kohm of the row subcircuit stands for the kit ``inv_1``.
``tests/test_timing.py`` runs the RTL in Icarus (``tests/rtl/tb_levels.sv``) through a
power-on and bursts of the one-row and the 64-row builds, and compares every output in every
half cycle with the Python levels.

The slice runs the power-on of the one-row build, whose silent row resets the pixel, sleeps
1.9 us, and runs the lead-in and rows 0 to 21 of a 64-row burst. ``hold`` closes at row 16 as
in a burst from sleep. The pixel is selected in every row. The charge of the first read
arrives in the sleep. Every later one arrives as a 5 ns pulse that starts 1.5 ns after the row
before drops the pixel in the middle of c15, and ends before the next row selects it.
``lynrow.threshold1`` takes ``q1`` 1 ns before each fall of the buffered ``CLKC`` and drops the
first decision, which belongs to the power-on row.

The deck also runs the chip clock of the column benches (``chip_clock``), gated on for the
power-on row and for the burst and driving nothing but its breakpoint node. The sources put
their edges 1 ns after the clock's rising and falling edges, as the logic does. ngspice then
takes a time step on every clock edge, as in the co-simulated column, so that the slice
follows the settling of the column line with the same time steps. The clock must stay: without
it the figure moves by more than 200 e- (see below).

The slice leaves out the following, each for the reason given.

- The followers and reset devices of the idle rows. A deselected pixel reaches the column only
  through its select device, whose source junction, gate overlap and off current are kept.
  The drain on VDD keeps each device off, as the follower does in the column.
- The positions of the idle rows, which are lumped nine at a time. The whole wire is 400 ohm
  and 0.64 pF, and its time constant is a few nanoseconds against six cycles (94 ns) of
  auto-zero.
- Other pixels in the rows before. Each row starts with the column and the Cs plate clamped to
  ground. In the slice the row before reads the same pixel with a charge one step lower, as
  the row before does in a staircase on the whole column.
- A frame of integration. The pixel is reset in the row before its read, 250 ns earlier. At
  tt its node drifts by under 2 e- in a whole frame, so the slice runs only at tt, where
  ``threshold1_sigma`` is judged. Without the clock steps, 100 us from reset to read moved OUT
  of the first read by 1.2 mV (about 45 e-).
- The co-simulated logic, for which the sources stand in at every half cycle.
- The 64-row power-on. The pixel is reset by the silent row of the one-row build, with the
  same row cycle.

Compared with the whole column
   ``benches/threshold1_column.sp`` reads the same staircase on the whole column with the
   64-row logic. A burst after the power-on resets every pixel in its own row, and rows 0 to
   21 of the burst a frame later (100 us of sleep) are judged, so that each pixel is read a
   burst after its reset as in use. It runs from ``benches/full_form.toml`` (``signoff sim
   benches/full_form.toml threshold1_column --corner tt``) and is not part of CI.
   At tt, on the extracted core before the gate lines of the auto-zero switch were balanced
   and with the staircase then in use (0.05 to 1.6 of T1, 32 rows), the whole column read
   692.8 e- and the 30 mismatch samples of the slice had a mean of 699.7 e- (``signoff sim``
   of both forms on commit b07c296). The nominal slice
   was not run on that core. The staircase was then cut to 22 rows from 0.6 T1 to save CPU time,
   since the 30 samples lay between 487.6 and 891.6 e-.

   The time steps moved the figure more than any part that the slice leaves out. These runs
   were made at tt on the schematic with the earlier current-source column load, with copies
   of the decks that are not kept in the repository, and with the staircase then in use (0.4
   to 1.6 of T1). Without the clock steps the slice gave 516.5 e-, 542.6 e- with 63 complete
   idle pixels in place of the select devices, and 516.5 e- with two pixels read in turn
   (250 ns from reset to read). The whole column driven from the same sources, without the
   logic and its clock, gave 594.7 e-, while the co-simulated column read every row high (T1
   under 269 e-). Copies of the decks traced that difference to the column line during
   auto-zero: at the end of c5 the whole column still rose with a time constant of about 19 ns,
   against 7 ns in the slice, and sampled about 2 mV further below its final level. Without
   the clock steps the figure also depended on the tolerances: the slice read 334 e- with
   ``reltol`` 1e-4 and ``trtol`` 1. With the clock steps the slice and the whole column read
   every row of that staircase high, at the default tolerances and at the tight ones alike,
   and on the staircase from 0.05 T1 they gave 285.5 e- and 319.2 e-, one step apart. The
   control edges of the co-simulated logic, measured in ngspice, fall within 0.01 cycle of
   those of the sources. The resistive load has since settled the column line far faster.

decode_mismatch
---------------

``benches/decode_mismatch.sp`` reads charges near T1 and T2 on mismatch samples, which the
``decode`` row of the ``column`` bench runs without. Four pixels of a slice integrate a whole
frame before each read. The power-on of a four-row build (256 settle cycles, a silent burst of the
four rows and the end sequence) resets each pixel in its own row. The column then sleeps 100 us
with ``pd`` high and the clock stopped, the charges arrive as 14 ns current pulses in the middle
of the sleep, and a burst of the four rows reads them. A second sleep and burst follow, so that
the pixels of the second frame were last reset in a judged burst, as in use. Each read comes
101.2 us after the pixel's reset.

.. list-table::
   :header-rows: 1

   * - Frame
     - Row 0
     - Row 1
     - Row 2
     - Row 3
   * - 1
     - zero
     - 0.75 T1
     - 1.25 T1
     - 0.75 T2
   * - 2
     - 1.25 T2
     - 0.75 T1
     - 1.25 T1
     - zero

The bins are 0, 0, 1, 1 and 2, 0, 1, 0. ``lynrow.decode_mismatch`` finds the falls of the
buffered ``CLKC`` and takes the seven decisions 1 ns before each, as ``lynrow.threshold1`` does.
It fails the run unless there are exactly 12 falls, each 0.5 to 4 ns after its decision edge,
and unless every latch output lies below 0.2 or above 0.8 of the supply at the read. It drops
the four decisions of the power-on, encodes each row with the encoder's bubble rule
(``encode`` in ``lynrow/model.py``), prints every row with its decisions and bin, and prints
``bin_errors``, the number of rows whose bin differs from that of its charge. The row
``decode_mismatch`` runs 10 fixed-seed samples at each of ss_cold and ff_hot, and every sample
must read every row right. ``make decode-mismatch`` runs 30 samples at each of the two corners
into ``build/decode``.

The slice (``decode_slice`` in ``benches/include/decode_slice.spice``) is written by the same
generator as ``column_slice``. Each read pixel is a ``row`` subcircuit with its own three row
lines, driven from sources through the row subcircuit's 2.5 kohm and 5 fF, and each is selected,
reset and flushed only in its own row, as ``rtl/row_driver.sv`` gates the lines. The 60 idle rows
are 60 sections of wire and the select devices in groups of ten (``m=10``). The deck runs the
chip clock for its breakpoints in the rows of the power-on and in the bursts, as
``threshold1`` does, and steps the sleeps with a largest time step of 1 us.

The followers and reset devices of the idle rows, the positions of the idle rows and the
co-simulated logic are left out as in the ``threshold1`` slice. The slice also leaves out the
following.

- The refresh of the held bias. ``hold`` closes at row 16, which a four-row burst never reaches,
  so the held bias is refreshed only at power-on, and the second frame is read 200 us after it.
- The other 60 pixels and their charges. The first row of each burst follows the lead-in and
  every later row follows another pixel of the slice, whose charge sets where OUT returns from.
- The 64-row power-on. The silent burst of the four-row build resets each pixel with the same
  row cycle, after the same 256 settle cycles.

The runs below are on the extracted core. Since the preamplifiers ahead of T1 and T2 and the
centred taps, every row reads right on every sample at both corners. Before them, every sample
that missed read a T1 comparator low
where it must read high, so 1.25 T1 reads bin 0 in both frames, and on the samples with three
wrong rows 0.75 T2 (879 e-, bin 1) reads bin 0 as well. The only other miss is 1.25 T2 read as
bin 1 on sample 28 at ss_cold. Without mismatch every row reads right at both corners
(``--samples 0`` on commit 9ac9ede). A sample costs about 9 s of CPU.

.. list-table::
   :header-rows: 1

   * - Run
     - ss_cold
     - ff_hot
   * - 10 samples (``signoff sim signoff/lynrow.toml decode_mismatch --corner C --samples 10``
       on commit 9ac9ede)
     - samples 1 (3 rows) and 9 (2 rows)
     - sample 1 (3 rows)
   * - 30 samples (``make decode-mismatch`` on commit f912d84)
     - samples 1, 17, 19, 23 and 30 (3 rows), 9 (2 rows) and 28 (1 row)
     - samples 1 (3 rows), 19 and 23 (2 rows)
   * - 10 samples, ``signoff run`` of commit ba062c5, with the preamplifiers and centred taps
     - none (least T1 margin 11.05 mV)
     - none (least T1 margin 3.42 mV)
   * - 30 samples, ``make decode-mismatch`` on commit 7018747
     - none (least T1 margin 7.23 mV)
     - none (least T1 margin -0.59 mV on sample 20, read right by the comparator's offset)

Compared with the whole column
   ``benches/decode_staircase.sp`` reads the same slice with a staircase of 20 charges rising
   from 0.8 to 1.4 of T1 (21.2 e- a step), four a burst over five frames, each burst after 100 us
   of sleep (``decode_staircase`` in ``lynrow/stimulus.py``). ``lynrow.decode_mismatch
   --staircase`` prints ``t1_e`` by the rule of ``threshold1`` on ``q1``. It runs from
   ``benches/full_form.toml`` (``make decode-staircase``) and is not part of CI. The
   ``thresholds`` bench reads T1 on the whole column from rows 0 to 8 of a burst after 100 us
   of sleep, 0.8 to 1.2 of T1 in steps of 0.05.

   At tt without mismatch, on the extracted core, the slice read T1 at 761.5 e- (``signoff sim
   benches/full_form.toml decode_staircase --corner tt`` on commit 4a7ad1e) and the whole column
   at 790.6 e-, between its rows at 774.0 and 807.6 e- (``signoff sim signoff/lynrow.toml
   thresholds --corner tt`` on commit 9ac9ede). Copies of both staircases with finer steps, not
   kept in the repository and run on the tree of commit f912d84, narrowed the two figures. The
   slice from 1.10 to 1.20 of T1 in 20 steps read 763.3 e-, and the whole column with rows 0 to
   8 from 1.10 to 1.20 of T1 read 778.1 e-. The slice therefore reads T1 about 15 e- (2% of T1)
   below the whole column, against a mismatch sigma of about 90 e-. The whole column's own T1
   depends on the row that reads it. With its rows 0 to 8 from 1.15 to 1.20 of T1, the first row
   after the wake read 773.9 e- high, while the fifth row of the run above read 774.0 e- low.
   The same staircase on the slice read 782.7 e- at ss_cold and 719.0 e- at ff_hot (``signoff
   sim`` on commit 9ac9ede), where the whole column was not run for this comparison.

   With the preamplifiers and the centred taps the slice reads T1 at 676.5 e- at tt
   (``make decode-staircase`` on commit 3320df7), and the whole column between its rows at 673.0
   and 706.7 e- (``thresholds`` in the ``signoff run`` of commit ba062c5).

wake
----

``benches/wake.sp`` runs the whole column with the one-row build. After the power-on the
column sleeps 100 us with the clock stopped, and each of the four cases then reads row 0 in a
one-row burst, followed by the next sleep of 100 us. The charge of a case arrives in the middle
of the sleep before it. The cases are 0.75 and 1.25 of T1 and of T7.

``lynrow.wake_post`` takes the release where ``busy`` rises and the first code where ``valid``
rises, and prints ``first_row_ns``, the worst of the four times from release to code. A case
whose code is wrong counts as 1e5 ns. The deck prints ``column_sleep_ua``, the current drawn
from VDD and VREF plus the current into IREF, averaged from 90 us to 5 us before the last wake.
The logic runs in ``d_cosim`` and draws no current, so ``lynrow.wake_post`` adds the leakage of
the per-column logic from ``build/leakage/encoder.txt`` (``logic_leakage_ua``) and prints the sum
as ``sleep_current_ua``. That leakage is summed from the kit's ff Liberty at 100 C, the nearest to
85 C that is not cooler, and is added at every corner (Logic place and route, Leakage of the
per-column logic).

The one-row burst leaves out the following.

- Rows 1 to 63 of each burst. Only the first row after a wake is judged, and a row does not
  depend on the rows after it.
- The refresh of the held bias. ``hold`` closes at row 16 of a burst, which a one-row burst
  never reaches, so the held bias is refreshed only at power-on. The fourth case therefore
  follows 400 us of droop and three bursts with ``hold`` open, against 100 us after the last
  refresh in use. The pixel of each case is also reset in the burst before, with 100 us less
  droop than at its read.
- The reset of rows 1 to 63. Their pixels stay where the operating point leaves them and are
  never selected. Their select devices are off either way.
- Most of the power-on refresh. The one-row build closes ``hold`` for the settle cycles, the
  lead-in and one row (4.4 us after reset), the 64-row build for 20 us. The held gates must
  therefore settle within 4.4 us at every corner for this bench to hold. At ss_cold ``cn``, the
  slowest, settles 3.8 us after the release of reset, 0.6 us before ``hold`` opens (a copy of
  the deck that wrote the held gates, ``doc/design_notes.rst``).

Compared with whole bursts
   ``benches/wake_column.sp`` runs the same four cases with the 64-row logic. Case 1 follows
   the power-on, and every later case follows a whole burst and 100 us of sleep, as in use. It
   runs from ``benches/full_form.toml`` (``signoff sim benches/full_form.toml wake_column
   --corner tt``) and is not part of CI. At tt, on the schematic, both forms read the four
   first rows as bins 1, 2, 6 and 7 against 0, 1, 6 and 7, each 375.0 ns after the release,
   so both print ``first_row_ns`` = 1e5. The sleep current is 0.0058 uA with one-row bursts
   and 0.0059 uA with whole bursts. These runs were made before the code reached ``bin`` one
   cycle after the decision (Column logic, Burst). Since then ``signoff sim signoff/lynrow.toml
   wake --corner tt``, with the extracted core, has read all four first rows right, 390.6 to
   390.7 ns after the release. The full form has not been run again.

thresholds
----------

``python3 -m lynrow.staircase`` is a command bench. It writes one deck through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with the project includes pasted in and ``$ROOT``
expanded, runs it in ``$SIGNOFF_DIR`` and reads the codes back.

A threshold depends on the row's place on the column wire, so every threshold is read at both
ends. The logic is built with bursts of 18 rows (``benches/include/logic_ends.spice``). Its rows
0 to 8 drive rows 0 to 8 at the far end of the column, its rows 9 to 17 drive rows 55 to 63 beside
the amplifier, and its idle rows the rows between. After the power-on the run reads seven bursts,
each after 100 us of sleep in the middle of which the charges arrive. Burst k carries nine
charges from 0.8 to 1.2 of target k in steps of 0.05 on rows 0 to 8, and the same nine on rows
55 to 63, each run rising in the order of reading. Each pixel read was last reset by the burst or
the power-on before, a frame earlier. The near rows are the 10th to 18th rows after the wake, so
they run on the held bias until the hold switches close at row 16, where a 64-row burst reaches
them on refreshed bias.

Comparator k is judged on burst k only, at each end by the same rule as ``threshold1``.
``worst_error_pct`` is the largest error against the target at either end, and a threshold that
its run does not cross counts as 100%. Such a threshold gets no line of its own and a note on
standard error. A run that fails, or one that does not give exactly 126 codes after the first
judged wake, makes the bench exit with an error.

model
-----

``python3 -m lynrow.model_bench`` is a command bench, run at tt. It makes every run it needs in its
own folder through signoff's header and netlists, and shares nothing with another bench. Seven
block runs give the parameters of the column model (``lynrow/model.py``), which it writes to
``parameters.json``:

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - ``ladder``
     - the ladder from VREF through 10 ohm, operating point
     - the seven taps
   * - ``comparators``
     - the five comparators on OUT at their taps, OUT steady through 5 kohm, a bisection of ten
       steps
     - latch offsets, input capacitance
   * - ``preamps``
     - the T1 and T2 comparators behind their preamplifiers, tap and OUT steady, a bisection of
       ten rows, each from the start of the zero to the decision
     - offsets of the preamplified comparators
   * - ``pixel``
     - a flushed reset and a 100 us frame, then a held copy swept over 0.4 V with .op and .ac
     - leakage at the node, follower transfer, node share
   * - ``cds``
     - the column slice read at row timing and with both samples stretched to 0.5 us, at zero, each
       threshold and 1.25 T7, each charge twice
     - settled gain, auto-zero residue, amplify residue at the decision, column steps and reset
       level, the pedestal of the track switches of each comparator on OUT
   * - ``hold``
     - bias and amplifier, a refresh, then 100 us of sleep
     - the amplifier current after the sleep against before it
   * - ``noise``
     - the read noise deck of the ``noise`` bench
     - read noise

It then solves the model for the seven transition charges and reads the slice with seven rows of
20 e- steps from 60 e- below to 60 e- above each of them. A transistor transition outside its
window, or any failed run, gives no figure. It prints both sets of transitions and
``transition_error_e``, the worst difference. The row run takes the slice's solver settings and
its edges one logic delay after the chip clock's, because the agreement depends on both taking
the same time steps (design notes). It also writes ``out_against_charge.txt`` for the datasheet.

column
------

``benches/column.sp`` powers the column on, sleeps for a frame and reads one burst at 110 us,
the first after the power-on. Every pixel was last reset by the silent burst of the power-on and
integrates about a frame before its read. The burst reads the pattern below, whose rising and
falling halves take every step between neighbours in both directions.

.. list-table::
   :header-rows: 1

   * - Rows
     - Charges
   * - 0 to 15
     - zero, 0.75 and 1.25 of T1 to T7, twice T7, rising
   * - 16 to 31
     - the same, falling
   * - 32 to 35
     - 1.25 T7, zero, twice T7, zero, after the zero of row 31
   * - 36 to 47
     - alternating between the low and the high end of the range, from 1.25 T1 and 0.75 T7
   * - 48 to 63
     - alternating from 1.25 T4 back to twice T7 and zero

Every charge lies at least 25% from a threshold. ``lynrow.column_post`` counts the wrong and
missing codes of the burst (``bin_errors``) and prints OUT minus the T1 tap 1 ns before the
decision of a zero-charge row and of a 0.75 T1 row.

The deck prints ``column_power_uw``, the power drawn from VDD and VREF plus that of the current
into IREF at the supply, averaged from 110.2 to 126 us, inside the burst. The logic runs in
``d_cosim`` and draws nothing, so ``lynrow.column_post`` adds the switching power of the
encoder and its code register at tt from ``build/leakage/encoder_power.txt``
(``logic_power_uw``) and prints the sum as ``active_power_uw`` (Logic place and route, Switching
power of the per-column logic). The shared sequencer is not counted. The script fails when that
file is missing or cannot be read, and adds the same tt figure at every corner.
In ``make column`` at tt, with the extracted ``cds_amp`` core and the other blocks as
schematics, the column drew 156.97 uW and ``active_power_uw`` came to 194.22 uW with the logic's
37.26 uW. That run read all 64 rows right.

Measurement scripts
-------------------

.. list-table::
   :header-rows: 1

   * - Script
     - Reads
     - Prints
   * - ``lynrow.threshold1``
     - ``decisions.txt`` (``CLKC``, ``q1``) of the slice, or ``codes.txt`` (``valid``,
       ``q1``) with ``--column``
     - ``t1_e``
   * - ``lynrow.decode_mismatch``
     - ``decisions.txt`` (``CLKC``, ``q1`` to ``q7``) of the decode slice
     - ``bin_errors``, or ``t1_e`` with ``--staircase``
   * - ``lynrow.wake_post``
     - ``codes.txt`` (``busy``, ``valid``, ``bin``), the whole-burst schedule with ``--column``,
       ``column_sleep_ua`` in ``run.log`` and ``build/leakage/encoder.txt``
     - ``caseN_ns``, ``caseN_bin_error``, ``first_row_ns``, ``logic_leakage_ua``,
       ``sleep_current_ua``
   * - ``lynrow.staircase``
     - its own ``codes.txt`` (``valid``, ``q1`` to ``q7``)
     - ``t1_far_e`` to ``t7_far_e``, ``t1_near_e`` to ``t7_near_e``, ``worst_error_pct``
   * - ``lynrow.column_post``
     - ``codes.txt``, ``analog.txt``, ``column_power_uw`` in ``run.log`` and
       ``build/leakage/encoder_power.txt``
     - ``rows_read``, ``bin_errors``, ``out_minus_t1_zero_mv``, ``out_minus_t1_t1_075_mv``,
       ``logic_power_uw``, ``active_power_uw``

A script exits with an error when its table is missing or cannot be read, or when it finds a
different number of rows than its bench reads. Its tests are in ``tests/`` with their
self-made tables under ``tests/cases``.
