Design review
=============

The plan of the column was reviewed before design work by working concrete cases through it:
headroom, range, stability and start-up at the worst corner with real loads, the sequences of
the logic and the CPU time of the longest runs. Each fault below was shown with its failing
case, and the plan was fixed before the blocks were drawn up. A second set of cases was taken
from a later reading of the plan and the specification (entries L1 and L2), and a third from a
complete sign-off run of the first column and a review of the changed plan (entries 11 to 18).
A fourth set came from the logic's first place and route and a review of the change that
followed it, which also looked at the power count and the logic's constraints (entries 19 to 21). A fifth set
came from a reading of the drawn column's runs over corners and mismatch and a review of the plan
changed for them (entries 22 to 32). The right-hand
column names the bench, row or test that covers each fault and the figure it gave. All figures
are from the schematic at the corner named, in the runs listed under `Runs`_.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Coverage and figure
   * - 1
     - tt, zero charge. Five latches on an unbuffered OUT pull about 11 fC each when CLKC rises,
       and OUT drops up to 170 mV against the T1 tap, so zero charge decodes as bin 2 to 4.
     - serious
     - Each comparator tracks OUT and its own tap on matched sampling capacitors that open
       before the latch fires.
     - ``column`` at tt prints OUT minus the T1 tap 1 ns before the decision of a zero-charge
       row and a 0.75 T1 row of the last burst, with all seven comparators on OUT. Its change
       after the decision is no longer printed, because the amplifier returns to auto-zero and
       the column is clamped at the decision itself. The ``strongarm`` bench gives the kickback
       of one cell on its own sampled nodes, 0.28 mV (n) and 0.24 mV (p).
   * - 2
     - ff, 1.98 V, 85 C. A narrow ``nfet_01v8`` select has about 0.2 V of overdrive with the
       column near 1.08 V, and cuts the pixel gain to about 0.73.
     - serious
     - Select 4 um wide.
     - ``pixel`` prints the gain over 0 to T2 with the 8 uA sink: 0.865 at tt, 0.841 at ss_cold,
       0.841 at ff_hot. The spread is 2.7%, above the 2% of the plan, and is carried by the
       threshold rows at the corners.
   * - 3
     - A minimum auto-zero switch puts 0.4 to 0.6 fC on the virtual ground, 18 to 29% of T1 at
       OUT, and it moves by a factor of two over the corners.
     - serious
     - Cf of 0.3 pF, Cs of 0.9 pF, a dummy driven in antiphase, and the input switch opening
       after the auto-zero switch.
     - ``cds_amp`` prints OUT minus VREF after auto-zero (``az_residue_mv``): -0.14 mV at tt,
       -0.18 mV at ss_cold, -0.14 mV at ff_hot, a spread of 0.04 mV.
   * - 4
     - ss, zero charge, flush. With the input connected the column falls by about 0.17 V, OUT
       asks for 1.6 V and the amplifier starts the amplify phase from the rail.
     - moderate
     - CIN opens from the flush to the end of the soft reset.
     - The logic bench checks CIN in every cycle of every row (``make rtl-test``). ``column``
       at tt reads every row of two bursts, each row through a flush with CIN open.
   * - 5
     - ss, a charge near T7. An amplify phase of 78 ns leaves 2 to 3% of the step at the
       decision.
     - moderate
     - Six amplify cycles (94 ns) and an OTA of 56 uA.
     - ``cds_amp`` prints ``settle_error_pct`` for a 0.21 V column step with the comparator
       load: 0.68% at tt, 1.06% at ss_cold, 0.64% at ff_hot, above the 0.5% of the plan. The
       column itself accounts for 0.30, 0.59 and 0.27% of it (the follower recharging Cs).
       Listed as open in the design notes of ``cds_amp``.
   * - 6
     - First row after 100 us at 85 C. gmin at 1e-12 S adds 800 e- a frame at the pixel node,
       and the kit's junction model still leaks 135 e- a frame from a minimum reset source.
     - serious
     - gmin of 1e-15 in every deck, the reset source at the kit minimum, every bench that reads
       charge integrates a frame, taps centred between the cold and hot corners.
     - ``pixel`` prints the drift of a reset pixel over a 100 us frame: -1.1 e- at tt.
       ``wake`` reads a first row at 0.75 T1 after 100 us of sleep at each corner. The taps
       are not yet centred between the corners, and the corner rows stay pending.
   * - 7
     - After the supply ramps every pixel node sits near 0 V, and every row of the first burst
       reads bin 7. A wake during the refresh was dropped.
     - serious
     - After ``rst_n`` the sequencer holds ``hold`` high for 4 us, then flush-resets all 64
       rows, keeps ``valid`` low and keeps a wake that arrives meanwhile.
     - ``column`` starts from a 1 us supply ramp and judges the first burst after power-on at
       every corner. The logic bench covers a wake during the settle time and during the
       flush. The reset mid-burst case is left to the full logic bench, which is pending.
   * - 8
     - Wake at tt. The ladder's 10 uA starts at release, and VREF still moves 1.4 mV between the
       first auto-zero and the first decision, 19% of T1 at OUT.
     - moderate
     - VREF from 10 ohm with 100 pF, separate wires to the OTA and the ladder, ladder on at
       release.
     - Every column bench feeds VREF this way. ``wake`` judges the first row at 0.75 and 1.25
       of T1 and T7 after 100 us of sleep.
   * - 9
     - The kit's junction capacitance moves about 16% between ff and ss, so a 12 fF node made of
       kit junctions moves every threshold by 15 to 19%.
     - serious
     - The collection diode is a fixed bench capacitance that brings the node to 12 fF at tt.
       The pixel's own share stays under 2 fF.
     - ``pixel`` prints the pixel's own share of the node by .ac. With the enclosed reset device
       it is 1.65 fF at tt, 1.79 fF at ss_cold and 1.59 fF at ff_hot (``signoff sim`` on
       commit 01b0ebf), so the bench capacitance is 10.44 fF and the conversion gain moves by
       1.7%.
   * - 10
     - A bisection costs eight transients a sample, and 100 us of sleep with the clock running
       costs five decode runs.
     - serious
     - Staircase bursts in place of bisection, a 32-row bench for the mismatch samples, the
       clock stopped in sleep, each bench timed once.
     - CPU times of one run of each bench are in the README. The column transient needed three
       further fixes to get there (design notes).
   * - L1
     - The column sleeps with ``busy`` low and the chip has stopped the clock. A clocked
       sequencer needs an edge to see ``wake``, and the chip waits for ``busy``, so no burst
       starts. At the end of a burst ``busy`` falls on the edge that takes row 63, and no edge
       is left to clear ``valid``, open ``hold`` and assert ``pd``.
     - serious
     - The chip runs the clock while ``wake`` or ``busy`` is high and holds ``wake`` until
       ``busy`` rises. After the last decision, ``hold`` opens on the first edge, which also
       loads the last code and raises ``valid``. ``valid`` falls and ``pd`` rises on the second
       edge, and ``busy`` falls on the third.
     - The benches gate the clock with ``wake`` or ``busy`` through a latch-based gate
       (``chip_clock``), so every column bench depends on the handshake. The logic bench checks
       the three end edges after every burst.
   * - L2
     - Every judged charge was read from a power-on reset, while in use every burst but the
       first reads pixels reset in an earlier burst. A power-on reset 1.5 mV low would move T1
       by 17% from the second burst on, and the entry into sleep was never run.
     - serious
     - The column bench judges the first burst after power-on and the burst after it and a
       full sleep. The fine staircase of ``thresholds`` is judged in the burst after a burst
       and a sleep, and each wake case follows a burst and 100 us of sleep. Power-on resets
       use the pulse lengths of a burst row and start after 4 us of settled bias.
     - ``column`` at tt reads both bursts without an error. The error of the charges below
       3,000 e-, taken from OUT at each decision, is 24 e- on average with a spread of 39 e- in
       the first burst and 31 e- with 35 e- in the second. An earlier run showed a real
       history effect, a lag of -0.6% of the previous frame's charge through the soft reset,
       which the column clamp during the flush removed. The ``thresholds`` bench still finds
       T1 about 60 e- lower in a burst than in the first burst after power-on at tt, which is
       not yet traced (design notes).
   * - 11
     - ss_cold, 1.25 T7 and 2 T7. The pixel soft-resets to 0.93 V and an 8 uA sink leaves the
       column at 0.19 V, so OUT stops near 0.5 V against the T7 tap at 0.461 V.
     - serious
     - A lighter column load and a clamp of column and Cs plate before each row, so the load
       never has to pull the column down. The load became a 43 kohm resistor (entry 17).
     - ``pixel`` at ss_cold: column at reset 0.228 V, step at 1.15 T7 0.188 V, short of the
       0.217 V that the nominal tap needs. The ladder is sized for the lower gain and centred
       over the corners; row ``column_headroom`` is pending.
   * - 12
     - Every corner. OUT still moves in the last cycle before the decision, and jumps 60 to
       90 mV for every charge when AZ and CIN open.
     - serious
     - Settling of the CDS output judged against the same row with both samples stretched.
       AZ opens, then CIN, and the flush clamp closes half a cycle later.
     - ``settling``, back-to-back rows at the sequencer's timing, each charge after zero and
       after twice T7, at ss_cold, tt and ff_hot (extracted core, commit 4fa0799): down to
       -2.40, -0.50 and -0.17 mV at zero charge, -1.78, -0.22 and +0.04 mV at 1.25 T1,
       +48.65, +10.79 and +4.86 mV at 1.25 T7, against 0.5 mV; row ``cds_settling`` is
       pending.
   * - 13
     - ss_cold, first burst after power-on. Zero charge reads 48 and 96 mV above the T1 tap,
       because the power-on flush left the pixels unlike a burst reset.
     - serious
     - Power-on resets every pixel with a whole burst whose codes are dropped.
     - ``make rtl-test`` checks the silent burst edge by edge; ``column`` judges the first
       burst after power-on at every corner.
   * - 14
     - ff_hot, burst after sleep. Every low threshold reads about 170 e- low, the pedestal and
       35 e- more.
     - serious
     - Taps centred between ss_cold and ff_hot from the pixel gains, the zero-charge residue
       and the frame pedestal (184 e- at ff_hot in the ``pixel`` bench).
     - ``thresholds`` at every corner.
   * - 15
     - CI took 82 minutes on 8 cores, 484 CPU minutes.
     - serious
     - One-pixel slice for the mismatch samples, a one-row burst for wake, one fine staircase
       for thresholds, and row lines driven through a kit inverter's output resistance.
     - ``.ci/run`` timed on a clean clone, each bench in the README.
   * - 16
     - A precharged column with a weak sink and CIN open during the clamp: Cs rejoins the
       released column holding the previous sample and lifts it.
     - serious
     - Column and Cs plate are clamped together through CIN, in auto-zero, from the decision
       to the next row.
     - ``column`` at ss_cold with 1.25 T7 and 2 T7 after zero charge, and zero after 2 T7.
   * - 17
     - A sub-microamp follower never settles in the row, and the two samples lag differently.
     - serious
     - A 3 uA current source still left 5.5 mV at the column at tt after 94 ns and 4 to 9 mV
       over corners, so the load is a resistor whose current follows the column level, 13 uA
       at tt and 5 uA at ss_cold.
     - ``settling`` as in entry 12, and the three attempts in the design notes.
   * - 18
     - The pixel's budget asked for 0.33 V of column at reset while the plan allows at most
       0.295 V at ss_cold.
     - moderate
     - The budget is the column step at 1.15 T7 at ss_cold.
     - ``pixel`` prints ``column_step_v`` at every corner (entry 11).
   * - 19
     - tt, a burst. The encoder runs in ``d_cosim`` and draws nothing, while its ten registers
       take every clock edge. OpenSTA on the routed logic at tt put the seven decision registers
       at about 19.6 uW and 2.6 uW of clock-pin charge, so ``active_power_uw`` read about 30 uW
       low.
     - moderate
     - ``lynrow.column_post`` adds the switching power of the encoder at tt, estimated from the
       kit's Liberty for a clock through the whole burst and two transitions a row on every
       other net.
     - ``column`` at tt: 156.97 uW for the column and 37.26 uW for the logic, 194.22 uW in all.
       ``make flow-power`` gives 34.14 uW for the encoder's cells against 33.38 uW of the
       estimate without the clock-pin charge. Tests of ``lynrow.logic_power`` and
       ``lynrow.column_post``.
   * - 20
     - Slow corner. The input delay of ``q`` assumes that ``clkc`` leaves the logic at most
       3.34 ns after the falling edge (5.5 ns less 0.4 ns of buffer and 1.76 ns of comparator),
       while the common output delay of 3.125 ns allowed ``clkc`` 4.59 ns. A slower ``clkc``
       path would then pass timing with ``q`` late.
     - moderate
     - ``clkc`` has its own output delay of 4.3725 ns, and both delays are derived in the SDC
       from one value.
     - ``flow``: 0.33 ns of setup slack, on the ``clkc`` path at the slow corner, 0.18 ns of
       hold slack and no violation.
   * - 21
     - Slow corner, the routed logic. The encoder took ``q`` and registered the bubble-corrected
       bin on the edge that ends c15, half a cycle after ``clkc`` rose, and the path from ``q``
       missed setup by 0.51 ns with the 5% derate.
     - serious
     - ``q`` goes straight into a decision register on that edge, and ``bin`` and ``valid`` are
       loaded from it one cycle later. The analog controls do not move.
     - ``flow``: 0.33 ns of worst setup slack, and 2.31 ns from ``q`` to the decision register in
       an OpenSTA session on the same routed result. ``logic`` reads every row's
       bin, ``valid`` and ``busy`` with 0 failures and 0 unknown outputs. The review worked the
       end of a burst with 64 rows and with one, a wake held at the end of a burst, a reset in the
       cycle between decision and load, the silent burst of the power-on and the comparator outputs
       in sleep in Icarus and found each sound.
   * - 22
     - ss_cold, 1.25 T1, and ff_hot, 0.75 T1. OUT stood 0.3 to 1.9 mV beyond the T1 tap at the
       decision while T1's mismatch sigma was about 2.8 mV at OUT, so about a third of columns
       would misread a charge near T1. The decode row ran without mismatch.
     - serious
     - The enclosed reset device (entry 24), auto-zeroed preamplifiers ahead of the T1 and T2
       comparators, and the taps centred from the model's terms and the thresholds read.
     - Row ``decode_mismatch``: zero, 0.75 and 1.25 of T1 and T2 after a 100 us frame on four
       pixels of a slice, 10 fixed-seed samples at each of ss_cold and ff_hot, 0 wrong rows;
       worst T1 margin at the comparator inputs 11.05 and 3.42 mV. ``threshold1_sigma``: 42.9 e-
       over 30 samples at tt. ``make decode-mismatch`` runs 30 samples (README).
   * - 23
     - ss_cold, T7. The 43 kohm column load let the follower's current follow the column, so the
       pixel gain read 0.740 at ss_cold against 0.795 at tt, and T7 read 20,155 e- at ss_cold
       and 15,465 e- at ff_hot.
     - serious
     - Four units of the bias diode sink beside the resistor, drawn in the core: gain 0.805,
       0.779 and 0.772 at tt, ss_cold and ff_hot.
     - ``pixel`` at every corner; ``thresholds``: T7 at 18,279, 20,155 and 18,279 e- (-2.5,
       +7.5 and -2.5%).
   * - 24
     - ff_hot, a frame. 177 of the 184 e- of dark pedestal came from the field-oxide edge of the
       reset device's node junction, 18 e- at 60 C and 1.3 e- at 27 C.
     - serious
     - Enclosed reset device, its inner drain on the node with pd equal to w in every netlist.
     - Row ``pixel_pedestal``: 57.1 e- at ff_hot, 3.7 e- at tt. Planted fault
       ``reset_ring_on_node.patch`` (the ring's outer diffusion on the node) fails it.
   * - 25
     - Every corner. The settling bench read a rested row with ``HOLD`` high, while the
       sequencer runs rows back to back with a half-cycle clamp on the held bias.
     - serious
     - The bench runs the column slice at the sequencer's timing on the held bias and reads
       zero, 1.25 T1 and 1.25 T7 after a zero-charge row and after twice T7.
     - Row ``cds_settling``: 3.80, 7.33 and 1.81 mV at tt, ss_cold and ff_hot, worst at 1.25 T7
       after twice T7, against 0.5 mV, pending. Zero charge and 1.25 T1 read within 0.68 mV.
   * - 26
     - ff_hot. The ``threshold1`` slice reads 7.5 us after its start and leaves out the frame
       pedestal.
     - moderate
     - The slice judged at ss_cold and ff_hot integrates a full frame; ``threshold1`` stays at tt,
       where the pedestal is 3.7 e-.
     - Row ``decode_mismatch`` (entry 22).
   * - 27
     - ff_hot, 100 us of sleep. No row guarded the droop of the held gates.
     - moderate
     - A row of the project's own on the ``bias`` bench.
     - Row ``bias_droop``: 0.785 mV at ff_hot, against 2 mV.
   * - 28
     - Every corner, zero charge. A comparator reference taken after CIN opens keeps about
       1.3 fC that CIN takes back before the decision, about 120 e-.
     - serious
     - No series reference was built. The amplifier's own offset at OUT is 0.81 mV sigma against
       about 2.4 mV of the comparator (``cds_amp`` and ``strongarm`` at tt, 10 samples), and a
       series capacitor attenuates OUT ahead of the comparator, so it would raise the
       comparator's share. The preamplifiers store their offset against their own tap while AZ
       is high, and their input joins OUT only after the amplifier's auto-zero switch has opened.
     - ``preamp`` bench: zero residue under 0.003 mV at every corner. ``model_agreement``:
       30 e- at tt.
   * - 29
     - Every corner. Neither the weak current source nor the resistor met gain and settling
       together.
     - serious
     - The sink beside the resistor (entry 23), better on both on the rebuilt bench.
     - ``settling`` and ``pixel`` (entries 23 and 25); five recorded attempts in the design notes.
   * - 30
     - CI. 60 slice samples with four frames each would add 45 to 84 CPU minutes.
     - serious
     - Four pixels of a slice, two frames and two short bursts a sample, 10 samples at each of
       ss_cold and ff_hot in CI and 30 as a make target.
     - 34 to 42 s a sample and 12.4 minutes for the 20 in the clean-clone CI run of commit
       8ba83c2, 127.8 CPU minutes in all (README).
   * - 31
     - tt. Comparators sized for 1 mV nearly double OUT's load, and restoring the settling needs
       about 1.9 times the amplifier's current, about 290 uW.
     - serious
     - Preamplifiers with resistor tails and loads, 15.2 uW each at tt, whose input gates
       replace two sampling capacitors on OUT.
     - Row ``active_power``: 231.4 uW at tt against 260 uW. ``threshold1_sigma``: 42.9 e-.
   * - 32
     - A wake held through power-on starts a second burst, and taking wake on its rising edge
       alone can deadlock.
     - serious
     - Not built in this change: the request latch and its logic bench cases belong to the
       logic's next change.
     - None yet; the logic bench runs as before (``logic_failures`` 0).
   * - 33
     - ss_cold, rows 0 to 8. The 2.9 kohm column line cuts their step; T7 reads above +20%.
     - serious
     - A 1 um met2 column line; taps read again.
     - ``threshold_error``, both ends: 7.47% at ss_cold (``signoff sim``, a0c845d).

Runs
----

The figures above come from single runs with ``signoff sim signoff/lynrow.toml BENCH --corner
CORNER`` on the schematic. The CPU time of each run is in the README. Entry 19 comes from ``make column`` with
the extracted ``cds_amp`` core and the other blocks as schematics, entry 20 from the routed
layout of ``signoff sim signoff/lynrow.toml flow``, and entry 21 from the ``flow`` and ``logic``
benches of the clean-clone CI run of commit 4a59f5d (routed layout, and the RTL in Icarus), with
the path slack from OpenSTA on the routed result of ``make flow`` on the same sources. Entries 22 to 31 come from ``signoff run signoff/lynrow.toml``
on commit ba062c5, with the ``cds_amp`` core drawn and extracted and the other blocks as
schematics, and from the block runs named in each entry.
