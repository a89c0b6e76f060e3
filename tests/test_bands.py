import pytest

from kuntap.bands import acquirable_interval, band_coverage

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
