import numpy as np
import pytest

from kuntap.measure import (
    crossings,
    lane_edges_ok,
    lock_decision,
    pair_errors,
    settle_tau,
    tie_pp,
)

PS = 1e-12
NS = 1e-9
T_REF = 1 / 75e6


def close_ps(expected, tolerance=0.01 * PS):
    # pytest.approx allows 1e-12 absolute by default, a whole picosecond here.
    return pytest.approx(expected, rel=0, abs=tolerance)


def clock_trace(edges, period, t, high=1.8, slew=100 * PS):
    # Trapezoid clock: linear 100 ps edges, so interpolated crossings are exact.
    phase = np.mod(t - edges, period)
    rise = np.clip(phase / slew, 0, 1)
    fall = np.clip((phase - period / 2) / slew, 0, 1)
    return high * (rise - fall)


# crossings

def test_crossings_of_a_ramp():
    assert crossings([0, 1, 2], [0, 1, 2], 0.25) == pytest.approx([0.25])
    assert len(crossings([0, 1, 2], [0, 1, 2], 0.25, rising=False)) == 0


def test_rising_and_falling_kept_apart():
    t = np.arange(0, 4 * T_REF, 7 * PS)
    v = clock_trace(1 * NS, T_REF, t)
    rising = crossings(t, v, 0.9)
    falling = crossings(t, v, 0.9, rising=False)
    first_rise = 1 * NS + 50 * PS
    np.testing.assert_allclose(rising, first_rise + T_REF * np.arange(4), atol=0.01 * PS)
    np.testing.assert_allclose(
        falling[:3], first_rise + T_REF / 2 + T_REF * np.arange(3), atol=0.01 * PS
    )


def test_crossings_refuse_ragged_input():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)


# pair_errors

@pytest.mark.parametrize("delay_error", [30 * PS, -30 * PS, 400 * PS])
def test_pair_error_sign_and_size(delay_error):
    t = np.arange(0, 12 * T_REF, 5 * PS)
    p0 = crossings(t, clock_trace(0.5 * NS, T_REF, t), 0.9)
    p8 = crossings(t, clock_trace(0.5 * NS + T_REF + delay_error, T_REF, t), 0.9)
    times, errors = pair_errors(p0, p8, T_REF)
    assert len(errors) >= 10
    np.testing.assert_allclose(errors, delay_error, atol=0.01 * PS)
    np.testing.assert_allclose(times, p8)


def test_pair_refuses_missing_edges():
    with pytest.raises(ValueError):
        pair_errors([], [1 * NS], T_REF)
    with pytest.raises(ValueError):
        pair_errors([1 * NS], [], T_REF)


def test_pair_refuses_p8_without_p0():
    p0 = T_REF * np.arange(4)
    p8 = p0 + 20 * PS
    pair_errors(p0, p8, T_REF)
    with pytest.raises(ValueError):
        pair_errors(p0, np.append(p8, 5 * T_REF), T_REF)
    with pytest.raises(ValueError):
        pair_errors(p0, np.append(-0.6 * T_REF, p8), T_REF)


# tie_pp

LANE = T_REF / 8


@pytest.mark.parametrize("sign", [1, -1])
def test_tie_of_a_pattern_the_fit_cannot_absorb(sign):
    # Deviations orthogonal to 1 and k leave the least-squares line on the ideal edges.
    deviation = sign * np.array([2, -1, -2, -1, 2]) * 10 * PS
    edges = 3 * NS + LANE * np.arange(5) + deviation
    tie, period = tie_pp(edges, (0, 1e-6))
    assert tie == close_ps(40 * PS, 1e-3 * PS)
    assert period == close_ps(LANE, 1e-3 * PS)


@pytest.mark.parametrize("where", [0, -1])
def test_tie_with_worst_edge_first_or_last(where):
    edges = LANE * np.arange(1001)
    edges[where] += 40 * PS
    tie, period = tie_pp(edges, (-1 * NS, 2e-6))
    assert tie == close_ps(40 * PS, 0.5 * PS)
    assert period == close_ps(LANE, 0.1 * PS)


def test_tie_ignores_edges_outside_window():
    edges = LANE * np.arange(40)
    edges[5] += 200 * PS
    edges[30] += 10 * PS
    tie, _ = tie_pp(edges, (edges[10] - PS, edges[39] + PS))
    assert 9 * PS < tie < 11 * PS


def test_tie_needs_three_edges():
    with pytest.raises(ValueError):
        tie_pp([0, LANE, 5 * LANE], (0, 3 * LANE))


# lock_decision

def settled_errors(static, ripple, pairs=40):
    errors = static + ripple * np.sin(np.arange(pairs))
    return T_REF * np.arange(pairs), errors


def test_locked_trace():
    times, errors = settled_errors(12 * PS, 1 * PS)
    errors[:10] = np.linspace(-600, -50, 10) * PS
    result = lock_decision(times, errors, -600 * PS, np.zeros(200, bool), False, True)
    assert result.locked == 1
    assert result.static_error == close_ps(np.abs(errors[-16:].mean()))
    assert 11 * PS < result.static_error < 13 * PS
    assert result.wander == close_ps(np.ptp(errors[-16:]))
    assert 1.5 * PS < result.wander < 2 * PS


def test_frozen_error_is_not_lock():
    times, errors = settled_errors(500 * PS, 0)
    result = lock_decision(times, errors, 500 * PS, False, False, True)
    assert result.locked == 0
    assert result.wander == 0
    assert result.mean_magnitude == close_ps(500 * PS)


def test_static_error_against_mean_magnitude():
    times = T_REF * np.arange(16)
    errors = np.where(np.arange(16) % 2, 2 * PS, -2 * PS) - 1 * PS
    result = lock_decision(times, errors, -600 * PS, False, False, True)
    assert result.static_error == close_ps(1 * PS)
    assert result.mean_magnitude == close_ps(2 * PS)
    assert result.locked == 1


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("wander, locked", [(4.8 * PS, 1), (5.2 * PS, 0)])
def test_wander_limit_in_both_orders(order, wander, locked):
    times = T_REF * np.arange(20)
    errors = np.full(20, 8 * PS)
    errors[-12] += order * wander
    result = lock_decision(times, errors, -600 * PS, False, False, True)
    assert result.wander == close_ps(wander)
    assert result.locked == locked


def test_only_the_last_cycles_count():
    times = T_REF * np.arange(17)
    errors = np.full(17, 3 * PS)
    errors[0] = 300 * PS
    assert lock_decision(times, errors, 600 * PS, False, False, True).locked == 1
    assert lock_decision(times, errors, 600 * PS, False, False, True, cycles=17).locked == 0


@pytest.mark.parametrize(
    "start_error, vunder, vover, lanes",
    [
        (80 * PS, False, False, True),
        (-600 * PS, np.eye(1, 50, 49, dtype=bool)[0], False, True),
        (-600 * PS, False, True, True),
        (-600 * PS, False, False, False),
    ],
    ids=["start-too-small", "vunder", "vover", "lane-missing"],
)
def test_each_condition_can_refuse_lock(start_error, vunder, vover, lanes):
    times, errors = settled_errors(10 * PS, 0.5 * PS)
    assert lock_decision(times, errors, start_error, vunder, vover, lanes).locked == 0


def test_lock_needs_sixteen_pairs():
    times, errors = settled_errors(10 * PS, 0, pairs=15)
    with pytest.raises(ValueError):
        lock_decision(times, errors, -600 * PS, False, False, True)


# settle_tau

@pytest.mark.parametrize("step, final", [(-67 * PS, 8 * PS), (67 * PS, -8 * PS)])
def test_settling_time_constant(step, final):
    tau = 4.5 * T_REF
    times = T_REF * np.arange(200)
    t_step = 20.3 * T_REF
    after = times > t_step
    errors = np.full(200, final)
    errors[after] += step * np.exp(-(times[after] - times[after][0]) / tau)
    assert settle_tau(times, errors, t_step) == pytest.approx(tau, rel=0.01)


def test_settling_refuses_a_ramp():
    times = T_REF * np.arange(100)
    with pytest.raises(ValueError):
        settle_tau(times, 1 * PS * np.arange(100), 0.5 * T_REF)


def test_settling_refuses_a_short_trace():
    times = T_REF * np.arange(30)
    errors = -67 * PS * np.exp(-times / (4.5 * T_REF))
    with pytest.raises(ValueError):
        settle_tau(times, errors, 20.5 * T_REF)


# lane_edges_ok

def test_lane_edge_count():
    window = (10 * NS, 10 * NS + 2 * T_REF)
    lanes = [window[0] + 0.1 * NS + LANE * np.arange(16) for _ in range(4)]
    assert lane_edges_ok(lanes, window, 16)
    assert not lane_edges_ok(lanes[:3] + [lanes[3][1:]], window, 16)
    assert not lane_edges_ok([np.append(lanes[0], window[0] + 0.5 * LANE)] + lanes[1:], window, 16)
    assert not lane_edges_ok(lanes, window, 8)


def test_lane_edges_need_lanes():
    with pytest.raises(ValueError):
        lane_edges_ok([], (0, 1 * NS), 8)
