"""Icarus bench of the column logic, as the command bench ``logic``.

Writes the stimulus, compiles the RTL and rtl/test/tb_logic.sv from source, runs the bench and
prints ``failures`` and ``unknown_outputs``. It exits non-zero and prints no figure when the
compile or the run fails or the log is incomplete.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from lynrow import logic_stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ("rtl/sequencer.sv", "rtl/encoder.sv", "rtl/row_driver.sv", "rtl/lynrow_logic.sv", "rtl/test/tb_logic.sv")
SUMMARY = re.compile(r"summary: checks (\d+) failures (\d+) unknown_outputs (\d+)")
FINISHED = "logic bench finished"

# a hang guard only: the bench stops itself at 1 ms of simulated time, in about a second
RUN_LIMIT_S = 600


class BenchError(Exception):
    pass


def parse_log(text, returncode):
    """Figures of a complete log of tb_logic, with the exit status of vvp."""
    lines = [line.strip() for line in text.splitlines()]
    summaries = [index for index, line in enumerate(lines) if line.startswith("summary")]
    if not summaries:
        raise BenchError("the log has no summary line")
    if len(summaries) > 1:
        raise BenchError(f"the log has {len(summaries)} summary lines")
    match = SUMMARY.fullmatch(lines[summaries[0]])
    if not match:
        raise BenchError(f"summary line not understood: {lines[summaries[0]]!r}")
    if FINISHED not in lines[summaries[0] + 1:]:
        raise BenchError("the bench stopped before its finish line")

    checks, failures, unknowns = (int(group) for group in match.groups())
    if checks == 0:
        raise BenchError("the bench made no check")
    if returncode != int(failures != 0 or unknowns != 0):
        raise BenchError(f"vvp exited with {returncode} for {failures} failures and {unknowns} unknown outputs")
    return {"checks": checks, "failures": failures, "unknown_outputs": unknowns}


def parse_file(path, returncode):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no log at {path}")
    return parse_log(path.read_text(errors="replace"), returncode)


def run(directory):
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    stimulus = logic_stimulus.write(directory / "logic_stimulus.txt")
    image = directory / "tb_logic.vvp"
    log = directory / "logic.log"

    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "tb_logic", "-o", str(image)]
    compile_command += [str(ROOT / source) for source in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    (directory / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}"], cwd=directory,
                         capture_output=True, text=True, timeout=RUN_LIMIT_S)
    log.write_text(ran.stdout + ran.stderr)
    for line in (ran.stdout + ran.stderr).splitlines():
        if not line.startswith(("summary", FINISHED)):
            print(f"logic: {line}", file=sys.stderr)
    return parse_file(log, ran.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--check", action="store_true", help="exit 1 when a figure is not zero")
    args = parser.parse_args(argv)

    try:
        figures = run(args.dir)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    if args.check and (figures["failures"] or figures["unknown_outputs"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
