Design notes
============

Each entry is a failure met while the column was built, with its cause and the fix that was
made. Figures are from the schematic unless stated otherwise.

Column level at reset, slow and cold corner
-------------------------------------------

The pixel bench at ss_cold puts the pixel at 0.93 V after a flush and a 31 ns soft reset, and
the column at 0.19 V with the 8 uA sink. The plan assumed 0.33 V. Both the reset device and
the follower are ``nfet_01v8_lvt`` on the substrate, so each loses about 0.7 V to its threshold
and body effect at 1.62 V and -40 C. The sink then leaves saturation for charges above about
T5, and the step of a T7 charge is clipped to 0.165 V in the ``cds_amp`` bench.

Not fixed yet. It does not touch the typical corner (column at 0.57 V). The candidates are a
longer soft reset, a wider follower with a lower sink current during the amplify phase, and a
sink with a lower saturation voltage. The corner rows that depend on it stay on the pending
list.

Co-simulation port width
------------------------

The Icarus shim of ``d_cosim`` keeps each Verilog port in one 32-bit word. A 40-bit output
came out scrambled and a 77-bit one never changed. The co-simulation root
``lynrow_logic_cosim`` therefore splits its outputs into ports of at most 32 bits, declared
from the top bit down so that the pin order is the one of a single vector.

Output bridge of 205 ports
--------------------------

ngspice crashed in its parser (a null string compare) on one ``dac_bridge`` instance of 205
ports. The logic wrapper now has one bridge for each group of outputs (VRD rows, RST rows,
SEL rows, column controls).

CPU time of the column transient
--------------------------------

The first whole-column run took 9.5 minutes for 3 us of power-on. Three causes were found
with ``rusage``:

- Each row had a ``buf_2``, an ``and2_1`` and a ``nand2b_1`` as row drivers, 1,150 of the
  1,650 transistors, and every device is evaluated at every Newton iteration.
- The clock was an analog pulse with 0.1 ns edges, so every edge was a breakpoint followed by
  a restart from a small step (36 timepoints a clock cycle with nothing else moving).
- XSPICE lowers ``trtol`` from 7 to 1 whenever an ``A`` device is present.

The row gating moved into the logic (``rtl/row_driver.sv``), which drives active-low row lines
restored by one ``inv_1`` a line. The free clock and its gate are event nodes. The decks set
``xtrtol`` back to 7 and use KLU. The power-on phase then ran at about 13 timepoints a cycle,
and one column run (power-on, a frame and two bursts) takes about 20 minutes.

Device bypass and the pixel node
--------------------------------

With ``.options bypass=1`` the first decoding run read 36 of 128 rows wrong, every one of them
low. OUT sat 17 mV above VREF at zero charge, and the pixel node of a deselected row rose by
6 mV between its reset and its next read. Bypass skips the evaluation of a device whose
voltages barely move, and on the floating pixel node the skipped charge accumulates. Without
bypass the same node moved by -0.3 mV and OUT sat within 0.6 mV of VREF. Bypass is not used.

Soft-reset lag
--------------

The next run read one row wrong, a 0.75 T2 charge in bin 0. The error of every row followed the
charge that its pixel had read one frame earlier, about -0.6% of it (-200 e- after 37,500 e-).
In the flush cycle the column fell from the signal level of the row, so the column rose by a
signal-dependent amount during the soft reset, and the rise coupled into the pixel node while
the reset device was in weak inversion. A 2/0.15 um clamp in ``cds_amp`` now pulls the column
to ground during the flush (``FLUSH``, the inverse of the sequencer's ``vrd``), so every soft
reset starts from the same column. The lag is gone, and the error of charges below 3,000 e-
has a spread of 35 to 39 e- (``column`` at tt).

Co-simulation time reversal
---------------------------

With the clock in the event domain the analog solver stepped across clock edges. When it then
rejected such a step, the Icarus simulation had already been advanced past the edge and could
not step back, and the shim reported ``time reversal`` about once a row. A ``dac_bridge`` on the
gated clock, loaded by 1 Mohm, now places a breakpoint on every clock edge while the clock
runs, so the edge is taken at the end of an accepted step in a quiet stretch of the waveform.
The reversals went from 38 to none in the same 14 us run. The clock is stopped in sleep, so
the breakpoints cost nothing there.

Comparator output latch on the latch nodes
------------------------------------------

The first StrongARM netlists hung the set-reset latch directly on the latch outputs. Its load
differed with the state it held, and a 1 mV decision followed the previous one. An inverter on
each latch output now isolates the set-reset latch and keeps the two loads equal.

Auto-zero residue over corners
------------------------------

The input switch and the auto-zero switch of ``cds_amp`` were driven from the same edge. At
some corners the input switch opened first and its charge reached X while the auto-zero switch
was still on, and the residue at ``OUT`` spread by 1.2 mV over the three corners. The input
switch is now driven through two inverters, so it always opens after the auto-zero switch, and
the spread is 0.04 mV (``cds_amp`` bench).

Threshold of the first burst after power-on
-------------------------------------------

The coarse staircase of ``thresholds`` is read in the first burst after power-on and the fine
one in a burst that follows a burst and a sleep. At tt the coarse run put T1 at 716 e-, and the
fine run, whose rows spanned one coarse step on each side, read every row of T1 high, so T1 lay
below 669 e- there. The bench then fell back to the coarse value and reported 716 e-. T1 is
about 60 e- (8%) lower in a burst than in the first burst after power-on, so a power-on reset
still differs from a burst reset. The fine rows now span two coarse steps on each side, and a
threshold that the fine run misses is reported as missing (100% error) rather than taken from
the coarse run. The fine run then gave T1 at 658 e- and a worst error of 2.2% at tt.

The power-on now resets the pixels with a whole burst whose codes are dropped, so the first judged
burst reads pixels reset exactly as in any later burst. The ``column`` and ``thresholds`` benches
judge that burst after 100 us of sleep. The two forms were not compared again, so whether RST
falling on the edge where CIN closed took part in the 60 e- is not known. RST now falls half a
cycle before CIN closes.

Wake bench on an event node
---------------------------

The first ``wake`` run at tt (schematic, 38 minutes) gave no figure. The deck wrote ``v(clk)``
with ``wrdata``, but ``clk`` is an event node, whose vector has its own time points, so the
table came out ragged and the post script refused it. The release is now taken where ``busy``
rises, an analog output of the logic, one logic delay after the clock edge that sees ``wake``.
In the intact columns of that run's table the first rows decoded to bins 0, 1, 6 and 7 at 392 ns
after ``wake``, the bins of their charges.

Co-simulation path in the command bench
---------------------------------------

The first ``thresholds`` run stopped with no code read: its decks include the project files,
and ngspice passed ``$ROOT`` in the ``.vvp`` path to Icarus unexpanded and in lower case.
The command bench now pastes the project includes into its decks with ``$ROOT`` expanded, as
signoff does for its plain decks.

Co-simulation root with a parameter
-----------------------------------

The burst length became a parameter of the sequencer, and the first build passed it to the
co-simulation root with ``-P``. ngspice then reported 0 inputs and 0 outputs on ``acore`` and
no output moved. The Icarus shim finds no ports on a root that has a parameter, so the root has
none, and a short burst is built with the macro ``LYNROW_ROWS``.

Column settling with a weak current sink
----------------------------------------

The settling bench (``benches/settling.sp``, schematic) reads zero charge, 1.25 T1 and 1.25 T7 at
row timing and again with both sample phases stretched to 2 us. With the column loaded by a
3 uA current source in weak inversion, OUT at the decision differed from the settled OUT by
-10.7, -17.9 and -26.4 mV for zero charge at ss_cold, tt and ff_hot, about 500 e- of spread over
corners, against 0.5 mV. The column, loaded by 0.6 pF of line and 0.9 pF of Cs, approached its
level with a time constant of about 25 ns (C n kT/q over 3 uA), and 94 ns after the clamp it was
still 5.5 mV short at tt, while the reset sample, taken from a column that had risen during the
soft reset, was within 0.4 mV. The two samples do not share their lag, so it does not cancel.

Three changes were tried, each in the settling bench at the three corners:

- Auto-zero of 7 or 8 cycles with 4 or 3 for the amplify phase: zero charge improved to -5.0 mV
  at tt with 8 cycles, but 1.25 T7 then missed by 110 mV.
- 5 and 8 uA current sources: -9.6 and -8.6 mV at tt. The sink's channel charge, moved each time
  the clamp takes it into triode, kicked the held ``VBN`` by 5 mV, and ``VBN`` recovers through
  the 1 uA bias diode with a time constant of about 100 ns. With the sink's gate held by an
  ideal source in a copy of the bench the error at 3 uA was unchanged, so the follower itself is
  the limit.
- A ``res_high_po`` load (w 0.35 um, l 45 um, 43 kohm): its current follows the column level,
  13 uA at tt and 5 uA at ss_cold, and it takes no bias line. Zero charge then reads -1.74,
  -0.24 and +0.18 mV at ss_cold, tt and ff_hot, 1.25 T1 -1.19, 0.00 and +0.28 mV, and 1.25 T7
  +2.1, +5.6 and +3.3 mV, where the amplifier's own slewing and settling of the 0.7 V step
  leaves the rest. Resistor and current source in parallel (60 um with 1 uA, 90 um with 2 uA)
  fell between the two.

The column load is now the resistor. Its cost is headroom and gain. The pixel gain is 0.79 at tt
and 0.74 at ss_cold (0.865 with the current source), and the column step at 1.15 T7 at ss_cold
is 0.188 V (``pixel`` bench), against the 0.217 V that the nominal T7 tap needs at a gain of
0.865. The ladder is therefore sized for the lower gain and centred over the corners. The
settling error of 1.25 T7 and the 0.5 mV of zero charge at ss_cold remain misses of the bench.

Thresholds over the corners
---------------------------

The taps were first centred from a model of each corner (``python3 -m lynrow.ladder --centred`` of
commit db325af, as are the other functions of ``lynrow.ladder`` named in this section):
the pixel gain to each threshold from the ``pixel`` bench, the zero-charge residue of the
``settling`` bench and the frame pedestal of the ``pixel`` bench (184 e- at ff_hot). The model
put every threshold within 12% at every corner. The ``thresholds`` bench on the extracted core
then read them lower, by about 100 e- at tt and 250 to 300 e- at ss_cold and ff_hot beyond the
model (T1 at 524, 598 and 292 e- at tt, ss_cold and ff_hot, from OUT against the T1 tap in the
``column`` bench), and the column's decode at tt went from 0 to 1 wrong row.

The cause was in the drawn core. At zero charge OUT sat 8.5 mV below VREF at tt in the
``settling`` bench on the extracted core, against 0.2 mV on the schematic. In the extraction the
gate line of the AZ switch coupled 1.74 fF to X and the gate line of its dummy only 0.53 fF. When
AZ opens, the switch's gate rises by the supply and the dummy's falls, which left about 2.2 fC on
X and moved OUT by -2.2 fC over Cf, -7 mV. As a second attempt the taps were moved by the
thresholds read (``first_recentred_steps`` in ``lynrow.ladder``): each threshold from T2 up was
centred over the three corners, and T1 was put on its target at tt.

Third attempt. X now runs midway between the two gate lines, 1.3 um from the switch's and 0.7 um
from the dummy's, whose remaining couplings to X through the device terminals are larger, so
that both lines couple 1.07 and 1.05 fF. OUT at zero charge then sits 1.9 mV below VREF at tt
(``signoff sim signoff/lynrow.toml settling --corner tt`` on the extracted core, with the layout
change in the working tree of commit b07c296), 6.6 mV higher than before, and every threshold rose by about
200 e-. The taps were centred again on the thresholds read with the second taps
(``second_recentred_steps``), this time T1 too, and T1 was then moved once more by 0.52 mV on its
own readings (``recentred_steps``), so that 0.75 T1 at ff_hot and 1.25 T1 at ss_cold keep equal
margins.

T1 cannot be brought within 15% at both ends. With the last taps the ``thresholds`` bench on the
extracted core (``signoff sim`` at each corner on commit ea710a6, and the same in the clean-clone
CI runs of c65e495 and later) reads it at 790.6 e- at tt (+17.5%), above 1.2 T1 (808 e-) at ss_cold and at 555 e- (-17.5%) at
ff_hot, about 250 e- apart. The two ends are set by terms that tap centring cannot remove: the
frame pedestal at ff_hot (184 e-, 27% of T1, against the 135 e- of the reset junction alone in
the plan) and the lower pixel gain at ss_cold (0.743 against 0.794 at tt, 6.5%). T1 is placed so
that 0.75 T1 at ff_hot and 1.25 T1 at ss_cold keep similar margins, and the ``column`` bench
decodes every row at all three corners. With the taps of the second centring, 0.52 mV lower,
T1 read 756.9 e- at tt (+12.5%, ``signoff sim`` with the capacitors of the extraction not yet
sorted), but 0.75 T1 at ff_hot then lay within about 30 e- of T1. The
other thresholds read within 12.5% at every corner. A lower T1 spread needs a smaller pedestal or a flatter pixel
gain over the corners, which are left for a later change of the pixel and the column load.

First row after a wake at ss_cold
---------------------------------

The ``wake`` bench at ss_cold (extracted core, taps of the second attempt, clean-clone CI run of
commit e21f3f5) read the first row
after each 100 us sleep as bin 0, 0, 5 and 5 for 0.75 T1, 1.25 T1, 0.75 T7 and 1.25 T7, while the
``column`` bench at ss_cold decodes the same charges right in rows 1 to 15 of its burst, which
run on the same held bias.

A copy of the wake deck at ss_cold (from ``signoff sim`` on commit 0521c5b, extracted core)
that also wrote the held gates showed the cause. ``cn``, the held gate of the n cascodes, was
still charging when ``hold`` opened at the end of the power-on: 0.30 V 2.8 us after reset was
released and 0.75 V at 4.4 us, against 0.98 V on ``VCN``. Its switch, a pfet_01v8_lvt of w 0.42
and l 1, passes a level near 1 V with its gate at ground, which leaves it near threshold
at ss_cold, and the mirror's ``VCN`` itself only reaches its level about 3 us after reset. The
one-row build closes ``hold`` for the 256 settle cycles, the lead-in and one row, 4.4 us, while a
64-row power-on keeps it closed for 20 us, so only the short build sampled ``cn`` early. The
starved cascodes then cut the output swing, and both T7 cases read bin 5.

The switch is now w 0.84 and l 0.5, the same channel area and so about the same charge at the
opening, with four times the w/l. In the same copy of the deck, with the core extracted
again, ``cn`` reached 0.85 V 2.8 us after reset and its final 0.976 V by 3.8 us, and the T7 cases
read bins 6 and 7. 1.25 T1 still read bin 0, because T1 lay above 1.25 T1 at ss_cold with the
taps of the second attempt. With the taps of the third attempt every case reads right at every
corner (``signoff sim`` on commit ea710a6 and the clean-clone CI runs after it). The one-row
build still refreshes the held bias only at power-on, which ``doc/benches.rst`` describes.

Runs that differ without a change
---------------------------------

Two clean-clone CI runs of the same circuit (commits e21f3f5 and 1ac1007) read T2 at ss_cold one step of the fine staircase
apart (1,376.8 and 1,318.2 e-). Magic writes the coupling capacitors of the extracted core in a
different order each time it runs, and every CI run extracts the core afresh. The order changes
the matrix that ngspice factors and moves the solution by a little, which is enough to flip a
comparator that sits within a millivolt or two of its trip point. ``layout/netlist.py`` now sorts
the capacitors by their nodes and numbers them afresh, so two extractions of the same layout give
the same netlist (``tests/test_layout_netlist.py``). The clean-clone CI runs of c65e495, db5111e
and 4cf2318 gave the same figures.

A large charge after a larger one at ss_cold
--------------------------------------------

With the taps of the third attempt, before T1 was moved once more, the ``column`` bench at
ss_cold (``signoff sim`` on the extracted core, the tree of commit 842e6a5 with the earlier T1
tap) read 1.25 T7 in row 17, which follows twice T7, as bin 6. OUT sat 13 mV below the T7 tap
when the track switches opened, against 48 mV for the same charge after a zero-charge row
(row 32). A copy of the deck that wrote the column showed the signal sample taken from a column
that still falls at the end of the auto-zero. After the clamp is released the column rises to
76 mV in row 17, 66 mV in row 14 (after 0.75 T7) and 59 mV in row 32, and decays towards its
level of about 30 mV through the 43 kohm load, since the follower is nearly off at that level.
At the end of the auto-zero it stood at 44.1, 39.1 and 35.8 mV. The larger the previous row's
charge, the further OUT has to return when AZ closes in the middle of c15. X is still moving when
the clamp lets go of the column at the start of the row, so it lifts the nearly floating column
through Cs.

Extending the clamp to the end of c0 was tried with copies of the RTL and of the settling
generator, on the same extracted core. The column then decoded all 64 rows at ss_cold (row 17
33 mV below the tap), but the signal sample lost a cycle and the settling error at zero charge
grew from -2.2 to -4.8 mV at ss_cold and from -0.4 to -1.3 mV at tt, which spreads T1 over the
corners by about 90 e- more. It was not kept. With the T1 tap moved by 0.52 mV and no other
change, the next run read row 17 as bin 7, so the case sits on the T7 comparator's trip point at
ss_cold. The clean-clone CI runs read it as bin 7.

After the encoder began to register the decisions a cycle before the bin, the logic's outputs
changed at other times, the column took other time steps, and the clean-clone CI run of commit
8a0307f read row 17 at ss_cold as bin 6 again. The T7 tap was then moved 2.5% closer to VREF
(``T7_STEP_SCALE`` in ``lynrow/ladder.py`` of commit db325af, segments of 55.07 and 182.85 um below T6), which takes
about 10 mV of margin from 0.75 T7 at tt and ff_hot, where it had more than 12%, and gives it to
1.25 T7 at ss_cold. ``signoff sim`` of ``column`` then decoded all 64 rows at ss_cold and at
ff_hot, the slice read T7 at 17,450 e- at tt (model bench), and the fine staircase of the
``thresholds`` bench at tt still read T7 between 0.85 and 0.9 of its target.

Ladder ratio at the crossings
-----------------------------

After the third centring ``make crossings`` (commit ea710a6, ``doc/crossings.rst``) gave a worst
tap ratio error of the ladder of -0.54% at ff_hot_1v62 and +0.86% at ss_cold_rc_low, against
-0.43% and +0.72% before and a budget of 0.5%. The top segments became shorter (6.38 and 2.75 um
against 7.63 and 3.51 um), and the contact heads of ``res_high_po``, which follow the resistor
corners less than the bodies, take a larger share of them. Not fixed. A wider ladder with the
same ratios would lengthen every segment and shrink the heads' share, at the cost of area.

Model against the transistors
-----------------------------

The model bench compares the code transitions of the column model with those of the one-pixel
slice at tt, within a window of 60 e- around each model transition, read in steps of 20 e-.
Three forms of its block runs were tried (runs of ``python3 -m lynrow.model_bench`` with the
header and netlists of a ``signoff sim`` run at tt, extracted core).

The first took the pixel from its operating points alone, with the reset level of the pixel
bench, the amplifier from the settling bench's circuit with its lumped column wire, and the
comparator offsets from a steady OUT. T1 and T2 agreed within 50 e-, but T3 to T7 of the slice lay
more than 200 e- above the model's. Four causes were found, each in a copy of the slice deck that
saved the inner nodes:

- The pixel reset in a row sits 26 mV below the pixel bench's, and the follower adds about 0.5 fF
  to the node when its source moves from its idle level to the column at the select. The model
  now takes the reset level from the column's reset level in the row run, and fits one share at
  read to the row run's column steps.
- The lumped wire of the settling circuit settled 2.2% more of the column step than the slice's
  distributed one, whose reset level sat 5 mV lower. The row run now uses the column slice itself.
- OUT was read on the falling edge of TRK, inside the dip of 6 to 15 mV that the seven track
  switches make as they open. It is now read 0.3 ns before.
- The track switches leave a pedestal on each comparator's held difference, 0.2 to 0.4 mV on the
  n type and 1.0 mV on the p type at T7. It is now read in the row run and subtracted from the
  latch offset.

With these, T1 to T6 agreed within 13 e- and T7 lay 75 e- above the model. Reading each charge twice
in the row run, so that every judged row follows one of its own charge, changed nothing. The row run
then took the slice's solver settings (``xtrtol=7``, edges one logic delay after the chip clock's,
which sets the time steps, and the slice's 5 ns charge pulses): its OUT at T7 had moved by 0.8 mV
with the maximum time step alone, which is the size of the disagreement. All seven transitions
then agreed within the window's resolution, and the worst difference reads 30 e- at T7 (model
bench at tt, 4.5 CPU minutes). The agreement holds only while the row run and the slice step in
the same way, so a change to the slice's solver settings must be made in both.

On commit 01b0ebf, with the enclosed reset device, the same bench read 50 e- at T7 and missed the
row (``signoff sim signoff/lynrow.toml model --corner tt``). With the preamplifiers, which take
two sampling capacitors off OUT, it read 30 e- at T7 again (tree of commit f326982). T1 to T6 agreed
within 10 e- in both runs, so the T7 agreement moves by a step of the window with the load on OUT.

Setup of the comparator decisions in the routed logic
-----------------------------------------------------

The first run of the kit's OpenROAD flow on the logic (``flow`` bench, slow corner with the 5%
derate) missed setup by 0.51 ns from ``q[2]`` to the ``bin[0]`` register. The comparators decide
after ``clkc`` leaves the logic on the falling edge in c15, so ``q`` arrives 5.5 ns into the half
cycle, and the input buffer, the bubble correction, the encoding and the load multiplexer took
3.2 ns more before the rising edge that ends c15. Two tighter synthesis targets left -0.51 and
-0.59 ns, and the flow's own repair stopped at -0.41 ns. ``q`` now goes straight into a decision
register on that edge, and ``bin`` and ``valid`` are loaded from it one cycle later, with every
analog control where it was (Column logic, Burst). The same bench then gave 0.48 ns of setup
slack, and 0.33 ns once the output delay of ``clkc`` was tied to the input delay of ``q``; the
first row after a wake moved from 375 to 390.7 ns (``wake`` bench, extracted core, every corner).

Dark pedestal of the reset drain
--------------------------------

The frame pedestal of the ``pixel`` bench was 184 e- at ff_hot, 27% of T1, and 1.3 e- at tt, so
temperature alone moved T1 by more than any tap placement could absorb. 177 e- of it came from
the node-side junction of the reset device, a minimum drain of w 0.42 um whose 1.0 um of
field-oxide edge leaks about 174 of its 287 fA at ff and 85 C. The reset device is now
enclosed: a 0.15 um poly ring around a one-contact inner drain (0.29 by 0.29 um) on the node, w
1.76 um and l 0.15 um, with the inner drain's pd equal to w because it has no field edge.
``signoff sim signoff/lynrow.toml pixel`` on commit 01b0ebf (schematic pixel, extracted core)
reads the frame pedestal at 57.7, 7.8 and 7.9 e- at ff_hot, tt and ss_cold, where the part that
does not follow temperature is the larger gate overlap. The pixel's own share of the node rose
from 1.28 to 1.65 fF at tt, so the bench diode went from 10.82 to 10.44 fF to keep the node at
12 fF, and the soft-reset level at ss_cold rose 29 mV to 0.953 V. The row ``pixel_pedestal``
holds the pedestal under 60 e-, and the planted fault ``reset_ring_on_node.patch``, the ring
connected with its outer diffusion on the node, fails it at ff_hot.

With the enclosed device alone and the taps of commit db325af, ``thresholds`` read T1 at 790.6,
790.6 and 723.3 e- at tt, ss_cold and ff_hot (``signoff sim`` on commit 01b0ebf), against 790.6,
above 808 and 555 e- before. T1 now spread over 67 e- instead of about 250 e-.

Image lag in the pixel bench
----------------------------

The first image-lag figure of the ``pixel`` bench, the reset level after a frame of twice T7
against the one after a dark frame, read -74, -29 and -83 e- at tt, ss_cold and ff_hot. The
bench held the column clamp (``FLUSH``) low, while the sequencer clamps the column for the whole
flush, so the column rose from the bright signal level during the soft reset and lifted the
node, the lag that the clamp was put in for (Soft-reset lag). The bench now drives ``FLUSH`` for
each flush as the sequencer does, and the lag reads 3.4, 0.3 and 0.1 e- (same runs).

Settling read at the sequencer's timing
---------------------------------------

The first ``settling`` bench read each charge on a rested column. Its rows were 208 ns apart with
column and Cs plate clamped in auto-zero, ``hold`` was tied high and the column wire was lumped.
In a burst the rows follow one another with half a cycle of clamp, and rows 0 to 15 after a
sleep run on the held bias. In the ``column`` run at ss_cold zero charge read 1.4 mV higher after
twice T7 than after 505 e-, which the rested row could not show. The bench now runs the column
slice at the sequencer's timing (``doc/cds_amp.rst``, Measured figures) and reads zero, 1.25 T1
and 1.25 T7 each after a row of zero and after a row of twice T7.

On the extracted core (``signoff sim signoff/lynrow.toml settling --corner C`` on commit 4fa0799)
the worst case is 1.25 T7 after twice T7 at every corner, 10.79, 48.65 and 4.86 mV at tt, ss_cold
and ff_hot, against 6.23, 3.00 and 4.11 mV from the first bench. Zero charge reads -2.40 mV at
ss_cold after zero and -1.05 mV after twice T7, the 1.4 mV of the ``column`` bench. A copy of the
deck that wrote OUT and the column at each corner showed where the 1.25 T7 error comes from.

.. list-table::
   :header-rows: 1

   * - 1.25 T7 after
     - Column at the signal sample
     - Column at the reset sample
     - OUT error
     - OUT slope at the read
   * - zero, tt
     - -0.15 mV
     - -0.98 mV
     - +7.36 mV
     - -0.51 mV/ns
   * - twice T7, tt
     - +0.76 mV
     - -0.98 mV
     - +10.79 mV
     - -0.51 mV/ns
   * - zero, ss_cold
     - +1.03 mV
     - -2.51 mV
     - +18.35 mV
     - -0.72 mV/ns
   * - twice T7, ss_cold
     - +10.76 mV
     - -2.36 mV
     - +48.65 mV
     - -0.68 mV/ns
   * - zero, ff_hot
     - 0.00 mV
     - -0.46 mV
     - +4.59 mV
     - -0.34 mV/ns
   * - twice T7, ff_hot
     - +0.07 mV
     - -0.46 mV
     - +4.86 mV
     - -0.34 mV/ns

Column levels are against the stretched row. Three times the column's shortfall accounts for a
third to a half of the OUT error at tt and ff_hot, and the rest is the amplifier's own settling of
its 0.57 to 0.68 V step, which no column load can shorten. At ss_cold the column accounts for 58%
of the error after zero and 81% after twice T7. There the signal sample of 1.25 T7 lies near 44 mV, where the follower is nearly off and only the 43 kohm load pulls the column down. After
twice T7 the amplifier's return to ``VREF`` lifts the released column through Cs, and six cycles
of auto-zero leave 10.8 mV of it.

Three things were needed for a reference that holds to a few tens of microvolts.

- Tolerances. OUT of a 1.25 T7 row moved by up to 1.7 mV between ``reltol`` 1e-3 and 1e-6, and
  the six errors by up to 0.75 mV between 1e-4 and 1e-5 (tt). With ``reltol`` 1e-5 and
  trtol 1 every error lies within 0.014 mV of ``reltol`` 1e-6 with trtol 7, at every corner.
  Zero and 1.25 T1 moved by 0.08 mV at most over the same settings (ss_cold, ``reltol`` 1e-3).
- Clock steps in the stretched rows. In a copy of the deck (``reltol`` 1e-3) whose clock stayed
  off through the flush and the soft reset of a stretched zero, that row read 14 mV low at
  ss_cold. The clock now stops only inside the two long cycles. With the clock on throughout, every row read
  the same to the printed digits.
- Length and history. With 4 us in place of 2 us the three references moved by at most 0.05 mV
  (ff_hot). A stretched row read after a row of twice T7 at timing differs from the same row
  after a stretched one by at most 0.04 mV for zero and 1.25 T1 and 0.12 mV for 1.25 T7 (ff_hot).
  The last is the soft-reset lag of the pixel, whose reset level sits 0.04 mV lower after the
  large charge, and not a settling.

These runs were made with copies of the deck on the tree of commit 4fa0799, extracted core, one
run a corner. The bench takes 0.67 to 0.73 CPU minutes a corner.

Column load over the rebuilt bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loads were tried again on the rebuilt bench. Each trial changed the load in
``spice/cds_amp.spice`` of a copy of the tree of commit 4fa0799 and ran ``signoff sim
signoff/lynrow.toml settling pixel --corner C --schematic``. The schematic is used because the
drawn core has only the resistor. A unit is a copy of the bias diode (nfet, w 4 l 1, gate on the
held ``VBN``), about 1 uA in saturation.

.. list-table::
   :header-rows: 1

   * - Load
     - ``settling_error_mv``, tt / ss_cold / ff_hot
     - ``pixel_gain``, tt / ss_cold / ff_hot
     - ``column_step_v`` at ss_cold
   * - 43 kohm (the present load)
     - 9.00 / 44.40 / 3.75
     - 0.797 / 0.749 / 0.770
     - 0.195 V
   * - 3 units alone
     - 79.56 / 72.43 / 45.17
     - 0.868 / 0.854 / 0.845
     - 0.234 V
   * - 57 kohm (60 um) and 1 unit
     - 12.28 / 49.64 / 4.71
     - 0.806 / 0.769 / 0.780
     - 0.205 V
   * - 43 kohm and 1 unit
     - 8.07 / 35.00 / 3.56
     - 0.799 / 0.760 / 0.771
     - 0.201 V
   * - 43 kohm and 2 units
     - 7.33 / 22.65 / 3.36
     - 0.801 / 0.767 / 0.771
     - 0.203 V
   * - 43 kohm and 4 units
     - 6.19 / 10.44 / 3.04
     - 0.805 / 0.779 / 0.772
     - 0.204 V
   * - 43 kohm and 6 units
     - 5.40 / 6.91 / 2.75
     - 0.807 / 0.786 / 0.772
     - 0.201 V

The current source alone misses by 12.7 to 21.6 mV at zero charge, as before. A sink in parallel with
the 43 kohm resistor is better on both counts. It adds the current that the resistor lacks at a
low column, where the follower is nearly off, so the signal sample of 1.25 T7 at ss_cold settles
far better, and the follower's current varies less over the corners, so the gain is higher and
flatter. With 4 units the worst zero-charge error at ss_cold falls from -2.01 to -0.60 mV and
the gain spread over the corners from 0.048 to 0.033. With 6 units the column step at 1.15 T7
falls again, the frame pedestal of the ``pixel`` bench turns negative (-7.9 e- at tt,
-11.3 e- at ss_cold), and the read noise rises from 30.4 to 32.0 e- at tt (``noise`` bench,
schematic), against 30.9 e- with 2 units. No load tried settles 1.25 T7 within 0.5 mV at any
corner, because of the amplifier's own share.

The resistor alone was kept at first, because the drawn core had no sink and the taps were
centred on thresholds read with the resistor alone.

The load is now the resistor with 4 units beside it (``xisink``). The sink is drawn at the right
end of the switch row, the core keeps its size, and ``signoff run signoff/cds_amp.toml`` passes
DRC and LVS and catches both planted faults. The table gives the extracted core with the sink
(``signoff sim signoff/lynrow.toml BENCH --corner C`` on commit 93eb409) and, in parentheses,
the same runs on commit a55264c with the resistor alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``settling_error_mv``
     - 7.32 (10.79)
     - 11.95 (48.65)
     - 3.88 (4.86)
   * - zero charge, worse of the two cases (mV)
     - -0.29 (-0.50)
     - -0.73 (-2.40)
     - -0.13 (-0.17)
   * - ``pixel_gain``
     - 0.805 (0.797)
     - 0.779 (0.749)
     - 0.772 (0.770)
   * - ``column_step_v`` (V)
     - 0.230 (0.226)
     - 0.204 (0.195)
     - 0.227 (0.226)
   * - ``frame_pedestal_e``
     - 3.7 (7.8)
     - -1.8 (7.9)
     - 57.1 (57.7)
   * - ``image_lag_e``
     - -4.9 (3.4)
     - -5.2 (0.3)
     - -2.3 (0.1)
   * - ``read_noise_e``
     - 29.7 (28.8)
     - 25.5 (24.6)
     - 32.7 (31.8)
   * - ``phase_margin_deg``
     - 76.8 (75.8)
     - 78.2 (76.3)
     - 73.6 (72.9)
   * - ``az_residue_mv``
     - -1.38 (-1.43)
     - -1.02 (-1.12)
     - -1.72 (-1.78)
   * - ``sink_current_ua``
     - 15.5 (12.0)
     - 7.97 (4.87)
     - 24.6 (20.9)

The pixel figures match the trial on the schematic, and the settling errors read 0.8 to 1.5 mV
higher, as they did with the resistor alone (10.79 against 9.00 mV at tt). The OTA current does
not change, and the droop of the held bias moves by at most 0.001 mV. The read noise rises by
about 1 e-, all of it in the column term of the ``noise`` bench. The pedestal at ff_hot stays under its 60 e- limit. Rows ``cds_settling`` (1.25
T7 at every corner) and ``column_headroom`` (0.204 V against 0.217 V) still miss. The taps were
not centred again, and the ``thresholds``, ``column`` and ``wake`` benches have not yet been run
with the sink.

Decode of T1 over mismatch
--------------------------

The ``decode_mismatch`` bench (extracted core, ``signoff sim`` with 10 samples at each corner on
commit 9ac9ede) read 1.25 T1 as bin 0 on 2 of 10 samples at ss_cold and on 1 of 10 at ff_hot,
and 7 and 3 of 30 samples missed with ``make decode-mismatch``. Every sample decodes without
mismatch. T1's mismatch sigma is about 85 to 90 e- (``threshold1``), while the slice reads the
nominal T1 at 782.7 e- at ss_cold and 719.0 e- at ff_hot (``decode_staircase``), 58 and 122 e-
below 1.25 T1 (841 e-) and 278 and 214 e- above 0.75 T1 (505 e-). Since the enclosed reset
device the frame pedestal no longer pulls T1 down at ff_hot, so the T1 tap, placed for equal
margins with the larger pedestal, now leaves both corners high, and a sample whose T1 comparator
sits about one sigma high misreads 1.25 T1 at ss_cold. The same seeds miss at both corners, and
sample 1 misses at tt as well (``--corner tt --samples 10`` on commit f912d84), so the draws that put T1 high do so at every corner.

The preamplifiers ahead of the T1 and T2 comparators (Mismatch of the lowest threshold) cut
T1's sigma to 42.9 e-, and the taps were centred again (Thresholds centred from the model's
terms). Every row of every sample then decoded at ss_cold and at ff_hot (``signoff run`` of
commit ba062c5). The bench also prints each preamplified comparator's worst margin at its inputs,
``t1_margin_mv`` and ``t2_margin_mv``, an analog figure that shows the mismatch acting on every
sample.

``make decode-mismatch`` (30 samples at each corner, commit 7018747) also decoded every row. The
least T1 margin there was -0.59 mV at ff_hot. Sample 20 puts T1 at about 0.745 of its target,
2.8 sigma below the corner's mean of 622 e-, and reads 0.75 T1 right through the comparator's own
offset. T1 lies 5.7% on either side of its target at ss_cold and ff_hot, and the frame pedestal
at ff_hot (57 e-) is most of that spread, so a lower T1 sigma or a smaller pedestal is what would
restore the margin.

Mismatch of the lowest threshold
--------------------------------

Over 30 fixed-seed samples of the ``threshold1`` slice at tt, T1 had a sigma of 89.6 e-, about
2.8 mV at OUT, against the specification's 120 e- and a goal of 50 e-. The amplifier's own offset
at OUT is only 0.81 mV sigma (``az_residue_mv`` over 10 samples of the ``cds_amp`` bench at tt,
``signoff sim`` on commit 01b0ebf), so the comparator made most of it: the ``strongarm`` bench
reads 2.41 mV sigma for ``strongarm_n``, of which its 12/0.5 um input pair alone accounts for
about 1.9 mV. A pair sized for 1 mV would need sampling capacitors near 360 fF for the same
kickback, nearly twice the load on OUT. A series capacitor at the comparator's OUT input would
attenuate the signal and raise the comparator's share.

The T1 and T2 comparators now sit behind auto-zeroed preamplifiers (``doc/preamp.rst``), which
divide the comparator's offset by a gain of 3.9 at its inputs and store their own offset in every
row. The offset of the preamplified comparator has a sigma of 0.70 mV against 2.43 mV for the bare
comparator (30 samples of the ``preamp`` bench at tt), and the slice over 10 samples reads T1 with
a sigma of 34.0 e- against 80.0 e- without the preamplifiers (``signoff sim`` on commit f326982
and on commit 01b0ebf). The two cost 30.1 uW of the column's power at tt. What remains is mostly
the amplifier's offset.

Noise of the preamplifier's held nodes
--------------------------------------

The first noise estimate of the T1 preamplifier added three ``.noise`` figures as if they were
independent: the comparator's sampling capacitors while it tracks, ``OUTP`` minus ``OUTN`` while
the hold switches are closed (981 uV), and the share of the preamplifier's outputs that the held
nodes follow after the zero. It gave 10.9 e- at OUT at tt. The hold switches' own noise reaches
the held nodes and, through the series capacitors, the outputs, so it was counted twice. What the
held nodes keep when the zero ends is their difference less that share of the outputs, and the
noise bench now reads it through a probe of exactly that (733 uV). The preamplifier's term came to
8.0 e- at tt, below the 10.4 e- of a comparator's sampling capacitors on OUT.

Comparator offsets in the model's block run
-------------------------------------------

Run at ss_cold and ff_hot for the centring of the taps, the model's comparator block gave latch
offsets of 10.3 and 21.5 mV for the p type on T6 and T7 at ff_hot and 5.4 mV for the n type on T3
at ss_cold, against under 1 mV at tt. The block took one decision from an operating point, where
the set-reset latch holds no state, and a copy of its deck gave -23.3 mV for the same comparator
with only an ``echo`` added. It now takes three decisions of 62.5 ns and keeps the last, with
clock and track through 1 kohm into a ``buf_4`` loaded by seven comparators, as in the column.
The p types still decided at random up to about 20 mV from balance at ff_hot, while the
``strongarm`` bench reported no error. The cause lay in the solver's charge tolerance and not in
the cell (Comparator decisions near balance at ff_hot), and every deck that holds a comparator
now sets ``chgtol`` to 1e-16 C.

Comparator decisions near balance at ff_hot
-------------------------------------------

The comparator block of the model bench, run on its own at ff_hot with the column's clock drive
(1 kohm into a ``buf_4`` with 50 ps edges, seven cells on each buffer) and steady inputs, read
``strongarm_p`` on T7 and T6 wrong up to 20 mV from balance over three decisions of 62.5 ns, and
``strongarm_n`` on T3 and T4 turned its third decision at 1 mV. At tt every comparator decided
right at 1 mV. A trace of one wrong decision, at 30 mV, showed the outputs of the p type leading
the right way 0.1 ns into the evaluation (0.337 V against 0.302 V) and then regenerating the other
way, while the held difference on the sampling capacitors swung from -27 mV to +2 mV and back.

The cause is the step control of the transient and not the cell. ngspice bounds the truncation
error of each device charge by reltol times the larger of the charge and ``chgtol``, and the
default ``chgtol`` of 10 fC lies above the few fC on the internal latch nodes. At ff_hot the latch
regenerates within about 0.1 ns, and the solver crossed that in three steps of 65 to 75 ps, where
a converged run takes about 40 steps of 5 ps. The error of those steps lands on the floating
sampling nodes, and the decision then follows the steps, which change with the clock edge, the
load on the shared lines and the previous decision. In the converged trace the held difference
stays at -31 mV up to the decision and settles at -23 mV, the quarter of the input that the
kickback takes, and the p type decides right.

The table gives the block deck at ff_hot with OUT at 1, 3 and 10 mV on either side of each tap
from T3 to T7, three decisions each (90 decisions, cells from the netlists of a ``signoff sim``
model run at ff_hot, schematic). The n type has its own share. With the p types replaced by n
cells, the n type read 9 of its 54 decisions wrong with the default settings and none with
``chgtol`` at 1e-16 C.

.. list-table::
   :header-rows: 1

   * - Solver settings
     - Wrong decisions
     - CPU time
   * - Default (trapezoidal, reltol 1e-3, ``chgtol`` 10 fC, maximum step 3 ns)
     - 20 (16 p, 4 n)
     - 5.1 s
   * - Gear integration
     - 10 (p)
     - 4.6 s
   * - ``trtol`` 1
     - 2 (p)
     - 2.8 s
   * - reltol 1e-4
     - 0
     - 3.8 s
   * - ``chgtol`` 1e-16 C
     - 0
     - 3.1 s
   * - reltol 1e-5, ``chgtol`` 10 fC, maximum step 20 ps
     - 0
     - 21.4 s

The bisection of the block deck gave the offsets below. ``chgtol`` at 1e-16 C agrees with the run
at reltol 1e-5 and a 20 ps maximum step within 0.25 mV and costs a fifth of its CPU time (7.6 s
against 38 s at ff_hot).

.. list-table:: Latch offsets of the comparator block (mV)
   :header-rows: 1

   * - Run
     - T3
     - T4
     - T5
     - T6
     - T7
   * - ff_hot, default
     - 1.28
     - 1.28
     - -0.03
     - 4.72
     - 19.28
   * - ff_hot, ``chgtol`` 1e-16 C
     - 0.16
     - 0.16
     - 0.16
     - -0.16
     - 0.03
   * - ff_hot, reltol 1e-5 and 20 ps
     - 0.16
     - 0.16
     - 0.16
     - 0.09
     - 0.03
   * - tt, default
     - 0.16
     - 0.09
     - 0.16
     - -0.22
     - -0.28
   * - tt, ``chgtol`` 1e-16 C
     - 0.16
     - 0.16
     - 0.16
     - 0.03
     - 0.03

No device was changed. Every deck of the model bench that holds a comparator (the comparator and
preamplifier blocks, the row run and the slice) and the StrongARM testbench set ``chgtol`` to
1e-16 C. The model bench at tt then reads 30 e- at T3 and T7 (``signoff sim signoff/lynrow.toml
model --corner tt`` on commit 0510bf5, extracted core, 79 s of CPU time), as on commit cd3ce59
(30 e-, 60 s). The model's transitions move by up to 34 e- (T7 at 16,999 against 17,033 e-),
mostly through the row run. With the tolerance in the two block decks alone the same bench read
50 e- at T7, because the slice's decisions kept the step error of the old settings.

The StrongARM testbench now drives clock and track as the column does and holds OUT at 1 and 3 mV
from each level for two or three decisions in a row (StrongARM comparators, Testbench). It
decides every served tap right at tt, ss_cold and ff_hot (commit 0510bf5, 13 to 20 s of CPU time a
run). With the default ``chgtol`` at ff_hot it read the p cells at 0.997 and 0.900 V wrong once
each and moved the T6 offset from -0.19 to -0.31 mV, but its served taps happened to decide right
(6.6 s). The testbench therefore does not fail reliably on solver error by itself, and the
tolerance in the deck is what guards against it.

The column benches (``column``, ``thresholds``, ``threshold1``, ``settling``, ``decode_mismatch``,
``wake``) integrate with gear at the default ``chgtol`` and a maximum step of 100 ns or 1 us, and
were not changed. In the block deck at those settings the p type read 9 of 180 decisions wrong
within 3 mV of balance at ff_hot and 1 of 120 at 1 mV at tt (T7). That is well below the rows of
the fine staircase in ``thresholds`` (5% of the target, about 17 mV of OUT at T6 and 30 mV at T7),
and every staircase read monotonic at all three corners on commit cd3ce59.

Thresholds centred from the model's terms
-----------------------------------------

With the enclosed reset device, the sink beside the column load and the preamplifiers in place,
the taps were centred once more, this time from the column model. ``make terms`` runs the model
bench's block runs at each corner (``model_terms`` of ``benches/full_form.toml``) and
``python3 -m lynrow.terms`` splits each threshold's error into five terms, which add up to the
error: the frame pedestal, the amplify residue, the offsets (auto-zero residue and comparator
offsets), the taps against their design steps, and the gain of the chain read through those
steps. It then gives each tap the step at which the model's thresholds at the highest and the
lowest corner lie equally far from the target. On commit cd3ce59 the model put T1 at 835, 782 and
743 e- at ss_cold, tt and ff_hot with the taps of commit db325af, and its centred steps
(``MODEL_STEPS_V`` in ``lynrow.ladder``) were the first attempt. The ``thresholds`` bench then
read T1 at 690, 656 and 622 e- and T7 at 18,279, 16,403 and 16,403 e-, worst 12.54% (``signoff
run`` of commit 907fed4).

The model read T1 to T3 within about 2% of the whole column, but T4 to T7 3 to 5% higher at tt
and ff_hot. Two staircases interleaved at 1.25% from 0.9 to 1.11 of each target, and one from 0.78
to 0.98 for T7, run with ``lynrow.staircase`` on the netlists of that signoff run (copies of the
bench run outside the repository), read the shares of the targets kept in
``READ_WITH_MODEL_STEPS``. The second attempt moved each step so that the highest and the lowest
of its three readings lie equally far from the target (``read_scales``). The ``thresholds``
bench then read every threshold on rows 54 to 62 within 7.5% of its target at every corner,
2.53%, 7.47% and 7.53% at tt, ss_cold and ff_hot (``signoff run`` of commit ba062c5, extracted
core). It did not read the far rows, where T7 missed at ss_cold (Thresholds on the far rows of
the column).

The table gives the model's terms with the committed taps, written by ``make terms`` on commit
ba062c5 (model, parameters from block runs on the extracted core). The model's own spread over
the corners is the spread that the taps cannot remove. At T1 it is the pedestal at ff_hot
(-55 e-), the auto-zero residue (-27 to -61 e-) and the gain (+53 to +89 e-). At ss_cold the model
puts T7 at 22,979 e- against the 20,155 e- that the transistors read beside the amplifier,
because it overstates the compression of the follower and the amplify residue of a large step
there (and its slice reads the far row: Thresholds on the far rows of the column), so the taps of
T6 and T7 follow the readings rather than the model.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Corner
     - Model (e-)
     - Error
     - Pedestal (e-)
     - Settling (e-)
     - Offsets (e-)
     - Taps (e-)
     - Gain (e-)
   * - T1
     - ss_cold
     - 728
     - +8.1%
     - +0
     - -10
     - -27
     - +3
     - +89
   * -
     - tt
     - 683
     - +1.6%
     - -4
     - +3
     - -43
     - +1
     - +53
   * -
     - ff_hot
     - 639
     - -5.0%
     - -55
     - +7
     - -61
     - +0
     - +75
   * - T2
     - ss_cold
     - 1,241
     - +5.9%
     - +0
     - -3
     - -29
     - +5
     - +96
   * -
     - tt
     - 1,169
     - -0.3%
     - -4
     - +6
     - -43
     - +2
     - +35
   * -
     - ff_hot
     - 1,137
     - -3.0%
     - -55
     - +10
     - -61
     - -0
     - +71
   * - T3
     - ss_cold
     - 2,153
     - +5.5%
     - +0
     - +10
     - -39
     - +8
     - +133
   * -
     - tt
     - 2,020
     - -1.0%
     - -4
     - +12
     - -58
     - +3
     - +27
   * -
     - ff_hot
     - 2,003
     - -1.8%
     - -55
     - +12
     - -81
     - -0
     - +87
   * - T4
     - ss_cold
     - 3,774
     - +6.2%
     - +0
     - +34
     - -35
     - +11
     - +212
   * -
     - tt
     - 3,537
     - -0.5%
     - -4
     - +21
     - -57
     - +3
     - +20
   * -
     - ff_hot
     - 3,554
     - +0.0%
     - -55
     - +19
     - -80
     - +0
     - +117
   * - T5
     - ss_cold
     - 6,682
     - +8.0%
     - +0
     - +77
     - -25
     - +15
     - +428
   * -
     - tt
     - 6,235
     - +0.8%
     - -4
     - +39
     - -55
     - +6
     - +63
   * -
     - ff_hot
     - 6,301
     - +1.9%
     - -55
     - +31
     - -79
     - +2
     - +216
   * - T6
     - ss_cold
     - 11,816
     - +9.7%
     - +0
     - +160
     - -9
     - +21
     - +873
   * -
     - tt
     - 10,916
     - +1.3%
     - -4
     - +68
     - -50
     - +10
     - +121
   * -
     - ff_hot
     - 11,030
     - +2.4%
     - -55
     - +47
     - -79
     - +5
     - +341
   * - T7
     - ss_cold
     - 22,979
     - +22.5%
     - +0
     - +776
     - -33
     - +56
     - +3,426
   * -
     - tt
     - 18,880
     - +0.7%
     - -4
     - +91
     - -61
     - +17
     - +83
   * -
     - ff_hot
     - 19,029
     - +1.5%
     - -55
     - +76
     - -101
     - +10
     - +344

Droop row at the crossing corners
---------------------------------

The first ``make crossings`` after the ``bias_droop`` row came in stopped on the ``bias`` run at
ss_cold_rc_low. Away from ff_hot the held gates droop by a few microvolts (0.0025 mV there), and
signoff takes a figure that small against a 2 mV limit for one printed without its unit's prefix,
so it judged the row as not measured and the run failed. The droop is printed in mV at every
corner, so the ``bias`` bench now lists ``droop_mv`` under ``as_printed``, as ``wake`` does for
its sleep current, and the next ``make crossings`` (commit 7018747) ran ``bias`` at both crossings.

Thresholds on the far rows of the column
----------------------------------------

The ``thresholds`` bench read its rows next to the amplifier only, and the ``column`` staircase
places each charge 25% from a threshold, so neither showed where a threshold sits on the far
rows. With the bench reading rows 0 to 8 as well as 55 to 63 after each sleep (commit aabc299),
single ``signoff sim`` runs on the circuits of commit 39ec0e6 with the extracted core read T7
above 22,505 e- (over +20%, not crossed) on rows 0 to 8 at ss_cold, against 20,155 e- on
rows 55 to 63. The worst errors were 7.53% at tt and 12.54% at ff_hot (T1 at 588.6 e- near,
656 e- far).

The column line was a minimum-width met2 line, 45 ohm and 9 fF a row, 2.9 kohm in all, with
row 0 at the far end. The follower's current runs along it to the 43 kohm load, whose current
follows the column level, so the line drops about 11 mV more at the reset level than at the
signal level, and a far row loses about 6% of its column step. At ss_cold OUT is already
compressed near T7 by the column headroom (``signoff/pending``), so the lost step moved T7 by
about 10 points. The model's slice reads row 0, at the far end, so its parameters carried the
drop: at tt its reset level in a row, found from the column's reset level beside the amplifier,
was 1.206 V, and its share at read 0.71 fF (``signoff run`` of commit ba062c5), against 1.250 V
and 0.12 fF with the wide line (clean-clone CI run of commit a0c845d). The model had also put
T7 at 22,979 e- at ss_cold, near the far rows' reading, while the near rows read 20,155 e-
(Thresholds centred from the model's terms).

Two repairs were run at ss_cold on the same bench. Moving the 43 kohm load to the far end of
the column (schematic core) read far T7 at 20,155 e- and near T7 at 19,217 e-, worst 7.47%: it
turns the error round rather than removing it. A 1 um met2 line, 6.25 ohm and 10 fF a row
(400 ohm in all), read every threshold alike on both ends, worst 7.47% (extracted core). The
wide line is kept, and the lumped wire of the short benches follows it (400 ohm and 0.64 pF).

The taps were then read again with the wide line, nine rows 1.25% apart across each threshold
on both ends at each corner (``READ_WITH_MODEL_STEPS`` in ``lynrow.ladder``), and re-centred
with ``read_scales``; the readings put every threshold within 7.2% of its target. The
``thresholds`` bench with them reads worst 7.53%, 7.47% and 7.53% at tt, ss_cold and ff_hot on
both ends, T7 at 20,155 e- at ss_cold on rows 0 to 8 and 55 to 63 (single ``signoff sim``
runs on the circuits of commit a0c845d, extracted core). Its charges lie 5% apart, so it reads
an error to the nearest half step.

Operating point of the stability bench at ss_cold
-------------------------------------------------

With the 1 um column line, the ``stability`` bench at ss_cold (clean-clone CI run of commit
a0c845d) failed its dc gmin and source steps and took ngspice's transient operating point. The
pixel node of the bench is held only through 1e12 ohm from its source, and in that operating
point it settled at 0.06 V, so the follower was off and the column at ground. The 3 fC step
then never reached OUT (``out_low_v`` 1.100 V), and ``pm_az_deg`` read 71.4 deg from that
state, against 75.9 deg with the minimum line. signoff passed the row, with a note that the
operating point came from the transient fallback.

A ``.nodeset`` now starts the operating point with the pixel node at its source. True gmin
stepping then converges, and single ``signoff sim`` runs on commit a813b14 read 75.4, 76.1 and
72.7 deg at tt, ss_cold and ff_hot, with ``out_low_v`` 0.525, 0.531 and 0.534 V; tt and ff_hot
read as before.
