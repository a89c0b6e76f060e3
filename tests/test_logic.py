"""Figure reading of the logic bench."""

import pytest

from kuntap.logic import parse_bench_log, parse_reset_log, read_trim_table

BENCH_LOG = """\
cases cold_lock_tt_75mhz unreachable_50mhz unreachable_100mhz
check cold_lock_tt_75mhz locks pass after 190 cycles, band 3
check cold_lock_tt_75mhz lock_model_error_under_100ps FAIL error 130.2 ps, vctrl 0.912 V
check cold_lock_tt_75mhz trim_from_table pass
case cold_lock_tt_75mhz checks=3 failed=1
check unreachable_50mhz band_fail pass band 7
check unreachable_50mhz sequencer_idle pass
flag unreachable_50mhz band_fail_idle=1
case unreachable_50mhz checks=2 failed=0
check unreachable_100mhz band_fail FAIL band 0
check unreachable_100mhz sequencer_idle FAIL
flag unreachable_100mhz band_fail_idle=0
case unreachable_100mhz checks=2 failed=2
"""


def test_known_bench_log():
    assert parse_bench_log(BENCH_LOG) == (3, 0)


def test_band_fail_needs_both_cases():
    both = BENCH_LOG.replace("band_fail_idle=0", "band_fail_idle=1")
    assert parse_bench_log(both)[1] == 1
    one_missing = "\n".join(line for line in both.splitlines() if "flag unreachable_50mhz" not in line)
    assert parse_bench_log(one_missing)[1] == 0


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


def test_trim_table(tmp_path):
    table = tmp_path / "table.memh"
    table.write_text("// trims\n3\n4 // band 1\n5\n6\n7\n8\n9\na\n")
    assert read_trim_table(table) == [3, 4, 5, 6, 7, 8, 9, 10]
    for garbled in ["8\n" * 7, "8\n" * 9, "8\n" * 7 + "10\n", "8\n" * 7 + "g\n"]:
        table.write_text(garbled)
        with pytest.raises(ValueError):
            read_trim_table(table)


def test_committed_trim_table_reads():
    assert len(read_trim_table()) == 8
