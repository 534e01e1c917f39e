Preamplifiers
=============

The T1 and T2 comparators each sit behind a preamplifier ``preamp`` (``spice/preamp.spice``),
which compares ``OUT`` with its ladder tap and drives the comparator's two inputs with about four
times the difference. The comparator's own offset, about 2.4 mV sigma at its inputs, is then
divided by that gain. The preamplifier's offset is stored in every row while ``AZ`` is high, on
two capacitors in series with its outputs, and is absent from the decision. The offset of the
amplifier at ``OUT`` is not cancelled this way and remains.

Circuit
-------

An ``nfet_01v8_lvt`` pair (4/0.5 um) with ``res_high_po`` loads of 100 kohm has a differential
gain of 7.6 at the typical corner. Input A is the tap. Input B is switched, to the tap while
``AZ`` is high and to ``OUT`` otherwise. The tail current is the source level of the pair over a
55 um ``res_high_po`` resistor, through an ``nfet_01v8`` power switch that ``PD`` opens. It
therefore flows as soon as ``PD`` falls, with no bias line to settle after a wake, and it follows
the corner (7.0, 8.4 and 10.3 uA at ss_cold, tt and ff_hot).

Each output reaches the comparator through a 100 fF ``cap_mim_m3_1``. The far sides, ``OUTP`` and
``OUTN``, are held at ``VREF`` by ``pfet_01v8_lvt`` switches while ``AZ`` is high, each with a
half-size dummy driven in antiphase. With both inputs on the tap, the capacitors then store the
preamplifier's offset times its gain. When the hold switches open, ``OUTP`` minus ``OUTN`` follows
the change of the outputs since then, which is the gain times the tap minus ``OUT``. About half of
it reaches the comparator, whose 72 fF sampling capacitors and input gates load the far sides,
so the gain from the tap minus ``OUT`` to the comparator's inputs (``held_gain``) is 3.9.

The comparator still tracks its inputs on its sampling capacitors and decides on them after
``TRK`` falls. Its kickback and the charge of its track switches land on ``OUTP`` and ``OUTN``,
which are alike on both sides, and the kick that the latch leaves on its sampling capacitors is
taken by the hold switches when ``TRK`` rises again.

The output time constant is about 5 ns while the comparator tracks, with 100 fF in series with
the comparator's input as the load, and about 12 ns while the hold switches are closed and the
whole 100 fF loads it (both estimated from the loads and the capacitances). A row that ends with
``OUT`` far from the tap leaves the preamplifier saturated, and the 101 ns of ``AZ`` give it about
eight time constants to return to its stored level.

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Order inside the cell
   * - ``AZ`` rises (middle of c15)
     - the hold switches close, B leaves ``OUT`` and joins the tap two gate delays later
   * - ``AZ`` high (to c6)
     - both inputs on the tap, ``OUTP`` and ``OUTN`` at ``VREF``
   * - ``AZ`` falls (c6)
     - the hold switches open, B leaves the tap, then joins ``OUT``
   * - c6 to c15
     - the comparator tracks the gain times the tap minus ``OUT``
   * - ``TRK`` falls (c15)
     - the comparator holds its inputs and decides when ``CLKC`` rises

Each switch is driven from a chain of four inverters on ``AZ``. The hold switches take the first
stage and their dummies the second. The tap switch is on while the second and the fourth are
both high (a NAND), and the switch to ``OUT`` while both are low (a NOR), so B is never on both at
once. At ss_cold the hold switches open 66 ps after ``AZ`` falls, B leaves the tap 153 ps later
and joins ``OUT`` 140 ps after that, well after the amplifier's own auto-zero switch has opened.
When ``AZ`` rises, B leaves ``OUT`` 84 ps before it joins the tap (a copy of the testbench deck at
ss_cold that saved the switch gates).

The charge that B carries from ``OUT`` to the tap when ``AZ`` rises is at most its capacitance
(about 11 fF) times 0.8 V, about 9 fC on a node of about 2 kohm and 0.2 pF that settles within
nanoseconds, long before the zero ends. When B joins ``OUT`` the amplifier drives ``OUT`` in its
feedback loop, so the charge does not reach X.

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
   * - PD
     - input
     - high to power down, the tail switch opens
   * - AZ
     - input
     - high to zero, the column's ``AZ``
   * - VREF
     - input
     - level of the held nodes, the amplifier's ``VREF``
   * - TAP
     - input
     - ladder tap, input A
   * - OUT
     - input
     - amplifier output, input B outside the zero
   * - OUTP
     - output
     - to the comparator's INP, rises when ``OUT`` falls below the tap
   * - OUTN
     - output
     - to the comparator's INN

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Item
     - Device
     - Reason
   * - Input pair
     - ``nfet_01v8_lvt``, 4/0.5 um
     - gm/ID about 20 at 4 uA a side, small because its offset is stored and B loads ``OUT``
   * - Loads
     - ``res_high_po``, 0.35/102 um, 100 kohm
     - gain near 8 with a tracking time constant near 5 ns
   * - Tail
     - ``res_high_po``, 0.35/55 um, and ``nfet_01v8`` 1/0.15 um switch
     - 8 uA at tt, on as soon as ``PD`` falls
   * - Series capacitors
     - ``cap_mim_m3_1``, 7 by 7 um, 100 fF
     - half the signal reaches the comparator, the zero settles in eight time constants
   * - Hold switches
     - ``pfet_01v8_lvt``, 1/0.35 um, dummies 0.5/0.35 um
     - 11 kohm at 1.1 V at ss_cold
   * - B switches
     - ``pfet_01v8_lvt`` 0.42/0.35 um to the tap, lvt transmission gate to ``OUT``
     - the tap sits at 1.06 to 1.08 V, ``OUT`` spans 0.3 to 1.1 V

Performance
-----------

The testbench figures below come from the schematic (``signoff sim signoff/lynrow.toml preamp
--corner C`` on commit 35f53f2). The offsets are referred to ``OUT`` minus the tap, and the
resolution of the offset search is 0.031 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Wrong decisions (``errors``)
     -
     - 0
     - 0
     - 0
   * - Differential gain (``gain``)
     -
     - 7.63
     - 7.86
     - 7.31
   * - Gain to the comparator's inputs (``held_gain``)
     -
     - 3.92
     - 4.11
     - 3.70
   * - Residue of the zero, ``OUT`` on the tap (``residue_mv``)
     - mV
     - -0.002
     - -0.001
     - -0.003
   * - After a row at 0.3 V against one after 1 mV below (``memory_mv``)
     - mV
     - -0.006
     - -0.028
     - -0.0004
   * - Settling at the decision (``settling_mv``)
     - mV
     - 0.017
     - 0.009
     - 0.010
   * - Least drain to source voltage of the pair (``pair_vds_v``)
     - V
     - 0.560
     - 0.513
     - 0.617
   * - Supply current (``current_ua``)
     - uA
     - 8.44
     - 6.99
     - 10.29
   * - Power (``power_uw``)
     - uW
     - 15.2
     - 11.3
     - 20.4
   * - Offset with the comparator (``offset_mv``)
     - mV
     - -0.016
     - -0.016
     - -0.016

Over 30 fixed-seed mismatch samples at tt (``--samples 30 -j 2`` on commit 35f53f2) the offset of
preamplifier and comparator has a sigma of 0.699 mV (-1.33 to 1.48 mV), against 2.43 mV for
the bare comparator on the same samples (``bare_offset_mv``). The residue of the zero has a sigma
of 0.063 mV and the gain to the comparator's inputs spreads from 3.85 to 3.97. Some samples
decide wrongly at 1 mV (``errors`` up to 4), as a bare comparator does with the same offset.

At the crossing corners (``signoff sim crossings/crossings.toml preamp --corner C``, same commit)
``pair_vds_v`` is 0.254 V at ff_hot_1v62, the least of all corners, where the pair's source sits
highest and the loads drop most, and the memory of a saturated row is -0.060 mV there. The
residue and the settling stay within 0.03 mV at both, no decision is wrong, and the gains and the
current lie within the range of the three corners above.

In the column
-------------

The two preamplifiers take their B inputs off ``OUT`` while the amplifier is zeroed, and load it
with one gate and one transmission gate each while it amplifies, in place of the 72 fF sampling
capacitors of two comparators. The column figures below were simulated with ``signoff sim
signoff/lynrow.toml BENCH --corner C`` with the extracted ``cds_amp`` core and the other blocks as
schematics, with the preamplifiers on the tree of commit f326982 and without them on commit
01b0ebf.

.. list-table::
   :header-rows: 1

   * - Run
     - Without
     - With
   * - ``threshold1`` at tt, 10 samples (``--samples 10 -j 2``), mean and sigma of ``t1_e``
     - 762.6 e-, 80.0 e- (579.8 to 868.3 e-)
     - 781.8 e-, 34.0 e- (740.1 to 836.3 e-)
   * - ``threshold1`` at tt, the row's 30 samples, mean and sigma of ``t1_e``
     - not run
     - 780.7 e-, 42.9 e- (676.0 to 868.3 e-)
   * - ``column`` at tt, ``column_power_uw`` and ``active_power_uw``
     - 158.07 uW, 195.32 uW, all 64 rows right
     - 188.19 uW, 225.45 uW, all 64 rows right
   * - ``wake`` at ss_cold, ``first_row_ns``
     - 390.7 ns, all four cases right
     - 390.7 ns, all four cases right
   * - ``model`` at tt, ``transition_error_e``
     - 50 e- (T7)
     - 30 e- (T7)
   * - ``model`` at tt, T1 and T2 of the model and of the transistors
     - 772.3 and 762.3 e-, 1,217.9 and 1,207.8 e-
     - 776.0 and 786.0 e-, 1,214.4 and 1,224.4 e-
   * - ``noise``, ``read_noise_e`` at tt, ss_cold, ff_hot
     - 28.8, 24.6, 31.8 e-
     - 30.3, 25.8, 33.7 e-
   * - ``stability``, ``phase_margin_deg`` at tt, ss_cold, ff_hot
     - 75.8, 76.3, 72.9 deg
     - 73.5, 73.6, 71.2 deg
   * - ``settling`` at tt, ``settling_error_mv`` (1.25 T7)
     - 6.20 mV
     - 2.97 mV
   * - ``cds_amp`` at tt, 10 samples, sigma of ``az_residue_mv``
     - 0.809 mV
     - 0.808 mV

The two preamplifiers add 30.1 uW to the column at tt, against 15.2 uW each in the testbench. The
sigma of 34.0 e- over 10 samples is close to the 0.81 mV of the amplifier's own offset and the
0.70 mV of the preamplified comparator together (1.07 mV, about 34 e-). The staircase of
``threshold1`` steps by 32 e-, which limits how finely a sigma near 35 e- is resolved.

The read noise rises by about 1.5 e- at every corner. The preamplified comparator itself is
quieter at ``OUT`` than a bare one: ``preamp_e``, its noise sampled at the end of the zero and at
the decision with its comparator's sampling capacitors, is 8.0, 6.6 and 8.9 e- at tt, ss_cold and
ff_hot, against the 10.4 e- (``sampling_e``, tt) of a comparator on ``OUT``. The rise comes from
the amplifier, whose noise sampled in the auto-zero grows as its load shrinks (``ota_e`` 23.3 e-
at tt against 21.6 e- without the preamplifiers). The noise bench takes the preamplifier's terms
from ``.noise`` of two copies on a quiet input, one amplifying and one zeroing. The held term is
read through a probe of ``OUTP`` minus ``OUTN`` less the share of the outputs that they follow
after the zero, because the hold switches' own noise reaches both (design notes). Flicker noise
is integrated from 100 kHz in both samples, although the zero removes most of it.

In the model bench the preamplified comparators get their offsets from a block run of a whole row
(``preamps``): the tap and ``OUT`` steady, the zero, the amplify phase and the decision, through
the column's kit buffers. The pedestal of the track switches that the row run reads for the
comparators on ``OUT`` is not read for these two, because their track switches open on the held
nodes, whose structure is the same in the block run and in the column. The comparator noise of the
model is still taken from the comparators on ``OUT``, the larger.

Testbench
---------

``benches/preamp.sp`` drives one preamplifier and a ``strongarm_n`` at the T1 level (1.077 V).
``AZ``, ``TRK`` and ``CLKC`` come through 1 kohm into the column's kit buffers with the row timing
of the sequencer. The tap comes from a source through 2 kohm and 0.2 pF, about the ladder's T1
node, and ``OUT`` through 5 kohm and 0.3 pF. ``OUT`` rests at ``VREF`` until c10 and then takes the
level of its row. Eleven rows visit 1 mV below and above the tap, the low end (0.3 V) and
``VREF``, and the bench prints the gain from the rows at 1 mV, the residue from a row on the tap,
the memory from a row at 1 mV above after the low end against one after 1 mV below, and the
settling from a row at 5 mV below from c10 against the same level from c6. A bisection of ten
single rows then finds the offset of the preamplified comparator and, on a copy of tap and
``OUT``, that of a bare ``strongarm_n``. Run it with::

   signoff sim signoff/lynrow.toml preamp --corner tt
   signoff sim signoff/lynrow.toml preamp --corner tt --samples 30 -j 2

A run takes 5 to 7 s of CPU time, and 30 samples with ``-j 2`` take 2.4 CPU minutes.

The planted fault ``tests/faults/preamp_zero_on_out.patch`` wires the switch that joins ``B`` to
the tap during the zero to ``OUT`` instead. The zero then stores the whole step from ``VREF`` to the
tap, both preamplified comparators turn near zero charge, and the ``wake`` row fails on its T1
cases (``signoff sim signoff/lynrow.toml wake --corner tt`` on a patched copy of commit ee84ac4
read 0.75 and 1.25 T1 in the wrong bin).
