import pytest

from kuntap import model_bench

from test_model import CLOOP, synthetic


def test_drift_of_a_set_against_itself_is_zero():
    assert model_bench.drift_pct(synthetic(), synthetic())[0] == 0


def test_drift_finds_the_largest_change():
    fresh = synthetic(c_loop_f=CLOOP * 1.05)
    fresh["line"]["delay_at_preset_s"][2] *= 1.02
    drift, where = model_bench.drift_pct(fresh, synthetic())
    assert drift == pytest.approx(5.0)
    assert where == "c_loop_f"


def test_a_line_point_read_otherwise_is_a_whole_drift():
    # a point that the committed set holds as a lower bound must not turn into a measured delay
    fresh = synthetic()
    fresh["line"]["measured"][0] = not fresh["line"]["measured"][0]
    drift, where = model_bench.drift_pct(fresh, synthetic())
    assert drift == pytest.approx(100.0)
    assert where == "line.measured"


def test_drift_of_a_missing_entry_fails():
    fresh = synthetic()
    del fresh["rail_response"]
    with pytest.raises(ValueError):
        model_bench.drift_pct(fresh, synthetic())


def test_lock_point_is_the_band_search_of_the_line():
    band, vctrl = model_bench.lock_point(synthetic())
    assert band == 3 and vctrl == pytest.approx(0.85, abs=1e-3)


def test_ends_are_printed_under_their_own_names():
    at = {"bandwidth_mhz": 2.0, "overshoot_pct": 0.0, "relock_us": 1.0, "cold_lock_us": 3.0,
          "loop_factor": 0.2}
    lines = model_bench.printed({62.5e6: dict(at, bandwidth_mhz=1.9), 75e6: at, 87.5e6: dict(at, loop_factor=0.21)})
    assert "bandwidth_ref_low_mhz = 1.900" in lines
    assert "loop_factor_ref_high = 0.210" in lines
    assert "bandwidth_mhz = 2.000" in lines


def test_the_comparator_deck_holds_the_pump_cycles():
    from kuntap import blocks, noise
    assert noise.PUMP_TRIM in model_bench.MEASURED_TRIMS
    assert 0 in blocks.PD_ERRORS and model_bench.PUMP_ERROR_PS in blocks.PD_ERRORS


def test_a_corner_without_a_committed_set_has_none():
    assert model_bench.committed_set("ss_cold") is None
    assert model_bench.committed_set("tt")["corner"] == "tt"
