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
