import numpy as np
import pytest

from lynrow import readout
from tables import write_table

VDD = 1.8


def strobe_table(path, codes, period=250e-9, step=1e-9):
    """A wrdata table with one valid strobe a period, bin set before it."""
    time = np.arange(0, period * (len(codes) + 1), step)
    valid = np.zeros_like(time)
    bits = np.zeros((3, len(time)))
    for index, code in enumerate(codes):
        start = (index + 1) * period
        window = (time >= start) & (time < start + 15e-9)
        valid[window] = VDD
        hold = (time >= start - 5e-9) & (time < start + period - 5e-9)
        for bit in range(3):
            bits[bit, hold] = VDD * ((code >> bit) & 1)
    columns = []
    for vector in (valid, bits[0], bits[1], bits[2]):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))
    return time


def test_codes_known_answer(tmp_path):
    path = tmp_path / "codes.txt"
    strobe_table(path, [0, 5, 7, 2, 1])
    time, vectors = readout.load_wrdata(path, ["valid", "bin0", "bin1", "bin2"])
    found = readout.codes(time, vectors, VDD)
    assert [code for _, code in found] == [0, 5, 7, 2, 1]
    assert found[0][0] == pytest.approx(250e-9, abs=1e-9)
    assert found[1][0] == pytest.approx(500e-9, abs=1e-9)


def test_bit_order_is_not_swapped(tmp_path):
    path = tmp_path / "codes.txt"
    strobe_table(path, [1, 4])
    time, vectors = readout.load_wrdata(path, ["valid", "bin0", "bin1", "bin2"])
    assert [code for _, code in readout.codes(time, vectors, VDD)] == [1, 4]


def test_rising_edges_ignores_falling():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 0, 2, 2, 0, 0, 0, 2, 2, 2, 0], dtype=float)
    edges = readout.rising_edges(time, signal, 1.0)
    assert edges == pytest.approx([1.5, 6.5])


def test_bin_errors_counts_wrong_missing_and_extra():
    expected = [[0, 1, 2, 3]]
    assert readout.bin_errors([[0, 1, 2, 3]], expected) == 0
    assert readout.bin_errors([[0, 1, 3, 3]], expected) == 1
    assert readout.bin_errors([[0, 1]], expected) == 2
    assert readout.bin_errors([[0, 1, 2, 3, 4]], expected) == 1
    assert readout.bin_errors([[3, 2, 1, 0]], expected) == 4


def test_split_bursts_by_wake():
    code_list = [(1.0, 1), (2.0, 2), (11.0, 3), (12.0, 4)]
    assert readout.split_bursts(code_list, [0.5, 10.0]) == [[1, 2], [3, 4]]


def test_missing_file_fails(tmp_path):
    with pytest.raises(readout.ReadoutError, match="no such file"):
        readout.load_wrdata(tmp_path / "absent.txt", ["valid"])


def test_garbled_file_fails():
    with pytest.raises(readout.ReadoutError):
        readout.load_wrdata("tests/cases/garbled_codes.txt", ["valid", "bin0", "bin1", "bin2"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.ones((5, 4)))
    with pytest.raises(readout.ReadoutError, match="expected 8 columns"):
        readout.load_wrdata(path, ["valid", "bin0", "bin1", "bin2"])


def test_code_is_read_after_valid_when_both_change_on_one_edge(tmp_path):
    # the logic sets valid and bin on the same clock edge, so a read before valid gives the row before
    step = 0.05e-9
    time = np.arange(0, 1e-6, step)
    valid = np.zeros_like(time)
    bits = np.zeros((3, len(time)))
    for index, code in enumerate([3, 6, 1]):
        strobe = (index + 1) * 250e-9
        valid[(time >= strobe) & (time < strobe + 15e-9)] = VDD
        for bit in range(3):
            bits[bit, time >= strobe] = VDD * ((code >> bit) & 1)
    write_table(tmp_path / "codes.txt", [time, valid, *bits])
    time, vectors = readout.load_wrdata(tmp_path / "codes.txt", ["valid", "bin0", "bin1", "bin2"])
    assert [code for _, code in readout.codes(time, vectors, VDD)] == [3, 6, 1]


def test_rising_edge_is_interpolated_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 0.4, 1.6, 1.6])
    assert readout.rising_edges(time, signal, 0.9) == pytest.approx([2.0 + 0.5 / 1.2])
    assert len(readout.rising_edges(time, signal[::-1], 0.9)) == 0


def test_sample_interpolates_between_points():
    assert readout.sample(np.array([0.0, 2.0]), np.array([1.0, 3.0]), 0.5) == pytest.approx(1.5)


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, [[0.0, 0.0], [2e-9, 1.8], [1e-9, 0.0]])
    with pytest.raises(readout.ReadoutError, match="backwards"):
        readout.load_wrdata(path, ["valid"])


@pytest.mark.parametrize("text", ["", "0 0\n", "0 0\n1e-9 nan\n2e-9 0\n", "0 0\n1e-9 inf\n2e-9 0\n"])
def test_empty_short_or_unfinite_table_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(readout.ReadoutError):
        readout.load_wrdata(path, ["valid"])


def test_table_with_an_odd_time_column_fails(tmp_path):
    path = tmp_path / "codes.txt"
    time = np.arange(0, 10e-9, 1e-9)
    np.savetxt(path, np.column_stack([time, time, time + 1e-9, time]))
    with pytest.raises(readout.ReadoutError, match="time"):
        readout.load_wrdata(path, ["valid", "bin0"])
