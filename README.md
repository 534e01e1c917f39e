# Lynrow

Lynrow is a duty-cycled pixel column readout for SKY130. It sorts the charge of each hit in a
monolithic dosimeter into eight energy bins, with thresholds from 673 to 18,754 electrons, and
it wakes from sleep to a correct first row within 1 us. A 3T pixel drives the column line, a
switched-capacitor CDS amplifier with a gain of 3 takes the correlated double sample, and seven
StrongARM comparators compare its output with the taps of a `res_high_po` ladder, the two lowest
behind auto-zeroed preamplifiers. The column
reads a burst of 64 rows at 4 M rows/s every 100 us. Its bias voltages are held on capacitors
through sleep, so the first row after a wake is biased before the bias mirror has settled.

```
            VRD RST SEL          AZ CIN PD HOLD FLUSH           TRK CLKC
              |   |   |           |   |  |   |    |               |   |
 charge -> [pixel 3T] --COL--> [cds_amp: sink, clamp, OTA, Cs/Cf, hold caps] --OUT--> [7 x StrongARM] --Q1..Q7--> [encoder] --> bin[2:0]
                                   ^ VREF                                          ^ T1..T7
 IREF -> [bias mirror, PD] --VBN VBP VCN VCP--> (held in cds_amp)         [ladder, res_high_po, PD] <- VREF
                 [sequencer and row driver: power-on, wake, row phases], every control through kit cells
```

## Results

The figures below come from `signoff run` of `signoff/lynrow.toml` and `signoff/cds_amp.toml` in
the clean-clone CI run of commit a813b14, with the `cds_amp` core drawn and extracted (capacitance
only, Magic's extraction with its fingers merged and its capacitors sorted) and the other blocks
as schematics. The pixel gain comes from the same run's `pixel` bench and the amplifier's gain
from single runs of `signoff sim signoff/lynrow.toml cds_amp --corner C` on commit a0c845d, whose
circuits are those of a813b14. What misses is listed with its figure in `signoff/pending`, and the datasheet
(`doc/datasheet.rst`) gives every row with its source. `make pytest` runs the quick tests alone.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Staircase decoded to its bins | 0 wrong | 0 of 64 | 0 of 64 | 0 of 64 | `column` | met |
| Worst threshold error, rows 0 to 8 and 55 to 63 | 15% | 7.53% (T7 at 17,341 e- on rows 55 to 63) | 7.47% (T7 at 20,155 e- on both ends) | 7.53% (T1 at 622.3 e- on both ends) | `thresholds` | met |
| Lowest threshold, mismatch sigma over 30 fixed-seed samples | 120 e- (goal 50 e-) | 39.9 e- (579.8 to 740.1 e-) | | | `threshold1` | met |
| Zero, 0.75 and 1.25 of T1 and T2 decoded after a frame, 10 fixed-seed mismatch samples | 0 wrong on every sample | | 0 (worst T1 margin 11.52 mV) | 0 (worst T1 margin 5.67 mV) | `decode_mismatch` | met |
| Read noise, estimate from .noise and sampled kT/C | 50 e- (35 e- stretch) | 30.2 e- | 25.8 e- | 33.4 e- | `noise` | met |
| First correct row after 100 us of sleep | 1000 ns (500 ns stretch) | 390.7 ns, all four cases within 0.1 ns | 390.6 ns | 390.7 ns | `wake` | met |
| Active power per column, with the encoder's switching | 260 uW | 232.6 uW | | | `column` | met |
| Sleep current, every supply and reference and the encoder's leakage | 2 uA at ff_hot | | | 1.888 uA | `wake` | met |
| OTA phase margin, worse of both phases | 60 deg | 75.4 deg | 76.1 deg | 72.7 deg | `stability` | met |
| Model against transistors, worst code transition | 40 e- | 10.1 e- | | | `model` | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` | met |
| Setup and hold slack at the slow and fast corners with a 5% derate, routing violations | 0 ns, 0 ns, 0 | 0.33 ns, 0.18 ns, 0 | | | `flow` | met |
| Dark pedestal of the pixel node over a 100 us frame | 60 e- | 3.8 e- | -1.3 e- | 56.1 e- | `pixel` | met |
| Droop of the held bias gates over 100 us of sleep | 2 mV at ff_hot | | | 0.785 mV | `bias` | met |
| CDS output settling before the track switches open, worst of zero, 1.25 T1, 1.25 T7, each after zero and after twice T7 | 0.5 mV | 1.49 mV | 5.29 mV | 0.66 mV | `settling` | missed |
| Column step at 1.15 T7 | 0.217 V at ss_cold | | 0.204 V | | `pixel` | missed |
| Gain of the CDS amplifier | 3 | 2.950 | 2.941 | 2.947 | `cds_amp` | |
| Pixel gain over 0 to T2 | | 0.805 | 0.779 | 0.772 | `pixel` | |

The pixel's reset device is enclosed, its one-contact inner drain on the node, so the dark
pedestal of a frame at ff_hot is 56 e- rather than 184 e-. The column load of `cds_amp` is a
43 kohm resistor with a sink of four bias-diode units (about 4 uA) beside it, which settles both
samples of the CDS and keeps the pixel gain within 0.772 to 0.805 over the corners. The T1 and T2
comparators sit behind auto-zeroed preamplifiers (`doc/preamp.rst`), which store their own
offset in every row and divide the comparator's by about 3.9, so T1's mismatch sigma is 39.9 e-
against 89.6 e- without them. The taps of the ladder are centred over the corners from the
column model's terms and then moved by the thresholds the transistors read at both ends of the
column, whose line is met2 at 1 um (400 ohm over the 64 rows) so that the far rows read their
thresholds as the near rows do (`doc/design_notes.rst`).
The settling row misses at 1.25 T7, where the amplifier still slews its 0.61 to 0.72 V step at
the read, and the column step misses at ss_cold, where the resistive load leaves the follower a
lower gain; every row decodes at every corner. The encoder's switching power (37.3 uW, from the
kit's tt Liberty) is added to the column's own 195.3 uW, and its leakage at ff and 100 C
(0.328 uA) to the sleep current. The read-noise estimate leaves out the latch noise of the
comparators. The crossings of the specification's ranges are recorded in `doc/crossings.rst`
(`make crossings`).

## Use

Two commands from the project root set up and check a fresh machine, once the tools in the
next section are installed.

| Command | What it does |
|---|---|
| `make column` | The main job: installs the Python packages, builds the logic and the drawn core, runs the whole column at tt through power-on, a frame and a burst of the charge staircase, and prints each row's charge and bin |
| `make test` | Installs the Python packages, builds everything, runs the pytest suite, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |

Other targets serve design work and the datasheet. None of them is part of CI.

| Command | What it does |
|---|---|
| `make model` | The model bench alone at tt |
| `make terms` | The model's block runs at every corner, each threshold's error split by term, and the taps centred from them, into `build/terms/` |
| `make spectrum` | The bins of a Landau charge spectrum through the model, with the parameters of the model bench in the last whole `signoff run`, and `doc/spectrum.png` |
| `make plots` | The datasheet's curves under `doc/`, from the results of the last whole `signoff run` of `signoff/lynrow.toml` |
| `make logic-bench` | The self-checking logic bench and its reset test in Icarus |
| `make flow` | The logic through the kit's OpenROAD flow (`doc/flow.rst`) |
| `make crossings` | Every block bench at the two crossing corners (`doc/crossings.rst`) |
| `make decode-mismatch` | The `decode_mismatch` bench with 30 fixed-seed samples at each of ss_cold and ff_hot, into `build/decode/`; it fails when a sample misreads a row |
| `make decode-staircase` | T1 of the decode slice from a fine staircase at tt, to set against the `thresholds` bench (`doc/benches.rst`) |

`.ci/run` installs the system and Python packages and runs `make test` on a clean clone.

## Tools

The project needs these tools on the path: `signoff`, ngspice 45 with XSPICE and its Icarus
co-simulation (`ivlng`), Icarus Verilog, Yosys, Magic, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, make, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under
`$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | One block a file (`pixel`, `cds_amp`, `bias`, `ladder`, `preamp`, `strongarm_n`, `strongarm_p`), the column of 64 rows (`column.spice`, not a sign-off cell) and the co-simulated logic (`logic.spice`); the last two are written by `python3 -m lynrow.netlist` |
| `rtl/` | Sequencer, encoder and row driver in SystemVerilog, with the self-checking Icarus bench in `rtl/test/` |
| `flow/` | The script, configuration and constraints that run the logic through the kit's OpenROAD flow |
| `benches/` | ngspice decks, one a bench, and their includes; `full_form.toml` runs the whole-column forms of `threshold1` and `wake`, the staircase form of the decode slice and the model's terms at any corner |
| `lynrow/` | The column model, its bench and its terms, measurement code (readout of codes, staircase search, stimulus and netlist generators, settling deck generator, gm/ID tables, ladder sizing, crossings page, flow reports, leakage), the spectrum and the datasheet's plots |
| `tests/` | pytest tests, with self-made inputs in `tests/cases/` |
| `layout/` | The gdstk script of the drawn `cds_amp` core, its extraction with merged fingers for the benches (`make layout`) and the renderer of its picture |
| `crossings/` | The configuration of the two crossing corners, run outside CI by `make crossings` |
| `signoff/` | `lynrow.toml` (kind models), `cds_amp.toml` (kind analog, the drawn core), the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and the manual pages of the blocks |

The gm/ID tables used for sizing are made by `make gmid` (`python3 -m lynrow.gmid`) into
`build/gmid/` and are not committed. The stimulus includes under `benches/include/` are made by
`python3 -m lynrow.stimulus` and the column slice by `python3 -m lynrow.netlist`. Both
generators are committed with their outputs, and tests check that they agree.

## CPU time

`.ci/run` was timed with `/usr/bin/time -v` on a fresh clone of commit a813b14 (`git clone`, an
empty `HOME` and an otherwise empty environment, `CI=true`) on the 8 cores of this machine: exit
0, 105.3 minutes of wall time, 395.0 CPU minutes (23,557 s user and 143 s system), over the
budget of 150. Both configurations ended SIGNOFF OPEN with only pending items open, and its
`values.csv` gives the figures under Results. `make test` runs at most four simulations at a time
(`SIGNOFF_JOBS`), because more slow each other down. The table gives each bench's simulated span
and the wall time of each of its runs in that CI run, from the files of its run folders. Every
run is a single ngspice thread, so its CPU time is at most its wall time.

The machine of that run ran every bench 2.6 to 3.6 times slower than the CI run of commit 8ba83c2
(127.8 CPU minutes), `flow` and `logic` too, which run no ngspice. The 1 um column line itself
costs about 9%: `wake` at tt took 163.5 s of CPU on commit 39ec0e6 and 178.4 s on a0c845d, run
side by side in a design session while a CI run loaded the machine. The `ngspice` on this
machine's path gives the same figures in design sessions and in CI.

| Bench | Simulated | Wall time of a run in CI |
|---|---|---|
| `pixel` | 100.9 us, .op and .ac | 6 to 7 s |
| `noise` | .noise, two outputs | 3 to 12 s |
| `stability` | .ac and 1.62 us | 22 to 25 s |
| `bias` | 115.1 us, at ff_hot only | 4 s |
| `settling` | slice: power-on of a one-row build, 1.9 us of sleep, 11 rows at the sequencer's timing and 4 rows with two 2 us phases, 27.4 us | 15.4 to 16.2 min |
| `wake` | power-on of a one-row build, then four sleeps of 100 us, each followed by a one-row burst, 407.6 us | 162 to 172 s |
| `threshold1` | slice: power-on of a one-row build, 1.9 us of sleep and 22 rows, 13.1 us | 114 to 187 s a sample, 75.7 min for the 30 |
| `decode_mismatch` | slice of four pixels: power-on of a four-row build, then twice 100 us of sleep and a four-row burst, 208.7 us | 83 to 120 s a sample, 35.4 min for the 20 |
| `thresholds` | power-on of an 18-row build, then seven sleeps of 100 us, each followed by an 18-row burst, 743.0 us | 32.4 to 34.8 min |
| `column` | power-on, a frame and a burst, 127 us | 28.8 to 30.9 min |
| `model` | seven block runs (the row run on the column slice, 18 rows at row timing and 18 stretched, 25.6 us), then the slice with 49 rows | 12.0 min at tt |
| `logic` | Icarus, 55,755 checks | 3 s |
| `flow` | the kit's OpenROAD flow on the logic, synthesis to the final report | 6.4 min |
| faults of `signoff/lynrow.toml` | the pixel fault on `pixel`, the encoder fault on `logic`, and the ladder and preamplifier faults on `wake`, each at three corners | 430 s |
| pytest | 381 tests | 75 s |
| `signoff/cds_amp.toml` | DRC, LVS, extraction, the stability row and two planted faults | about 110 s |

The longest single run is a `thresholds` run of 34.8 minutes, over the 20 minutes of the budget on
this machine, and the CPU total would take about 3.3 hours on a machine of 2 cores, over the 120
minutes of CI. On the machine of the 8ba83c2 run, before `thresholds` read both ends of the
column, the whole took 127.8 CPU minutes with a longest run of 10.4 minutes. A burst
of 64 rows costs about 20,000 time points on the whole column. `column` runs two of them,
counting the silent burst of the power-on, and `thresholds` eight bursts of 18 rows. `settling` reads its references with a
relative tolerance of 1e-5 and a charge tolerance below the latch nodes, which makes it the
costliest short bench. Outside CI, `make decode-mismatch` runs 30 samples at each of two corners
and `make terms` the model's block runs at three. The full forms run from
`benches/full_form.toml` and are not part of CI (`doc/benches.rst`).

## Documents

- `doc/datasheet.rst`: the reference manual of the IP, with its results, curves and model.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met on the way, with cause and fix.
- `doc/cds_amp.rst`, `doc/preamp.rst`, `doc/strongarm.rst`, `doc/logic.rst`, `doc/flow.rst`: manual pages of the blocks and of the logic's place and route.
- `doc/crossings.rst`: every block bench at the two crossing corners, written by `make crossings`.
- `doc/benches.rst`: manual page of the column benches, their reduced forms and the runs that compare them with the whole column.
