import numpy as np
import pytest

from lynrow import readout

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
