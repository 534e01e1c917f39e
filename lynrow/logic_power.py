"""Switching power of a mapped netlist during a burst, from the internal power tables and pin
capacitances of a Liberty file."""

import argparse
import collections
import dataclasses
import json
import pathlib
import re
import sys

import numpy as np

from lynrow.leakage import CELL_START

CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
VOLTAGE_UNITS = {"1mV": 1e-3, "1V": 1.0}
TOKEN = re.compile(r'\s+|\\\r?\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class PowerError(RuntimeError):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclasses.dataclass
class Pin:
    direction: str
    capacitance: float
    clock: bool
    energy: float


def _tokens(text, where):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise PowerError(f"{where}: unreadable text at {text[position:position + 40]!r}")
        token = match.group(0)
        position = match.end()
        if not (token.isspace() or token.startswith("/*") or token.startswith("\\")):
            tokens.append(token)
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') and token.endswith('"') else token


def parse_group(text, where):
    """The first group in text, with its nested groups and attributes."""
    tokens = _tokens(text, where)
    if not tokens:
        raise PowerError(f"{where}: empty")
    return _parse(tokens, 0, where)[0]


def _parse(tokens, index, where):
    def expect(position, token):
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "the end"
            raise PowerError(f"{where}: expected {token!r}, found {found!r}")

    def arguments(position):
        expect(position, "(")
        position += 1
        values = []
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                values.append(_unquote(tokens[position]))
            position += 1
        expect(position, ")")
        return values, position + 1

    kind = tokens[index]
    args, index = arguments(index + 1)
    expect(index, "{")
    group = Group(kind, args)
    index += 1
    while index < len(tokens) and tokens[index] != "}":
        name = tokens[index]
        if index + 1 >= len(tokens):
            break
        if tokens[index + 1] == ":":
            if index + 3 >= len(tokens) or tokens[index + 3] != ";":
                raise PowerError(f"{where}: {group.kind} {group.args}: unreadable attribute {name!r}")
            group.attributes.setdefault(name, []).append(_unquote(tokens[index + 2]))
            index += 4
        elif tokens[index + 1] == "(":
            values, after = arguments(index + 1)
            if after < len(tokens) and tokens[after] == "{":
                child, index = _parse(tokens, index, where)
                group.groups.append(child)
            else:
                group.attributes.setdefault(name, []).append(values)
                index = after + 1 if after < len(tokens) and tokens[after] == ";" else after
        else:
            raise PowerError(f"{where}: {group.kind} {group.args}: unreadable statement at {name!r}")
    expect(index, "}")
    return group, index + 1


def _float(text, what, where):
    try:
        return float(text)
    except (TypeError, ValueError) as error:
        raise PowerError(f"{where}: unreadable {what} {text!r}") from error


def _numbers(strings, what, where):
    rows = []
    for string in strings:
        rows.append([_float(item.strip(), what, where) for item in string.split(",")])
    if len({len(row) for row in rows}) != 1:
        raise PowerError(f"{where}: {what} rows of unequal length")
    return np.array(rows)


def _table(group, templates, where):
    """Values of a power table with its first and second index (None where it has no such axis)."""
    values = group.attributes.get("values")
    if not values or len(values) != 1:
        raise PowerError(f"{where}: {group.kind} has no values")
    table = _numbers(values[0], "table value", where)
    if group.args and group.args[0] == "scalar":
        if table.size != 1:
            raise PowerError(f"{where}: scalar {group.kind} holds {table.size} values")
        return table, None, None

    template = templates.get(group.args[0] if group.args else "", {})
    indexes = []
    for axis in ("index_1", "index_2"):
        index = group.attributes.get(axis) or template.get(axis)
        indexes.append(None if index is None else _numbers(index[0], axis, where)[0])
    first, second = indexes
    if first is None:
        raise PowerError(f"{where}: {group.kind} has no index_1")
    shape = (1, len(first)) if second is None else (len(first), len(second))
    if table.shape != shape:
        raise PowerError(f"{where}: {group.kind} of shape {table.shape} does not match its index {shape}")
    return table, first, second


def toggle_energy(group, templates, where):
    """Internal energy of one transition of a pin, in the Liberty's energy unit.

    A pin switches up and down in turn, so the rise and fall tables are averaged point by point,
    and the largest average over the table is taken. Linear interpolation never leaves the range
    of the table points, so this bounds every transition time and load inside the table. A
    negative average counts as zero."""
    tables = {}
    for kind in ("rise_power", "fall_power"):
        found = group.children(kind)
        if len(found) > 1:
            raise PowerError(f"{where}: more than one {kind}")
        if found:
            tables[kind] = _table(found[0], templates, where)
    if not tables:
        raise PowerError(f"{where}: internal_power without rise_power or fall_power")
    if len(tables) == 1:
        (values, _, _), = tables.values()
        return max(0.0, float(values.max()) / 2)
    rise, fall = tables["rise_power"], tables["fall_power"]
    if rise[0].size > 1 and fall[0].size > 1:
        if rise[0].shape != fall[0].shape:
            raise PowerError(f"{where}: rise and fall tables of different shapes")
        for first, second in ((rise[1], fall[1]), (rise[2], fall[2])):
            if (first is None) != (second is None) or (first is not None and not np.allclose(first, second, rtol=1e-5)):
                raise PowerError(f"{where}: rise and fall tables on different indexes")
    return max(0.0, float(((rise[0] + fall[0]) / 2).max()))


def read_liberty(path, names):
    """(pins of each named cell, nominal voltage in V, capacitance unit in F, energy unit in J)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    header = text[:CELL_START.search(text).start()] if CELL_START.search(text) else ""
    if not header:
        raise PowerError(f"{path}: no cells")
    library = parse_group(header + "}", path)

    unit = library.attributes.get("capacitive_load_unit")
    if not unit or len(unit[0]) != 2 or unit[0][1].lower() not in CAPACITANCE_UNITS:
        raise PowerError(f"{path}: no readable capacitive_load_unit")
    capacitance_unit = _float(unit[0][0], "capacitive_load_unit", path) * CAPACITANCE_UNITS[unit[0][1].lower()]
    voltage_unit = VOLTAGE_UNITS.get((library.attributes.get("voltage_unit") or [""])[0])
    if voltage_unit is None:
        raise PowerError(f"{path}: no readable voltage_unit")
    voltage = _float((library.attributes.get("nom_voltage") or [None])[0], "nom_voltage", path) * voltage_unit
    if voltage <= 0:
        raise PowerError(f"{path}: nom_voltage must be positive")
    templates = {group.args[0]: group.attributes for group in library.children("power_lut_template")}

    starts = {match.group(1): match for match in CELL_START.finditer(text)}
    order = sorted(starts.values(), key=lambda match: match.start())
    following = {match.group(1): (order[index + 1].start() if index + 1 < len(order) else len(text))
                 for index, match in enumerate(order)}
    cells = {}
    for name in names:
        if name not in starts:
            continue
        start = starts[name]
        cell = parse_group(text[start.start():following[name]], f"{path}: cell {name}")
        cells[name] = cell_pins(cell, templates, f"{path}: cell {name}")
    return cells, voltage, capacitance_unit, capacitance_unit * voltage_unit ** 2


def cell_pins(cell, templates, where):
    """Direction, largest capacitance, clock flag and largest toggle energy of every pin."""
    pins = {}
    unpowered = []
    for group in cell.children("pin"):
        name = group.args[0] if group.args else ""
        direction = (group.attributes.get("direction") or [""])[0]
        if direction == "internal":
            continue
        if direction not in ("input", "output"):
            raise PowerError(f"{where}: pin {name} has direction {direction!r}")
        capacitance = [_float(group.attributes[key][0], key, where)
                       for key in ("capacitance", "rise_capacitance", "fall_capacitance") if key in group.attributes]
        if direction == "input" and not capacitance:
            raise PowerError(f"{where}: input pin {name} has no capacitance")
        energies = [toggle_energy(power, templates, f"{where}: pin {name}") for power in group.children("internal_power")]
        if direction == "output" and not energies:
            unpowered.append(name)
        clock = (group.attributes.get("clock") or ["false"])[0] == "true"
        pins[name] = Pin(direction, max(capacitance, default=0.0), clock, max(energies, default=0.0))

    # only a tie cell may have an output without internal power
    if unpowered and any(pin.direction == "input" for pin in pins.values()):
        raise PowerError(f"{where}: output pin {unpowered[0]} has no internal_power")
    return pins


def read_netlist(path, top):
    """(module ports, cells of module top) of a Yosys JSON netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: no such file")
    try:
        module = json.loads(path.read_text())["modules"][top]
        ports = {name: (port["direction"], port["bits"]) for name, port in module["ports"].items()}
        cells = [(cell["type"], cell["connections"]) for cell in module["cells"].values()]
    except (ValueError, KeyError, TypeError) as error:
        raise PowerError(f"{path}: not a Yosys JSON netlist with module {top} ({error})") from error
    if not cells:
        raise PowerError(f"{path}: module {top} has no cells")
    return ports, cells


def switching_power(ports, cells, library, clock_hz, row_hz, row_transitions, clocks, static, output_load):
    """Switching power in W of the netlist, split into clock pins, clock net charge and data.

    Clock nets switch twice a clock cycle and reach only clock pins. Static nets never switch.
    Every other net switches row_transitions times a row. Each transition costs the internal
    energy of every pin on the net, and half of the net's capacitance charged at the supply."""
    pins, voltage, capacitance_unit, energy_unit = library
    for name in list(clocks) + list(static):
        if name not in ports or ports[name][0] != "input":
            raise PowerError(f"no input port {name}")
    clock_nets = {bit for name in clocks for bit in ports[name][1]}
    static_nets = {bit for name in static for bit in ports[name][1]}

    missing = sorted({cell_type for cell_type, _ in cells if cell_type not in pins})
    if missing:
        raise PowerError(f"not in the Liberty: {', '.join(missing)}")

    energy = collections.defaultdict(float)
    capacitance = collections.defaultdict(float)
    for cell_type, connections in cells:
        for pin_name, bits in connections.items():
            if pin_name not in pins[cell_type]:
                raise PowerError(f"{cell_type} has no pin {pin_name} in the Liberty")
            pin = pins[cell_type][pin_name]
            for bit in bits:
                if isinstance(bit, str):
                    continue
                if pin.clock and bit not in clock_nets:
                    raise PowerError(f"{cell_type} clock pin {pin_name} on net {bit}, which is not a clock")
                if not pin.clock and bit in clock_nets:
                    raise PowerError(f"{cell_type} pin {pin_name} on clock net {bit}")
                energy[bit] += pin.energy * energy_unit
                if pin.direction == "input":
                    capacitance[bit] += pin.capacitance * capacitance_unit
    for direction, bits in ports.values():
        if direction == "output":
            for bit in bits:
                capacitance[bit] += output_load

    parts = {"clock_pins": 0.0, "clock_charge": 0.0, "data": 0.0}
    for bit in set(energy) | set(capacitance):
        charge = capacitance[bit] * voltage ** 2 / 2
        if bit in clock_nets:
            parts["clock_pins"] += 2 * clock_hz * energy[bit]
            parts["clock_charge"] += 2 * clock_hz * charge
        elif bit not in static_nets:
            parts["data"] += row_transitions * row_hz * (energy[bit] + charge)
    return parts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--clock-mhz", type=float, required=True)
    parser.add_argument("--row-ns", type=float, required=True)
    parser.add_argument("--row-transitions", type=float, required=True)
    parser.add_argument("--output-load-ff", type=float, required=True)
    parser.add_argument("--clock", action="append", default=[])
    parser.add_argument("--static", action="append", default=[])
    args = parser.parse_args()
    try:
        ports, cells = read_netlist(args.netlist, args.top)
        library = read_liberty(args.liberty, {cell_type for cell_type, _ in cells})
        parts = switching_power(ports, cells, library, args.clock_mhz * 1e6, 1e9 / args.row_ns,
                                args.row_transitions, args.clock, args.static, args.output_load_ff * 1e-15)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"liberty = {pathlib.Path(args.liberty).stem}")
    print(f"cells = {len(cells)}")
    print(f"clock_pin_uw = {parts['clock_pins'] * 1e6:.3f}")
    print(f"clock_charge_uw = {parts['clock_charge'] * 1e6:.3f}")
    print(f"data_uw = {parts['data'] * 1e6:.3f}")
    print(f"logic_power_uw = {sum(parts.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
