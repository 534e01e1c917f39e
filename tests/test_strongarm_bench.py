import pathlib
import re

import pytest

DECK = pathlib.Path(__file__).parent.parent / "benches" / "strongarm.sp"
PERIOD_NS = 62.5
TRACK_OPENS_NS = 7.8125


def parameters(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[len(".param"):]):
                values[name] = value
    return values


def number(text):
    scale = {"m": 1e-3, "n": 1e-9, "p": 1e-12}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def evaluate(expression, names):
    expression = re.sub(r"\b\d+(?:\.\d+)?[mnp]\b", lambda match: repr(number(match.group(0))), expression.strip("{}"))
    return eval(expression, {"__builtins__": {}}, dict(names))


def resolve(values):
    """Parameters in the order they are given, each from those before it."""
    names = {}
    for name, value in values.items():
        names[name] = evaluate(value, names)
    return names


def out_level(deck, tap, time_s):
    """Level of the OUT source of one tap at a time, from its PWL."""
    values = resolve(parameters(deck))
    line = next(line for line in deck.splitlines() if line.startswith(f"vout{tap} "))
    points = re.findall(r"(\{[^}]*\}|0) (\{[^}]*\})", line[line.index("pwl(") + 4:])
    level = None
    for at, value in points:
        if evaluate(at, values) <= time_s:
            level = evaluate(value, values)
    return level


def expected(deck):
    match = re.search(r"compose expected values ([01 ]+)", deck)
    return [int(value) for value in match.group(1).split()]


def test_expected_decisions_follow_the_out_levels():
    deck = DECK.read_text()
    values = resolve(parameters(deck))
    wanted = expected(deck)
    assert len(wanted) == 14
    for tap in range(1, 8):
        level_of_tap = values[f"t{tap}"]
        for k, value in enumerate(wanted):
            level = out_level(deck, tap, (k * PERIOD_NS + TRACK_OPENS_NS) * 1e-9)
            # q is 1 when OUT was below its tap
            assert value == int(level < level_of_tap), (tap, k)
            assert abs(level - level_of_tap) >= 0.9e-3


def test_every_level_repeats_and_both_orders_occur():
    deck = DECK.read_text()
    wanted = expected(deck)
    levels = [out_level(deck, 6, (k * PERIOD_NS + TRACK_OPENS_NS) * 1e-9) for k in range(14)]
    steady = [k for k in range(1, 14) if levels[k] == levels[k - 1]]
    assert len(steady) >= 6
    flips = [(wanted[k - 1], wanted[k]) for k in range(1, 14) if wanted[k] != wanted[k - 1]]
    assert (0, 1) in flips and (1, 0) in flips


def test_clock_and_track_come_through_a_buf_4_on_seven_cells():
    deck = DECK.read_text()
    for group in ("a", "b"):
        assert re.search(rf"^r(clk|trk)_{group} \S+ \S+ 1k$", deck, re.M)
        cells = re.findall(rf"^x[np][1-7] \S+ 0 clk_{group} trk_{group} ", deck, re.M)
        assert len(cells) == 7
        assert re.search(rf"^xclk_{group} .* sky130_fd_sc_hd__buf_4$", deck, re.M)
        assert re.search(rf"^xtrk_{group} .* sky130_fd_sc_hd__buf_4$", deck, re.M)


def test_charge_tolerance_below_the_latch_nodes():
    deck = DECK.read_text()
    options = next(line for line in deck.splitlines() if line.lower().startswith(".options"))
    match = re.search(r"chgtol=(\S+)", options)
    assert match and float(match.group(1)) <= 1e-16


def test_out_level_reads_a_known_pwl():
    deck = ".param t1=1.0 step=1m s3={3*62.5n - 31.25n} edge=100p\nvout1 a 0 pwl(0 {t1+step} {s3} {t1+step} {s3+edge} {t1-step})\n"
    assert out_level(deck, 1, 1e-9) == pytest.approx(1.001)
    assert out_level(deck, 1, 160e-9) == pytest.approx(0.999)
    with pytest.raises(StopIteration):
        out_level(deck, 2, 1e-9)
