import numpy as np
import pytest

from kuntap import bands
from kuntap.bands import acquirable_interval, band_coverage, lock_gain

NS = 1e-9


def close(expected):
    return pytest.approx(expected, rel=1e-9, abs=0)


def linear_band(shortest_ns, longest_ns):
    # D falls linearly from D(0.5 V) to D(1.2 V), so D(0.85 V) is the midpoint.
    return [0.5, 1.2], [longest_ns * NS, shortest_ns * NS]


WIDE = dict(v_preset=0.85, theta_under=0.8, theta_over=1.25)


def test_interval_clipped_by_thresholds():
    vctrl, delay = linear_band(10, 16)
    shortest, longest = acquirable_interval(vctrl, delay, 0.85, 7 / 8, 9 / 8)
    assert shortest == close(13 * NS / (9 / 8))
    assert longest == close(13 * NS / (7 / 8))


def test_interval_clipped_by_vctrl_range():
    vctrl, delay = linear_band(12, 13)
    assert acquirable_interval(vctrl, delay, 0.85, 7 / 8, 9 / 8) == close((12 * NS, 13 * NS))


def test_interpolates_between_table_points():
    vctrl = [0.4, 0.5, 0.9, 1.2, 1.3]
    delay = [v * NS for v in (20, 18, 14, 12, 11)]
    shortest, longest = acquirable_interval(vctrl, delay, 0.7, 0.5, 2.0)
    assert (shortest, longest) == close((12 * NS, 18 * NS))
    shortest, _ = acquirable_interval(vctrl, delay, 0.7, 0.9, 1.6 / 1.5)
    assert shortest == close(16 * NS / (1.6 / 1.5))


@pytest.mark.parametrize(
    "bands",
    [
        [(10, 14), (12, 18), (17.5, 19.5)],
        [(8.5, 10.5), (10, 14), (12, 18)],
    ],
    ids=["narrow-last", "narrow-first"],
)
def test_least_overlap_over_narrower_band(bands):
    coverage = band_coverage([linear_band(*band) for band in bands], **WIDE)
    assert coverage.band_overlap_min_pct == close(25)
    assert coverage.intervals[1] == close((bands[1][0] * NS, bands[1][1] * NS))


def test_output_range_from_covered_span():
    coverage = band_coverage([linear_band(*band) for band in [(10, 14), (12, 18), (17.5, 19.5)]], **WIDE)
    assert coverage.fout_max_mhz == close(800)
    assert coverage.fout_min_mhz == close(8 / 19.5e-3)


def test_gap_ends_the_span():
    coverage = band_coverage([linear_band(*band) for band in [(10, 14), (12, 18), (30, 34)]], **WIDE)
    assert coverage.fout_min_mhz == close(8 / 18e-3)
    assert coverage.fout_max_mhz == close(800)
    assert coverage.band_overlap_min_pct == close(100 * (18 - 30) / 4)


def test_reference_outside_every_band():
    with pytest.raises(ValueError):
        band_coverage([linear_band(*band) for band in [(14, 16), (15, 18)]], **WIDE)


@pytest.mark.parametrize(
    "vctrl, delay_ns",
    [
        ([0.6, 1.2], [16, 12]),
        ([0.5, 1.1], [16, 12]),
        ([0.5, 0.9, 1.2], [16, 12, 13]),
        ([0.5, 0.9, 0.8, 1.2], [16, 14, 13, 12]),
        ([0.5, 1.2], [16]),
    ],
    ids=["short-low", "short-high", "delay-rises", "vctrl-folds", "ragged"],
)
def test_refuses_bad_table(vctrl, delay_ns):
    table = [(vctrl, [d * NS for d in delay_ns]), linear_band(10, 14)]
    with pytest.raises(ValueError):
        band_coverage(table, **WIDE)


def test_points_without_every_edge_do_not_count():
    # At 0.5 and 0.6 V no edge passed, and the watched time (40 ns) stands in the table as a
    # lower bound. The band must reach only as far as the lowest vctrl that passes every edge.
    vctrl = [0.5, 0.6, 0.7, 0.85, 1.2]
    delay = [v * NS for v in (40, 40, 15, 13, 10)]
    measured = [False, False, True, True, True]
    shortest, longest = acquirable_interval(vctrl, delay, 0.85, 0.5, 2.0, measured=measured)
    assert (shortest, longest) == close((10 * NS, 15 * NS))

    table = [(vctrl, delay, measured), linear_band(14, 18)]
    coverage = band_coverage(table, **WIDE)
    assert coverage.intervals[0] == close((13 * NS / 1.25, 15 * NS))


def test_lost_edge_drops_every_point_below():
    # an edge lost at 0.7 V leaves the 0.6 V point, measured or not, out of the band
    vctrl = [0.5, 0.6, 0.7, 0.85, 1.2]
    delay = [v * NS for v in (40, 17, 15, 13, 10)]
    measured = [False, True, False, True, True]
    _, longest = acquirable_interval(vctrl, delay, 0.85, 0.5, 2.0, measured=measured)
    assert longest == close(13 * NS)


def test_no_edge_at_v_preset_refused():
    vctrl = [0.5, 0.85, 1.2]
    delay = [v * NS for v in (40, 40, 10)]
    with pytest.raises(ValueError):
        acquirable_interval(vctrl, delay, 0.85, 0.5, 2.0, measured=[False, False, True])


def test_lock_gain_on_exponential_curve():
    # D = 20 ns * exp(-2 (v - 0.6)), so K_dl = 2 D at the lock point
    vctrl = [0.5, 0.6, 0.7, 0.8, 0.9]
    delay = [20 * NS * np.exp(-2 * (v - 0.6)) for v in vctrl]
    v_lock, gain = lock_gain(vctrl, delay, 13 * NS, [True] * 5)
    assert v_lock == pytest.approx(0.6 + np.log(20 / 13) / 2, rel=1e-9)
    assert gain == pytest.approx(2 * 13 * NS, rel=1e-9)


def test_lock_gain_skips_points_without_edges():
    vctrl = [0.5, 0.6, 0.7, 0.8]
    delay = [v * NS for v in (40, 16, 14, 12)]
    assert lock_gain(vctrl, delay, 30 * NS, [False, True, True, True]) is None
    v_lock, _ = lock_gain(vctrl, delay, 13 * NS, [False, True, True, True])
    assert 0.7 < v_lock < 0.8


def test_lock_gain_between_distant_points():
    # the lock point lies between the last gain point and 1.2 V, away from the three nearest
    vctrl = [0.70, 0.74, 0.78, 0.82, 1.2]
    delay = [v * NS for v in (20.6, 17.5, 15.3, 13.7, 9.5)]
    v_lock, gain = lock_gain(vctrl, delay, 13.3 * NS, [True] * 5)
    assert 0.82 < v_lock < 1.2
    assert gain > 0


# band search on delays at v_preset, in units of the period
def test_search_steps_toward_the_set_flag():
    delays = [0.5, 0.6, 0.7, 0.8, 0.95, 1.1, 1.25, 1.4]
    assert bands.search_band(delays, 1.0, 0.9, 1.15) == 4
    assert bands.search_band(delays, 0.6, 0.9, 1.15) == 1


def test_search_stops_at_an_end_band():
    delays = [0.1 * (k + 1) for k in range(8)]
    assert bands.search_band(delays, 10.0, 0.9, 1.15) == 7
    assert bands.search_band(delays, 0.01, 0.9, 1.15) == 0


def test_search_fails_across_a_gap():
    delays = [0.5, 0.6, 0.7, 0.85, 1.2, 1.3, 1.4, 1.5]
    with pytest.raises(ValueError, match="alternates"):
        bands.search_band(delays, 1.0, 0.9, 1.15)
