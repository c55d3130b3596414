import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import search  # noqa: E402
from model.params import Corner  # noqa: E402


def stepped(counts_at_band):
    """A table whose band b counts exactly counts_at_band(b) at N = 32 (25 MHz a count)."""
    corner = Corner.plan()
    corner.bands = {band: [(0.0, 25e6 * counts_at_band(band) * 0.8), (0.6, 25e6 * counts_at_band(band)),
                           (1.2, 25e6 * counts_at_band(band) * 1.2)] for band in range(32)}
    return corner


def test_neighbour_nearer_than_last_trial():
    # trials 16, 24, 20, 22, 21 count 51, 75, 63, 69, 66; band 20 (63) is nearer than 21 (66)
    assert search.search(stepped(lambda b: 3 * b + 3), 32) == (20, 63, False)


def test_last_trial_nearer_than_neighbour():
    # band 21 counts 65, its neighbour 20 counts 62
    assert search.search(stepped(lambda b: 3 * b + 2), 32) == (21, 65, False)


def test_exact_hit():
    assert search.search(stepped(lambda b: 2 * b + 24), 32) == (20, 64, False)


def test_miss_beyond_four_counts_fails():
    # band 20 counts 59 and band 21 counts 72
    assert search.search(stepped(lambda b: max(13 * b - 201, 1)), 32) == (20, 59, True)


def test_plan_table_every_rate():
    corner = Corner.plan()
    for n in (20, 24, 28, 32):
        band, count, fail = search.search(corner, n)
        ideal = min(abs(64 * corner.frequency(b, 0.6) / (n * 50e6) - 64) for b in range(32))
        expected = 64 * corner.frequency(band, 0.6) / (n * 50e6)
        assert not fail
        assert abs(count - expected) <= 1
        assert abs(count - 64) <= ideal + 1


def test_ring_scaled_within_the_plan_calibrates():
    for scale in (0.75, 1.25):
        for n in (20, 32):
            assert not search.search(Corner.plan(), n, ring_scale=scale)[2]


def test_ring_35_percent_slow_fails_at_the_top_rate():
    band, count, fail = search.search(Corner.plan(), 32, ring_scale=0.65)
    assert fail and band == 31 and count < 60


def test_missing_band_fails():
    corner = Corner.plan()
    del corner.bands[24]
    with pytest.raises(KeyError):
        search.search(corner, 32)
