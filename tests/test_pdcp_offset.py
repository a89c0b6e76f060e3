import numpy as np
import pytest

from kuntap import line, pdcp_offset, spice

T = line.PERIOD
VDD = 1.8
STEP = 2e-12
EDGE = 60e-12


def ramp(t, edges, vdd=VDD):
    """A clock that rises over EDGE at each edge and falls half a period later."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, np.clip((t - edge) / EDGE, 0, 1) * np.clip((edge + T / 2 - t) / EDGE + 1, 0, 1))
    return v * vdd


def waves(offset, kpd=42e-6, delay0=80e-12, delay8=80e-12, drop_p8=None):
    """Bench data whose charge a cycle is kpd times (pin error - offset), one pulse a cycle."""
    rises, errors, _ = pdcp_offset.schedule()
    t = np.arange(0, rises[-1] + 1.5 * T, STEP)
    p0 = rises + delay0
    p8 = rises + errors + delay8
    current = np.zeros_like(t)
    for p0_edge, p8_edge in zip(p0, p8):
        charge = kpd * ((p8_edge - p0_edge) - offset)
        start = p0_edge + 1e-9
        current[(t >= start) & (t < start + 1e-9)] = charge / 1e-9
    if drop_p8 is not None:
        p8 = np.delete(p8, drop_p8)
    return {"time": t, "i(vhold)": current, "v(mon0)": ramp(t, p0), "v(mon8)": ramp(t, p8)}, rises


def read(data, rises):
    return pdcp_offset.read_offset(data, rises, pdcp_offset.schedule()[2], VDD)


# known answers

@pytest.mark.parametrize("offset", [5e-12, -7e-12])
def test_offset_and_slope_of_a_known_transfer(offset):
    result = read(*waves(offset, kpd=42e-6))
    assert result["offset"] == pytest.approx(offset, abs=0.2e-12)
    assert result["kpd"] == pytest.approx(42e-6, rel=0.02)


def test_a_driver_delay_difference_is_not_offset():
    result = read(*waves(5e-12, delay0=80e-12, delay8=83e-12))
    assert result["offset"] == pytest.approx(5e-12, abs=0.2e-12)
    assert result["errors"][0] == pytest.approx(3e-12, abs=0.1e-12)


def test_errors_read_at_the_pins():
    result = read(*waves(0.0))
    assert np.allclose(result["errors"], [0, 25e-12], atol=0.1e-12)
    assert result["charges"][1] == pytest.approx(42e-6 * 25e-12, rel=0.01)


# schedule

def test_zero_read_after_the_settling_cycles_then_the_error_after_its_hold():
    rises, errors, reads = pdcp_offset.schedule()
    assert reads == [line.PD_SETTLE_CYCLES - 1, line.PD_SETTLE_CYCLES + line.PD_CYCLES - 1]
    assert np.all(errors[:line.PD_SETTLE_CYCLES] == 0)
    assert errors[reads[1]] == pytest.approx(25e-12)
    assert len(rises) == reads[-1] + 1


def test_the_deck_stops_after_the_last_cycle_read():
    deck = "* title\n.param supply=1.8\n.csparam tstop=2.000000e-07\n.end\n"
    assert ".csparam tstop=1.500000e-07\n" in pdcp_offset.shortened(deck, 150e-9)
    with pytest.raises(spice.SimulationError):
        pdcp_offset.shortened(deck.replace("tstop", "tend"), 150e-9)


# inputs that must fail

def test_a_missing_vector_fails():
    data, rises = waves(5e-12)
    del data["v(mon8)"]
    with pytest.raises(ValueError, match="mon8"):
        read(data, rises)


def test_a_missing_edge_fails():
    with pytest.raises(ValueError, match="P8 edges"):
        read(*waves(5e-12, drop_p8=11))
    with pytest.raises(ValueError, match="P8 edges"):
        read(*waves(5e-12, drop_p8=9))


def test_a_short_run_fails():
    data, rises = waves(5e-12)
    keep = data["time"] < rises[-1]
    with pytest.raises(ValueError, match="cover"):
        read({name: values[keep] for name, values in data.items()}, rises)


def test_a_falling_transfer_fails():
    with pytest.raises(ValueError, match="falls"):
        read(*waves(5e-12, kpd=-42e-6))


# settings and cells

def test_the_corner_code_and_level_by_default():
    assert pdcp_offset.settings("ss_hot") == (line.PD_TRIM["ss_hot"], line.PD_VCTRL["ss_hot"])
    assert pdcp_offset.settings("tt", trim=3) == (3, line.PD_VCTRL["tt"])


def test_a_corner_without_a_calibrated_code_fails():
    with pytest.raises(ValueError, match="ff_hot"):
        pdcp_offset.settings("ff_hot")


def test_the_bias_is_added_only_where_the_netlist_lacks_it(tmp_path):
    alone = tmp_path / "alone.spice"
    alone.write_text(".subckt kt_pdcp a b\n.ends\n")
    both = tmp_path / "both.spice"
    both.write_text(".subckt kt_bias a b\n.ends\n.subckt kt_pdcp a b\n.ends\n")
    corner = spice.Corner("tt", VDD, 27, tmp_path / "h.spice", [alone], tmp_path, 1)
    assert pdcp_offset.with_bias(corner).cells == [alone, pdcp_offset.BIAS]
    corner = spice.Corner("tt", VDD, 27, tmp_path / "h.spice", [both], tmp_path, 1)
    assert pdcp_offset.with_bias(corner).cells == [both]
