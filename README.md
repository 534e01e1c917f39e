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

Every figure below is from the schematic (transistor level, kit models, no layout) at the
typical corner (tt, 1.8 V, 27 C), from one run of the bench named with
`signoff sim signoff/lynrow.toml BENCH --corner tt`. The corners and the mismatch samples are
run by `signoff run` in CI, and what they miss is listed in `signoff/pending`.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
| Staircase decoded to its bins (decode_typical) | 0 wrong | 0 of 128 rows wrong | `column` |
| Active power per column | 260 uW | 146.8 uW | `column` |
| Worst threshold error | 15% | 2.22% (T1 at 658.1 e-, T7 at 19,097 e-) | `thresholds` |
| Lowest threshold, nominal | | 672.9 e- (target 673) | `threshold1` |
| Lowest threshold, mismatch sigma over 30 fixed-seed samples | 120 e- | 68.9 e- (mean 673.7 e-), from `signoff run` | `threshold1` |
| Read noise, estimate from .noise and sampled kT/C | 50 e- (35 e- stretch) | 34.8 e- (29.2 at ss_cold, 38.1 at ff_hot) | `noise` |
| First correct row after 100 us of sleep | 1000 ns (500 ns stretch) | 375 ns after the release, all four cases | `wake` |
| Sleep current at ff_hot (1.98 V, 85 C), every supply and reference | 2 uA | 1.16 uA, logic leakage not included | `wake` |
| OTA phase margin, worse of both phases | 60 deg | 72.0 deg (75.3 at ss_cold, 67.0 at ff_hot) | `stability` |
| Gain of the CDS amplifier | 3 | 2.976 | `cds_amp` |
| Pixel gain over 0 to T2 | | 0.865 | `pixel` |

The read-noise estimate leaves out the latch noise of the comparators. The mismatch sigma, the
wake figures and the sleep current are from the `signoff run` of CI on the schematic. The
corner rows missed there (decode, threshold error and wake at ss_cold, and at ff_hot for decode
and wake) are listed with their figures in `signoff/pending`.

## Use

Two commands from the project root set up and check a fresh machine, once the tools in the
next section are installed.

| Command | What it does |
|---|---|
| `make column` | The main job: builds the logic, runs the whole column at tt through power-on, a frame and two bursts of the charge staircase, and prints each row's charge and bin |
| `make test` | Builds the logic, runs the pytest suite, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages and runs `make test` on a clean clone.

## Tools

The project needs these tools on the path: `signoff`, ngspice 45 with XSPICE and its Icarus
co-simulation (`ivlng`), Icarus Verilog, Yosys, make, Python 3 with numpy, scipy and pytest, and
the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | One block a file (`pixel`, `cds_amp`, `bias`, `ladder`, `strongarm_n`, `strongarm_p`), the column of 64 rows (`column.spice`, not a sign-off cell) and the co-simulated logic (`logic.spice`) |
| `rtl/` | Sequencer, encoder and row driver in SystemVerilog, with an Icarus testbench in `rtl/test/` |
| `benches/` | ngspice decks, one a bench, and their includes |
| `lynrow/` | Measurement code (readout of codes, staircase search, stimulus generator, gm/ID tables, ladder sizing) |
| `tests/` | pytest tests, with self-made inputs in `tests/cases/` |
| `layout/` | The gdstk script of the drawn `cds_amp` core (`make layout`) and the renderer of its picture |
| `signoff/` | `lynrow.toml` (kind models), `cds_amp.toml` (kind analog, the drawn core), the locked limits and the pending list |
| `doc/` | Design review, design notes and the manual pages of the blocks |

The gm/ID tables used for sizing are made by `make gmid` (`python3 -m lynrow.gmid`) into
`build/gmid/` and are not committed. The stimulus includes under `benches/include/` are made by
`python3 -m lynrow.stimulus`, which is committed with them, and a test checks that they agree.

## CPU time

One run of each bench at tt, on one core of this machine, with its simulated span.

| Bench | Simulated | CPU time |
|---|---|---|
| `pixel` | 100 us, .op and .ac | 2 s |
| `ladder` | 1.1 us | 2 s |
| `bias` | 120 us | 4 s |
| `noise` | .noise, two outputs | 5 s |
| `stability` | .ac and 1.62 us | 25 s |
| `strongarm` | 14 decisions of each type and two offset searches | 52 s |
| `cds_amp` | three rows | 86 s |
| `threshold1` | power-on and 32 rows, 20.4 us | 8.3 min |
| `column` | power-on, a frame and two bursts, 227 us | 19.7 min |
| `thresholds` | two runs, 28.4 us and 128.4 us | 35 min |

| `wake` | power-on, five bursts and four sleeps, 477.5 us | 38 min |

The rows of `threshold1` are taken 30 times with mismatch, and `wake` is the longest single
run, so together they set the time of a `signoff run`. The CI run of `.ci/run` on a clean clone
took 82 minutes on 8 cores (484 CPU minutes), well over the 30 minutes aimed at.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met on the way, with cause and fix.
- `doc/cds_amp.rst`, `doc/strongarm.rst`, `doc/logic.rst`: manual pages of the blocks.
