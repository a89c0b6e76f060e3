import numpy as np
import pytest

from kuntap import standby


def scan_text(value=1.8, skip=None, garble=None):
    rows = []
    for case in standby.PHASE_NAMES:
        for cell in range(10):
            for node in (f"xline.xc{cell}.s1", f"xline.xc{cell}.s2", f"xline.xc{cell}.s1b",
                         f"xline.xc{cell}.s2b", f"xline.p{cell}", f"mon{cell}"):
                if (case, node) == skip:
                    continue
                late = "nan(x)" if (case, node) == garble else f"{value}"
                rows.append(f"scan {case} {node} {value} {late}")
    return "ngspice banner\n" + "\n".join(rows) + "\n"


def test_scan_reads_every_node():
    scan = standby.read_scan(scan_text())
    assert len(scan["xp2"]) == 60
    assert scan["xp0"]["xline.xc3.s2"] == (1.8, 1.8)


def test_scan_missing_node_fails():
    with pytest.raises(standby.BenchError):
        standby.read_scan(scan_text(skip=("xp1", "xline.xc9.s1b")))


def test_scan_garbled_or_unread_fails():
    with pytest.raises(standby.BenchError):
        standby.read_scan(scan_text(garble=("xp3", "mon4")))
    with pytest.raises(standby.BenchError):
        standby.read_scan(scan_text(value=standby.NO_READ))


def test_mid_rail():
    values = {"a": 0.0, "b": 0.31, "c": 0.9, "d": 1.49, "e": 1.8, "f": 0.29}
    assert standby.mid_rail(values) == ["b", "c", "d"]


def test_settle_time_of_a_known_decay():
    period = standby.PERIOD
    t = np.linspace(0, 200 * period, 20001)
    # 100 uA decaying with 50 ns onto 10 uA: within 2 uA after 50 ns * ln(50) = 195.6 ns
    current = 10e-6 + 100e-6 * np.exp(-t / 50e-9)
    starts, means = standby.period_means(t, current, 0.0, 150 * period)
    settle = standby.settle_time(starts, means, np.full(len(means), 10e-6))
    assert len(means) == 150
    assert 195.6e-9 - period < settle < 195.6e-9 + period


def test_settle_time_never():
    starts = np.arange(10) * 1e-8
    means = np.full(10, 50e-6)
    assert standby.settle_time(starts, means, np.full(10, 10e-6)) is None


def test_period_means_need_the_whole_span():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(standby.BenchError):
        standby.period_means(t, np.zeros_like(t), 0.0, 2e-6)


def test_bias_cut_and_restart_of_known_traces():
    vdd = 1.8
    t = np.linspace(0, 1e-6, 100001)
    standby_pin = np.where((t > 100e-9) & (t < 600e-9), vdd, 0.0)
    # vbn at 0.6 V, cut 80 ns after standby with a 10 ns fall, back 150 ns after the release
    vbn = np.where(t < 180e-9, 0.6, 0.6 * np.exp(-(t - 180e-9) / 10e-9))
    vbn = np.where(t >= 750e-9, 0.6, vbn)
    vbp = vdd - vbn
    entry, cut = standby.bias_cut_delay(t, standby_pin, vbn, vdd, 50e-9)
    assert entry == pytest.approx(100e-9, abs=2e-11)
    assert cut == pytest.approx(80e-9 + 10e-9 * np.log(10), abs=1e-10)
    release, restart = standby.restart_delay(t, standby_pin, vbp, vbn, vdd, 50e-9)
    assert release == pytest.approx(600e-9, abs=2e-11)
    assert restart == pytest.approx(150e-9, abs=2e-11)


def test_bias_not_running_fails():
    t = np.linspace(0, 1e-6, 1001)
    standby_pin = np.where(t > 100e-9, 1.8, 0.0)
    with pytest.raises(standby.BenchError):
        standby.bias_cut_delay(t, standby_pin, np.zeros_like(t), 1.8, 50e-9)


def test_restart_never():
    t = np.linspace(0, 1e-6, 1001)
    standby_pin = np.where((t > 100e-9) & (t < 600e-9), 1.8, 0.0)
    vbn = np.where(t < 150e-9, 0.6, 0.0)
    _, restart = standby.restart_delay(t, standby_pin, 1.8 - vbn, vbn, 1.8, 50e-9)
    assert restart is None
