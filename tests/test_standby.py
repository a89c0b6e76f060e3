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


# CI bench

def test_pwl_holds_each_level_from_its_time():
    text = standby.pwl([(0.0, 0), (10e-9, 1), (20e-9, 1), (30e-9, 0)], 1.8, edge=1e-10)
    assert text == "0 0 1.000000e-08 0 1.010000e-08 1.8 3.000000e-08 1.8 3.010000e-08 0"


def test_bus_sources_never_repeat_a_time():
    plan = standby.controller_plan()
    for row in standby.bus_sources(plan, 1.8):
        values = row[row.index("pwl(") + 4:-1].split()
        times = [float(value) for value in values[0::2]]
        assert all(b > a for a, b in zip(times, times[1:])), row


def test_sample_bits():
    t = np.array([0.0, 1.0, 2.0])
    data = {"b0": np.array([0.0, 1.8, 1.8]), "b1": np.array([1.8, 0.0, 0.0]), "b2": np.array([0.0, 1.8, 1.8])}
    assert standby.sample_bits(t, data, ["b0", "b1", "b2"], 0.0, 0.9) == 2
    assert standby.sample_bits(t, data, ["b0", "b1", "b2"], 1.5, 0.9) == 5
    with pytest.raises(standby.BenchError):
        standby.sample_bits(t, data, ["b0", "b3"], 1.5, 0.9)


def test_phase_after_the_last_rise():
    period = standby.PERIOD
    rises = np.array([1, 2, 3]) * period
    assert standby.phase_after(rises, 3.25 * period) == pytest.approx(0.25)
    assert standby.phase_after(rises, 2.75 * period) == pytest.approx(0.75)
    with pytest.raises(standby.BenchError):
        standby.phase_after(rises, 0.5 * period)


def test_mean_current_over_whole_periods():
    period = standby.PERIOD
    t = np.linspace(0, 20 * period, 40001)
    # 3 uA with a 10 uA ripple at the reference: the ripple must average out
    current = 3e-6 + 10e-6 * np.sin(2 * np.pi * t / period)
    assert standby.mean_current(t, current, (2 * period, 10 * period)) == pytest.approx(3e-6, rel=1e-3)
    with pytest.raises(standby.BenchError):
        standby.mean_current(t, current, (2 * period, 30 * period))


def test_replay_keeps_the_edges():
    t = np.linspace(0, 100e-9, 1001)
    v = np.clip((t - 40e-9) / 1e-9, 0, 1) * 1.8
    words = standby.replay(t, v).split()
    times, values = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert len(times) < 20
    assert np.allclose(np.interp(t, times, values), v, atol=1e-3)


def copy_trace(level, period=standby.PERIOD):
    starts = np.arange(90) * period
    return 0.25, level, starts, np.full(90, level)


def controller_result(current=1e-6):
    return dict(entry=0.0, window=(80 * standby.PERIOD, 88 * standby.PERIOD), current=current, notes=[])


def quiet_scan():
    return {f"xline.xc{cell}.s1": (0.0, 0.0) for cell in range(10)}


def figure(figures, name):
    return float([row for row in figures if row.startswith(f"{name} = ")][0].split("=")[1])


def test_standby_figures_take_the_largest_copy_in_either_order():
    for levels in ([1e-6, 2.5e-6, 1.2e-6, 1.1e-6], [2.5e-6, 1e-6, 1.2e-6, 1.1e-6]):
        figures, _, failures = standby.standby_figures(
            controller_result(0.8e-6), [copy_trace(level) for level in levels], [quiet_scan()] * 4)
        assert figure(figures, "analog_ua") == pytest.approx(2.5)
        assert figure(figures, "controller_ua") == pytest.approx(0.8)
        assert figure(figures, "current_ua") == pytest.approx(3.3)
        assert failures == []


def test_standby_figures_fail_a_mid_rail_node_and_an_unsettled_copy():
    scans = [quiet_scan() for _ in range(4)]
    scans[2]["xline.xc4.s1"] = (0.0, 0.9)
    figures, _, failures = standby.standby_figures(
        controller_result(), [copy_trace(level) for level in (1e-6, 1e-6, 1e-6, 9e-6)], scans)
    assert figure(figures, f"copy2_mid_nodes_{standby.COPY_READS[1] * 1e9:.0f}ns") == 1
    assert figure(figures, "copy2_mid_nodes_100ns") == 0
    assert any("copy2 between" in row for row in failures)
    assert any("copy3: supply current" in row for row in failures)
    assert len(failures) == 2


def test_controller_checks_need_their_vectors():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(standby.BenchError):
        standby.controller_checks({"time": t, "v(ref_in0)": t * 0}, "", standby.controller_plan(), 1.8)
    with pytest.raises(standby.BenchError):
        standby.relock_figures({"time": t, "v(ref_in)": t * 0}, standby.relock_plan(), 1.8)


def test_correction_signs():
    errors = np.array([-300e-12, -150e-12, 5e-12, 60e-12])
    right = standby.correction_signs(errors, np.array([-2e-3, -1e-3, 4e-4]))
    # the 5 ps pair is under the floor and is not judged
    assert right.tolist() == [True, True]
    assert standby.correction_signs(errors, np.array([2e-3, -1e-3, 4e-4])).tolist() == [False, True]
    with pytest.raises(standby.BenchError):
        standby.correction_signs(np.array([5e-12, -3e-12]), np.array([1e-3]))
    with pytest.raises(standby.BenchError):
        standby.correction_signs(errors, np.array([1e-3]))


def replay_case(shift=0.0, scan_shift=0.0):
    starts = np.arange(20) * standby.PERIOD
    means = np.linspace(500e-6, 1e-6, 20)
    product = dict(trace=(0.0, 1e-6, starts, means), scan={"xline.xc1.s1": (0.02, 0.01), "mon1": (1.79, 1.8)})
    replayed = (0.0, 1e-6, starts, means + shift)
    scan = {"xline.xc1.s1": (0.02 + scan_shift, 0.0), "mon1": (1.79, 1.8)}
    return product, replayed, scan


def test_replay_figures_agree_and_disagree():
    figures, failures = standby.replay_figures(*replay_case())
    assert figure(figures, "replay_current_difference_ua") == 0
    assert failures == []
    # 30 uA in every period is 6 % of the 500 uA peak, over the 5 % allowed
    figures, failures = standby.replay_figures(*replay_case(shift=30e-6))
    assert figure(figures, "replay_current_difference_ua") == pytest.approx(30)
    assert len(failures) == 1
    figures, failures = standby.replay_figures(*replay_case(scan_shift=-0.1))
    assert figure(figures, "replay_scan_difference_v") == pytest.approx(0.1)
    assert len(failures) == 1
    product, replayed, scan = replay_case()
    product["scan"]["mon1"] = (0.7, 1.8)
    figures, failures = standby.replay_figures(product, replayed, {**scan, "mon1": (0.7, 1.8)})
    assert figure(figures, "copy0_product_mid_nodes_100ns") == 1
    assert len(failures) == 1
