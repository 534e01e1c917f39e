import numpy as np
import pytest

from lynrow import readout, stimulus, wake_post
from tables import write_table

VDD = 1.8


def wake_table(path, wakes_us, codes, delays_ns, burst_us=0.44):
    """busy, valid and bin of one short burst a wake, release 10 ns after the wake."""
    time = np.arange(0, (wakes_us[-1] + 1.0) * 1e-6, 1e-9)
    busy = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((3, len(time)))
    for wake_us, code, delay in zip(wakes_us, codes, delays_ns):
        release = wake_us * 1e-6 + 10e-9
        busy[(time >= release) & (time < release + burst_us * 1e-6)] = VDD
        strobe = release + delay * 1e-9
        valid[(time >= strobe) & (time < strobe + 15e-9)] = VDD
        for bit in range(3):
            bits[bit, time >= strobe - 1e-9] = VDD * ((code >> bit) & 1)
    write_table(path, [time, busy, valid, bits[0], bits[1], bits[2]])


def test_known_answer(tmp_path):
    wakes = stimulus.wake_schedule()
    wake_table(tmp_path / "codes.txt", wakes, [0, 1, 6, 7], [385.0, 385.0, 401.0, 385.0])
    cases = wake_post.first_rows(tmp_path / "codes.txt", VDD)
    assert [wanted for _, _, wanted in cases] == [0, 1, 6, 7]
    assert [got for _, got, _ in cases] == [0, 1, 6, 7]
    assert wake_post.figure(cases) == pytest.approx(401.0, abs=1.5)


def test_whole_column_schedule(tmp_path):
    wakes = stimulus.column_wake_schedule()
    wake_table(tmp_path / "codes.txt", wakes, [0, 1, 6, 7], [392.0] * 4, burst_us=16.2)
    cases = wake_post.first_rows(tmp_path / "codes.txt", VDD, wakes)
    assert wake_post.figure(cases) == pytest.approx(392.0, abs=1.5)


def test_a_wrong_first_row_counts_as_wrong(tmp_path):
    wake_table(tmp_path / "codes.txt", stimulus.wake_schedule(), [0, 1, 5, 7], [385.0] * 4)
    cases = wake_post.first_rows(tmp_path / "codes.txt", VDD)
    assert wake_post.figure(cases) == wake_post.WRONG_NS


def test_figure_picks_the_worst_in_either_order():
    good = [(380.0, 0, 0), (395.0, 1, 1)]
    assert wake_post.figure(good) == pytest.approx(395.0)
    assert wake_post.figure(good[::-1]) == pytest.approx(395.0)
    assert wake_post.figure([(380.0, 1, 0), (395.0, 1, 1)]) == wake_post.WRONG_NS
    assert wake_post.figure([(395.0, 1, 1), (380.0, 1, 0)]) == wake_post.WRONG_NS


def test_missing_code_fails(tmp_path):
    time = np.arange(0, 2e-6, 1e-9)
    zeros = np.zeros_like(time)
    write_table(tmp_path / "codes.txt", [time, zeros, zeros, zeros, zeros, zeros])
    with pytest.raises(readout.ReadoutError, match="no release or no code"):
        wake_post.first_rows(tmp_path / "codes.txt", VDD)


def test_garbled_table_fails():
    with pytest.raises(readout.ReadoutError):
        wake_post.first_rows("tests/cases/garbled_codes.txt", VDD)


def test_sleep_current_adds_the_logic_leakage(tmp_path):
    (tmp_path / "run.log").write_text("first_row_ns = 375.0\ncolumn_sleep_ua = 1.1400\n")
    assert wake_post.column_sleep_ua(tmp_path / "run.log") == pytest.approx(1.14)
    logic, total = wake_post.sleep_current_ua(tmp_path / "run.log", "tests/cases/leakage/encoder.txt")
    assert logic == pytest.approx(0.2007)
    assert total == pytest.approx(1.3407)


@pytest.mark.parametrize("name", ["missing.txt", "encoder_garbled.txt", "encoder_no_current.txt"])
def test_missing_or_garbled_leakage_fails(name):
    with pytest.raises(readout.ReadoutError):
        wake_post.logic_leakage_ua(f"tests/cases/leakage/{name}")


def test_missing_column_sleep_current_fails(tmp_path):
    (tmp_path / "run.log").write_text("first_row_ns = 375.0\n")
    with pytest.raises(readout.ReadoutError, match="no column_sleep_ua"):
        wake_post.column_sleep_ua(tmp_path / "run.log")


def test_main_fails_without_its_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["wake_post", "--dir", str(tmp_path), "--vdd", "1.8"])
    assert wake_post.main() == 1
    assert "codes.txt" in capsys.readouterr().err
