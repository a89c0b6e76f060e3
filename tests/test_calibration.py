import json

import pytest

from kuntap import calibration, model

from test_model import CLOOP, T, synthetic

DEFAULTS = {"bias_cycles": 36, "preset_cycles": 28, "lock_cycles": 80, "lock_limit": 24,
            "loss_cycles": 4, "drain_cycles": 3, "mid_band": 3, "trim_start": 8}


@pytest.fixture
def parameters():
    return model.parameters_from_dict(synthetic())


def ramp_table():
    """Code rises with the count, so the chosen code shows the count it came from."""
    return [min(15, count // 8) for count in range(calibration.TABLE_LENGTH)]


# table file

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.memh"
    path.write_text("// count 0 first\n" + "\n".join(f"{code:x} // c" for code in ramp_table()) + "\n")
    assert calibration.read_table(path) == ramp_table()


@pytest.mark.parametrize("text", ["8\n" * 127, "8\n" * 127 + "10\n", "8\n" * 127 + "g\n"])
def test_short_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.memh"
    path.write_text(text)
    with pytest.raises(ValueError):
        calibration.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        calibration.read_table(tmp_path / "none.memh")


# controller source

def write_rtl(folder, trim_start="4'd8", lock="8'd80"):
    (folder / "kt_controller_regs.sv").write_text(
        "module r #(\n parameter logic [7:0] BIAS_CYCLES = 8'd36,\n parameter logic [7:0] PRESET_CYCLES = 8'd28,\n"
        f" parameter logic [7:0] LOCK_CYCLES = {lock}, // flag-free cycles\n"
        " parameter logic [7:0] LOCK_LIMIT = 8'h18\n) ();\nendmodule\n")
    (folder / "kt_controller.sv").write_text(
        f"module c #(parameter logic [3:0] TRIM_START = {trim_start}) ();\n"
        "localparam logic [7:0] LOSS_CYCLES = 8'd4;\nlocalparam logic [7:0] DRAIN_CYCLES = 8'd3;\n"
        "localparam logic [2:0] MID_BAND = 3'd3;\nendmodule\n")


def test_defaults_from_source(tmp_path):
    write_rtl(tmp_path)
    assert calibration.controller_defaults(tmp_path) == dict(DEFAULTS, lock_limit=24)


def test_defaults_of_the_project_rtl_are_read():
    values = calibration.controller_defaults()
    assert set(values) == set(DEFAULTS)


@pytest.mark.parametrize("changes", [{"trim_start": "4'dx"}, {"lock": ""}])
def test_garbled_or_missing_default_fails(tmp_path, changes):
    write_rtl(tmp_path, **changes)
    with pytest.raises(ValueError):
        calibration.controller_defaults(tmp_path)


# sequence

def test_cold_start_counts_to_the_under_threshold(parameters):
    start = calibration.cold_start(parameters, 75e6, ramp_table(), DEFAULTS)
    assert start.band == 3 and not start.cal_fail
    # vctrl must rise by ln(1/theta_under) over the line's slope of 1/(80 ns/V / T)
    rise = -T / 80e-9 * __import__("math").log(parameters.theta_under)
    expected = rise * CLOOP / (parameters.cal_current * T)
    # the synchronisers and the two-sample vunder add a few cycles
    assert expected < start.count < expected + 6
    assert start.trim == ramp_table()[start.count]
    assert start.loop_factor == pytest.approx(model.loop_factor(parameters, 3, start.trim))


def test_weak_calibration_current_runs_the_count_out(parameters):
    weak = model.parameters_from_dict(synthetic(cal_current_a=1e-9))
    start = calibration.cold_start(weak, 75e6, ramp_table(), DEFAULTS)
    assert start.cal_fail and start.count == calibration.COUNT_LIMIT
    assert start.trim == DEFAULTS["trim_start"]


def test_relock_is_bias_wait_preset_and_acquisition(parameters):
    seconds = calibration.relock_seconds(parameters, 3, 8, defaults=DEFAULTS)
    floor = (DEFAULTS["bias_cycles"] + DEFAULTS["preset_cycles"]) * T
    assert floor < seconds < 2e-6


def test_design_table_aims_at_the_target(parameters):
    table, typical = calibration.design_table([parameters], references=(75e6,), defaults=DEFAULTS)
    start = calibration.cold_start(parameters, 75e6, table, DEFAULTS)
    assert start.loop_factor == pytest.approx(calibration.TARGET_LOOP_FACTOR, rel=0.15)
    assert all(b >= a for a, b in zip(table[1:], table[2:])) or all(b <= a for a, b in zip(table[1:], table[2:]))
