import pathlib
import subprocess

import pytest

from lynrow import timing

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sequencer.sv", "rtl/encoder.sv", "rtl/row_driver.sv", "rtl/lynrow_logic.sv", "tests/rtl/tb_levels.sv"]
FIELDS = ("rst", "vrd", "clamp", "az", "cin", "trk", "clkc", "pd", "hold", "busy", "valid")


def icarus_levels(tmp_path, rows, bursts):
    """Half-cycle levels printed by the Icarus bench: a power-on, then bursts from sleep."""
    image = tmp_path / f"levels_{rows}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", f"-Ptb_levels.ROWS={rows}", f"-Ptb_levels.BURSTS={bursts}",
                    "-s", "tb_levels", "-o", str(image)] + SOURCES, cwd=ROOT, check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, check=True, timeout=120,
                            capture_output=True, text=True)
    halves = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] != "L":
            continue
        edge, half, row = int(words[1]), int(words[2]), int(words[3])
        assert row != -2, f"two rows selected at edge {edge}"
        assert len(halves) == 2 * (edge - 1) + half, f"half cycle missing before edge {edge}"
        levels = dict(zip(FIELDS, (int(bit) for bit in words[4:]), strict=True))
        levels["row"] = None if row == -1 else row
        halves.append(levels)
    assert halves, "the Icarus bench printed no levels"
    return halves


def model_levels(rows, bursts):
    halves = timing.power_on(rows)
    for _ in range(bursts):
        halves += timing.burst(rows)
    return [{name: levels[name] for name in timing.SIGNALS} for levels in halves]


@pytest.mark.parametrize("rows, bursts", [(1, 2), (4, 2), (64, 1)])
def test_cycle_table_matches_the_rtl(tmp_path, rows, bursts):
    printed = icarus_levels(tmp_path, rows, bursts)
    expected = model_levels(rows, bursts)
    assert len(printed) == len(expected)
    for index, (got, wanted) in enumerate(zip(printed, expected)):
        assert got == wanted, f"edge {index // 2 + 1} half {index % 2}"


def test_row_cycle_known_points():
    # flush from the middle of c6, soft reset to the middle of c9, cin closed again at c10
    assert timing.row_cycle(6, False) == {"rst": 0, "vrd": 1, "clamp": 0, "az": 0, "cin": 0, "trk": 1, "clkc": 0}
    assert timing.row_cycle(6, True)["vrd"] == 0 and timing.row_cycle(6, True)["clamp"] == 1
    assert timing.row_cycle(9, False)["rst"] == 1 and timing.row_cycle(9, True)["rst"] == 0
    assert timing.row_cycle(10, False)["cin"] == 1
    assert timing.row_cycle(15, False)["clkc"] == 0 and timing.row_cycle(15, True)["clkc"] == 1


def test_codes_and_burst_length():
    assert timing.decision_edges(3) == [24, 40, 56]
    assert timing.code_edges(3) == [25, 41, 57]
    assert len(timing.burst(64)) == 2 * 1036
    assert len(timing.power_on(64)) == 2 * (256 + 1036)


def test_valid_follows_each_decision_by_one_cycle():
    found = timing.waveforms([(0.0, timing.burst(2))], ["valid", "clkc", "busy"])
    initial, changes = found["valid"]
    assert initial == 0
    assert changes == [(pytest.approx(25 * timing.CLOCK_NS), 1), (pytest.approx(26 * timing.CLOCK_NS), 0),
                       (pytest.approx(41 * timing.CLOCK_NS), 1), (pytest.approx(42 * timing.CLOCK_NS), 0)]
    clkc_falls = [time for time, level in found["clkc"][1] if not level]
    assert clkc_falls == [pytest.approx(24 * timing.CLOCK_NS), pytest.approx(40 * timing.CLOCK_NS)]
    busy_fall = [time for time, level in found["busy"][1] if not level]
    assert busy_fall == [pytest.approx(43 * timing.CLOCK_NS)]


def test_waveforms_and_pwl_of_one_row():
    halves = timing.burst(1)
    found = timing.waveforms([(100.0, halves)], ["sel", "rst_line", "clkc"])
    initial, changes = found["sel"]
    assert initial == 0
    assert changes[0] == (pytest.approx(100.0 + 8 * timing.CLOCK_NS), 1)
    assert changes[1] == (pytest.approx(100.0 + 23.5 * timing.CLOCK_NS), 0)
    rst_rise, rst_fall = found["rst_line"][1]
    assert rst_fall[0] - rst_rise[0] == pytest.approx(3 * timing.CLOCK_NS)
    text = timing.pwl(*found["clkc"], vdd="1.8")
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rise = times[levels.index(1.8)]
    assert rise == pytest.approx((100.0 + 23.5 * timing.CLOCK_NS + timing.LOGIC_DELAY_NS + timing.EDGE_NS) * 1e-9)


def test_row_lines_of_a_pixel_follow_the_row_driver():
    levels = {"row": 2, "rst": 1, "vrd": 0}
    assert timing.lines(levels, 2) == {"sel": 1, "rst": 1, "vrd": 0}
    assert timing.lines(levels, 1) == {"sel": 0, "rst": 0, "vrd": 1}
    assert timing.lines({"row": None, "rst": 1, "vrd": 0}, 0) == {"sel": 0, "rst": 0, "vrd": 1}
    # the one pixel of a slice is selected in every row
    assert timing.lines(levels) == {"sel": 1, "rst": 1, "vrd": 0}


def test_each_pixel_of_a_burst_is_selected_in_its_own_row():
    found = timing.waveforms([(0.0, timing.burst(4))], ["sel0", "sel3", "rst_line3", "vrd_line1"])
    row_ns = timing.ROW_CYCLES * timing.CLOCK_NS
    lead_ns = timing.LEAD_CYCLES * timing.CLOCK_NS
    for row, name in ((0, "sel0"), (3, "sel3")):
        initial, changes = found[name]
        assert initial == 0
        assert changes == [(pytest.approx(lead_ns + row * row_ns), 1),
                           (pytest.approx(lead_ns + (row + 1) * row_ns - timing.HALF_NS), 0)]
    rst_rise, rst_fall = found["rst_line3"][1]
    assert rst_rise[0] == pytest.approx(lead_ns + 3 * row_ns + 6.5 * timing.CLOCK_NS)
    assert rst_fall[0] - rst_rise[0] == pytest.approx(3 * timing.CLOCK_NS)
    # vrd of a deselected pixel stays high through the flush of the others
    flush = [time for time, level in found["vrd_line1"][1] if not level]
    assert flush == [pytest.approx(lead_ns + row_ns + 6.5 * timing.CLOCK_NS)]
