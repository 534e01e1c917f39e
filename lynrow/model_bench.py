"""Model bench: block runs at one corner give the model's parameters, and a one-pixel slice read
with fine charge staircases gives the transistors' code transitions to compare with it.

Every run is made here, in the bench's own folder, through signoff's header and netlist.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from lynrow import ladder, model, readout, staircase, stimulus, terms, timing
from lynrow.design import CLOCK_NS, ELECTRON, THRESHOLDS_E, VREF

BOLTZMANN = 1.380649e-23
DIODE_F = 10.44e-15
UNIT_RATIO = 3.0
PIXEL_LEVELS = 21
PIXEL_LEVEL_STEP_V = 0.025
FRAME_S = 100e-6
SLEEP_S = 100e-6
RESIDUE_CHARGES_E = (0.0,) + THRESHOLDS_E + (1.25 * THRESHOLDS_E[-1],)
RESIDUE_STRETCHED_NS = 500.0
# rows one logic delay after the chip clock's edges, which fall 20 ps after each multiple of its
# period, charge pulses as in the slice, and the slice's own solver settings, so that the row run
# and the slice take the same time steps
ROW_START_NS = 20 * CLOCK_NS + 0.02 + timing.LOGIC_DELAY_NS
# rows back to back as in a burst, each charge arriving just after the row before drops the pixel
ROW_INJECT_BEFORE_NS = 7.3
OFFSET_PASSES = 10
# OUT is read just before the track switches open, ahead of the dip their charge makes on it
BEFORE_TRACK_NS = 0.3
# the sample nodes are read just before the comparator clock rises
BEFORE_CLOCK_NS = 0.2
OFFSET_SPAN_V = 0.032
# comparators behind a preamplifier, whose offset is searched over a whole row with its zero
PREAMPLIFIED = (1, 2)
DIRECT = tuple(k for k in range(1, 8) if k not in PREAMPLIFIED)
WINDOW_OFFSETS_E = (-60.0, -40.0, -20.0, 0.0, 20.0, 40.0, 60.0)
# the slice reads a pixel reset in the row before, so its charge sees one row of leakage
SLICE_FRAME_S = 250e-9
LIBRARY = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# Every deck with a comparator sets the charge tolerance below the few fC on its latch nodes. At
# the default of 10 fC the steps stretched over the whole regeneration at ff_hot and the offsets
# came out up to 19 mV off (design notes).
LATCH_OPTIONS = ".options gmin=1e-15 chgtol=1e-16"
SLICE_OPTIONS = ".options gmin=1e-15 method=gear klu chgtol=1e-16"
SPICEINIT = staircase.SPICEINIT
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def figures(text, where):
    """Every "name = number" line of a log; a value that is not a number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"{where}: {line.strip()!r} is not a number") from error
        if not math.isfinite(value):
            raise BenchError(f"{where}: {line.strip()!r} is not finite")
        found[match.group(1)] = value
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} in the log")
    return [found[name] for name in names]


class Runner:
    def __init__(self, folder, header, netlist, root, minutes=20):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.root = pathlib.Path(root)
        self.minutes = minutes

    def prologue(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}"]

    def run(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text.replace("$ROOT", str(self.root)))
        (folder / ".spiceinit").write_text(SPICEINIT)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=self.minutes * 60, env=dict(os.environ, ROOT=str(self.root)))
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{name}: ngspice ran past {self.minutes} minutes") from error
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice failed, see {folder / 'run.log'}")
        return figures(log, name), folder


# blocks

MIRROR = """iset pgate 0 1u
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"""


def pixel_deck(runner):
    lines = runner.prologue("lynrow model block: pixel reset level, leakage, follower and node share")
    lines += [LIBRARY, ".options gmin=1e-15", "vdd vdd 0 {vdd}", "vsel sel 0 {vdd}", "",
              "* column load, the amplifier with its input switch open", MIRROR,
              f"vref vref 0 {VREF}",
              "xbias vdd 0 iref 0 vbn vbp vcn vcp bias",
              "xamp vdd 0 col out vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp",
              "xampq vdd 0 colq outq vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp",
              "xampg vdd 0 colg outg vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp",
              "ccol col 0 0.64p", "ccolq colq 0 0.64p", "ccolg colg 0 0.64p", "",
              "* flushed and soft reset at row timing, then a frame of leakage",
              "vrst rstsrc 0 pwl(0 0 40n 0 40.1n {vdd} 87n {vdd} 87.1n 0)",
              "rrst rstsrc rst 2.5k",
              "vvrd vrdsrc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 55.6n 0 55.7n {vdd})",
              "rvrd vrdsrc vrd 2.5k",
              f"cdiode pix 0 {DIODE_F}",
              "xp vdd 0 rst vrd sel pix col pixel", "",
              "* copies held by a source: follower transfer and node share",
              "vpixq pixbias 0 1.2", "rbig pixbias pixac 1e12", "iac 0 pixac dc 0 ac 1",
              "xq vdd 0 0 vdd sel pixac colq pixel",
              "vpixg pixg 0 1.2", "xg vdd 0 0 vdd sel pixg colg pixel", "",
              ".control", "set num_threads=1",
              f"tran 0.1n {FRAME_S * 1e6 + 0.2:.1f}u 0 100n",
              "meas tran reset_v find v(pix) at=150n",
              f"meas tran frame_v find v(pix) at={FRAME_S * 1e6 + 0.15:.2f}u",
              'echo "reset_v = $&reset_v"', 'echo "frame_v = $&frame_v"',
              'set reset = "$&reset_v"']
    for index in range(PIXEL_LEVELS):
        lines += [f"let level = $reset - {index * PIXEL_LEVEL_STEP_V:.4f}",
                  'set level = "$&level"',
                  "alter vpixg dc = $level",
                  "alter vpixq dc = $level",
                  "op",
                  f'echo "level{index}_v = $level"',
                  f'echo "column{index}_v = $&v(colg)"',
                  "ac lin 1 1meg 1meg",
                  "let share = 1/(2*3.14159265358979*1e6*mag(v(pixac)))",
                  f'echo "share{index}_f = $&share"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pixel_parameters(found):
    reset_v, frame_v = need(found, ["reset_v", "frame_v"], "pixel")
    levels, columns, shares = [], [], []
    for index in range(PIXEL_LEVELS):
        level, column, share = need(found, [f"level{index}_v", f"column{index}_v", f"share{index}_f"], "pixel")
        levels.append(level)
        columns.append(column)
        shares.append(share)
    node = DIODE_F + shares[0]
    return {"diode_f": DIODE_F, "reset_v": reset_v, "levels_v": levels, "share_f": shares, "read_share_f": 0.0,
            "column_v": columns, "dark_a": max(0.0, (reset_v - frame_v) * node / FRAME_S)}


def row_pixel_terms(data, row):
    """The reset level of a row and the share at read, from the settled column of the row run.

    The reset level is where the follower gives the column's reset level. The share at read is
    the one capacitance that makes the pixel's column steps best match the row run's, in
    electrons."""
    pixel = dict(data["pixel"])
    levels, columns = np.array(pixel["levels_v"]), np.array(pixel["column_v"])
    pixel["reset_v"] = float(np.interp(row["column_reset_v"], columns[::-1], levels[::-1]))
    charges, steps = np.array(row["charges_e"]), np.array(row["column_steps_v"])
    used = charges > 0

    def misfit(share):
        trial = dict(data, pixel=dict(pixel, read_share_f=share))
        column = model.Column(model.Parameters(trial))
        modelled = np.array([column.column_step_v(column.pixel_step_v(q)) for q in charges[used]])
        return float(np.sum(((modelled / steps[used] - 1.0) * charges[used]) ** 2))

    from scipy import optimize
    result = optimize.minimize_scalar(misfit, bounds=(-3e-15, 5e-15), method="bounded",
                                      options={"xatol": 1e-19})
    pixel["read_share_f"] = float(result.x)
    return pixel


# Row run of the cds block: rows of a fixed layout at row timing, then the same charges with both
# sample phases stretched. Taken over from the first settling bench; the model's agreement with
# the slice was reached with these rows, so they stay as they were.
ROW_AZ_CYCLES = 6
ROW_AMPLIFY_CYCLES = 5
ROW_EDGE_NS = 0.1


class Row:
    def __init__(self, start, az_ns, amplify_ns, charge):
        self.start = start
        self.az = az_ns
        self.amplify = amplify_ns
        self.charge = charge

    @property
    def open(self):
        return self.start + self.az

    @property
    def decision(self):
        return self.open + 4 * CLOCK_NS + self.amplify

    @property
    def end(self):
        return self.decision + CLOCK_NS


def schedule(charges, stretched_ns, gap_ns, start_ns):
    """A warm-up row and the charges at row timing, then a spacer and the same charges stretched."""
    normal = (ROW_AZ_CYCLES * CLOCK_NS, ROW_AMPLIFY_CYCLES * CLOCK_NS)
    stretched = (stretched_ns, stretched_ns)
    plan = [(normal, 0.0)] + [(normal, charge) for charge in charges]
    plan += [(stretched, 0.0)] + [(stretched, charge) for charge in charges]
    rows = []
    start = start_ns
    for (az_ns, amplify_ns), charge in plan:
        row = Row(start, az_ns, amplify_ns, charge)
        rows.append(row)
        start = row.end + gap_ns
    return rows


def pulses(intervals, high, low):
    """PWL text of a signal that is high over each (on, off) interval, in ns; touching intervals merge."""
    merged = []
    for on, off in sorted(intervals):
        if merged and on <= merged[-1][1] + ROW_EDGE_NS:
            merged[-1] = (merged[-1][0], max(off, merged[-1][1]))
        else:
            merged.append((on, off))
    points = [(0.0, low)]
    for on, off in merged:
        points += [(on, low), (on + ROW_EDGE_NS, high), (off, high), (off + ROW_EDGE_NS, low)]
    return " ".join(f"{time:.4f}n {level}" for time, level in points)


def controls(rows):
    """Control intervals; between rows the column stays clamped in auto-zero, as from the middle of c15 on."""
    half = CLOCK_NS / 2
    following = [row.start for row in rows[1:]] + [rows[-1].end]
    late = [(row.decision + half, start) for row, start in zip(rows, following)]
    lead = [(rows[0].start - half, rows[0].start)]
    flush = [(row.open + half, row.open + 3 * half) for row in rows]
    return {
        "clamp": lead + late + flush,
        "az": lead + [(row.start, row.open) for row in rows] + late,
        "cinn": [(row.open, row.open + 4 * CLOCK_NS) for row in rows],
        "trkn": [(row.decision, row.end) for row in rows],
        "clkc": [(row.decision + half, row.end) for row in rows],
        "sel": [(row.start, row.decision + half) for row in rows],
        "rst": [(row.open + half, row.open + 7 * half) for row in rows],
        "vrdn": flush,
    }


def charge_pwl(rows, before_ns, rise_ns, flat_ns):
    points = [(0.0, 0.0)]
    for row in rows:
        if row.charge == 0.0:
            continue
        current = row.charge * ELECTRON / ((flat_ns + rise_ns) * 1e-9)
        start = row.start - before_ns
        points += [(start, 0.0), (start + rise_ns, current), (start + rise_ns + flat_ns, current),
                   (start + 2 * rise_ns + flat_ns, 0.0)]
    return " ".join(f"{time:.4f}n {value:.6e}" for time, value in points)


def cds_deck(runner):
    """The amplifier on its column, the slice of the column benches, read at row timing and again
    with both samples stretched to half a microsecond."""
    # each charge is read twice and the second read is taken, so that every judged row follows a
    # row of its own charge, as in a fine staircase
    twice = [charge for charge in RESIDUE_CHARGES_E for _ in range(2)]
    rows = schedule(charges=twice, stretched_ns=RESIDUE_STRETCHED_NS, gap_ns=0.0, start_ns=ROW_START_NS)
    count = len(twice)
    normal, stretched = rows[2:1 + count:2], rows[3 + count::2]
    signals = controls(rows)
    lines = runner.prologue("lynrow model block: cds amplifier on its column, residues and settled gain")
    lines += [".include $ROOT/spice/column.spice", ".include $ROOT/benches/include/column_slice.spice",
              ".include $ROOT/benches/include/chip_clock.spice", LIBRARY,
              SLICE_OPTIONS, "", "vdd vdd 0 {vdd}",
              f"vrefsrc refsrc 0 {VREF}", "rref refsrc vref 10", "cref vref 0 100p",
              "rrefa vref vrefa 5", "rrefl vref vrefl 5", MIRROR.replace("iref pgate", "irefout pgate"),
              "viref irefout iref 0", "", "* column controls at the sequencer's timing, through 1 kohm"]
    inverted = {"cinn": "cin", "trkn": "trk"}
    for name in ("clamp", "az", "cinn", "trkn", "clkc"):
        high, low = ("0", "{vdd}") if name in inverted else ("{vdd}", "0")
        net = inverted.get(name, name)
        lines += [f"v{net} {net}s 0 pwl({pulses(signals[name], high, low)})", f"r{net} {net}s {net}l 1k"]
    lines += ["vpd pdl 0 0", "vhold holdl 0 {vdd}", "", "* row lines"]
    for name in ("sel", "rst", "vrdn"):
        high, low = ("0", "{vdd}") if name == "vrdn" else ("{vdd}", "0")
        net = "vrd" if name == "vrdn" else name
        lines.append(f"v{net} {net} 0 pwl({pulses(signals[name], high, low)})")
    lines += [f"cdiode pix 0 {DIODE_F}",
              f"icharge pix 0 pwl({charge_pwl(rows, ROW_INJECT_BEFORE_NS, stimulus.SLICE_RISE_NS, stimulus.SLICE_FLAT_NS)})",
              "xslice vdd 0 vrefa vrefl iref sel rst vrd clampl azl cinl trkl clkcl pdl holdl "
              "q1 q2 q3 q4 q5 q6 q7 pix column_slice",
              "", "* the chip clock drives nothing but its edges, on which the slice takes its steps",
              "vclockon clockon 0 {vdd}", "xclock clockon 0 clk chip_clock",
              "", ".control", "set num_threads=1", "set xtrtol=7", "save v(xslice.out) v(xslice.col) v(vrefa) " +
              " ".join(f"v(xslice.t{k}) v(xslice.xcmp{k}.sample_p) v(xslice.xcmp{k}.sample_n)" for k in DIRECT),
              f"tran 1n {rows[-1].end + 20.0:.1f}n 0 100n"]
    # pedestal of comparator k's track switches, in the row whose charge is its threshold; a
    # preamplified comparator tracks its own held nodes, which its block run already contains
    for k in DIRECT:
        row = normal[k]
        track = row.decision - BEFORE_TRACK_NS
        clock = row.decision + CLOCK_NS / 2 - BEFORE_CLOCK_NS
        lines += [f"meas tran held_n{k} find v(xslice.xcmp{k}.sample_n) at={clock:.4f}n",
                  f"meas tran held_p{k} find v(xslice.xcmp{k}.sample_p) at={clock:.4f}n",
                  f"meas tran open_out{k} find v(xslice.out) at={track:.4f}n",
                  f"meas tran open_tap{k} find v(xslice.t{k}) at={track:.4f}n",
                  f"let pedestal{k} = (held_n{k} - held_p{k}) - (open_out{k} - open_tap{k})",
                  f'echo "pedestal{k}_v = $&pedestal{k}"']
    for index, (fast, slow) in enumerate(zip(normal, stretched)):
        lines += [f"meas tran out_row{index} find v(xslice.out) at={fast.decision - BEFORE_TRACK_NS:.4f}n",
                  f"meas tran out_settled{index} find v(xslice.out) at={slow.decision:.4f}n",
                  f"meas tran col_signal{index} find v(xslice.col) at={slow.open:.4f}n",
                  f"meas tran col_reset{index} find v(xslice.col) at={slow.decision:.4f}n",
                  f"meas tran ref{index} find v(vrefa) at={slow.decision:.4f}n"]
        for name in ("out_row", "out_settled", "col_signal", "col_reset", "ref"):
            lines.append(f'echo "{name}{index} = $&{name}{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cds_parameters(found):
    count = len(RESIDUE_CHARGES_E)
    rows = [need(found, [f"out_row{i}", f"out_settled{i}", f"col_signal{i}", f"col_reset{i}", f"ref{i}"], "cds")
            for i in range(count)]
    fast, settled, signal, reset, ref = (np.array(column) for column in zip(*rows))
    steps = reset - signal
    slope, intercept = np.polyfit(steps, settled, 1)
    cds = {"unit_ratio": UNIT_RATIO, "gain": float(-slope), "az_residue_v": float(intercept - ref.mean()),
           "charges_e": list(RESIDUE_CHARGES_E), "residue_v": (fast - settled).tolist()}
    row = {"charges_e": list(RESIDUE_CHARGES_E), "column_steps_v": steps.tolist(), "out_v": fast.tolist(),
           "column_reset_v": float(reset.mean()),
           "pedestals_v": pedestals(found)}
    return cds, row


def pedestals(found):
    """Track-switch pedestal of each comparator on OUT, none for a preamplified one."""
    direct = dict(zip(DIRECT, need(found, [f"pedestal{k}_v" for k in DIRECT], "cds")))
    return [direct.get(k, 0.0) for k in range(1, model.COMPARATORS + 1)]


def ladder_deck(runner):
    lines = runner.prologue("lynrow model block: ladder taps")
    lines += [".options gmin=1e-15", "vdd vdd 0 {vdd}", f"vrefsrc refsrc 0 {VREF}", "rref refsrc vref 10",
              "vpd pd 0 0", "xl vdd vref 0 pd t1 t2 t3 t4 t5 t6 t7 ladder",
              ".control", "set num_threads=1", "op", 'echo "vref_v = $&v(vref)"']
    lines += [f'echo "t{k}_v = $&v(t{k})"' for k in range(1, model.COMPARATORS + 1)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_parameters(found):
    taps = need(found, [f"t{k}_v" for k in range(1, model.COMPARATORS + 1)], "ladder")
    return {"vref_v": need(found, ["vref_v"], "ladder")[0], "taps_v": taps}


def comparator_deck(runner, taps):
    """Latch offsets: each comparator on OUT tracks its tap and OUT, both steady, and decides three
    times, and a bisection on OUT finds the difference at which the last decision turns. An AC run
    while tracking gives its input capacitance. What its track switches leave as they open in the
    column comes from the row run."""
    lines = runner.prologue("lynrow model block: comparator offsets at the taps")
    # clock and track reach the cells as in the column, through 1 kohm into a buf_4 with 50 ps edges
    lines += [LIBRARY, LATCH_OPTIONS, "vdd vdd 0 {vdd}",
              "vclk clk_src 0 pulse(0 {vdd} 15.625n 50p 50p 7.7625n 62.5n)",
              "vtrk trk_src 0 pulse({vdd} 0 7.8125n 50p 50p 15.5750n 62.5n)",
              "rclk clk_src clk_in 1k", "rtrk trk_src trk_in 1k",
              "xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4",
              "xtrk trk_in 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4"]
    for k in DIRECT:
        tap = taps[k - 1]
        kind = "strongarm_n" if k <= 5 else "strongarm_p"
        lines += [f"vtap{k} tapsrc{k} 0 {tap:.6f}", f"rtap{k} tapsrc{k} tap{k} 20k", f"ctap{k} tap{k} 0 0.25p",
                  f"vout{k} outsrc{k} 0 dc {tap:.6f} ac 1", f"rout{k} outsrc{k} outw{k} 5k", f"cout{k} outw{k} 0 0.3p",
                  f"vsense{k} outw{k} out{k} 0",
                  f"x{k} vdd 0 clk trk tap{k} out{k} q{k} {kind}", f"cq{k} q{k} 0 5f"]
    # the two preamplified comparators load clock and track as in the column
    for k in range(1, model.COMPARATORS + 1):
        if k not in DIRECT:
            lines += [f"xload{k} vdd 0 clk trk vref_load vref_load qload{k} strongarm_n", f"cqload{k} qload{k} 0 5f"]
    lines += [f"vload vref_load 0 {VREF}"]
    lines += [".control", "set num_threads=1", "op",
              "ac lin 1 1meg 1meg"]
    for k in DIRECT:
        lines += [f"let input{k} = mag(i(vsense{k}))/(2*3.14159265358979*1e6*mag(v(out{k})))",
                  f'echo "input{k}_f = $&input{k}"']
    # the set-reset latch holds no state after the operating point, so the third decision counts
    lines += bisection(taps, DIRECT, "  tran 20p 148.4375n 0 3n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def preamp_deck(runner, taps):
    """Offsets of the preamplified comparators: a row from the start of the zero to the
    decision, with the tap and OUT steady, and the same bisection on OUT. Controls come through
    the column's kit buffers one logic delay after the chip clock's edges, as in the slice."""
    cycle = CLOCK_NS
    delay = timing.LOGIC_DELAY_NS
    zero_ends = 6 * cycle + delay
    track_ends = 15 * cycle + delay
    clock_rises = 15.5 * cycle + delay
    lines = runner.prologue("lynrow model block: preamplified comparator offsets at the taps")
    lines += [LIBRARY, LATCH_OPTIONS, "vdd vdd 0 {vdd}",
              f"vrefsrc refsrc 0 {VREF}", "rref refsrc vref 10", "cref vref 0 100p",
              f"vaz az_in 0 pwl(0 {{vdd}} {zero_ends:.4f}n {{vdd}} {zero_ends + 0.05:.4f}n 0)",
              f"vtrk trk_in 0 pwl(0 {{vdd}} {track_ends:.4f}n {{vdd}} {track_ends + 0.05:.4f}n 0)",
              f"vclk clk_in 0 pwl(0 0 {clock_rises:.4f}n 0 {clock_rises + 0.05:.4f}n {{vdd}})",
              "raz az_in azl 1k", "rtrk trk_in trkl 1k", "rclk clk_in clkl 1k",
              "xazbuf azl 0 0 vdd vdd az sky130_fd_sc_hd__buf_2",
              "xtrkbuf trkl 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4",
              "xclkbuf clkl 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4"]
    for k in PREAMPLIFIED:
        tap = taps[k - 1]
        lines += [f"vtap{k} tapsrc{k} 0 {tap:.6f}", f"rtap{k} tapsrc{k} tap{k} 20k", f"ctap{k} tap{k} 0 0.25p",
                  f"vout{k} outsrc{k} 0 {tap:.6f}", f"rout{k} outsrc{k} out{k} 5k", f"cout{k} out{k} 0 0.3p",
                  f"xpre{k} vdd 0 0 az vref tap{k} out{k} outp{k} outn{k} preamp",
                  f"x{k} vdd 0 clk trk outp{k} outn{k} q{k} strongarm_n", f"cq{k} q{k} 0 5f"]
    lines += [".control", "set num_threads=1"]
    lines += bisection(taps, PREAMPLIFIED, f"  tran 20p {clock_rises + cycle / 2 - 0.2:.4f}n 0 1n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisection(taps, comparators, run):
    """Control lines that halve each comparator's interval on the last q of every run."""
    lines = []
    for k in comparators:
        lines += [f"set bottom{k} = {-OFFSET_SPAN_V}", f"set top{k} = {OFFSET_SPAN_V}"]
    # vectors made right after destroy all live in the const plot, which the next run still sees
    lines.append("foreach pass " + " ".join(str(index) for index in range(1, OFFSET_PASSES + 1)))
    lines.append("  destroy all")
    for k in comparators:
        lines += [f"  let trial{k} = ($bottom{k} + $top{k})/2", f"  let level{k} = {taps[k - 1]:.6f} + trial{k}",
                  f"  alter vout{k} dc = $&level{k}"]
    lines += [run, "  let half = v(vdd)[0]/2"]
    for k in comparators:
        lines += [f"  let qv{k} = v(q{k})", f"  let last{k} = qv{k}[length(qv{k}) - 1]",
                  f"  if last{k} gt half", f"    set bottom{k} = $&trial{k}", "  else",
                  f"    set top{k} = $&trial{k}", "  end"]
    lines.append("end")
    for k in comparators:
        lines += [f"let offset{k} = ($bottom{k} + $top{k})/2", f'echo "offset{k}_v = $&offset{k}"']
    return lines


def comparator_parameters(found, celsius):
    """Offsets of all comparators, from the direct and the preamplified block runs together."""
    offsets = need(found, [f"offset{k}_v" for k in range(1, model.COMPARATORS + 1)], "comparators")
    inputs = need(found, [f"input{k}_f" for k in DIRECT], "comparators")
    kelvin = 273.15 + celsius
    for value in offsets:
        if abs(value) > OFFSET_SPAN_V * (1 - 0.5 ** OFFSET_PASSES) - 1e-6:
            raise BenchError(f"comparators: an offset of {value * 1e3:.1f} mV sits at the end of the search")
    # both inputs of a comparator on OUT sample kT/C; the smaller capacitance counts, and the
    # preamplified ones, whose own noise is in the read noise, are quieter at OUT
    noise = math.sqrt(2 * BOLTZMANN * kelvin / min(inputs))
    return {"offsets_v": offsets, "noise_v": noise}


def hold_deck(runner):
    """The held bias serves the amplifier through a sleep; its current before and after tells the droop."""
    refresh, sleep_from = 4e-6, 4.2e-6
    wake = sleep_from + SLEEP_S
    lines = runner.prologue("lynrow model block: held bias over a sleep")
    lines += [LIBRARY, ".options gmin=1e-15 method=gear", "vdd vdd 0 {vdd}",
              f"vrefsrc refsrc 0 {VREF}", "rref refsrc vref 10", "cref vref 0 100p", MIRROR,
              f"vhold holds 0 pwl(0 {{vdd}} {refresh} {{vdd}} {refresh + 1e-10} 0)",
              f"vpd pds 0 pwl(0 0 {sleep_from} 0 {sleep_from + 1e-10} {{vdd}} {wake} {{vdd}} {wake + 1e-10} 0)",
              "rhold holds holdl 1k", "rpd pds pdl 1k",
              "xholdbuf holdl 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2",
              "xpdbuf pdl 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2",
              "vamp vdd vdda 0",
              "xbias vdd 0 iref pd vbn vbp vcn vcp bias",
              "xa vdda 0 col out vref vdd 0 pd hold 0 vbn vbp vcn vcp cds_amp",
              "ccol col 0 0.64p", "cout out 0 0.2p",
              ".control", "set num_threads=1",
              f"tran 1n {wake + 0.6e-6:.4e} 0 20n",
              f"meas tran before avg i(vamp) from={refresh - 0.4e-6:.4e} to={refresh - 0.1e-6:.4e}",
              f"meas tran after avg i(vamp) from={wake + 0.3e-6:.4e} to={wake + 0.55e-6:.4e}",
              'echo "before_a = $&before"', 'echo "after_a = $&after"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_parameters(found):
    before, after = need(found, ["before_a", "after_a"], "hold")
    if before <= 0 or after <= 0:
        raise BenchError(f"hold: amplifier currents {before:.3e} and {after:.3e} A are not both positive")
    return {"current_ratio": after / before, "sleep_s": SLEEP_S}


def noise_deck(runner):
    text = (runner.root / "benches/noise.sp").read_text().splitlines()
    return "\n".join(text[:1] + runner.prologue("")[1:] + text[1:]) + "\n"


def noise_parameters(found):
    return {"read_e": need(found, ["read_noise_e"], "noise")[0]}


# transistors

def window_charges(centres):
    """Rows around each model transition, rising through every window in threshold order."""
    charges = []
    for centre in centres:
        charges += [max(centre + offset, 1.0) for offset in WINDOW_OFFSETS_E]
    if any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise BenchError("the windows of neighbouring transitions overlap")
    return charges


def slice_deck(runner, stimulus_file, rows):
    saves = " ".join(["v(xslice.clkc)"] + [f"v(q{k})" for k in range(1, model.COMPARATORS + 1)])
    lines = runner.prologue("lynrow model bench: one pixel of the column read across every transition")
    lines += [".include $ROOT/spice/column.spice", ".include $ROOT/benches/include/column_slice.spice",
              ".include $ROOT/benches/include/chip_clock.spice", LIBRARY,
              SLICE_OPTIONS, f".param cdiode={DIODE_F}",
              ".include $ROOT/benches/include/supplies.spice", f".include {stimulus_file}",
              "xslice vdd 0 vrefa vrefl iref sel rst vrd clampl azl cinl trkl clkcl pdl holdl "
              "q1 q2 q3 q4 q5 q6 q7 pix column_slice",
              "xclock clockon 0 clk chip_clock",
              ".control", "set num_threads=1", "set xtrtol=7", f"save {saves}",
              "tran 1n $&tstop 0 100n", f"wrdata decisions.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slice_decisions(path, vdd, rows):
    """Decisions of q1 to q7 in each read; the first decision, in the power-on row, is not one."""
    names = ["clkc"] + [f"q{k}" for k in range(1, model.COMPARATORS + 1)]
    time, vectors = readout.load_wrdata(path, names)
    falls = readout.rising_edges(time, vdd - vectors["clkc"], vdd / 2)
    if len(falls) != rows + 1:
        raise readout.ReadoutError(f"{path}: {len(falls)} decisions, expected {rows + 1}")
    return [[readout.sample(time, vectors[f"q{k}"], fall - 1e-9) > vdd / 2
             for k in range(1, model.COMPARATORS + 1)] for fall in falls[1:]]


def transistor_transitions(charges, decisions):
    """Transition of each comparator within its own window; None where it does not cross there."""
    size = len(WINDOW_OFFSETS_E)
    found = []
    for k in range(model.COMPARATORS):
        rows = range(k * size, (k + 1) * size)
        found.append(staircase.transition([charges[i] for i in rows], [decisions[i][k] for i in rows]))
    return found


def compare(model_e, transistor_e):
    """Worst difference of the transitions; None when a transistor transition lies outside its window."""
    if len(model_e) != len(transistor_e):
        raise ValueError("the two sets of transitions differ in length")
    if any(value is None for value in transistor_e):
        return None
    return max(abs(a - b) for a, b in zip(model_e, transistor_e))


def write_out_against_charge(path, row):
    lines = ["# charge_e out_v: OUT at the decision in the row run of the model bench"]
    lines += [f"{charge:.1f} {out:.6f}" for charge, out in zip(row["charges_e"], row["out_v"])]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def parameters_from_blocks(runner, corner, celsius):
    data = {"corner": corner}
    found, _ = runner.run("ladder", ladder_deck(runner))
    data["ladder"] = ladder_parameters(found)
    found, _ = runner.run("comparators", comparator_deck(runner, data["ladder"]["taps_v"]))
    preamplified, _ = runner.run("preamps", preamp_deck(runner, data["ladder"]["taps_v"]))
    data["comparators"] = comparator_parameters({**found, **preamplified}, celsius)
    found, _ = runner.run("pixel", pixel_deck(runner))
    data["pixel"] = pixel_parameters(found)
    found, _ = runner.run("cds", cds_deck(runner))
    data["cds"], row = cds_parameters(found)
    found, _ = runner.run("hold", hold_deck(runner))
    data["hold"] = hold_parameters(found)
    found, _ = runner.run("noise", noise_deck(runner))
    data["noise"] = noise_parameters(found)
    data["pixel"] = row_pixel_terms(data, row)
    write_out_against_charge(runner.folder / "out_against_charge.txt", row)
    data["comparators"]["offsets_v"] = [latch - pedestal for latch, pedestal in
                                        zip(data["comparators"]["offsets_v"], row["pedestals_v"])]
    return model.Parameters(data)


def print_terms(parameters):
    """Transitions after a frame and a sleep, as the column reads a burst, and their terms."""
    rows = terms.split(parameters, ladder.design_steps())
    for k, row in enumerate(rows, start=1):
        print(f"t{k}_e = {row['transition_e']:.1f}")
        for term in terms.TERMS:
            print(f"t{k}_{term}_e = {row[f'{term}_e']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--parameters", help="reuse a parameter file instead of the block runs (while designing)")
    parser.add_argument("--offsets", help="comma-separated window offsets in e- (while designing)")
    parser.add_argument("--terms", action="store_true",
                        help="block runs only, then each threshold's error split by term over a frame")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pathlib.Path.cwd())
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    global WINDOW_OFFSETS_E
    if args.offsets:
        WINDOW_OFFSETS_E = tuple(float(value) for value in args.offsets.split(","))
    try:
        if args.parameters:
            parameters = model.load(args.parameters)
        else:
            parameters = parameters_from_blocks(runner, corner, float(os.environ["SIGNOFF_TEMP"]))
        model.save(parameters, folder / "parameters.json")
        if args.terms:
            print_terms(parameters)
            return 0
        column = model.Column(parameters)
        predicted = column.transitions_e(SLICE_FRAME_S)
        charges = window_charges(predicted)
        stimulus_file = folder / "slice" / "stimulus.spice"
        stimulus_file.parent.mkdir(parents=True, exist_ok=True)
        stimulus_file.write_text(stimulus.threshold1_stimulus(charges))
        _, slice_folder = runner.run("slice", slice_deck(runner, stimulus_file.resolve(), len(charges)))
        decisions = slice_decisions(slice_folder / "decisions.txt", vdd, len(charges))
        measured = transistor_transitions(charges, decisions)
    except (BenchError, model.ModelError, readout.ReadoutError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"cds_gain = {parameters.gain:.4f}")
    print(f"loop_error_pct = {100 * parameters.loop_error:.3f}")
    print(f"az_residue_mv = {1e3 * parameters.az_residue_v:.3f}")
    print(f"read_noise_e = {parameters.read_noise_e:.2f}")
    for k, value in enumerate(predicted, start=1):
        print(f"model_t{k}_e = {value:.1f}")
    for k, value in enumerate(measured, start=1):
        if value is None:
            print(f"model: transistor transition {k} lies outside {WINDOW_OFFSETS_E[0]:+.0f} to "
                  f"{WINDOW_OFFSETS_E[-1]:+.0f} e- of the model's", file=sys.stderr)
        else:
            print(f"transistor_t{k}_e = {value:.1f}")
    worst = compare(predicted, measured)
    if worst is None:
        print("model: the worst difference exceeds the windows, no transition_error_e", file=sys.stderr)
        return 1
    print(f"transition_error_e = {worst:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
