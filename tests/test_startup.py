import numpy as np
import pytest

from kuntap import line, startup

ERROR = 100e-12
SETTLED = 6e-15
# 58 % in the first cycle, then a rise that enters 5 % at cycle 4 and stays
KNOWN = np.array([0.58, 0.80, 0.90, 0.94, 0.97, 1.02, 0.99, 1.0, 1.0, 1.0, 1.0, 1.0])


def test_shares_of_a_known_start():
    shares, settled = startup.start_shares(KNOWN * SETTLED, ERROR)
    assert settled == pytest.approx(SETTLED)
    assert shares == pytest.approx(KNOWN[:5])


def test_a_late_excursion_extends_the_list():
    charges = KNOWN.copy()
    charges[6] = 0.9
    shares, _ = startup.start_shares(charges * SETTLED, ERROR)
    assert len(shares) == 8
    assert shares[6] == pytest.approx(0.9)


def test_a_start_within_5_pct_at_once():
    shares, _ = startup.start_shares(np.full(8, SETTLED), ERROR)
    assert shares == pytest.approx([1.0])


def test_a_negative_error_gives_positive_shares():
    shares, settled = startup.start_shares(-KNOWN * SETTLED, -ERROR)
    assert settled == pytest.approx(-SETTLED)
    assert shares == pytest.approx(KNOWN[:5])


def test_charge_of_the_wrong_sign_fails():
    with pytest.raises(ValueError, match="against an error"):
        startup.start_shares(-KNOWN * SETTLED, ERROR)


def test_an_unsettled_tail_fails():
    charges = KNOWN.copy()
    charges[-2:] = [1.05, 1.1]
    with pytest.raises(ValueError, match="not settled"):
        startup.start_shares(charges * SETTLED, ERROR)


def test_too_few_or_garbled_cycles_fail():
    with pytest.raises(ValueError):
        startup.start_shares(np.full(4, SETTLED), ERROR)
    charges = KNOWN * SETTLED
    charges[3] = np.nan
    with pytest.raises(ValueError):
        startup.start_shares(charges, ERROR)


def test_cycle_charges_of_a_known_current():
    # 60 uA for 100 ps in each cycle: 6 fC, then 3 fC
    edges = startup.rises(4)
    t = np.arange(0, edges[-1] + line.PERIOD, 1e-12)
    current = np.zeros_like(t)
    for k, rise in enumerate(edges):
        current[(t >= rise + 1e-9) & (t < rise + 1.1e-9)] = 60e-6 if k < 2 else 30e-6
    charges = startup.cycle_charges(t, current, edges)
    assert charges == pytest.approx([6e-15, 6e-15, 3e-15, 3e-15], rel=0.02)


LOG = """t_start_pd_ns = 130.204
t_start_win_ns = 130.204
ib_pd_restart_ua = 10.1096
meas_failures = 0
"""


def test_restart_from_the_bias_log():
    restart, current = startup.restart_figures(LOG)
    assert restart == pytest.approx(130.204e-9)
    assert current == pytest.approx(10.1096e-6)


def test_a_failed_bias_measurement_fails():
    for log in [LOG.replace("meas_failures = 0", "meas_failures = 1"),
                LOG.replace("t_start_pd_ns = 130.204", "t_start_pd_ns = -1e9"),
                LOG.replace("t_start_pd_ns = 130.204\n", ""),
                LOG.replace("130.204\nt_start_win", "13O.2\nt_start_win"),
                LOG + "t_start_pd_ns = 99\n",
                ""]:
        with pytest.raises(ValueError):
            startup.restart_figures(log)


# fC a cycle after power-up at ff_hot, +100 ps, trim 8: the feedback slews from 0.24 V for 30 cycles
FF_HOT = np.array([7.964, 2.952, 3.103, 3.114, 3.113, 3.111, 3.110, 3.105, 3.100, 3.094, 3.082, 3.064,
                   3.043, 3.013, 2.975, 2.937, 2.898, 2.854, 2.819, 2.788, 2.761, 2.742, 2.726, 2.713,
                   2.705, 2.697, 2.692, 2.690, 2.686, 2.684, 2.684, 2.682, 2.680, 2.681, 2.679, 2.679])


# and after the standby exit, where it follows the same course seven cycles later
FF_HOT_EXIT = np.array([0, 0, 0, 6.392, 1.018, 1.751, 2.450, 2.836, 3.005, 3.072, 3.097, 3.107, 3.110,
                        3.108, 3.106, 3.101, 3.092, 3.082, 3.066, 3.042, 3.014, 2.978, 2.936, 2.899])


def drifting(cycles, standby):
    start = np.concatenate([FF_HOT_EXIT, FF_HOT[17:]]) if standby else FF_HOT
    return 1e-15 * np.concatenate([start, np.full(max(0, cycles - len(start)), 2.679)])[:cycles]


def start_data(charges, standby):
    edges = startup.rises(len(charges) + standby)[standby:]
    t = np.arange(0, edges[-1] + line.PERIOD, 2e-12)
    current = np.zeros_like(t)
    for q, rise in zip(charges, edges):
        current[(t >= rise + 1e-9) & (t < rise + 6e-9)] = q / 5e-9
    return {"time": t, "i(vhold)": current}


@pytest.fixture
def start_corner(tmp_path, monkeypatch):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setattr(startup.spice, "kit_cells", lambda names, destination: destination)
    from kuntap import spice
    return spice.Corner("ff_hot", 1.71, 125, header, [cells], tmp_path, 1)


def test_an_unsettled_start_is_read_again_over_twice_the_cycles(start_corner, monkeypatch):
    read = []

    def wrdata(path):
        read.append(path.name)
        count = int(path.stem.split("_n")[1]) if "_n" in path.stem else startup.CYCLES["_s1" in path.stem]
        standby = 1 if "_s1" in path.stem else 0
        return start_data(drifting(count, standby), standby)

    monkeypatch.setattr(startup, "read_wrdata", wrdata)
    result = startup.comparator(start_corner, 8, 0.772, simulate=False)
    assert read == ["startup_t8_e100_s0.dat", "startup_t8_e100_s0_n36.dat",
                    "startup_t8_e100_s1.dat", "startup_t8_e100_s1_n48.dat"]
    assert len(result["power_up"]["charges"]) == 36
    assert result["power_up"]["settled"] == pytest.approx(2.680e-15, rel=0.001)
    assert len(result["power_up"]["shares"]) == 20
    assert result["power_up"]["shares"][3] == pytest.approx(3.114 / 2.680, rel=0.001)


def test_a_start_that_never_settles_fails(start_corner, monkeypatch):
    def wrdata(path):
        count = int(path.stem.split("_n")[1]) if "_n" in path.stem else startup.CYCLES["_s1" in path.stem]
        return start_data(SETTLED * 1.03 ** np.arange(count), 1 if "_s1" in path.stem else 0)

    monkeypatch.setattr(startup, "read_wrdata", wrdata)
    with pytest.raises(ValueError, match="not settled"):
        startup.comparator(start_corner, 8, 0.772, simulate=False)


def test_a_settled_start_reads_its_first_run_only(start_corner, monkeypatch):
    read = []

    def wrdata(path):
        read.append(path.name)
        count = startup.CYCLES["_s1" in path.stem]
        return start_data(KNOWN[np.minimum(np.arange(count), len(KNOWN) - 1)] * SETTLED, 1 if "_s1" in path.stem else 0)

    monkeypatch.setattr(startup, "read_wrdata", wrdata)
    result = startup.comparator(start_corner, 8, 0.772, simulate=False)
    assert read == ["startup_t8_e100_s0.dat", "startup_t8_e100_s1.dat"]
    assert result["power_up"]["shares"] == pytest.approx(KNOWN[:5], rel=1e-3)


def test_a_committed_set_sets_the_cycles_of_both_cases():
    from kuntap import model
    lengths = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        raw = model.load_parameters(corner).raw
        lengths[corner] = startup.committed_cycles(raw["pd_startup_power_up"], raw["pd_startup_standby"])
    # ss_hot, the slowest corner, keeps the full cycles
    assert lengths["ss_hot"] == startup.CYCLES
    for cycles in lengths.values():
        assert all(count <= full for count, full in zip(cycles, startup.CYCLES))
    assert startup.committed_cycles([1.0] * 4, [1.0] * 17) == (10, 23)


def test_a_start_up_deck_ends_after_its_last_read(start_corner):
    import re
    text = startup.comparator_deck(start_corner, "kit.spice", 8, 0.79, 100, 1, 20, "startup")
    stop = float(re.search(r"^\.csparam tstop=(\S+)$", text, flags=re.MULTILINE).group(1))
    assert stop == pytest.approx(startup.rises(21)[-1] + line.PERIOD / 2 + 0.2e-9, rel=1e-6)
    assert ".options klu" in text.splitlines()[:2]
