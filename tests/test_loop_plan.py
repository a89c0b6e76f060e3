import math

import numpy as np
import pytest

from kuntap import loop
from kuntap.loop import (
    LOCK_CYCLES,
    SEGMENTS,
    line_gain,
    segment_plan,
    settle_cycles,
)

PS = 1e-12
NS = 1e-9


# settle length

def test_decay_only_below_saturation():
    # 250 ps halving each cycle is under 1 ps after eight cycles, not after seven
    assert settle_cycles(250 * PS, 0.5) == 8


def test_slew_then_decay():
    # 750 ps at a = 0.5 slews 500 ps at 125 ps a cycle, then decays from 250 ps
    assert settle_cycles(750 * PS, 0.5) == math.ceil(4 + math.log(250) / math.log(2))


def test_slower_loop_needs_more_cycles():
    assert settle_cycles(67 * PS, 0.1) > settle_cycles(67 * PS, 0.4)


@pytest.mark.parametrize("factor", [0, 1, -0.2, 1.5])
def test_refuses_factor_outside_unity(factor):
    with pytest.raises(ValueError):
        settle_cycles(100 * PS, factor)


# segments

def test_fast_loop_shortens_every_segment():
    plan = segment_plan(0.6)
    assert all(cycles < limit for (_, cycles), (_, limit) in zip(plan, SEGMENTS))
    assert all(cycles > LOCK_CYCLES for _, cycles in plan)


def test_slow_loop_keeps_the_full_segments():
    assert segment_plan(0.1) == SEGMENTS


def test_period_steps_kept():
    assert [scale for scale, _ in segment_plan(0.3)] == [scale for scale, _ in SEGMENTS]


# line gain

def test_gain_of_an_exponential_curve():
    # D = 10 ns exp(-(v - 0.8) / 0.05 V): dD/dv = -D / 0.05 V everywhere
    probe = {v: 10 * NS * math.exp(-(v - 0.8) / 0.05) for v in (0.8, 0.9, 1.0)}
    delay = 10 * NS * math.exp(-(0.93 - 0.8) / 0.05)
    assert line_gain(probe, delay) == pytest.approx(delay / 0.05, rel=1e-9)


def test_gain_read_in_either_bracket():
    probe = {0.8: 20 * NS, 0.9: 10 * NS, 1.0: 8 * NS}
    assert line_gain(probe, 15 * NS) == pytest.approx(15 * NS * math.log(2) / 0.1)
    assert line_gain(probe, 9 * NS) == pytest.approx(9 * NS * math.log(10 / 8) / 0.1)


def test_gain_outside_the_probe_fails():
    with pytest.raises(ValueError):
        line_gain({0.8: 20 * NS, 0.9: 10 * NS}, 25 * NS)


# short transistor run: correction sign and decay fit

from kuntap.loop import correction_signs  # noqa: E402
from kuntap.measure import cycles_constant, exponential_fit  # noqa: E402


def decaying(final, start, ratio, cycles=14):
    return final + (start - final) * ratio ** np.arange(cycles)


def test_fit_finds_ratio_and_final():
    final, _, ratio = exponential_fit(decaying(5 * PS, -67 * PS, 0.72))
    assert final == pytest.approx(5 * PS, abs=0.05 * PS)
    assert ratio == pytest.approx(0.72, abs=0.002)


def test_fit_tells_a_loop_twice_as_slow():
    fast = cycles_constant(exponential_fit(decaying(0, 100 * PS, 0.7))[2])
    slow = cycles_constant(exponential_fit(decaying(0, 100 * PS, 0.7 ** 0.5))[2])
    assert slow / fast == pytest.approx(2, rel=0.02)


def test_fit_refuses_a_frozen_error():
    with pytest.raises(ValueError):
        exponential_fit(np.full(14, 300 * PS) + np.arange(14) * 0.01 * PS)


def test_fit_refuses_a_short_record():
    with pytest.raises(ValueError):
        exponential_fit(decaying(0, 100 * PS, 0.7, cycles=5))


def test_late_p8_needs_vctrl_to_rise():
    errors = decaying(0, 200 * PS, 0.7)
    rising = np.cumsum(errors)
    assert correction_signs(errors, rising, 0.0)[0] == 1.0
    assert correction_signs(errors, -rising, 0.0)[0] == 0.0


def test_early_p8_needs_vctrl_to_fall():
    errors = decaying(0, -200 * PS, 0.7)
    assert correction_signs(errors, np.cumsum(errors), 0.0)[0] == 1.0


def test_no_cycle_to_judge_fails():
    with pytest.raises(ValueError):
        correction_signs(np.full(10, 1 * PS), np.arange(10.0), 0.0)


# settling run judged segment by segment

from kuntap.loop import judge_settling  # noqa: E402


def settling_trace(step_response):
    start = decaying(10 * PS, 650 * PS, 0.8, cycles=200)
    step = 10 * PS + step_response
    errors = np.concatenate([start, step])
    flags = np.zeros(len(errors), dtype=bool)
    return errors, flags, flags, [(0, 200), (200, 300)]


def test_step_ignored_reads_unlocked():
    errors, under, over, bounds = settling_trace(np.full(100, 67 * PS))
    decisions = judge_settling(errors, under, over, bounds, True)
    assert decisions[0].locked == 1
    assert decisions[1].locked == 0


def test_step_followed_reads_locked_with_offset():
    errors, under, over, bounds = settling_trace(decaying(0, 67 * PS, 0.8, cycles=100))
    assert [d.locked for d in judge_settling(errors, under, over, bounds, True)] == [1, 1]


# short run stimulus and run folder

from pathlib import Path  # noqa: E402
from types import SimpleNamespace  # noqa: E402

from kuntap.loop import place_bench, reference_edges, loop_stimulus  # noqa: E402


def stimulus_of(closed):
    corner = SimpleNamespace(name="tt", vdd=1.8)
    rises, periods, stop = reference_edges([(1.0, 3), (1.005, 4)])
    text = loop_stimulus(corner, {"standby": 0, "b0": 1}, 0.8123, rises, periods, closed, stop, 33e-12)
    return text, rises, stop


def test_pump_held_off_until_closed():
    text, rises, _ = stimulus_of(42e-9)
    line = next(line for line in text.splitlines() if line.startswith("vset_pump_en"))
    assert "pwl(0 0 4.200000e-08 0 4.210000e-08 1.8)" in line


def test_stimulus_levels_start_and_times():
    text, rises, stop = stimulus_of(42e-9)
    assert "vset_standby set_standby 0 0" in text
    assert "vset_b0 set_b0 0 1.8" in text
    assert ".ic v(xtop.vctrl)=0.8123" in text
    assert f".csparam tstop={stop:.6e}" in text
    assert ".param vsupply=1.8" in text
    # four points an edge pair, one pair a reference cycle
    assert text.count(f" {1.8}\n") >= len(rises)


def test_run_folder_gets_header_cells_and_macro(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n")
    cells = [tmp_path / "a.spice", tmp_path / "b.spice"]
    for cell in cells:
        cell.write_text(f"* {cell.stem}\n")
    workdir = tmp_path / "run"
    workdir.mkdir()
    place_bench(SimpleNamespace(header=header, cells=cells, workdir=workdir))
    assert (workdir / "header.spice").read_text() == "* corner\n"
    assert (workdir / "cells.spice").read_text() == "* a\n\n* b\n\n"
    assert ".subckt kt_top" in (workdir / "macro.spice").read_text()


def test_run_folder_keeps_the_files_already_there(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* signoff header\n")
    cells.write_text("* signoff netlist\n")
    place_bench(SimpleNamespace(header=header, cells=[cells], workdir=tmp_path))
    assert header.read_text() == "* signoff header\n"
    assert cells.read_text() == "* signoff netlist\n"


def test_deck_reads_only_files_of_the_run_folder():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "loop" / "short.sp").read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == ["header.spice", "cells.spice", "macro.spice", "kit_cells.spice", "stimulus.spice"]


# short run analysis on made-up waveforms

from kuntap.loop import NOMINAL_PERIOD, analyse_short  # noqa: E402


def square(t, edges, width, vdd):
    """A waveform high for `width` after each rising edge, with 20 ps ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, vdd * np.clip((t - edge) / 20e-12, 0, 1) * np.clip((edge + width - t) / 20e-12, 0, 1))
    return v


def short_trace(hold_error, step_errors, back_errors, hold=7, vdd=1.8, nominal=NOMINAL_PERIOD):
    rises, periods, stop = reference_edges([(1.0, hold), (1.005, len(step_errors)), (1.0, len(back_errors))],
                                           nominal=nominal)
    t = np.arange(0, stop, 10e-12)
    p0 = rises + 2e-9
    # the pair at P0 k closes period k - 1; stepped pairs follow the first stepped edge
    errors = np.concatenate([[hold_error] * hold, step_errors, back_errors])[:len(p0) - 1]
    p8 = p0[1:] + errors
    lanes = np.concatenate([rise + np.arange(8) * period / 8 for rise, period in zip(rises, periods)]) + 3e-9
    data = {
        "time": t,
        "v(xtop.mon0)": square(t, p0, 5e-9, vdd),
        "v(xtop.mon8)": square(t, p8, 5e-9, vdd),
        "v(xtop.pwin)": np.full_like(t, vdd),
        "v(vunder)": np.zeros_like(t),
        "v(vover)": np.zeros_like(t),
        "i(vdd)": np.full_like(t, -2e-3),
        "v(xtop.xpdcp.feedback)": np.full_like(t, 0.75),
        "v(xtop.vctrl)": 0.8 + 1e-3 * np.interp(t, p8, np.cumsum(errors) / 1e-10),
    }
    for k in range(4):
        data[f"v(lane{k})"] = square(t, lanes, 0.5e-9, vdd)
    segments = [(1.0, hold), (1.005, len(step_errors)), (1.0, len(back_errors))]
    return data, rises, periods, segments


def test_reference_edges_at_another_reference():
    rises, periods, stop = reference_edges([(1.0, 2), (1.005, 2)], nominal=1 / 87.5e6)
    assert periods == pytest.approx([1 / 87.5e6] * 2 + [1.005 / 87.5e6] * 2)
    assert stop == pytest.approx(rises[-1] + periods[-1])


def test_short_analysis_at_the_low_end_of_the_range():
    period = 1 / 62.5e6
    steps = decaying(3 * PS, -80 * PS, 0.75, cycles=14)
    backs = decaying(3 * PS, 86 * PS, 0.75, cycles=14)
    data, rises, periods, segments = short_trace(-10 * PS, steps, backs, nominal=period)
    result = analyse_short(data, rises, periods, 1.8, segments, rises[4] + period / 2)
    assert result["step_errors"][0] == pytest.approx(-80 * PS, abs=0.5 * PS)
    assert result["hold_error"] == pytest.approx(-10 * PS, abs=0.5 * PS)
    assert result["final"] == pytest.approx(3 * PS, abs=0.05 * PS)


def test_short_analysis_reads_both_steps_and_cancels_their_tails():
    # 3 ps of offset; each step leaves a tail of opposite sign at the end of its record
    steps = decaying(3 * PS, -60 * PS, 0.75, cycles=14)
    backs = decaying(3 * PS, 66 * PS, 0.75, cycles=14)
    data, rises, periods, segments = short_trace(20 * PS, steps, backs)
    result = analyse_short(data, rises, periods, 1.8, segments, rises[4] + NOMINAL_PERIOD / 2)
    assert result["step_errors"][0] == pytest.approx(-60 * PS, abs=0.5 * PS)
    assert result["back_errors"][0] == pytest.approx(66 * PS, abs=0.5 * PS)
    assert result["step_errors"][-1] < 2.5 * PS
    assert result["final"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert result["wander"] < 0.1 * PS
    assert result["hold_error"] == pytest.approx(20 * PS, abs=0.5 * PS)
    assert result["ratio"] == pytest.approx(0.75, abs=0.01)
    assert result["records"][1]["ratio"] == pytest.approx(0.75, abs=0.01)
    assert result["records"][0]["final"] == pytest.approx(3 * PS, abs=0.1 * PS)
    assert result["right_share"] == 1.0
    assert result["count_ok"]
    assert result["power"] == pytest.approx(3.6e-3)


# the model on the short run's stimulus

from kuntap import model  # noqa: E402
from kuntap.loop import HOLD_OPEN, STEP, model_short_errors  # noqa: E402
from tests.test_model import synthetic  # noqa: E402


def test_model_errors_start_at_the_first_stepped_cycle():
    parameters = model.parameters_from_dict(synthetic())
    errors = model_short_errors(parameters, 3, 8, [(1.0, HOLD_OPEN + 3), (1.0 + STEP, 14)])
    assert len(errors) == 14
    # P8 early by the step, in the transistors' sign, before any correction
    assert errors[0] == pytest.approx(-STEP * NOMINAL_PERIOD, abs=2e-12)
    assert abs(errors[-1]) < 0.1 * abs(errors[0])


def test_model_errors_follow_the_reference():
    parameters = model.parameters_from_dict(synthetic())
    period = 1 / 62.5e6
    errors = model_short_errors(parameters, 3, 8, [(1.0, HOLD_OPEN + 3), (1.0 + STEP, 14)], period)
    # the step is 0.5 % of this reference's period, 80 ps, not 67
    assert errors[0] == pytest.approx(-STEP * period, abs=2e-12)


def test_model_errors_decay_as_from_lock():
    parameters = model.parameters_from_dict(synthetic())
    segments = [(1.0, HOLD_OPEN + 3), (1.0 + STEP, 20)]
    errors = model_short_errors(parameters, 3, 8, segments)
    locked = -np.asarray(model.step_response(parameters, 3, 8, before=200, after=20))[200:]
    assert errors == pytest.approx(locked, abs=0.5e-12)


def test_pump_enabled_from_the_start_without_a_hold():
    corner = SimpleNamespace(name="tt", vdd=1.8)
    rises, periods, stop = reference_edges([(1.0, 3)])
    text = loop_stimulus(corner, {"standby": 0}, 0.8, rises, periods, None, stop, 33e-12)
    assert "vset_pump_en set_pump_en 0 1.8\n" in text


def test_full_deck_reads_only_files_of_the_run_folder():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "loop" / "full.sp").read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == ["header.spice", "cells.spice", "macro.spice", "kit_cells.spice", "stimulus.spice"]
    assert "wrdata loop.dat" in deck


def test_control_pins_spell_band_and_trim_lsb_first():
    pins = loop.control_pins(5, 10, pump_en=1)
    assert [pins[f"b{k}"] for k in range(3)] == [1, 0, 1]
    assert [pins[f"t{k}"] for k in range(4)] == [0, 1, 0, 1]
    assert pins["standby"] == 0 and pins["preset"] == 0 and pins["pump_en"] == 1
