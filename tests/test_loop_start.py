import math

import numpy as np
import pytest

from kuntap.loop import (
    compared_pairs,
    cycle_index,
    final_figures,
    flags_per_cycle,
    latch_intervals,
    mid_rail,
    probe_vctrl,
    read_start,
    settle_cycle,
)

PS = 1e-12
NS = 1e-9
T = 13.333 * NS


# start point from the line probe

def test_vctrl_of_an_exponential_curve():
    # log D linear in vctrl: the interpolation is exact
    probe = {v: 12 * NS * math.exp(-(v - 0.8) / 0.05) for v in (0.80, 0.83, 0.86)}
    delay = 12 * NS * math.exp(-(0.8252 - 0.8) / 0.05)
    assert probe_vctrl(probe, delay) == pytest.approx(0.8252, abs=1e-9)


def test_vctrl_outside_the_probe_fails():
    with pytest.raises(ValueError):
        probe_vctrl({0.8: 12 * NS, 0.9: 9 * NS}, 13 * NS)


def test_vctrl_from_a_rising_probe_fails():
    with pytest.raises(ValueError):
        probe_vctrl({0.8: 9 * NS, 0.9: 12 * NS}, 10 * NS)


# operating point

def test_start_values_read():
    text = "v(xtop.mon0)[0] = 0.000000e+00\nv(xtop.pb1)[0] = 1.800000e+00\n"
    assert read_start(text) == {"v(xtop.mon0)": 0.0, "v(xtop.pb1)": 1.8}


@pytest.mark.parametrize("text", ["", "v(xtop.mon0) = 0.0\n", "v(xtop.mon0)[0] = low\n"])
def test_garbled_start_values_fail(text):
    with pytest.raises(ValueError):
        read_start(text)


def test_mid_rail_node_found():
    values = {"a": 0.02, "b": 1.79, "c": 0.9}
    assert mid_rail(values, ["a", "b", "c"], 1.8) == ["c"]


def test_missing_start_value_fails():
    with pytest.raises(ValueError):
        mid_rail({"a": 0.0}, ["a", "b"], 1.8)


# compared pairs

def square(t, spans):
    return np.where(np.any([(t >= a) & (t < b) for a, b in spans], axis=0), 1.8, 0.0)


def test_latch_intervals_of_two_pulses():
    t = np.linspace(0, 10 * NS, 10001)
    intervals = latch_intervals(t, square(t, [(1 * NS, 2 * NS), (5 * NS, 7 * NS)]), 0.9)
    assert intervals == pytest.approx(np.array([[1, 2], [5, 7]]) * NS, abs=2e-12)


def test_latch_set_at_the_start_fails():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ValueError):
        latch_intervals(t, square(t, [(0, 2 * NS)]), 0.9)


def test_early_p8_paired_with_the_next_p0():
    # D = 0.859 T: P8 of launch 0 comes 1.88 ns before P0 of launch 1 and sets its latch first
    p0 = np.array([1.0, 1.0 + T / NS]) * NS
    p8 = p0 + 0.859 * T
    down = np.array([[p8[0] + 0.15 * NS, p0[1] + 1.2 * NS]])
    up = np.array([[p0[1] + 0.15 * NS, p0[1] + 1.2 * NS]])
    times, errors, wrong = compared_pairs(up, down, p0, p8, T)
    assert errors == pytest.approx([p8[0] - p0[1]])
    assert times == pytest.approx([p0[1]])
    assert not wrong.any()


def test_pair_of_one_launch_is_wrong():
    # P0 held until P8 of its own launch: the pair reads +D
    p0 = np.array([1.0]) * NS
    p8 = p0 + 0.859 * T
    up = np.array([[p0[0] + 0.15 * NS, p8[0] + 1.2 * NS]])
    down = np.array([[p8[0] + 0.15 * NS, p8[0] + 1.2 * NS]])
    _, errors, wrong = compared_pairs(up, down, p0, p8, T)
    assert errors == pytest.approx([0.859 * T])
    assert wrong.all()


def test_stale_half_pair_compares_nothing():
    p0 = np.array([1.0]) * NS
    up = np.array([[1.15 * NS, 4.5 * NS]])
    down = np.array([[9.0 * NS, 10.0 * NS]])
    times, _, _ = compared_pairs(up, down, p0, np.array([8.9 * NS]), T)
    assert len(times) == 0


def test_latch_without_an_edge_fails():
    up = np.array([[5.0 * NS, 6.0 * NS]])
    down = np.array([[5.1 * NS, 6.0 * NS]])
    with pytest.raises(ValueError):
        compared_pairs(up, down, np.array([1.0 * NS]), np.array([5.0 * NS]), T)


# per cycle

def test_cycle_of_each_time():
    rises = np.array([2, 15, 28]) * NS
    assert list(cycle_index(np.array([1, 2, 14, 15.5, 40]) * NS, rises)) == [-1, 0, 0, 1, 2]


def test_flag_high_in_one_cycle():
    rises = 2 * NS + T * np.arange(3)
    periods = np.full(3, T)
    t = np.linspace(0, rises[-1] + T, 5001)
    flag = square(t, [(rises[1] + 3 * NS, rises[1] + 4 * NS)])
    assert list(flags_per_cycle(t, flag, rises, periods, 0.9)) == [False, True, False]


def test_settled_from_the_last_cycle_out_of_band():
    cycles = np.arange(6)
    errors = np.array([-500, -60, -11, 9, -4, 2]) * PS
    assert settle_cycle(cycles, errors, 6) == 3


def test_gap_breaks_the_settling():
    cycles = np.array([0, 1, 3, 4])
    errors = np.array([-20, 3, 2, 1]) * PS
    assert settle_cycle(cycles, errors, 5) == 3


def test_unsettled_run():
    assert settle_cycle(np.arange(4), np.array([-40, -30, -20, -15]) * PS, 4) is None


def test_pairs_out_of_order_fail():
    with pytest.raises(ValueError):
        settle_cycle(np.array([2, 1]), np.array([1, 1]) * PS, 3)


def test_final_mean_and_wander():
    errors = np.array([-90, 5, -2, 1, 3, 0, -1, 2, 4, 1]) * PS
    mean, wander = final_figures(errors)
    assert mean == pytest.approx(1.0 * PS)
    assert wander == pytest.approx(6 * PS)


def test_final_figures_need_eight_pairs():
    with pytest.raises(ValueError):
        final_figures(np.zeros(7))
