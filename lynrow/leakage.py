"""Leakage of a mapped netlist, summed from the cells of a Liberty file."""

import argparse
import collections
import json
import pathlib
import re
import sys

UNITS_W = {"1pW": 1e-12, "10pW": 1e-11, "100pW": 1e-10, "1nW": 1e-9, "10nW": 1e-8, "100nW": 1e-7,
           "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)
LEAKAGE_GROUP = re.compile(r"\bleakage_power\s*\(\s*\)\s*\{([^{}]*)\}")


class LeakageError(RuntimeError):
    pass


def _number(text, what, path):
    try:
        return float(text)
    except ValueError as error:
        raise LeakageError(f"{path}: unreadable {what} {text!r}") from error


def _attribute(text, name, path):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", text, re.M)
    if not match:
        raise LeakageError(f"{path}: no {name}")
    return match.group(1).strip()


def read_liberty(path):
    """(leakage in W of each cell, nominal voltage), the leakage being the worst input state.

    The state that a cell holds through sleep depends on the last code, so the largest
    state value is taken, and cell_leakage_power where a cell has no states."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    unit = _attribute(text, "leakage_power_unit", path)
    if unit not in UNITS_W:
        raise LeakageError(f"{path}: unknown leakage_power_unit {unit!r}")
    voltage = _number(_attribute(text, "nom_voltage", path), "nom_voltage", path)
    if voltage <= 0:
        raise LeakageError(f"{path}: nom_voltage must be positive, got {voltage}")

    starts = list(CELL_START.finditer(text))
    if not starts:
        raise LeakageError(f"{path}: no cells")
    cells = {}
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        body = text[start.end():end]
        values = []
        for group in LEAKAGE_GROUP.finditer(body):
            values += _values(group.group(1), "value", start.group(1), path)
        values += _values(body, "cell_leakage_power", start.group(1), path)
        if values:
            cells[start.group(1)] = max(values) * UNITS_W[unit]
    return cells, voltage


def _values(text, name, cell, path):
    values = []
    for line in re.findall(rf"^\s*{name}\s*:.*$", text, re.M):
        match = re.match(rf"^\s*{name}\s*:\s*({NUMBER})\s*;\s*$", line)
        if not match:
            raise LeakageError(f"{path}: cell {cell}: unreadable line {line.strip()!r}")
        values.append(float(match.group(1)))
    return values


def read_netlist(path, top):
    """Count of every cell type in module top of a Yosys JSON netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"{path}: no such file")
    try:
        modules = json.loads(path.read_text())["modules"]
    except (ValueError, KeyError) as error:
        raise LeakageError(f"{path}: not a Yosys JSON netlist ({error})") from error
    if top not in modules:
        raise LeakageError(f"{path}: no module {top}")
    counts = collections.Counter(cell["type"] for cell in modules[top].get("cells", {}).values())
    if not counts:
        raise LeakageError(f"{path}: module {top} has no cells")
    return counts


def total_current(counts, cells, voltage):
    """Leakage current in A of the cells counted, at the Liberty's nominal voltage."""
    missing = sorted(name for name in counts if name not in cells)
    if missing:
        raise LeakageError(f"no leakage in the Liberty for {', '.join(missing)}")
    return sum(number * cells[name] for name, number in counts.items()) / voltage


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--liberty", required=True)
    args = parser.parse_args()
    try:
        cells, voltage = read_liberty(args.liberty)
        counts = read_netlist(args.netlist, args.top)
        current = total_current(counts, cells, voltage)
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(f"liberty = {pathlib.Path(args.liberty).stem}")
    print(f"cells = {sum(counts.values())}")
    print(f"leakage_ua = {current * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
