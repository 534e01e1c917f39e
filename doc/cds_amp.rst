CDS amplifier and bias mirror
=============================

The CDS amplifier ``cds_amp`` samples the column of the selected pixel at its signal level and
again after the pixel reset, and moves ``OUT`` down from ``VREF`` by three times the rise of the
column between the two. It contains the switched-capacitor stage with its OTA, the column load,
the held gates of its bias and the inverters for its control inputs. The bias mirror
``bias`` derives the four bias gate voltages from a 1 uA reference current. Both cells are
hand-written SPICE for SKY130 (``spice/cds_amp.spice`` and ``spice/bias.spice``).

Switched-capacitor stage
------------------------

The sampling capacitor Cs (0.9 pF) runs from the inner node of the input switch to the virtual
ground X, which is the inverting input of the OTA. The feedback capacitor Cf (0.3 pF) runs from X
to ``OUT``. Cs is built from three units equal to Cf, and all four are separate
``cap_mim_m3_1`` instances, so the gain of 3 rests on their matching.

While ``AZ`` is high the auto-zero switch shorts X to ``OUT``. The OTA then settles in unity
feedback at ``VREF`` plus its offset, and Cs holds the signal level of the column. The input
switch opens while the pixel is flushed and reset and closes again for the reset level. The rise
of the column then moves ``OUT`` down by Cs/Cf times that rise. The offset of the OTA reaches
``OUT`` with a gain of one.

The auto-zero switch is a ``pfet_01v8_lvt`` of 6/0.35 um, because a regular device does not
conduct at 1.1 V from a 1.62 V supply at -40 C. A dummy of the same type, 2.85 um wide, sits on X
and is driven by a second inverter, so it turns on only after the switch is off. It is slightly
narrower than half the switch, which gives the least spread of the residue over the corners. The
``nfet_01v8_lvt`` input switch is driven through two inverters so that it always opens after the
auto-zero switch. Its own charge then lands on Cs while X is isolated, and it is taken back when
the switch closes again.

OTA
---

The OTA is a folded cascode with an ``nfet_01v8_lvt`` input pair and a wide-swing nfet mirror at
the output. Every current source has its gate on a held bias node. The devices at the typical
corner are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W/L (um)
     - Current
     - Gate
   * - input pair ``xin1``, ``xin2``
     - ``nfet_01v8_lvt``
     - 64/1
     - 18 uA each
     - X, ``VREF``
   * - tail ``xtail``
     - ``nfet_01v8``
     - 36 units of 1/2
     - 36 uA
     - held ``VBN``
   * - folding sources ``xsa``, ``xsb``
     - ``pfet_01v8``
     - 29 units of 1/3
     - 28 uA each
     - held ``VBP``
   * - pfet cascodes ``xca``, ``xcb``
     - ``pfet_01v8_lvt``
     - 12/0.5
     - 10 uA each
     - held ``VCP``
   * - nfet cascodes ``xna``, ``xnb``
     - ``nfet_01v8``
     - 3/0.5
     - 10 uA each
     - held ``VCN``
   * - output mirror ``xma``, ``xmb``
     - ``nfet_01v8``
     - 8/2
     - 10 uA each
     - drain of ``xna``

The input pair runs at a gm/ID of about 22 and sets most of the offset. The folding sources run
at a gm/ID of about 6 and the mirror at about 12, so that their own mismatch counts for less at
the input. The offset sigma is 1.1 mV at the typical corner (30 mismatch samples of the stability
bench). At 1.62 V and -40 C the tail keeps 0.47 V with 0.11 V of saturation voltage, and the
folding sources keep 0.28 V with 0.23 V. ``OUT`` can swing from ``VREF`` down to 0.46 V with
both nfet devices of the output branch saturated.

Power-down and column load
--------------------------

A series power switch sits at the drain of the tail, of each folding source and of the column
load. All of them open when ``PD`` is high. They sit on the drain side, so their drop does not
change the mirrored currents. The held gates keep their voltage, so current flows as soon as
``PD`` falls.

The column load is a ``res_high_po`` resistor of 43 kohm with a current sink in parallel, both
behind the power switch ``xssw``. The resistor gives the follower more current where the column
sits high, at tt and ff_hot, where the settling time needs it, and less at ss_cold, where the
headroom needs it. At ss_cold a large charge leaves the column near 44 mV at the signal sample,
where the follower is nearly off and the resistor alone pulls the column down with about 1 uA
(design notes). The sink adds that current. It is four copies of the bias diode on the held
``VBN``, about 4 uA in saturation. Its mismatch only moves the operating point of the follower,
which the CDS cancels, so the four units are one instance.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size (um)
     - Gate
   * - resistor ``xsink``
     - ``res_high_po``
     - 0.35/45, 43 kohm
     -
   * - sink ``xisink``
     - ``nfet_01v8``
     - 4 units of 4/1
     - held ``VBN``
   * - power switch ``xssw``
     - ``nfet_01v8``
     - 2/0.15
     - ``PD`` inverted
   * - clamp ``xclamp``
     - ``nfet_01v8``
     - 2/0.15
     - ``FLUSH``

The load draws 15.5 uA at tt, 8.0 uA at ss_cold and 24.6 uA at ff_hot, 3.5, 3.1 and 3.7 uA more
than the resistor alone, whose current falls with the lower column. The OTA current does not
change to the printed digits. The pixel gain is 0.805, 0.779 and 0.772 at tt, ss_cold and ff_hot,
against 0.797, 0.749 and 0.770 with the resistor alone. These figures come from the ``cds_amp``
and ``pixel`` benches on the extracted core (``signoff sim signoff/lynrow.toml BENCH --corner C``
on commit 93eb409, and on commit a55264c for the resistor alone).

While ``FLUSH`` is high a 2/0.15 um clamp pulls the column to ground. The sequencer raises it for
one cycle in the middle of each row, while the pixel is flushed, and from the decision in the
middle of c15 to the start of the next row. Every soft reset then starts with the column at the
same level, and the column and the Cs plate, joined through CIN, are charged by the follower from
below for each sample. Without the clamp the
column started the soft reset from a level that follows the signal of the row, and its rise
coupled into the pixel node while the reset device was in weak inversion. In the column bench
at tt this left each pixel with a lag of about -0.6% of the charge it read in the previous
frame (-200 e- after 37,500 e-), which put a 0.75 T2 charge into bin 0.

Held bias
---------

``HOLD`` high closes the four hold switches, and each held node follows its mirror output. With
``HOLD`` low the nodes keep their voltage on 1 pF of ``cap_mim_m3_1`` each, referred to the rail
of the devices they bias. The bias mirror pulls each output to the rail that turns its hold switch
hard off during power-down. The exception is ``VBN``, which goes to ground and leaves its switch
at a gate-source voltage of zero, so that switch is longer.

.. list-table::
   :header-rows: 1

   * - Node
     - Switch (W/L um)
     - Dummy (W/L um)
     - Capacitor to
     - Mirror output in power-down
   * - ``VBN``
     - ``nfet_01v8`` 0.42/0.3
     - ``nfet_01v8`` 0.42/0.15
     - ``VSS``
     - ``VSS``
   * - ``VBP``
     - ``nfet_01v8`` 0.42/0.15
     - none
     - ``VDD``
     - ``VDD``
   * - ``VCN``
     - ``pfet_01v8_lvt`` 0.84/0.5
     - ``pfet_01v8_lvt`` 0.42/0.35
     - ``VSS``
     - ``VSS``
   * - ``VCP``
     - ``nfet_01v8`` 0.42/0.35 and ``pfet_01v8_lvt`` 0.42/0.35
     - none
     - ``VDD``
     - ``VSS``

``VCN`` sits near 1 V, where a regular device barely conducts at 1.62 V, hence the low-VT pfet.
Even that one is near threshold at ss_cold. At 0.42/1 it had charged its capacitor to only
0.75 V of 0.98 V when the one-row build opens ``HOLD`` at power-on, 4.4 us after reset. At
0.84/0.5, the same channel area with four times the W/L, it settles 3.8 us after reset (a copy
of the ``wake`` deck at ss_cold that writes the held gates, extracted core, ``doc/design_notes.rst``).
``VCP`` moves from 0.54 V (ss_cold) to 1.18 V (ff_hot), so it needs both switch types.

Bias mirror
-----------

The reference current enters ``IREF`` through an input switch and flows into a diode-connected
``nfet_01v8`` of 1/2 um, which gives ``VBN``. Every nfet current source of both cells is a copy of
this unit. Two units feed 2 uA into two ``pfet_01v8`` units of 1/3 um to give ``VBP``. Two pfet
units feed 2 uA into a long nfet diode (0.84/8 um) whose gate voltage is the cascode VGS plus
about 0.2 V, which gives ``VCN``. One nfet unit draws 1 uA through a long ``pfet_01v8_lvt`` diode
(0.42/2.5 um), sized so that the fold nodes sit about 0.3 V below ``VDD``, which gives ``VCP``. The mirror draws 6 uA in all, the reference included.

``PD`` high opens the input switch and a switch in every branch, so no current flows, and the
reference source collapses. The mirror is not self-biased. After ``PD`` falls it settles in
about 65 ns while ``HOLD`` is low, as at the start of a burst. With ``HOLD`` high, as at
power-on, it must also charge the held gates and the gates of the OTA, which takes up to 3.5 us.

Layout
------

The core is drawn by ``layout/cds_amp.py`` in gdstk (``make layout`` writes
``build/layout/cds_amp.gds``). Every device is a cell from the PDK's Magic generators, and the
script reads the widths, lengths and multipliers from ``spice/cds_amp.spice`` when it runs.
Each transistor has its own guard ring. Devices of 0.15 um length are split into single-finger
parts, the input pair is split into four parts in the order xin1, xin2, xin2, xin1, and the tail,
the sink and the folding sources keep one finger a unit. The cell fills the 50 um column pitch
and is 223.6 um tall (11,180 um\ :sup:`2`).

.. image:: cds_amp_layout.png

From the bottom up the cell contains the four hold capacitors (two rows of two, the ``VSS``
pair on the left), the load resistor, the hold switches with the seven control inverters, the
tail and column switches with the column sink, the input pair, the output mirror with the nfet
cascodes, the pfet cascodes with the power and auto-zero switches, five rows of folding
sources, and the array of Cs and Cf.

The column load ``xsink`` is a single straight ``res_high_po`` of 0.35 by 45 um from the kit's
generator for that width (``res_high_po_0p35``), laid along the cell just above the hold
capacitors. With its contact heads it spans 49.56 um, which leaves no room for a guard ring, so
the taps of the hold switch row above it tie the substrate. Its left end joins the ``VSS`` rail
of that row. Its right end reaches ``sk`` on metal 3 along the right edge and then on a metal 4
jumper to the power switch ``xssw``. The resistor marker (rpm) runs from edge to edge of the
pitch, so the loads of neighbouring columns share one marker. Two separate markers would be
0.44 um apart, under the 0.84 um of rule rpm.2.

The sink ``xisink`` is one device of four 4/1 um fingers at the right end of the switch row,
beside the input switch, so the row keeps its height. Its sources and body join the ``VSS`` rail
of the row. Its drain reaches the ``sk`` jumper on metal 3, and its gate reaches ``nb`` on a
metal 4 jumper from the track that feeds the tail gates at the left edge.

The array is three columns of eight ``cap_mim_m3_1`` units of 12.1 um. The middle column holds,
from the bottom, a dummy, Cs, Cs, Cf, two dummies, Cs and a dummy, so the centroid of Cs falls on
Cf. The outer columns are dummies. Every dummy has its plates shorted and tied to ``VSS``. X
runs on metal 5 over the middle column and reaches each top plate through via 4. OUT reaches Cf
on metal 5 in the left gap, and ci reaches the Cs units on metal 4 in the right gap. Metal 3
keeps at least 1.34 um from the MIM layer, so the bottom plates are reached from metal 4 only.

Wiring inside the devices is on metal 1 and metal 2, vertical wires are on metal 3 and
horizontal jumpers on metal 4. Every port is labelled on metal 3 in the top cell, and so is X,
which the stability bench probes.

X runs on metal 3 between the gate lines of the auto-zero switch and of its dummy, which swing in
opposite directions when ``AZ`` opens. The extraction gives 1.07 and 1.05 fF from the two lines to
X, so their charges cancel on X. With X beside the switch's line alone (1.74 against 0.53 fF) OUT
sat 8.5 mV below ``VREF`` at zero charge at tt, against 1.9 mV after the change (first form of
the ``settling`` bench at tt, extracted core, ``signoff sim`` before and after the change).

Sign-off of the drawn core is ``signoff run signoff/cds_amp.toml``: Magic and KLayout DRC,
netgen LVS, extraction with capacitance only, and the ``ota_stability`` row on the extracted
core at the three corners. Two planted faults are judged there. One wires the top Cs unit to
the Cf side of the array, which LVS refuses. The other takes the gate of the input switch
``xcin`` from the first ``CIN`` inverter (``cinb``) instead of the second, in both the schematic
and the layout. The switch is then open while ``CIN`` is high and Cs no longer loads X, so the
auto-zero loop crosses over at 54.8 MHz instead of 38.5 MHz at tt. The phase margin on the
extracted core falls to 62.3 deg at tt and 55.5 deg at ff_hot, which fails the
``ota_stability`` row (``signoff run signoff/cds_amp.toml`` on commit 93eb409).

The figures of the stability bench on the extracted core come from ``signoff sim
signoff/lynrow.toml stability --corner C`` on commit a813b14, whose bench wire is 400 ohm and
whose operating point starts the pixel node at its source, and ``signoff run
signoff/cds_amp.toml`` runs the same bench. The column sink raises the current of the
follower and so stiffens the column that Cs sees through the input switch in the auto-zero
phase. Against the resistor alone (the same runs on commits a55264c and 93eb409, with the 2 kohm
bench wire of then) the auto-zero crossover fell by 0.6 to 1.2 MHz and the phase margin rose by
0.7 to 1.9 deg.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``phase_margin_deg``
     - 75.4
     - 76.1
     - 72.7
   * - ``pm_az_deg``
     - 75.4
     - 76.1
     - 72.7
   * - ``pm_amp_deg``
     - 98.6
     - 100.1
     - 96.5
   * - ``ugf_mhz``
     - 21.3
     - 23.3
     - 20.2
   * - ``ugf_az_mhz``
     - 42.2
     - 42.8
     - 41.4
   * - ``offset_mv``
     - -0.33
     - -0.43
     - -0.30

Ports
-----

.. list-table:: ``cds_amp``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``VDD``, ``VSS``
     - supply
     - 1.62 V to 1.98 V
   * - ``COL``
     - inout
     - column line, input of the CDS and top of the column load
   * - ``OUT``
     - output
     - CDS output to the comparators, ``VREF`` during auto-zero
   * - ``VREF``
     - input
     - 1.10 V reference, non-inverting input of the OTA
   * - ``AZ``
     - input
     - high shorts X to ``OUT``
   * - ``CIN``
     - input
     - high closes the input switch from ``COL`` to Cs
   * - ``PD``
     - input
     - high opens every current branch
   * - ``HOLD``
     - input
     - high connects the held gates to the mirror outputs
   * - ``FLUSH``
     - input
     - high clamps the column to ground (flush, and from the decision to the next row)
   * - ``VBN``, ``VBP``, ``VCN``, ``VCP``
     - input
     - mirror outputs from ``bias``

.. list-table:: ``bias``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``VDD``, ``VSS``
     - supply
     - 1.62 V to 1.98 V
   * - ``IREF``
     - input
     - 1 uA reference current flowing into the pin
   * - ``PD``
     - input
     - high opens the input and every branch
   * - ``VBN``
     - output
     - gate of the nfet current sources (OTA tail)
   * - ``VBP``
     - output
     - gate of the pfet folding sources
   * - ``VCN``
     - output
     - gate of the nfet cascodes
   * - ``VCP``
     - output
     - gate of the pfet cascodes

Measured figures
----------------

The figures come from the extracted core at the three corners (tt at 1.8 V and 27 C, ss_cold at
1.62 V and -40 C, ff_hot at 1.98 V and 85 C), from ``signoff sim signoff/lynrow.toml BENCH
--corner C``: the ``cds_amp`` rows on the circuits of commit a0c845d, whose bench wire is 400 ohm,
and the ``bias`` rows on commit 93eb409, which the same runs on a0c845d repeat. The stability
figures are given under Layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - ``gain``
     - ``cds_amp``
     - 2.950
     - 2.941
     - 2.947
   * - ``az_residue_mv``
     - ``cds_amp``
     - -1.41
     - -1.05
     - -1.79
   * - ``ota_current_ua``
     - ``cds_amp``
     - 56.8
     - 52.6
     - 59.5
   * - ``sink_current_ua``
     - ``cds_amp``
     - 16.0
     - 8.22
     - 25.4
   * - ``col_step_v``
     - ``cds_amp``
     - 0.190
     - 0.172
     - 0.190
   * - ``total_current_ua``
     - ``bias``
     - 6.01
     - 5.67
     - 6.24
   * - ``settle_ns``
     - ``bias``
     - 74
     - 77
     - 70
   * - ``settle_loaded_ns``
     - ``bias``
     - 2458
     - 2720
     - 2387
   * - ``hold_step_mv``
     - ``bias``
     - 1.63
     - 1.39
     - 1.76
   * - ``droop_mv``
     - ``bias``
     - 0.01
     - 0.00
     - 0.79
   * - ``sleep_current_na``
     - ``bias``
     - 1.8
     - 0.0
     - 305.1

Against the resistor alone (the same runs on commit a55264c, with the 2 kohm bench wire of
then) the sink raised ``gain`` at ss_cold from 2.911 to 2.940 and ``col_step_v`` from 0.142 to
0.165 V, and moved ``az_residue_mv`` up by 0.06 to 0.09 mV. The bias figures move by less than 2% (``settle_loaded_ns`` by 22 to 47 ns).

The settling of the CDS output over the whole row is measured by the ``settling`` bench
(``benches/settling.sp``, written by ``python3 -m lynrow.settling``). It runs the column slice of
the ``threshold1`` bench (``column_slice``: the far pixel on the distributed column wire, the
select devices of the idle rows, the control buffers, ``bias``, ``cds_amp``, the ladder and the
seven comparators) with its controls from PWL sources that follow ``lynrow/timing.py``, each
change 1 ns after its clock edge with a 50 ps edge, through 1 kohm into its kit buffer. The
chip clock runs beside it for its breakpoints, as in ``threshold1``.

The slice is powered on as the one-row build does, so that the held bias is refreshed, then
sleeps 1.9 us and runs a burst from sleep. Its rows follow one another at the sequencer's
timing, with the half-cycle clamp of column and Cs plate between them, and all of them lie
before row 16, so ``hold`` is low and the amplifier runs on its hold capacitors. Row 0 is not
judged. Zero charge, 1.25 T1 and 1.25 T7 are each read once after a row of zero charge and once
after a row of twice T7. Each charge arrives just after the row before drops the pixel.

The reference of each charge is a later row of the same burst in which the last cycle of the
auto-zero and the last cycle of the amplify phase are each held 128 cycles (2 us) longer. The
flush and the soft reset keep their length, because they set the pixel's reset level, and the
clamp keeps its half cycle, so that the stretched charge sees as much dark current as a row at
timing. The chip clock stops inside the two long cycles only. The reference row follows
another stretched row. The bench reads OUT where the source of TRK starts to fall, before the
buffered TRK opens the track switches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``error_CASE_mv``
     - OUT of the case minus the stretched OUT of its charge, for ``zero``, ``t1`` (1.25 T1) and
       ``t7`` (1.25 T7), each ``after_zero`` and ``after_2t7``
   * - ``settling_error_mv``
     - largest magnitude of the six, judged by row ``cds_settling``
   * - ``settled_zero_v``, ``settled_t1_v``, ``settled_t7_v``
     - stretched OUT of each charge
   * - ``out_step_t7_v``
     - ``settled_zero_v`` minus ``settled_t7_v``
   * - ``reference_history_mv``
     - stretched zero after a row of twice T7 at timing, minus stretched zero after a stretched
       zero

The table gives the figures on the extracted core (``signoff sim signoff/lynrow.toml settling
--corner C`` on commit 93eb409).

.. list-table::
   :header-rows: 1

   * - Case
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - zero after zero
     - -0.29
     - -0.73
     - -0.13
   * - zero after twice T7
     - -0.10
     - -0.36
     - -0.09
   * - 1.25 T1 after zero
     - -0.08
     - -0.33
     - -0.01
   * - 1.25 T1 after twice T7
     - +0.13
     - +0.07
     - +0.02
   * - 1.25 T7 after zero
     - +6.10
     - +9.68
     - +3.71
   * - 1.25 T7 after twice T7
     - +7.32
     - +11.95
     - +3.88

``out_step_t7_v`` is 0.685, 0.561 and 0.679 V and ``reference_history_mv`` 0.000, 0.001 and
0.029 at tt, ss_cold and ff_hot. The budget is 0.5 mV. With the resistor alone (the same runs on
commit a55264c) the worst case, 1.25 T7 after twice T7, read 10.79, 48.65 and 4.86 mV, and zero
charge down to -2.40 mV at ss_cold. The sink takes most of the column's share at ss_cold, where
the follower is nearly off at the signal sample of a large charge. What is left at tt and ff_hot
is about the amplifier's own share found with the resistor alone, whose OUT still falls 0.3 to
0.5 mV/ns at the read (design notes).

The deck runs with ``reltol`` 1e-5 and trtol 1, since OUT of a 1.25 T7 row moves by more than
1 mV between looser tolerances. It takes 0.5 to 0.6 CPU minutes a corner (runs on commit
93eb409).

Benches
-------

Each bench runs at one corner with ``signoff sim signoff/lynrow.toml BENCH --corner tt``.

``benches/cds_amp.sp`` drives two pixels at the far end of 3.2 mm of column wire (400 ohm and
0.64 pF in eight sections) and loads ``OUT`` with the seven comparators and the ladder of the
column. All controls come from kit buffers at row timing. In the first row the pixel is not
reset, so the column holds still and ``OUT`` minus ``VREF`` at the end of the row is the
auto-zero residue, corrected for any drift of the column. The second pixel collects a charge that
gives a column step of about 0.21 V. Its row gives ``gain`` from ``OUT`` and the column 1.5 us
later. The bench keeps its own row timing, and the settling within the sequencer's row is
measured by the ``settling`` bench.

``benches/bias.sp`` runs the mirror with the held gates of ``cds_amp`` as its load. ``HOLD`` falls
at 0.5 us (``hold_step_mv``), the column sleeps from 1 us to 101 us, and ``HOLD`` rises again
4.125 us after the wake as the sequencer does. ``settle_ns`` is the last exit of any mirror
output from a 1 mV band around its value just before that refresh. ``droop_mv`` compares the held
nodes before the sleep with 1 us after the wake. ``sleep_current_na`` is the current of both
cells from ``VDD`` at the end of the sleep. A second sleep of 3 us with ``HOLD`` high follows,
and ``settle_loaded_ns`` is the settling time after that wake.

``benches/stability.sp`` reaches the loop through the ports of ``cds_amp`` only, so it runs
unchanged on the extracted core. ``VREF`` drives only the gate of the input device opposite X,
and the loop gain is taken as T = v(X) / (v(VREF) - v(X)), with X probed on its label. The
auto-zero phase is an ac analysis with the stimulus on ``VREF``. The amplify phase has no dc
path to X, so it is taken from a transient: ``AZ`` falls at 200 ns, the charge on X is then held
as in a row, and twenty tones of 0.1 mV from 6 to 80 MHz (harmonics of 2 MHz) ride on ``VREF``.
``lynrow/stability_post.py`` takes the tones over one 500 ns period at 400 ns (``OUT`` at
``VREF``) and at 1100 ns, after a 3 fC step on the pixel has taken ``OUT`` to about 0.46 V
(``out_low_v``). ``pm_amp_deg`` is the lower of the two and ``phase_margin_deg`` the lower of
``pm_az_deg`` and ``pm_amp_deg``. The transient takes steps of 0.5 ns, 25 points a period of the
highest tone. On the extracted core at tt this moves ``pm_amp_deg`` by 0.01 deg against steps of
0.1 ns and cuts the CPU time of a run from 130 s to 41 s.

The stimulus on ``VREF`` also reaches X through the gate capacitance of the input pair and
their common source, a path that the loop itself never sees. The method therefore reads a few
degrees above a loop break at the gate of the input device on X (Middlebrook's double injection,
which needs an edited netlist and so cannot run on the extracted core). Both were run on the
schematic at each corner, with the resistor alone as the column load:

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
     - tt
     - ss_cold
     - ff_hot
   * - ``pm_az_deg``
     - loop break at the gate
     - 67.5
     - 70.1
     - 63.0
   * - ``pm_az_deg``
     - through ``VREF``
     - 72.0
     - 75.3
     - 67.0
   * - ``pm_amp_deg``
     - loop break at the gate
     - 87.7
     - 89.0
     - 86.5
   * - ``pm_amp_deg``
     - through ``VREF``
     - 94.4
     - 97.1
     - 90.8

``offset_mv`` is ``OUT`` minus ``VREF`` in unity feedback.
