Lynrow pixel column readout
===========================

Lynrow is the readout of one pixel column of a monolithic dosimeter on SKY130. It sorts the
charge of each hit into one of eight bins with thresholds from 673 to 18,754 e-, reading a burst
of 64 rows every 100 us and sleeping between bursts. A 3T pixel, whose reset device is enclosed
so that its drain on the node has no field-oxide edge, drives the column line into a resistive
load with a small current sink beside it. A switched-capacitor CDS amplifier with a gain of 3
takes the correlated double sample, and seven StrongARM comparators compare its output with the
taps of a ``res_high_po`` ladder hung from VREF. The two lowest comparators sit behind
auto-zeroed preamplifiers, which store their own offset in every row. An encoder removes lone bubbles and registers the 3-bit bin. The bias voltages are held on
capacitors through sleep, so the first row after a wake is read correctly within 1 us of the
release. There is no trim.

The IP is delivered as hand-written SPICE subcircuits (``spice/``), the drawn and extracted
amplifier core (``layout/``), synthesisable SystemVerilog for the sequencer and encoder
(``rtl/``) and a Python model of the column (``lynrow/model.py``).

.. image:: cds_amp_layout.png
   :alt: Drawn core of the CDS amplifier

Operation
---------

The chip raises ``wake`` every 100 us. The sequencer releases the power-down of bias, amplifier
and ladder on the first clock edge that sees it, waits 8 cycles and reads the 64 rows back to
back, 16 cycles (250 ns) each. Within a row the amplifier auto-zeroes on the signal level of the
selected pixel, the pixel is flushed and soft-reset, and the amplifier moves OUT down from VREF by
three times the rise of the column. The comparators track OUT and their taps, decide in the second
half of the last cycle, and the encoder registers the bin. The bias is refreshed from row 16 on and
held again when the burst ends. The cycle table of a row, the power-on sequence and the handling of
``wake`` are given in the logic's manual page (Column logic).

A charge Q (e-) reads bin k when it lies between thresholds T_k and T_k+1, with T_0 = 0 and
T_8 unbounded.

.. list-table::
   :header-rows: 1

   * - Threshold
     - T1
     - T2
     - T3
     - T4
     - T5
     - T6
     - T7
   * - Target (e-)
     - 673
     - 1,172
     - 2,040
     - 3,553
     - 6,186
     - 10,771
     - 18,754

Ports
-----

The analog column (``column`` in ``spice/column.spice``) has these ports. The row lines are
driven from the matrix's row drivers through the output resistance of a kit ``inv_1``.
The column line is part of ``column``: 50 um a row of met2 at 1 um, 6.25 ohm and 10 fF, with
row 0 at the far end from the amplifier. The matrix must draw it at least that wide. A minimum
line (45 ohm a row) drops more at the reset level than at the signal level and puts T7 on the
far rows above +20% at ss_cold (design notes).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``VDD``, ``VSS``
     - supply
     - 1.62 to 1.98 V
   * - ``VREFA``, ``VREFL``
     - input
     - VREF, 1.10 V, to the amplifier and to the ladder top on separate wires
   * - ``IREF``
     - input
     - bias reference current, 1 uA into the mirror
   * - ``SEL0`` to ``SEL63``, ``RST0`` to ``RST63``, ``VRD0`` to ``VRD63``
     - input
     - row select, reset gate and reset drain level of each row
   * - ``AZL``, ``CINL``, ``CLAMPL``
     - input
     - auto-zero, input switch and column clamp of the amplifier, each into a kit ``buf_2``
   * - ``TRKL``, ``CLKCL``
     - input
     - comparator track and clock, each into a kit ``buf_4``
   * - ``PDL``, ``HOLDL``
     - input
     - power-down of bias, amplifier and ladder, and refresh of the held bias, each into a kit
       ``buf_2``
   * - ``Q1`` to ``Q7``
     - output
     - comparator decisions, Q1 on T1
   * - ``PIX0`` to ``PIX63``
     - inout
     - pixel nodes, where the collection diodes connect

The logic (``lynrow_logic``, or ``lynrow_logic_top`` with named ports) has these ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - chip clock, 64 MHz, stopped by the chip while neither ``wake`` nor ``busy`` is high
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``wake``
     - input
     - burst request; a request during power-on is kept
   * - ``q[7:1]``
     - input
     - comparator decisions
   * - ``busy``
     - output
     - high from power-on or wake until the burst has ended
   * - ``sel[63:0]``, ``rst``, ``vrd``
     - output
     - row drive
   * - ``az``, ``cin``, ``clamp``, ``trk``, ``clkc``, ``pd``, ``hold``
     - output
     - column controls
   * - ``bin[2:0]``, ``valid``
     - output
     - bin of the row just read, and its strobe

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Clock
     - 64 MHz (15.625 ns)
   * - Row
     - 16 cycles, 250 ns
   * - Burst of 64 rows, release to the fall of ``busy``
     - 1035 cycles (16.17 us)
   * - Power-on, release of ``rst_n`` to the fall of ``busy``
     - 1291 cycles (20.2 us), including a silent burst that resets every pixel
   * - First decision after the release
     - 23.5 cycles (367 ns)
   * - Code of row r in ``bin``, from the release edge
     - edge 25 + 16 r, with ``valid`` high for the following cycle
   * - First correct bin after 100 us of sleep, from the release
     - 390.7 ns at tt (``wake`` bench)

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - VREF
     - 1.10 V from a 10 ohm source with 100 pF
   * - IREF
     - 1 uA
   * - Frame between bursts
     - 100 us
   * - Pixel node
     - 12 fF at tt, the collection diode 10.44 fF

Results
-------

The figures come from ``signoff run`` of ``signoff/lynrow.toml`` and ``signoff/cds_amp.toml`` in
the clean-clone CI run of commit a813b14, with the amplifier core drawn and
extracted (capacitance only) and the other blocks as schematics. The row of the model compares
the model with the transistors, the logic rows run the RTL in Icarus, and the flow rows come from
the routed layout of the logic. Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). A dash marks a corner at which
the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 14 14 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench, source
   * - Staircase decoded to its bins (64 rows, every charge 25% from a threshold)
     - 0 wrong
     - 0
     - 0
     - 0
     - ``column``, extracted core
   * - Zero, 0.75 and 1.25 of T1 and T2 decoded after a frame, on each of 10 fixed-seed mismatch
       samples
     - 0 wrong
     - \-
     - 0
     - 0
     - ``decode_mismatch``, extracted core
   * - Worst threshold error against target, rows 0 to 8 and 55 to 63
     - 15%
     - 7.53% (T7 at 17,341 e- on rows 55 to 63)
     - 7.47% (T7 at 20,155 e- on both ends)
     - 7.53% (T1 at 622.3 e- on both ends)
     - ``thresholds``, extracted core
   * - Lowest threshold, mismatch sigma, 30 fixed-seed samples
     - 120 e-
     - 39.9 e-
     - \-
     - \-
     - ``threshold1``, extracted core
   * - Read noise, estimate from .noise and sampled kT/C (35 e- stretch)
     - 50 e-
     - 30.2 e-
     - 25.8 e-
     - 33.4 e-
     - ``noise``, extracted core
   * - First correct row after 100 us of sleep (500 ns stretch)
     - 1000 ns
     - 390.7 ns
     - 390.6 ns
     - 390.7 ns
     - ``wake``, extracted core
   * - Active power per column in a burst
     - 260 uW
     - 232.6 uW
     - \-
     - \-
     - ``column``, extracted core, with 37.3 uW of the encoder's switching estimated from the kit's Liberty
   * - Sleep current, every supply and reference
     - 2 uA
     - \-
     - \-
     - 1.888 uA
     - ``wake``, extracted core, with 0.328 uA of the encoder's leakage from the kit's ff Liberty at 100 C
   * - OTA phase margin, worse of the two CDS phases
     - 60 deg
     - 75.4 deg
     - 76.1 deg
     - 72.7 deg
     - ``stability``, extracted core
   * - Dark pedestal of the pixel node over a 100 us frame
     - 60 e-
     - 3.8 e-
     - -1.3 e-
     - 56.1 e-
     - ``pixel``, schematic pixel with the extracted core as its load
   * - Droop of the held bias gates over 100 us of sleep
     - 2 mV
     - \-
     - \-
     - 0.785 mV
     - ``bias``, extracted core
   * - CDS output before the track switches open against the same charge settled
     - 0.5 mV
     - 1.49 mV
     - 5.29 mV
     - 0.66 mV
     - ``settling``, extracted core
   * - Column step at 1.15 T7 from the reset level
     - 0.217 V
     - \-
     - 0.204 V
     - \-
     - ``pixel``, schematic pixel with the extracted core as its load
   * - Model against transistors, worst code transition
     - 40 e-
     - 10.1 e-
     - \-
     - \-
     - ``model``, model against the extracted core
   * - Sequencer and encoder bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - \-
     - \-
     - ``logic``, RTL
   * - Worst setup and hold slack at the slow and fast corners with a 5% derate, routing violations
     - 0 ns, 0 ns, 0
     - 0.33 ns, 0.18 ns, 0
     - \-
     - \-
     - ``flow``, routed logic

With the same runs, the 30 samples of T1 spread from 579.8 to 740.1 e- with a mean of 664.3 e-,
and every threshold reads within 7.53% of its target on rows 0 to 8 and 55 to 63 at every
corner. On the mismatch samples the T1 comparator's worst margin at its inputs is 11.52 mV at
ss_cold and 5.67 mV at ff_hot. The read
noise leaves out the latch noise of the comparators, and ngspice has no periodic noise analysis,
so the figure is an estimate. The encoder's switching power is counted at its tt figure. The
``column`` bench of the same run, whose power is judged at tt alone, gave 184.8 and 291.0 uW at
ss_cold and ff_hot with that figure included.

Curves
------

The curves are made by ``make plots`` (``lynrow/plots.py``) from the run folders of the
``signoff run`` named under Results, and each names its bench and corner in a footnote.

OUT at the decision against the charge of the row, from the row run of the model bench at tt (the
column slice read at row timing). The dotted lines are the seven targets.

.. image:: out_against_charge.png
   :alt: OUT against charge at tt

The error of each threshold against its target at the three corners, read by the ``thresholds``
bench on the whole column. A threshold is read as the geometric mean of the last charge that
stays below it and the first above it on a staircase of 5% steps from 0.8 to 1.2 of its target.

.. image:: thresholds_corners.png
   :alt: Threshold errors over the corners

The lowest threshold over 30 fixed-seed mismatch samples at tt (``threshold1`` slice, 22 rows of
32 e- steps from 0.6 to 1.6 T1).

.. image:: t1_mismatch.png
   :alt: T1 over 30 mismatch samples

The first row after 100 us of sleep at tt, for charges of 0.75 and 1.25 of T1 and of T7
(``wake`` bench): the bin against time from the release.

.. image:: wake_first_row.png
   :alt: First row after a wake

Model
-----

The column model (``lynrow/model.py``) turns a charge into the seven comparator decisions and a
bin. A charge Q collected over a frame moves the pixel node down by dV_pix, found from

.. code-block:: text

   Q + I_dark * t_frame / q = (1/q) * integral of (C_diode + C_share(v) + C_read) dv
                              over [V_reset - dV_pix, V_reset]

C_share is the pixel's own share of the node with its row selected, read over the node's swing,
and C_read what the follower adds as its source moves from its idle level to the column at the
select. The follower's transfer F gives the column step, and the CDS stage moves OUT down from
VREF,

.. code-block:: text

   dV_col = F(V_reset) - F(V_reset - dV_pix)
   OUT    = VREF + V_az - A * dV_col + R(Q),    A = (Cs / Cf) * (1 - e_loop)

where V_az is the auto-zero residue and R the amplify residue left at the decision. Comparator k
reads high when OUT < T_k + V_os,k, with V_os,k its latch offset less the pedestal that its track
switches leave as they open. Over a sleep the held bias droops and the amplifier returns at r
times its current, so the part of the residue that a step leaves, a fraction e of the step, grows
to e to the power r. The read noise is a Gaussian term in electrons at the input, and each
comparator's own noise a Gaussian term in volts at its input, the kT/C of its sampling
capacitance, both from a fixed seed. An encoder of the same rule as the logic's gives the bin.

The parameters come from block runs that the ``model`` bench makes at the corner it is given
(Column benches, model), and the bench compares the model's transitions with those of the
one-pixel slice read in steps of 20 e- around each of them.

At tt in the same run the model's parameters and transitions were as follows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
   * - Reset level in a row
     - 1.250 V
   * - Node share with the row selected, at the reset level, and at read
     - 1.64 fF, 0.12 fF
   * - Follower gain at the reset level
     - 0.805
   * - Leakage at the node
     - 3.6 fA
   * - CDS gain, loop error
     - 2.952, 1.61%
   * - Auto-zero residue
     - -1.30 mV
   * - Amplify residue at the decision, zero charge to 1.25 T7
     - +0.08 to +2.36 mV
   * - Comparator offsets, T1 to T7
     - -0.03, -0.03, +0.43, +0.45, +0.47, +0.51, +0.79 mV (T1 and T2 through their preamplifiers)
   * - Comparator noise, read noise
     - 0.34 mV, 30.2 e-
   * - Amplifier current after 100 us of sleep
     - 1.009 of its value before

.. list-table::
   :header-rows: 1

   * - Transition (e-)
     - T1
     - T2
     - T3
     - T4
     - T5
     - T6
     - T7
   * - Model
     - 685.2
     - 1,160.8
     - 1,999.1
     - 3,451.6
     - 6,025.4
     - 10,470.3
     - 17,913.0
   * - Transistors (slice)
     - 675.1
     - 1,150.8
     - 2,009.1
     - 3,461.6
     - 6,035.3
     - 10,480.3
     - 17,903.0

The transistor transitions are read in steps of 20 e-, so each lies within 10 e- of the value
given, and each difference of about 10 e- lies between 0 and 20 e-. The slice reads its rows
within a few microseconds of a short sleep with no frame, so the model is evaluated with one row
of leakage, and neither the pedestal of a frame nor the droop over a sleep enters the comparison.

``make spectrum`` turns a Landau-shaped charge spectrum into a bin histogram with the model, for
a 100 us frame. Its default is the seed-pixel charge of electrons from a 90Sr source reported in
the thesis "Development of a CMOS pixel sensor for embedded space dosimeter with low weight and
minimal power dissipation" (Y. Zhou, 2014), section 5.2.4: a most probable value of 371.6 e-, and
99.95% of hits above 120 e-, which sets the scale of scipy's ``landau`` to 156.5 e-. Both are
options of ``python3 -m lynrow.spectrum``.

With the parameters of the same run at tt and 100,000 hits from seed 1, the histogram reads:

.. list-table::
   :header-rows: 1

   * - Bin
     - Charge (e-)
     - Model, with noise
     - Ideal thresholds
   * - 0
     - 0 to 673
     - 65.44%
     - 64.73%
   * - 1
     - 673 to 1,172
     - 19.18%
     - 20.18%
   * - 2
     - 1,172 to 2,040
     - 8.27%
     - 8.16%
   * - 3
     - 2,040 to 3,553
     - 3.64%
     - 3.54%
   * - 4
     - 3,553 to 6,186
     - 1.62%
     - 1.57%
   * - 5
     - 6,186 to 10,771
     - 0.85%
     - 0.83%
   * - 6
     - 10,771 to 18,754
     - 0.42%
     - 0.42%
   * - 7
     - above 18,754
     - 0.59%
     - 0.56%

T1 at 685.2 e- in the model, 1.8% above its target, moves about 0.7% of the hits from bin 1 to bin 0.

.. image:: spectrum.png
   :alt: Bins of a Landau charge spectrum, model at tt

Unmet rows
----------

These rows miss in the run named under Results and stand in ``signoff/pending``. The attempts
are recorded in the design notes.

- CDS settling. Read in back-to-back rows at the sequencer's timing on the held bias, the CDS
  output before the track switches open differs from the same charge settled by up to 1.49, 5.29
  and 0.66 mV at tt, ss_cold and ff_hot, worst at 1.25 T7, against 0.5 mV. Zero charge and
  1.25 T1 read within 0.21 mV. What is left at 1.25 T7 is mostly the amplifier's own settling of
  its 0.61 to 0.72 V step. The taps are centred on the thresholds read at row timing,
  which include it, and the model carries it as its amplify residue.
- Column headroom. The column step at 1.15 T7 at ss_cold is 0.204 V against 0.217 V, because the
  resistive column load, chosen for the settling of both samples, leaves the follower a pixel
  gain of 0.779 there. The taps are centred on the compressed step, so T7 reads 20,155 e-
  (+7.5%) at ss_cold on rows 0 to 8 and 55 to 63, and every row of the ``column`` staircase
  decodes there.

``signoff/pending`` also lists the stability row of the drawn core, which is met but whose bench
loads have no layout yet, and the figures of the crossing corners outside CI
(``doc/crossings.rst``).
