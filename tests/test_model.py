import json
import math

import numpy as np
import pytest

from kuntap import model

T = 1 / 75e6
KDL = 80e-9
KPD = 40e-6
CLOOP = 16e-12
V_PRESET = 0.85
# the edge in flight sees this share of a correction, the next edge all of it
SHARE = 0.75


def synthetic(**changes):
    """A set with an exponential line (K_dl = 80 ns/V at D = T) and a linear comparator: a = 0.2."""
    beta = KDL / T
    vctrl = [0.5, 0.77, V_PRESET, 0.93, 1.2]
    late = [-1e-9, -250e-12, -25e-12, 0.0, 25e-12, 250e-12, 1e-9]
    data = {
        "generated": "test",
        "corner": "tt",
        "v_preset_v": V_PRESET,
        "theta_under": 0.889,
        "theta_over": 1.143,
        "c_loop_f": CLOOP,
        "preset_tau_s": 30e-9,
        "leak_awake_a": 0.0,
        "leak_standby_a": 0.0,
        "recovery_sink_a": 5e-6,
        "recovery_source_a": 5e-6,
        "cal_current_a": 0.5e-6,
        "rail_response": [SHARE],
        "pd_startup_power_up": [1.0],
        "pd_startup_standby": [1.0],
        "bias_restart_s": 0.0,
        "range_low_v": 0.45,
        "range_high_v": 1.26,
        "line": {
            "shape_band": 3,
            "vctrl_v": vctrl,
            "delay_s": [T * math.exp(-beta * (v - V_PRESET)) for v in vctrl],
            "measured": [True] * len(vctrl),
            "delay_at_preset_s": [T * (0.7 + 0.1 * band) for band in range(8)],
        },
        "pdcp": {
            "vctrl_v": 0.85,
            "p8_late_s": late,
            "trims": [0, 8, 15],
            "charge_c": [[0.5 * KPD * e for e in late], [KPD * e for e in late], [1.3 * KPD * e for e in late]],
        },
    }
    data.update(changes)
    return data


@pytest.fixture
def parameters():
    return model.parameters_from_dict(synthetic())


# bandwidth

def closed_form_mhz(a, reference_hz):
    return math.acos(1 - a * a / (2 * (1 - a))) * reference_hz / (2 * math.pi) / 1e6


@pytest.mark.parametrize("a", [0.1, 0.15, 0.2, 0.25, 0.4])
def test_bandwidth_matches_closed_form(a):
    assert model.bandwidth_hz(a, 75e6) / 1e6 == pytest.approx(closed_form_mhz(a, 75e6), rel=1e-6)


def test_bandwidth_at_design_point():
    assert model.bandwidth_hz(0.2, 75e6) / 1e6 == pytest.approx(2.7, abs=0.05)


def test_loop_factor_of_synthetic_set(parameters):
    assert model.loop_factor(parameters, 3, 8) == pytest.approx(0.2, rel=1e-3)


# step response

def test_linear_loop_decays_geometrically(parameters):
    start = model.lock_vctrl(parameters, 3) + 1e-5
    errors = model.settle(parameters, 3, 8, start, np.full(40, T), response=(1.0,))
    # the flags hold the pump off for the first two samples
    ratios = errors[3:20] / errors[2:19]
    assert ratios == pytest.approx(np.full(17, 0.8), rel=1e-3)


def test_rail_share_gives_second_order_recursion(parameters):
    start = model.lock_vctrl(parameters, 3) + 1e-5
    share, a = SHARE, 0.2
    e = model.settle(parameters, 3, 8, start, np.full(40, T))
    predicted = (1 - a * share) * e[3:20] - a * (1 - share) * e[2:19]
    assert e[4:21] == pytest.approx(predicted, rel=2e-3)


def test_step_time_constant_of_linear_loop(parameters):
    tau = model.step_time_constant(parameters, 3, 8, response=(1.0,))
    assert tau == pytest.approx(-1 / math.log(0.8), rel=0.05)


# parameter sets

def test_made_up_corner_fails():
    with pytest.raises(ValueError):
        model.load_parameters("nokit")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PARAMETERS", tmp_path)
    with pytest.raises(ValueError):
        model.load_parameters("tt")


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PARAMETERS", tmp_path)
    (tmp_path / "tt.json").write_text('{"corner": "tt", "v_preset_v": ')
    with pytest.raises(ValueError):
        model.load_parameters("tt")


def test_file_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PARAMETERS", tmp_path)
    (tmp_path / "tt.json").write_text(json.dumps(synthetic()))
    assert model.load_parameters("tt").c_loop == CLOOP


@pytest.mark.parametrize("key", ["c_loop_f", "theta_over", "cal_current_a", "line", "pdcp"])
def test_missing_key_fails(key):
    data = synthetic()
    del data[key]
    with pytest.raises(ValueError):
        model.parameters_from_dict(data)


@pytest.mark.parametrize("changes", [
    {"c_loop_f": "16p"},
    {"preset_tau_s": -1e-9},
    {"theta_under": 1.1},
    {"recovery_sink_a": None},
    {"line": {"shape_band": 3, "vctrl_v": [0.5, 1.2], "delay_s": [1e-8], "measured": [True, True],
              "delay_at_preset_s": [1e-8] * 8}},
])
def test_garbled_value_fails(changes):
    with pytest.raises(ValueError):
        model.parameters_from_dict(synthetic(**changes))


# cycles

def dead_below(parameters_data, lowest):
    """The synthetic set with every point below `lowest` marked as passing no edge."""
    line = dict(parameters_data["line"])
    line["measured"] = [v >= lowest for v in line["vctrl_v"]]
    return dict(parameters_data, line=line)


def test_line_is_dead_below_its_lowest_measured_point():
    parameters = model.parameters_from_dict(dead_below(synthetic(), 0.77))
    assert math.isfinite(parameters.delay(0.77, 3))
    assert parameters.delay(0.769, 3) == math.inf
    assert parameters.delay(0.6, 3) == math.inf


def test_line_delay_is_held_below_the_table():
    parameters = model.parameters_from_dict(synthetic())
    assert parameters.delay(0.3, 3) == pytest.approx(parameters.delay(0.5, 3), rel=1e-12)


def flags_after(parameters, vctrl, band, cycles=4):
    loop = model.Loop(parameters, 75e6, vctrl)
    flags = [loop.cycle(band, 8, preset=False, pump_en=False, standby=False) for _ in range(cycles)]
    return flags


def test_slow_line_reads_vover(parameters):
    # band 7 at 0.6 V is far longer than a period
    flags = flags_after(parameters, 0.6, 7)
    assert flags[0] == (False, False)
    assert flags[-1] == (False, True)


def test_fast_line_reads_vunder(parameters):
    flags = flags_after(parameters, 1.1, 0)
    assert flags[-1] == (True, False)


def test_flags_clear_in_window(parameters):
    assert flags_after(parameters, V_PRESET, 3)[-1] == (False, False)


def long_periods(parameters, count):
    """Flags and vctrl move from lock, pump off, with `count` periods of 2T from cycle 3 on."""
    start = model.lock_vctrl(parameters, 3)
    loop = model.Loop(parameters, 75e6, start)
    flags = []
    for cycle in range(8):
        loop.reference_hz = 75e6 / 2 if 3 <= cycle < 3 + count else 75e6
        flags.append(loop.cycle(3, 8, preset=False, pump_en=False, standby=False))
    return flags, loop.vctrl - start


def test_lone_long_period_raises_no_flag(parameters):
    flags, moved = long_periods(parameters, 1)
    assert flags == [(False, False)] * 8
    assert moved == 0


def test_two_long_periods_raise_vunder_and_sink(parameters):
    flags, moved = long_periods(parameters, 2)
    assert flags == [(False, False)] * 4 + [(True, False)] + [(False, False)] * 3
    assert moved == pytest.approx(-5e-6 * T / CLOOP, rel=1e-9)


def test_preset_time_constant(parameters):
    loop = model.Loop(parameters, 75e6)
    k = 10
    for _ in range(k):
        loop.cycle(3, 8, preset=True, pump_en=False, standby=False)
    expected = V_PRESET * (1 - math.exp(-k * T / parameters.preset_tau))
    assert loop.vctrl == pytest.approx(expected, rel=1e-9)


def test_standby_drifts_by_leakage_only():
    parameters = model.parameters_from_dict(synthetic(leak_standby_a=1e-9))
    loop = model.Loop(parameters, 75e6, 0.9)
    for _ in range(100):
        assert loop.cycle(3, 8, preset=True, pump_en=True, standby=True) == (False, False)
    assert loop.vctrl == pytest.approx(0.9 + 1e-9 * 100 * T / CLOOP, rel=1e-12)


def test_band_search_picks_the_window(parameters):
    assert model.band_search(parameters) == 3
    assert model.band_search(parameters, reference_hz=1 / (1.25 * T)) in (5, 6)


def test_calibration_current_raises_vctrl(parameters):
    start = model.lock_vctrl(parameters, 3)
    idle, charged = model.Loop(parameters, 75e6, start), model.Loop(parameters, 75e6, start)
    for _ in range(3):
        idle.cycle(3, 8, False, False, False)
        charged.cycle(3, 8, False, False, False, cal=True)
    assert charged.vctrl - idle.vctrl == pytest.approx(3 * 0.5e-6 * T / CLOOP, rel=1e-6)


# start-up of the bias and the comparator

def pump_moves(parameters, cycles, start_vctrl):
    """vctrl move of each cycle with the pump on at a steady error, from a standby exit."""
    loop = model.Loop(parameters, 75e6, start_vctrl)
    loop.cycle(3, 8, False, False, True)
    moves, before = [], loop.vctrl
    for _ in range(cycles):
        loop.cycle(3, 8, False, True, False)
        moves.append(loop.vctrl - before)
        before = loop.vctrl
    return np.array(moves)


def test_comparator_follows_its_standby_start_up():
    start = model.lock_vctrl(model.parameters_from_dict(synthetic()), 3) + 2e-3
    settled = pump_moves(model.parameters_from_dict(synthetic()), 8, start)
    slow = model.parameters_from_dict(synthetic(pd_startup_standby=[0.0, 0.0, 0.0, 0.5]))
    moves = pump_moves(slow, 8, start)
    # The two valid samples come first, then the start-up shares. The first move of each run
    # starts from the same vctrl and history, so only the share differs.
    assert settled[2] != 0 and moves[2] == 0
    assert moves[3] == pytest.approx(0.5 * settled[2], rel=1e-6)


def test_nothing_acts_before_the_bias_restarts():
    late = model.parameters_from_dict(synthetic(bias_restart_s=5 * T))
    loop = model.Loop(late, 75e6, 0.5)
    loop.cycle(3, 8, True, False, True)
    for _ in range(5):
        loop.cycle(3, 8, True, False, False)
    assert loop.vctrl == pytest.approx(0.5)
    loop.cycle(3, 8, True, False, False)
    assert loop.vctrl > 0.5 + 0.1 * (V_PRESET - 0.5)


# trim law

WINDOW = """* test
.subckt kt_pdcp_window_ramp start done
Xfixed_1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit0_1 trim0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit1_1 trim1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit1_2 trim1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends kt_pdcp_window_ramp
"""


def test_trim_law_counts_the_drawn_units(tmp_path):
    path = tmp_path / "kt_pdcp.spice"
    path.write_text(WINDOW)
    assert model.trim_law(path) == (3, (1, 2, 0, 0))


def test_trim_law_without_a_window_fails(tmp_path):
    path = tmp_path / "kt_pdcp.spice"
    path.write_text(WINDOW.replace("kt_pdcp_window_ramp", "kt_pdcp_other"))
    with pytest.raises(ValueError):
        model.trim_law(path)


def test_unmeasured_code_scales_with_the_window(monkeypatch):
    data = synthetic()
    data["pdcp"] = dict(data["pdcp"], trims=[8, 15], charge_c=data["pdcp"]["charge_c"][1:])
    parameters = model.parameters_from_dict(data)
    monkeypatch.setitem(model._LAW, "law", (10, (2, 4, 8, 0)))
    # codes 8 and 15 are measured; 15 has 1.3 times the gain over 24 units against 10
    p = math.log(1.3) / math.log(24 / 10)
    assert parameters.kpd(12) == pytest.approx(KPD * (18 / 10) ** p, rel=1e-6)
    with pytest.raises(ValueError):
        parameters.kpd(3)


def test_a_set_of_another_corner_is_refused(tmp_path):
    path = tmp_path / "ff_hot.json"
    path.write_text(json.dumps(dict(synthetic(), corner="ss_cold")))
    with pytest.raises(ValueError, match="ss_cold"):
        model.read_parameters(path, "ff_hot")
    assert model.read_parameters(path, "ss_cold") is not None
    with pytest.raises(ValueError):
        model.read_parameters(tmp_path / "missing.json", "ff_hot")
