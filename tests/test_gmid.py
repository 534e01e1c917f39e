import numpy as np
import pytest

from lynrow import gmid


def square_law_sweep(sign=1.0, vth=0.45, k=2e-4, lam=0.2):
    """wrdata columns of the sweep deck for a square-law device: (vg, gm), (vg, id), (vg, gds),
    (vg, cgg), (vg, vth), with the signs of a p device when sign is -1."""
    vgs = np.arange(0.0, 1.8, 0.01)
    overdrive = np.clip(vgs - vth, 0.0, None)
    current = 0.5 * k * overdrive ** 2
    gm = k * overdrive
    gds = lam * current
    cgg = np.full_like(vgs, 7e-15)
    columns = []
    for vector in (gm, sign * current, gds, cgg, np.full_like(vgs, sign * vth)):
        columns += [sign * vgs, vector]
    return np.column_stack(columns)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_table_known_answer(sign):
    table = gmid.table_from_sweep(square_law_sweep(sign), 0.5)
    column = {name: table[:, index] for index, name in enumerate(gmid.COLUMNS)}
    overdrive = column["vgs"] - 0.45

    # a square-law device has gm/ID = 2/Vov and gm/gds = 2/(lambda Vov)
    assert np.all(column["l"] == 0.5)
    assert np.all(overdrive > 0)
    assert column["gm_id"] == pytest.approx(2 / overdrive, rel=1e-9)
    assert column["gm_gds"] == pytest.approx(2 / (0.2 * overdrive), rel=1e-9)
    assert column["id_w"] == pytest.approx(0.5 * 2e-4 * overdrive ** 2 / gmid.WIDTH, rel=1e-9)
    assert column["ft"] == pytest.approx(2e-4 * overdrive / (2 * np.pi * 7e-15), rel=1e-9)
    assert np.all(column["vth"] == pytest.approx(0.45))


def test_points_below_a_picoampere_are_dropped():
    table = gmid.table_from_sweep(square_law_sweep(), 0.5)
    assert table[0, 1] == pytest.approx(0.46, abs=1e-9)


def test_lookup_interpolates_at_the_nearest_length():
    short = gmid.table_from_sweep(square_law_sweep(vth=0.40), 0.15)
    long = gmid.table_from_sweep(square_law_sweep(vth=0.50), 1.0)
    table = np.vstack([short, long])
    # gm/ID = 10 is an overdrive of 0.2 V
    assert gmid.lookup(table, 0.9, 10.0, "vgs") == pytest.approx(0.70, abs=1e-3)
    assert gmid.lookup(table, 0.2, 10.0, "vgs") == pytest.approx(0.60, abs=1e-3)


def test_sweep_of_the_wrong_shape_fails():
    with pytest.raises(ValueError, match="10 columns"):
        gmid.table_from_sweep(square_law_sweep()[:, :8], 0.5)
    with pytest.raises(ValueError, match="10 columns"):
        gmid.table_from_sweep(np.ones(10), 0.5)


def test_sweep_deck_sets_gmin_and_junction_areas():
    deck = gmid.sweep_deck("nfet_01v8", 0.5, "tt", 27)
    assert "gmin=1e-15" in deck and "set num_threads=1" in deck
    device = next(line for line in deck.splitlines() if line.startswith("x1 "))
    assert all(f" {name}=" in device for name in ("ad", "as", "pd", "ps"))
