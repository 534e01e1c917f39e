# Lynrow

Lynrow is a duty-cycled pixel column readout for SKY130. It sorts the charge of each hit in a
monolithic dosimeter into eight energy bins, with thresholds from 673 to 18,754 electrons, and
it wakes from sleep to a correct first row within 1 us. A 3T pixel drives the column line, a
switched-capacitor CDS amplifier with a gain of 3 takes the correlated double sample, and seven
StrongARM comparators compare its output with the taps of a `res_high_po` ladder. The column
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

The figures below come from single runs of `signoff sim signoff/lynrow.toml BENCH --corner C`
on commit ea710a6, with the `cds_amp` core drawn and extracted (capacitance only, Magic's
extraction with its fingers merged and its capacitors sorted) and the other blocks as
schematics. Rows marked schematic come from runs made before the core was given its layout.
The clean-clone runs of `.ci/run` named under CPU time gave the same figures for the rows they
run. The two gain rows and the column step at tt and ff_hot come from runs outside CI. What
CI misses is listed with its figure in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Staircase decoded to its bins | 0 wrong | 0 of 64 | 0 of 64 | 0 of 64 | `column` |
| Active power per column | 260 uW | 157.0 uW | 119.3 uW | 202.4 uW | `column` |
| Worst threshold error | 15% | 17.5% (T1 at 790.6 e-) | 100%: T1 above 1.2 T1 | 17.5% (T1 at 555 e-) | `thresholds` |
| Worst error of T2 to T7 | | 12.5% (T7 at 16,403 e-) | 12.5% (T7 at 21,093 e-) | 12.5% (T2 at 1,025.1 e-, T7) | `thresholds` |
| Lowest threshold, mismatch sigma over 30 fixed-seed samples | 120 e- | 89.6 e- (579.8 to 996.6 e-) | | | `threshold1` |
| Read noise, estimate from .noise and sampled kT/C | 50 e- (35 e- stretch) | 28.8 e- | 24.6 e- | 31.8 e- | `noise` |
| First correct row after 100 us of sleep | 1000 ns (500 ns stretch) | 375 ns, all four cases | 375 ns | 375 ns | `wake` |
| Sleep current, every supply and reference | 2 uA at ff_hot | 0.006 uA | 0.0001 uA | 1.14 uA, logic leakage not included | `wake` |
| OTA phase margin, worse of both phases | 60 deg | 75.7 deg | 76.3 deg | 71.9 deg | `stability` |
| CDS output settling at the decision, worst of zero, 1.25 T1, 1.25 T7 | 0.5 mV | 6.23 mV | 3.00 mV | 4.11 mV | `settling` |
| Column step at 1.15 T7 (schematic) | 0.217 V at ss_cold | 0.225 V | 0.188 V | 0.226 V | `pixel` |
| Gain of the CDS amplifier | 3 | 2.950 | 2.904 | 2.948 | `cds_amp` |
| Pixel gain over 0 to T2 (schematic) | | 0.795 | 0.741 | 0.778 | `pixel` |

Since that commit the encoder registers the comparator outputs at the decision and loads `bin`
one cycle later (Column logic, Burst), so the first row comes about 15.6 ns later than in the
table. At tt, `signoff sim signoff/lynrow.toml wake` then read 390.7 ns with all four cases
right, and `make column` decoded all 64 rows with 156.97 uW of active power. The other rows of
the table have not been run again since that change.

The column load of `cds_amp` is a 43 kohm resistor, which settles both samples of the CDS far
better than a weak current source at tt and ff_hot, at the price of headroom at ss_cold
(`doc/design_notes.rst`). The taps of the ladder are centred on the thresholds read at the three
corners. T1 spreads over about 250 e- (37% of T1) between ss_cold and ff_hot, mostly through the
frame pedestal at ff_hot and the lower pixel gain at ss_cold, so it misses 15% at every corner
and is placed for equal decode margins at the two ends. The read-noise estimate leaves out the
latch noise of the comparators. The crossings of the specification's ranges are recorded in
`doc/crossings.rst` (`make crossings`).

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
| `make spectrum` | The bins of a Landau charge spectrum through the model, from the parameters of the last model bench run, and `doc/spectrum.png` |
| `make plots` | The datasheet's curves under `doc/`, from the results of the last whole `signoff run` of `signoff/lynrow.toml` |
| `make logic-bench` | The self-checking logic bench and its reset test in Icarus |
| `make flow` | The logic through the kit's OpenROAD flow (`doc/flow.rst`) |
| `make crossings` | Every block bench at the two crossing corners (`doc/crossings.rst`) |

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
| `spice/` | One block a file (`pixel`, `cds_amp`, `bias`, `ladder`, `strongarm_n`, `strongarm_p`), the column of 64 rows (`column.spice`, not a sign-off cell) and the co-simulated logic (`logic.spice`); the last two are written by `python3 -m lynrow.netlist` |
| `rtl/` | Sequencer, encoder and row driver in SystemVerilog, with the self-checking Icarus bench in `rtl/test/` |
| `flow/` | The script, configuration and constraints that run the logic through the kit's OpenROAD flow |
| `benches/` | ngspice decks, one a bench, and their includes; `full_form.toml` runs the whole-column forms of `threshold1` and `wake` |
| `lynrow/` | The column model and its bench, measurement code (readout of codes, staircase search, stimulus and netlist generators, settling deck generator, gm/ID tables, ladder sizing, crossings page, flow reports, leakage), the spectrum and the datasheet's plots |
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

`.ci/run` was timed with `/usr/bin/time -v` on a fresh clone of commit de8c1da (`git clone`,
empty `HOME`, `CI=true`) on the 8 cores of this machine: exit 0, 32.3 minutes, 119.8 CPU
minutes (7,126 s user and 61 s system), within the budget of 150. `make test` runs at most four
simulations at a time (`SIGNOFF_JOBS`). With eight at a time the same benches took 116.3 to
159.7 CPU minutes in five runs, because the runs slow each other down: a `threshold1` sample
takes 54 s alone and 65 to 113 s among seven others. Every run gave the same figures. The table
gives each bench's simulated span and the wall time of its runs in the timed run, taken from the
files of each run folder. Every run is a single ngspice thread, so its CPU time is at most its
wall time. The two full forms run from `benches/full_form.toml` and are not part of CI
(`doc/benches.rst`); their times are single runs at tt.

| Bench | Simulated | Wall time in CI |
|---|---|---|
| `pixel` | 100 us, .op and .ac | 4 s (ss_cold only) |
| `noise` | .noise, two outputs | 3 to 5 s a corner |
| `stability` | .ac and 1.62 us | 13 to 16 s a corner |
| `settling` | eight rows, four of them with 2 us phases, 19 us | 1.4 min a corner |
| `wake` | power-on of a one-row build, then four sleeps of 100 us, each followed by a one-row burst, 407.6 us | 1.1 to 1.2 min a corner |
| `threshold1` | slice: power-on of a one-row build, 1.9 us of sleep and 22 rows, 13.1 us | 30.3 min for the 30 mismatch samples, at most 96 s each |
| `thresholds` | power-on, 100 us of sleep and one burst, 137.6 us | 12.1 to 12.7 min a corner |
| `column` | power-on, a frame and a burst, 127 us | 13.0 to 13.5 min a corner |
| `threshold1_column`, full form | power-on, a burst, 100 us of sleep and 22 rows, 143.7 us | 17.5 min with 32 rows (schematic) |
| `wake_column`, full form | power-on, three bursts and four sleeps of 100 us, and a first row, 470.6 us | 29.9 min (schematic) |

The longest single run is a `column` run of 13.5 minutes, under the 20 minutes of the budget. On
a machine of 2 cores the same CPU time takes about an hour, inside the 120 minutes of CI. A burst
of 64 rows costs about 20,000 time points on the whole column, and `thresholds` and `column` run
two of them, counting the silent burst of the power-on. `signoff/cds_amp.toml` (DRC, LVS,
extraction, the stability row and two planted faults) takes about 80 s more.

## Documents

- `doc/datasheet.rst`: the reference manual of the IP, with its results, curves and model.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met on the way, with cause and fix.
- `doc/cds_amp.rst`, `doc/strongarm.rst`, `doc/logic.rst`, `doc/flow.rst`: manual pages of the blocks and of the logic's place and route.
- `doc/crossings.rst`: every block bench at the two crossing corners, written by `make crossings`.
- `doc/benches.rst`: manual page of the column benches, their reduced forms and the runs that compare them with the whole column.
