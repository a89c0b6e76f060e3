import numpy as np
import pytest

from kuntap import model, rails, spice

VDD = 1.8
T = rails.PERIOD
EDGE = 50e-12
LATENCY = 1.6e-9
# a line 20 ps short of the period, a 150 ps change, and cell 0 taking a tenth of it later
D_BEFORE = T - 20e-12
CHANGE = -150e-12
TRUE_SHARES = np.array([0.45, 0.93, 0.99, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
CELL0 = 0.1


def synthetic(shares=TRUE_SHARES, change=CHANGE, vctrl_step=3e-3, placed=LATENCY):
    """Monitor waveforms of a line whose delay follows known shares, and the pulse start."""
    launches = rails.IN_FLIGHT + len(shares) + 1
    delay = np.full(launches, D_BEFORE)
    delay[rails.IN_FLIGHT:rails.IN_FLIGHT + len(shares)] += change * shares
    delay[rails.IN_FLIGHT + len(shares):] += change
    # cell 0 of every launch after the one in flight is faster by CELL0 of the change
    p0 = 2.5e-9 + T * np.arange(launches)
    p0[rails.IN_FLIGHT + 1:] += CELL0 * change
    t = np.arange(0, p0[-1] + 1.3 * T, 5e-12)
    data = {"time": t}
    for tap in (0, 2, 4, 6, 8):
        wave = np.zeros_like(t)
        for start in p0 + tap / 8 * delay:
            wave = np.maximum(wave, np.clip(np.minimum(t - start, start + T / 2 - t) / EDGE + 0.5, 0, 1))
        data[f"v(mon{tap})"] = VDD * wave
    start = p0[rails.IN_FLIGHT - 1] + delay[rails.IN_FLIGHT - 1] + placed - rails.PULSE_WIDTH
    data["v(vctrl)"] = 0.787 + vctrl_step * (t > start + rails.PULSE_WIDTH / 2)
    return data, start, p0, delay


def test_shares_of_a_known_line():
    data, start, p0, delay = synthetic()
    result = rails.read_shares(data, VDD, start, LATENCY)
    assert result["delay_shares"] == pytest.approx(TRUE_SHARES, abs=2e-3)
    assert result["delay_change"] == pytest.approx(CHANGE, abs=0.5e-12)
    assert result["delay_before"] == pytest.approx(D_BEFORE, abs=0.5e-12)
    # the compared interval of the launch in flight loses the next launch's cell 0 change
    assert result["compared_shares"][0] == pytest.approx(TRUE_SHARES[0] - CELL0, abs=3e-3)
    assert result["compared_shares"][1] == pytest.approx(TRUE_SHARES[1], abs=3e-3)
    assert result["compared_shares"][0] < result["delay_shares"][0] - 0.05
    assert result["compared_shares"][-1] == pytest.approx(1, abs=2e-3)
    assert result["vctrl_step"] == pytest.approx(3e-3, rel=1e-3)
    assert result["placed"] == pytest.approx(LATENCY, abs=1e-12)


def test_half_the_change_is_not_the_whole():
    data, start, _, _ = synthetic(shares=TRUE_SHARES / 2 + 0.5 * (TRUE_SHARES >= 1))
    result = rails.read_shares(data, VDD, start, LATENCY)
    assert result["delay_shares"][0] == pytest.approx(0.225, abs=2e-3)


def test_a_line_that_lengthens_fails():
    data, start, _, _ = synthetic(change=-CHANGE)
    with pytest.raises(spice.SimulationError, match="moved the delay"):
        rails.read_shares(data, VDD, start, LATENCY)


def test_a_falling_vctrl_fails():
    data, start, _, _ = synthetic(vctrl_step=-3e-3)
    with pytest.raises(spice.SimulationError, match="moved it"):
        rails.read_shares(data, VDD, start, LATENCY)


def test_an_unsettled_line_fails():
    shares = TRUE_SHARES.copy()
    shares[-1] = 1.1
    data, start, _, _ = synthetic(shares=shares)
    with pytest.raises(spice.SimulationError, match="not settled"):
        rails.read_shares(data, VDD, start, LATENCY)


def test_a_misplaced_pulse_fails():
    data, start, _, _ = synthetic(placed=LATENCY + 0.2e-9)
    with pytest.raises(spice.SimulationError, match="after P8"):
        rails.read_shares(data, VDD, start, LATENCY)


def test_a_lost_edge_fails():
    data, start, p0, delay = synthetic()
    t = data["time"]
    lost = p0[rails.IN_FLIGHT + 2] + delay[rails.IN_FLIGHT + 2]
    data["v(mon8)"] = np.where(np.abs(t - lost - T / 4) < T / 3, 0.0, data["v(mon8)"])
    with pytest.raises(spice.SimulationError, match="did not pass"):
        rails.read_shares(data, VDD, start, LATENCY)


def test_a_missing_vector_fails():
    data, start, _, _ = synthetic()
    del data["v(vctrl)"]
    with pytest.raises(KeyError):
        rails.read_shares(data, VDD, start, LATENCY)


def test_pulse_start_from_the_log():
    assert rails.pulse_start("x\npulse_start = 5.74812E-08\n") == pytest.approx(5.74812e-8)
    for log in ["no line here\n", "pulse_start = nan-ish\n", "pulse_start = 1e-9\npulse_start = 2e-9\n",
                "pulse_start = -1.0\n"]:
        with pytest.raises(spice.SimulationError):
            rails.pulse_start(log)


def test_too_few_launches_fail():
    with pytest.raises(ValueError):
        rails.shares(np.ones(5), slice(0, 2), 3, 4)


def test_defaults_are_the_committed_lock_points():
    for corner, (band, vctrl) in rails.LOCK.items():
        parameters = model.load_parameters(corner)
        assert model.band_search(parameters) == band
        assert model.lock_vctrl(parameters, band) == pytest.approx(vctrl, abs=5e-4)


def test_an_unknown_corner_needs_its_settings():
    corner = spice.Corner("ff_hot", 1.89, 100, None, [], None, 1)
    with pytest.raises(ValueError, match="no lock point"):
        rails.settings(corner)
    assert rails.settings(corner, 5, 0.8) == (5, 0.8)
