from types import SimpleNamespace

import numpy as np
import pytest

from kuntap.loop import (
    JITTER_CYCLES,
    NOMINAL_PERIOD,
    PRESET_TIME,
    first_steady,
    loop_stimulus,
    reference_edges,
    segment_pairs,
    settled_error,
    short_segments,
    step_figures,
)

PS = 1e-12


def step(offset, size, ratio, cycles=14):
    return offset + size * ratio ** np.arange(cycles)


# static error from the two steps

def test_tails_cancel_in_the_average():
    # a slow decay leaves -1.8 ps and +1.8 ps on the tails, the average is the offset alone
    up, down = step(5.7 * PS, -67 * PS, 0.8), step(5.7 * PS, 67 * PS, 0.8)
    assert abs(np.mean(up[-JITTER_CYCLES:]) - 5.7 * PS) > 1 * PS
    mean, wander = settled_error(up, down)
    assert mean == pytest.approx(5.7 * PS, abs=1e-15)
    assert wander == pytest.approx(0, abs=1e-15)


def test_average_taken_at_matching_cycles():
    up = np.array([-60, -30, -10, 0, 2, 4, 6, 8, 10]) * PS
    down = np.array([60, 30, 10, 0, 0, 2, 4, 6]) * PS
    # eight matching cycles, the last six of them averaged
    mean, wander = settled_error(up, down)
    assert mean == pytest.approx(np.mean([5, 0, 1, 3, 5, 7]) * PS)
    assert wander == pytest.approx(7 * PS)


def test_unsettled_average_shows_its_wander():
    # a ringing step and a smooth one do not cancel
    up = step(0, -67 * PS, -0.8)
    down = step(0, 67 * PS, 0.8)
    _, wander = settled_error(up, down)
    assert wander > 5 * PS


@pytest.mark.parametrize("up, down", [
    (np.zeros(5), np.zeros(14)),
    (np.zeros((2, 14)), np.zeros(14)),
    (np.append(np.zeros(13), np.nan), np.zeros(14)),
])
def test_garbled_records_fail(up, down):
    with pytest.raises(ValueError):
        settled_error(up, down)


def test_step_figures_give_tail_and_asymptote():
    record = step(5 * PS, -67 * PS, 0.72)
    figures = step_figures(record)
    assert figures["final"] == pytest.approx(5 * PS, abs=0.05 * PS)
    assert figures["ratio"] == pytest.approx(0.72, abs=0.002)
    assert figures["tail"] == pytest.approx(np.mean(record[-JITTER_CYCLES:]))


def test_step_figures_of_a_short_record_fail():
    with pytest.raises(ValueError):
        step_figures(np.zeros(JITTER_CYCLES - 1))


# segments and their pairs

def test_both_steps_as_long_as_three_time_constants():
    assert short_segments(3.4) == [(1.0, 7), (1.005, 14), (1.0, 14)]
    assert short_segments(5.3) == [(1.0, 7), (1.005, 16), (1.0, 16)]


def test_pairs_of_a_segment_start_half_a_period_after_its_edge():
    rises, periods, _ = reference_edges([(1.0, 3), (1.005, 4), (1.0, 4)])
    pairs = rises + 1.5e-9
    up = segment_pairs(pairs, rises, periods, 3, 7)
    down = segment_pairs(pairs, rises, periods, 7, len(rises))
    # the pair at the step's own edge closes an unstepped period
    assert list(np.flatnonzero(up)) == [4, 5, 6, 7]
    assert list(np.flatnonzero(down)) == [8, 9, 10]


# preset start

def test_first_steady_window():
    errors = np.concatenate([np.linspace(-400, -20, 10), [3, -1, 2, 0, 1, 2, 3, 0, 1, 2, 0, 1, 3, 2, 1, 0]]) * PS
    assert first_steady(errors) == len(errors) - 1
    assert first_steady(errors[:-1]) is None


def test_first_steady_refuses_a_garbled_record():
    with pytest.raises(ValueError):
        first_steady(np.array([1.0, np.nan] * 10))


def test_preset_high_then_pump_on():
    corner = SimpleNamespace(name="tt", vdd=1.8)
    rises, periods, stop = reference_edges([(1.0, 40)])
    pins = {"standby": 0, "preset": 0, "b0": 1}
    text = loop_stimulus(corner, pins, 0.0, rises, periods, None, stop, 16.5e-12, PRESET_TIME)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vset_")}
    assert lines["vset_preset"] == "vset_preset set_preset 0 pwl(0 1.8 4.000000e-07 1.8 4.001000e-07 0)"
    assert lines["vset_pump_en"] == "vset_pump_en set_pump_en 0 pwl(0 0 4.001000e-07 0 4.002000e-07 1.8)"
    assert text.count("vset_preset") == 1
    assert ".ic v(xtop.vctrl)=0.0000" in text
    assert PRESET_TIME / NOMINAL_PERIOD == pytest.approx(30, abs=0.1)


def test_preset_start_refuses_its_own_pump_time():
    corner = SimpleNamespace(name="tt", vdd=1.8)
    rises, periods, stop = reference_edges([(1.0, 3)])
    with pytest.raises(ValueError):
        loop_stimulus(corner, {}, 0.0, rises, periods, 20e-9, stop, 33e-12, PRESET_TIME)
