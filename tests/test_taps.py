import numpy as np
import pytest

from kuntap import taps

T = taps.PERIOD
EIGHTH = T / 8


def edges_for(interior, cycles=4, lag=2.1e-9, monitor=20e-12, delay=None):
    """Rising edges of a line whose tap spacings are interior (seven of them), with the
    reference period T, and mon0 and mon8 from the same cells a buffer later."""
    offsets = np.concatenate([[0.0], np.cumsum(interior)])
    delay = T if delay is None else delay
    rises = taps.launches(cycles + 1)
    tap = [rises + lag + offset for offset in offsets]
    mon0 = rises + lag + monitor
    mon8 = mon0 + delay
    return tap, mon0, mon8, rises


def read(interior, cycles=(1, 2), **kwargs):
    tap, mon0, mon8, rises = edges_for(interior, **kwargs)
    table = taps.cycle_edges(tap, mon0, mon8, rises, cycles)
    return taps.spacings(table), taps.delays(table)


def test_known_spacings_and_error():
    interior = EIGHTH + np.array([-50, 10, 20, -30, 0, 5, 15]) * 1e-12
    spaced, delay = read(interior)
    expected = np.concatenate([interior, [T - interior.sum()]])
    assert spaced.shape == (2, 8)
    assert np.allclose(spaced, expected, atol=1e-15)
    assert np.allclose(delay, T, atol=1e-15)
    error, worst = taps.spacing_error(spaced.mean(axis=0))
    # tap1 - tap0 is 50 ps short, the wrap 30 ps long
    assert error == pytest.approx(50e-12 / EIGHTH * 100, rel=1e-9)
    assert error == pytest.approx(3.0, abs=1e-6)
    assert worst == 0


def test_worst_is_found_whichever_side_and_place():
    # a long wrap beats a short interior spacing
    interior = EIGHTH + np.array([-20, 0, 0, 0, 0, 0, -40]) * 1e-12
    error, worst = taps.spacing_error(read(interior)[0].mean(axis=0))
    assert worst == 7
    assert error == pytest.approx(60e-12 / EIGHTH * 100, rel=1e-9)

    # a long interior spacing beats a short wrap
    interior = EIGHTH + np.array([0, 0, 70, -30, 0, 0, 0]) * 1e-12
    error, worst = taps.spacing_error(read(interior)[0].mean(axis=0))
    assert worst == 2
    assert error == pytest.approx(70e-12 / EIGHTH * 100, rel=1e-9)


def test_scaling_to_lock_keeps_the_period_and_scales_the_offsets():
    interior = EIGHTH * 1.01 + np.array([-30, 0, 10, 0, 0, 20, 0]) * 1e-12
    delay = 1.01 * T
    spaced, delays = read(interior, delay=delay)
    locked = taps.at_lock(spaced, delays)
    assert np.allclose(locked[:, :7], interior / 1.01, atol=1e-16)
    assert np.allclose(locked.sum(axis=1), T, atol=1e-16)
    # at D = T nothing moves
    assert np.allclose(taps.at_lock(spaced, T), spaced, atol=1e-16)


def test_missing_edges_raise():
    interior = np.full(7, EIGHTH)
    tap, mon0, mon8, rises = edges_for(interior)
    tap[3] = np.delete(tap[3], 2)
    with pytest.raises(ValueError, match="tap3"):
        taps.cycle_edges(tap, mon0, mon8, rises, [1, 2])
    tap, mon0, mon8, rises = edges_for(interior)
    with pytest.raises(ValueError, match="mon8"):
        taps.cycle_edges(tap, mon0, mon8[:2], rises, [1, 2])
    with pytest.raises(ValueError, match="taps"):
        taps.cycle_edges(tap[:7], mon0, mon8, rises, [1, 2])


def test_too_few_cycles_raise():
    tap, mon0, mon8, rises = edges_for(np.full(7, EIGHTH), cycles=2)
    with pytest.raises(ValueError, match="no launch after it"):
        taps.cycle_edges(tap, mon0, mon8, rises, [1, 2])
    with pytest.raises(ValueError, match="next tap0"):
        taps.cycle_edges(tap, mon0, mon8, np.append(rises, rises[-1] + T), [1, 2])
    with pytest.raises(ValueError, match="no cycle"):
        taps.cycle_edges(tap, mon0, mon8, rises, [])


def test_garbled_tables_raise():
    spaced, delay = read(np.full(7, EIGHTH))
    with pytest.raises(ValueError):
        taps.spacings(np.zeros((2, 10)))
    table = taps.cycle_edges(*edges_for(np.full(7, EIGHTH))[:3], taps.launches(5), [1])
    swapped = table.copy()
    swapped[0, [3, 4]] = swapped[0, [4, 3]]
    with pytest.raises(ValueError, match="before"):
        taps.spacings(swapped)
    with pytest.raises(ValueError):
        taps.spacing_error(spaced[0][:7])
    with pytest.raises(ValueError):
        taps.at_lock(spaced, -T)


def test_control_block_nests_its_runs():
    text = taps.search_control("taps", 0.787, 4.38, taps.STEP)
    words = [row.split()[0] for row in text.splitlines() if row.strip()]
    assert words.count("if") == words.count("end")
    assert words.count("tran") == taps.LONG_RUNS + 1
    for run in range(1, taps.LONG_RUNS + 2):
        assert f"wrdata taps_{run}.dat" in text


def test_pulse_loads_copy_the_dummy_and_refuse_without_it():
    text = ("Xpd0na vss pb0_dummy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
            "Xpd0p vdd pb0_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15\n"
            "Xpd9na vss pb9_dummy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n")
    loads = taps.pulse_loads(text)
    assert len(loads) == 16
    assert loads[0] == "Xpulse1_pd0na 0 pb1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"
    assert loads[-1] == "Xpulse8_pd0p vdd pb8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15"
    with pytest.raises(taps.spice.SimulationError):
        taps.pulse_loads(text.replace("pb0_dummy", "pb0"))
