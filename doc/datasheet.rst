Lynrow pixel column readout
===========================

Lynrow is the readout of one pixel column of a monolithic dosimeter on SKY130. It sorts the
charge of each hit into one of eight bins with thresholds from 673 to 18,754 e-, reading a burst
of 64 rows every 100 us and sleeping between bursts. A 3T pixel drives the column line. A
switched-capacitor CDS amplifier with a gain of 3 takes the correlated double sample, and seven
StrongARM comparators compare its output with the taps of a ``res_high_po`` ladder hung from
VREF. An encoder removes lone bubbles and registers the 3-bit bin. The bias voltages are held on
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
     - FIRST_ROW (``wake`` bench)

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
     - 12 fF at tt, the collection diode 10.82 fF

Results
-------

RESULTS

Curves
------

RESULTS_CURVES

Model
-----

The column model (``lynrow/model.py``) turns a charge into the seven comparator decisions and a
bin. A charge Q collected over a frame moves the pixel node down by dV_pix, found from

.. code-block:: none

   Q + I_dark * t_frame / q = (1/q) * integral of (C_diode + C_share(v) + C_read) dv
                              over [V_reset - dV_pix, V_reset]

C_share is the pixel's own share of the node with its row selected, read over the node's swing,
and C_read what the follower adds as its source moves from its idle level to the column at the
select. The follower's transfer F gives the column step, and the CDS stage moves OUT down from
VREF,

.. code-block:: none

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

MODEL_TABLE

``make spectrum`` turns a Landau-shaped charge spectrum into a bin histogram with the model, for
a 100 us frame. Its default is the seed-pixel charge of electrons from a 90Sr source reported in
the thesis "Development of a CMOS pixel sensor for embedded space dosimeter with low weight and
minimal power dissipation" (Y. Zhou, 2014), section 5.2.4: a most probable value of 371.6 e-, and
99.95% of hits above 120 e-, which sets the scale of scipy's ``landau`` to 156.5 e-. Both are
options of ``python3 -m lynrow.spectrum``.

SPECTRUM_TABLE

.. image:: spectrum.png
   :alt: Bins of a Landau charge spectrum, model at tt

Unmet rows
----------

UNMET
