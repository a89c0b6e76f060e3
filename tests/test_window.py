import numpy as np
import pytest

from kuntap.window import judge_recovery


def reads(flags, window, start, step):
    n = len(flags)
    under = [f == "U" for f in flags]
    over = [f == "O" for f in flags]
    vctrl = start + step * np.arange(n)
    return under, over, window, vctrl


def test_slow_line_reaching_the_window():
    flags = ["O"] * 5 + ["-"] * 15
    window = [False] * 5 + [True] * 15
    under, over, window, vctrl = reads(flags, window, 0.1, 4e-3)
    right, first, slope = judge_recovery(under, over, window, vctrl, slow=True)
    assert right and first == 5
    assert slope == pytest.approx(4e-3)


def test_slow_line_with_the_wrong_flag():
    under, over, window, vctrl = reads(["U"] * 8, [False] * 8, 0.1, 4e-3)
    assert not judge_recovery(under, over, window, vctrl, slow=True)[0]


def test_fast_line_still_recovering():
    under, over, window, vctrl = reads(["U"] * 8, [False] * 8, 1.8, -4e-3)
    right, first, slope = judge_recovery(under, over, window, vctrl, slow=False)
    assert right and first is None
    assert slope == pytest.approx(-4e-3)


def test_fast_line_moving_the_wrong_way():
    under, over, window, vctrl = reads(["U"] * 8, [False] * 8, 1.0, 4e-3)
    assert not judge_recovery(under, over, window, vctrl, slow=False)[0]


def test_flag_after_the_window_fails():
    flags = ["O"] * 4 + ["-"] * 11 + ["U"]
    window = [False] * 4 + [True] * 12
    under, over, window, vctrl = reads(flags, window, 0.1, 4e-3)
    assert not judge_recovery(under, over, window, vctrl, slow=True)[0]


def test_unequal_reads_fail():
    with pytest.raises(ValueError):
        judge_recovery([True] * 5, [False] * 5, [False] * 4, np.zeros(5), slow=False)


def test_window_from_the_first_read_fails():
    with pytest.raises(ValueError):
        judge_recovery([False] * 6, [False] * 6, [True] * 6, np.zeros(6), slow=True)


def test_late_window_is_judged_on_its_own_tail():
    flags = ["U"] * 18 + ["-"] * 4
    window = [False] * 18 + [True] * 4
    under, over, window, vctrl = reads(flags, window, 1.8, -4e-3)
    right, first, _ = judge_recovery(under, over, window, vctrl, slow=False)
    assert right and first == 18
