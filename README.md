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
| Staircase decoded to its bins (decode_typical) | 0 wrong | 5 of 128 rows wrong (0.75 T1 read as bin 1 four times, 0.75 T2 as bin 2 once) | `column` |
| Active power per column | 260 uW | 144.4 uW | `column` |
| Worst threshold error | 15% | 100%: T1 and T2 lie below their staircases (under 538 and 938 e-), T3 at 1,886 e- (-7.5%), T7 at 20,155 e- (+7.5%) | `thresholds` |
| Lowest threshold, nominal | | 285.5 e- on the slice (target 673); the whole column gave 319.2 e- in a burst a frame after a burst and 352.9 e- in the first burst after power-on (`doc/benches.rst`) | `threshold1` |
| Lowest threshold, mismatch sigma over 30 fixed-seed samples | 120 e- | 104.9 e- (mean 261.8 e-, 82 to 488 e-) on the slice, from `signoff sim ... --samples 30` | `threshold1` |
| Read noise, estimate from .noise and sampled kT/C | 50 e- (35 e- stretch) | 34.8 e- (29.2 at ss_cold, 38.1 at ff_hot) | `noise` |
| First correct row after 100 us of sleep | 1000 ns (500 ns stretch) | first row wrong in two of four cases (0.75 T1 read as bin 1, 1.25 T1 as bin 2), printed as 1e5 ns; 375 ns from release to code in every case | `wake` |
| Sleep current at ff_hot (1.98 V, 85 C), every supply and reference | 2 uA | 1.15 uA from one run at ff_hot (0.0058 uA at tt), logic leakage not included | `wake` |
| OTA phase margin, worse of both phases | 60 deg | 71.1 deg (74.7 at ss_cold, 66.2 at ff_hot) | `stability` |
| Gain of the CDS amplifier | 3 | 2.976 | `cds_amp` |
| Pixel gain over 0 to T2 | | 0.865 | `pixel` |

The rows of `column`, `thresholds`, `threshold1` and `wake` come from runs of the present
benches on the column with the row cycle of the sequencer's latest change. The other rows come
from runs made before that change and have not been run again. The read-noise estimate leaves
out the latch noise of the comparators. The corner rows missed in CI are listed with their
figures in `signoff/pending`.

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
| `benches/` | ngspice decks, one a bench, and their includes; `full_form.toml` runs the whole-column forms of `threshold1` and `wake` |
| `lynrow/` | Measurement code (readout of codes, staircase search, stimulus generator, gm/ID tables, ladder sizing) |
| `tests/` | pytest tests, with self-made inputs in `tests/cases/` |
| `signoff/` | `lynrow.toml` (kind models), the locked limits and the pending list |
| `doc/` | Design review, design notes and the manual pages of the blocks |

The gm/ID tables used for sizing are made by `make gmid` (`python3 -m lynrow.gmid`) into
`build/gmid/` and are not committed. The stimulus includes under `benches/include/` are made by
`python3 -m lynrow.stimulus` and the column slice by `python3 -m lynrow.netlist`. Both
generators are committed with their outputs, and tests check that they agree.

## CPU time

One run of each bench at tt, on one core of this machine, with its simulated span. The times
were taken while other simulations shared the machine (load average 7 to 11 on its 8 cores),
which moved the CPU time of one deck by up to 20% from run to run. The two full forms run from
`benches/full_form.toml` and are not part of CI (`doc/benches.rst`).

| Bench | Simulated | CPU time |
|---|---|---|
| `pixel` | 100 us, .op and .ac | 2 s |
| `ladder` | 1.1 us | 2 s |
| `bias` | 120 us | 4 s |
| `noise` | .noise, two outputs | 5 s |
| `stability` | .ac, three loops | 12 s |
| `strongarm` | 14 decisions of each type and two offset searches | 52 s |
| `cds_amp` | three rows | 86 s |
| `threshold1` | slice: power-on of a one-row build, 1.9 us of sleep and 32 rows, 15.6 us | 108 s, and 48.8 min for the 30 mismatch samples (98 s each) |
| `wake` | power-on of a one-row build, then four sleeps of 100 us, each followed by a one-row burst, 407.6 us | 102 s (113 s at ff_hot) |
| `thresholds` | power-on, 100 us of sleep and one burst, 137.6 us | 14.5 min |
| `column` | power-on, a frame and two bursts, 227 us | 22.2 min |
| `threshold1_column`, full form | power-on, a burst, 100 us of sleep and 32 rows, 146.2 us | 17.5 min |
| `wake_column`, full form | power-on, three bursts and four sleeps of 100 us, and a first row, 470.6 us | 29.9 min |

A burst of 64 rows costs about 20,000 time points of about 20 ms each on the whole column, and
`thresholds` and `column` run two and three of them, counting the silent burst of the power-on.
With 30 samples of `threshold1` at tt and the other benches at three corners, a `signoff run`
of `lynrow.toml` takes about 172 CPU minutes, of which `column` takes 67, `threshold1` 49 and
`thresholds` 44. One `column` run is longer than 20 minutes.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met on the way, with cause and fix.
- `doc/cds_amp.rst`, `doc/strongarm.rst`, `doc/logic.rst`: manual pages of the blocks.
- `doc/benches.rst`: manual page of the column benches, their reduced forms and the runs that compare them with the whole column.
