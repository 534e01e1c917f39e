import numpy as np
import pytest

from lynrow import column_post, readout, stimulus

VDD = 1.8


def column_table(path, flip=None):
    """Codes of the judged burst as the logic gives them, optionally one row wrong."""
    step = 2e-9
    time = np.arange(0, stimulus.STOP_US * 1e-6, step)
    valid = np.zeros_like(time)
    bits = np.zeros((3, len(time)))
    for burst, (wake_us, codes) in enumerate(zip(stimulus.WAKE_US, stimulus.expected_bins())):
        for row, code in enumerate(codes):
            if flip == (burst, row):
                code ^= 1
            strobe = wake_us * 1e-6 + 390e-9 + row * 250e-9
            valid[(time >= strobe) & (time < strobe + 15e-9)] = VDD
            for bit in range(3):
                bits[bit, (time >= strobe - 4e-9) & (time < strobe + 240e-9)] = VDD * ((code >> bit) & 1)
    columns = []
    for vector in (valid, *bits):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def test_clean_codes_give_no_error(tmp_path):
    column_table(tmp_path / "codes.txt")
    assert column_post.report(tmp_path / "codes.txt", VDD) == 0


def test_one_wrong_row_is_counted(tmp_path):
    column_table(tmp_path / "codes.txt", flip=(0, 35))
    assert column_post.report(tmp_path / "codes.txt", VDD) == 1


def test_rows_with_finds_the_quarter_points():
    zero = column_post.rows_with(0.0)
    assert zero and all(stimulus.bursts()[-1][row] == 0.0 for row in zero)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(readout.ReadoutError):
        column_post.report(tmp_path / "codes.txt", VDD)


def analog_table(path, levels_mv, decisions=stimulus.ROWS):
    """clkc, OUT and T1 of the last burst: OUT sits levels_mv above T1 before each decision and
    jumps back up to VREF at it."""
    step = 0.5e-9
    time = np.arange(0, stimulus.STOP_US * 1e-6, step)
    clkc = np.zeros_like(time)
    t1 = np.full_like(time, 1.077)
    out = np.full_like(time, 1.1)
    for row in range(decisions):
        decision = stimulus.WAKE_US[-1] * 1e-6 + 367e-9 + row * 250e-9
        clkc[(time >= decision) & (time < decision + 7.8e-9)] = VDD
        settle = (time >= decision - 100e-9) & (time < decision)
        out[settle] = 1.077 + 1e-3 * levels_mv[row % len(levels_mv)]
    columns = []
    for vector in (clkc, out, t1):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def test_out_minus_t1_known_answer(tmp_path):
    levels = [float(row) - 20.0 for row in range(stimulus.ROWS)]
    analog_table(tmp_path / "analog.txt", levels)
    found = column_post.out_minus_t1(tmp_path / "analog.txt", VDD, {"zero": 3, "other": 40})
    assert found["zero"] == pytest.approx(-17.0, abs=0.01)
    assert found["other"] == pytest.approx(20.0, abs=0.01)


def test_out_minus_t1_missing_decision_fails(tmp_path):
    analog_table(tmp_path / "analog.txt", [5.0], decisions=stimulus.ROWS - 1)
    with pytest.raises(readout.ReadoutError, match="63 decisions"):
        column_post.out_minus_t1(tmp_path / "analog.txt", VDD, {"zero": 3})


POWER = "tests/cases/logic_power"


def test_active_power_adds_the_logic(tmp_path):
    (tmp_path / "run.log").write_text("rows_read = 64\ncolumn_power_uw = 150.250\n")
    logic, active = column_post.active_power_uw(tmp_path / "run.log", f"{POWER}/encoder_power.txt")
    assert logic == pytest.approx(37.256)
    assert active == pytest.approx(187.506)


@pytest.mark.parametrize("name", ["missing.txt", "encoder_power_garbled.txt", "encoder_power_no_figure.txt",
                                  "encoder_power_ff.txt"])
def test_missing_or_garbled_logic_power_fails(name):
    with pytest.raises(readout.ReadoutError):
        column_post.logic_power_uw(f"{POWER}/{name}")


def test_log_without_the_column_power_fails(tmp_path):
    (tmp_path / "run.log").write_text("active_power_uw = 150.250\n")
    with pytest.raises(readout.ReadoutError, match="no column_power_uw"):
        column_post.active_power_uw(tmp_path / "run.log", f"{POWER}/encoder_power.txt")


def run_main(monkeypatch, folder, power="encoder_power.txt"):
    monkeypatch.setattr("sys.argv", ["column_post", "--dir", str(folder), "--vdd", str(VDD)])
    monkeypatch.setattr(column_post, "POWER_FILE", f"{POWER}/{power}")
    return column_post.main()


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    column_table(tmp_path / "codes.txt", flip=(0, 5))
    levels = [float(row) - 20.0 for row in range(stimulus.ROWS)]
    analog_table(tmp_path / "analog.txt", levels)
    (tmp_path / "run.log").write_text("column_power_uw = 150.000\n")
    assert run_main(monkeypatch, tmp_path) == 0
    printed = capsys.readouterr().out.splitlines()
    zero, quarter = column_post.rows_with(0.0)[0], column_post.rows_with(0.75 * 673)[0]
    assert printed == ["rows_read = 64", "bin_errors = 1",
                       f"out_minus_t1_zero_mv = {zero - 20.0:.2f}", f"out_minus_t1_t1_075_mv = {quarter - 20.0:.2f}",
                       "logic_power_uw = 37.256", "active_power_uw = 187.256"]


@pytest.mark.parametrize("analog", [None, "tests/cases/garbled_decisions.txt"])
def test_main_fails_without_a_readable_analog_table(tmp_path, monkeypatch, capsys, analog):
    column_table(tmp_path / "codes.txt")
    (tmp_path / "run.log").write_text("column_power_uw = 150.000\n")
    if analog:
        (tmp_path / "analog.txt").write_text(open(analog).read())
    assert run_main(monkeypatch, tmp_path) == 1
    assert "analog.txt" in capsys.readouterr().err


def test_main_fails_without_the_logic_power(tmp_path, monkeypatch, capsys):
    column_table(tmp_path / "codes.txt")
    analog_table(tmp_path / "analog.txt", [5.0])
    (tmp_path / "run.log").write_text("column_power_uw = 150.000\n")
    assert run_main(monkeypatch, tmp_path, power="missing.txt") == 1
    assert "missing.txt" in capsys.readouterr().err
