"""gm/ID tables of the SKY130 transistors used by the Lynrow blocks.

Run as ``python3 -m lynrow.gmid [--corner tt]``. Tables are written to
build/gmid/CORNER/DEVICE.csv and are not committed.
"""

import argparse
import os
import pathlib
import subprocess
import tempfile

import numpy as np

DEVICES = {
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0]),
}
WIDTH = 5.0
VDS = 0.6
TEMPS = {"tt": 27, "ss": -40, "ff": 85}
COLUMNS = ["l", "vgs", "id_w", "gm_id", "gm_gds", "cgg_w", "ft", "vth"]


def pdk_lib():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"


def sweep_deck(device, length, process, temp):
    kind, _ = DEVICES[device]
    sign = 1 if kind == "n" else -1
    bulk = "0" if kind == "n" else "vdd"
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.x1.m{model}"
    vals = " ".join(f"{probe}[{p}]" for p in ("gm", "id", "gds", "cgg", "vth"))
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    source = "0" if kind == "n" else "vdd"
    return f"""gmid sweep {device} l={length}
.lib {pdk_lib()} {process}
.options gmin=1e-15
.temp {temp}
vdd vdd 0 1.8
vg g {source} 0
vd d {source} {sign * VDS}
x1 d g {source} {bulk} {model} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save {vals}
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata sweep.txt {vals}
.endc
.end
"""


def run_sweep(device, length, process, temp):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "sweep.sp"
        deck.write_text(sweep_deck(device, length, process, temp))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=300)
        data_file = pathlib.Path(folder) / "sweep.txt"
        if result.returncode != 0 or not data_file.exists():
            raise RuntimeError(f"ngspice failed for {device} l={length}:\n{result.stdout[-2000:]}")
        data = np.loadtxt(data_file)
    return table_from_sweep(data, length)


def table_from_sweep(data, length):
    """Columns of wrdata: (x, gm), (x, id), (x, gds), (x, cgg), (x, vth)."""
    if data.ndim != 2 or data.shape[1] != 10:
        raise ValueError(f"expected 10 columns from wrdata, got shape {data.shape}")
    vgs = np.abs(data[:, 0])
    gm = np.abs(data[:, 1])
    current = np.abs(data[:, 3])
    gds = np.abs(data[:, 5])
    cgg = np.abs(data[:, 7])
    vth = np.abs(data[:, 9])
    keep = current > 1e-12
    vgs, gm, current, gds, cgg, vth = (a[keep] for a in (vgs, gm, current, gds, cgg, vth))
    return np.column_stack([
        np.full(vgs.shape, length), vgs, current / WIDTH, gm / current,
        gm / np.maximum(gds, 1e-15), cgg / WIDTH, gm / (2 * np.pi * np.maximum(cgg, 1e-18)), vth,
    ])


def lookup(table, length, gm_id, column):
    """Interpolate one column of a table at a gm/ID for the nearest swept length."""
    lengths = np.unique(table[:, 0])
    nearest = lengths[np.argmin(np.abs(lengths - length))]
    rows = table[table[:, 0] == nearest]
    index = COLUMNS.index(column)
    order = np.argsort(rows[:, 3])
    return float(np.interp(gm_id, rows[order, 3], rows[order, index]))


def write_tables(corner, out):
    process = corner
    temp = TEMPS[corner]
    folder = pathlib.Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    for device, (_, lengths) in DEVICES.items():
        table = np.vstack([run_sweep(device, length, process, temp) for length in lengths])
        np.savetxt(folder / f"{device}.csv", table, delimiter=",",
                   header=",".join(COLUMNS), comments="")
        print(f"{folder / device}.csv: {len(table)} points")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(TEMPS))
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    write_tables(args.corner, args.out)


if __name__ == "__main__":
    main()
