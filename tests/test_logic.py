"""Figure reading of the logic bench."""

import pytest

from kuntap.logic import (CAL_TABLE, UNREACHABLE_CASES, band_delays, band_reach_hz, drift_target_hz,
                          every_band_reach_hz, miss_lines, parse_bench_log, parse_reset_log, read_misses,
                          read_table, unreachable_hz)
from kuntap.model import CORNERS, load_parameters



NEW_UNREACHABLE = [case for case in UNREACHABLE_CASES if not case.startswith("unreachable_")]
FLAGGED = "".join(f"check {case} band_fail pass\nflag {case} band_fail_idle=1\ncase {case} checks=1 failed=0\n"
                  for case in NEW_UNREACHABLE)

BENCH_LOG = f"""\
cases cold_lock_tt_75mhz unreachable_50mhz unreachable_100mhz {' '.join(NEW_UNREACHABLE)}
check cold_lock_tt_75mhz locks pass after 190 cycles, band 3
check cold_lock_tt_75mhz lock_model_error_under_100ps FAIL error 130.2 ps, vctrl 0.912 V
check cold_lock_tt_75mhz trim_from_calibration pass
case cold_lock_tt_75mhz checks=3 failed=1
check unreachable_50mhz band_fail pass band 7
check unreachable_50mhz sequencer_idle pass
flag unreachable_50mhz band_fail_idle=1
case unreachable_50mhz checks=2 failed=0
check unreachable_100mhz band_fail FAIL band 0
check unreachable_100mhz sequencer_idle FAIL
flag unreachable_100mhz band_fail_idle=0
case unreachable_100mhz checks=2 failed=2
{FLAGGED}"""

MISSES = {"unreachable_100mhz": "band 0 locks at ss_hot", "cold_lock_tt_75mhz": "error over the limit"}


def test_known_bench_log():
    figures = parse_bench_log(BENCH_LOG)
    assert (figures.failures, figures.band_fail_flagged) == (3, 0)
    assert figures.failed_checks["unreachable_100mhz"] == 2


def test_listed_misses_count_in_no_figure():
    figures = parse_bench_log(BENCH_LOG, MISSES)
    assert (figures.failures, figures.band_fail_flagged) == (0, 1)
    lines = miss_lines(figures, MISSES)
    assert lines == [
        "listed miss unreachable_100mhz: 2 failed checks, not counted (band 0 locks at ss_hot)",
        "listed miss cold_lock_tt_75mhz: 1 failed checks, not counted (error over the limit)",
    ]
    # a miss line must never read as a figure
    assert not any(" = " in line for line in lines)


def test_listed_case_that_passes_is_printed_so():
    figures = parse_bench_log(BENCH_LOG, {"unreachable_50mhz": "expected to lock"})
    assert miss_lines(figures, {"unreachable_50mhz": "expected to lock"}) == [
        "listed miss unreachable_50mhz passes now (expected to lock)"]


def test_band_fail_needs_every_counted_case():
    both = BENCH_LOG.replace("band_fail_idle=0", "band_fail_idle=1")
    assert parse_bench_log(both).band_fail_flagged == 1
    one_missing = "\n".join(line for line in both.splitlines() if "flag unreachable_50mhz" not in line)
    assert parse_bench_log(one_missing).band_fail_flagged == 0
    one_down = BENCH_LOG.replace(f"flag {NEW_UNREACHABLE[0]} band_fail_idle=1", f"flag {NEW_UNREACHABLE[0]} band_fail_idle=0")
    assert parse_bench_log(one_down, MISSES).band_fail_flagged == 0


def test_band_fail_cannot_pass_on_listed_cases_alone():
    every = {case: "listed for the test" for case in UNREACHABLE_CASES}
    assert parse_bench_log(BENCH_LOG.replace("band_fail_idle=0", "band_fail_idle=1"), every).band_fail_flagged == 0


def test_listed_miss_must_be_a_case():
    with pytest.raises(ValueError):
        parse_bench_log(BENCH_LOG, {"cold_lock_tt_80mhz": "no such case"})


@pytest.mark.parametrize(
    "garbled",
    [
        "",
        BENCH_LOG.replace("cases ", "case list "),
        # a case that never finished, as when the simulator dies
        "\n".join(BENCH_LOG.splitlines()[:-1]),
        # a result line that hides a failed check
        BENCH_LOG.replace("checks=3 failed=1", "checks=3 failed=0"),
        BENCH_LOG.replace("check cold_lock_tt_75mhz locks pass", "chek cold_lock_tt_75mhz locks pass"),
        BENCH_LOG.replace("band_fail_idle=1", "band_fail_idle=yes"),
        BENCH_LOG.replace("unreachable_100mhz", "unreachable_120mhz"),
        BENCH_LOG.replace(f" {NEW_UNREACHABLE[-1]}", "", 1),
    ],
)
def test_garbled_bench_log_fails(garbled):
    with pytest.raises(ValueError):
        parse_bench_log(garbled)


def test_reset_log():
    log = "VCD info: nothing\nreset test: 2 unknown outputs\nkt_controller_reset_tb.sv:101: $finish\n"
    assert parse_reset_log(log) == 2
    for garbled in ["", "reset test: two unknown outputs\n", log + log]:
        with pytest.raises(ValueError):
            parse_reset_log(garbled)


def test_committed_cal_table_reads():
    codes = read_table(CAL_TABLE)
    assert len(codes) == 256 and all(0 <= code <= 15 for code in codes)


def test_misses_list(tmp_path):
    listed = tmp_path / "misses.toml"
    listed.write_text('[[miss]]\ncase = "drift_out_of_band"\nreason = """the kept band  still\nlocks"""\n')
    assert read_misses(listed) == {"drift_out_of_band": "the kept band still locks"}
    listed.write_text("")
    assert read_misses(listed) == {}
    for garbled in [
        '[[miss]]\ncase = "drift_out_of_band"\n',
        '[[miss]]\ncase = "drift_out_of_band"\nreason = "fails"\n',
        '[[miss]]\ncase = "two words"\nreason = "a reason given here"\n',
        '[[miss]]\ncase = "a"\nreason = "error over 100 ps, failures = 3"\n',
        '[[miss]]\ncase = "a"\nreason = "a reason given here"\n[[miss]]\ncase = "a"\nreason = "a reason given here"\n',
        '[[miss]]\ncase = "a"\nreason = "a reason given here"\nuntil = "later"\n',
        '[other]\ncase = "a"\n',
        "[[miss]\n",
    ]:
        listed.write_text(garbled)
        with pytest.raises(ValueError):
            read_misses(listed)
    with pytest.raises(ValueError):
        read_misses(tmp_path / "absent.toml")


def test_committed_misses_have_reasons():
    misses = read_misses()
    assert {"unreachable_50mhz", "unreachable_100mhz", "drift_out_of_band"} <= set(misses)
    # the cases that stand for band_fail are never all listed
    assert not set(NEW_UNREACHABLE) & set(misses)


def test_reach_brackets_the_lock_of_every_corner():
    # every corner locks at 62.5 to 87.5 MHz, so some band must reach each of them
    for corner in CORNERS:
        parameters = load_parameters(corner)
        for hz in [62.5e6, 75e6, 87.5e6]:
            assert any(band_reach_hz(parameters, band)[0] < hz < band_reach_hz(parameters, band)[1]
                       for band in range(8))


def test_unreachable_references_lie_outside_every_band():
    lowest, highest = every_band_reach_hz()
    below, above = unreachable_hz("below"), unreachable_hz("above")
    assert below < lowest < highest < above
    for corner in CORNERS:
        parameters = load_parameters(corner)
        for band in range(8):
            shortest, longest = band_delays(parameters, band)
            # no vctrl between the range trips clears both window flags
            assert longest < parameters.theta_under / below
            assert shortest > parameters.theta_over / above
    with pytest.raises(ValueError):
        unreachable_hz("beside")


@pytest.mark.parametrize("corner", CORNERS)
def test_drift_target_leaves_the_band_for_another(corner):
    parameters = load_parameters(corner)
    for band in range(8):
        target = drift_target_hz(parameters, band)
        low, high = band_reach_hz(parameters, band)
        assert not low <= target <= high
        assert any(band_delays(parameters, other)[0] <= 1 / target <= band_delays(parameters, other)[1]
                   for other in range(8) if other != band)
