import dataclasses
import re

import numpy as np
import pytest

from kuntap import blocks, noise, spice


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=1.8\n")
    cell = tmp_path / "kt_cell.spice"
    cell.write_text(".subckt kt_cell a\n.ends\n")
    work = tmp_path / "run"
    work.mkdir()
    return spice.Corner("tt", 1.8, 27, header, [cell], work, 1)


def included(text):
    return re.findall(r"^\.include (\S+)", text, flags=re.MULTILINE)


def test_stage_points_header_and_cells_at_the_corner(corner):
    blocks.stage(corner, "model/window")
    assert (corner.workdir / "header.spice").read_text() == f".include {corner.header.resolve()}\n"
    assert (corner.workdir / "cells.spice").read_text() == f".include {corner.cells[0].resolve()}\n"


def test_stage_leaves_signoff_files_in_place(corner):
    own = corner.workdir / "header.spice"
    own.write_text("* signoff's header\n")
    netlist = corner.workdir / "cells.spice"
    netlist.write_text("* signoff's netlist\n")
    signoff = dataclasses.replace(corner, header=own, cells=[netlist])
    blocks.stage(signoff, "model/window")
    assert own.read_text() == "* signoff's header\n"
    assert netlist.read_text() == "* signoff's netlist\n"


def test_stage_refuses_extra_cells_over_signoff_netlist(corner):
    netlist = corner.workdir / "cells.spice"
    netlist.write_text("* signoff's netlist\n")
    signoff = dataclasses.replace(corner, cells=[netlist])
    with pytest.raises(spice.SimulationError):
        blocks.stage(signoff, "noise/probe", extra=noise.LINE_CELLS)


@pytest.mark.parametrize("bench, tables", [
    ("model/preset", blocks.vctrl_tables),
    ("model/leak", blocks.vctrl_tables),
    ("model/window", blocks.window_tables),
])
def test_every_include_of_a_model_deck_is_written(corner, bench, tables):
    (corner.workdir / "kit_cells.spice").write_text("")
    text = blocks.stage(corner, bench, tables(corner))
    for name in included(text):
        assert (corner.workdir / name).is_file(), name


def test_window_schedule_crosses_both_thresholds():
    ratios, rises = blocks.window_schedule()
    assert ratios.min() < 8 / 9 < 8 / 7 < ratios.max()
    assert len(ratios) == len(rises)


def write_range(corner, rows):
    text = "vctrl high low\n" + "".join(f"{v} {h} {l}\n" for v, h, l in rows)
    (corner.workdir / "range.dat").write_text(text)


def bisection_rows(low_trip, high_trip, points):
    return [(v, 1.8 if v >= high_trip else 0.0, 0.0 if v >= low_trip else 1.8) for v in points]


def test_range_trips_from_bisection_points(corner):
    points = [0, 1.8, 0.9, 0.45, 0.22, 0.33, 0.39, 0.42, 0.43, 0.44, 0.9, 1.35, 1.12, 1.23, 1.29, 1.26, 1.24,
              1.25]
    write_range(corner, bisection_rows(0.45, 1.26, points))
    assert blocks.range_trips(corner) == {"range_low_v": 0.45, "range_high_v": 1.26}


def test_range_trips_fail_when_the_search_did_not_close(corner):
    write_range(corner, bisection_rows(0.45, 1.26, [0, 1.8, 0.9, 0.45, 0.22, 1.35, 1.12, 1.26]))
    with pytest.raises(spice.SimulationError):
        blocks.range_trips(corner)


def leak_wave(current):
    t = np.linspace(0, blocks.LEAK_STOP, 461)
    return {"time": t, "i(ehold_cal)": current(t)}


def test_cal_current_is_the_mean_while_awake():
    # 0.55 uA with a 20 nA ripple that averages out, and a start-up spike before the window
    wave = leak_wave(lambda t: 0.55e-6 + 20e-9 * np.sin(2 * np.pi * t / 10e-9) + 5e-6 * (t < 50e-9))
    assert blocks.cal_current(wave) == pytest.approx(0.55e-6, rel=0.01)


@pytest.mark.parametrize("current", [lambda t: -0.55e-6 + 0 * t, lambda t: 0 * t])
def test_cal_current_fails_unless_it_flows_into_vctrl(current):
    with pytest.raises(spice.SimulationError):
        blocks.cal_current(leak_wave(current))


def test_cal_current_fails_when_not_saved():
    wave = leak_wave(lambda t: 0.55e-6 + 0 * t)
    del wave["i(ehold_cal)"]
    with pytest.raises(spice.SimulationError):
        blocks.cal_current(wave)


def test_late_points_run_again_only_near_and_above_v_preset(corner, monkeypatch):
    points = [(3, "-0.080"), (3, "-0.030"), (0, "+0")]
    read = [(0.71, 19.7e-9, True, True), (0.76, 14.8e-9, True, True), (0.79, 7.6e-9, False, True)]
    monkeypatch.setattr(blocks.line, "read_schedule", lambda corner, name: (read, 0.79))
    asked = []

    def retry(corner, kit, points, name, results, simulate=True):
        asked.append([late for *_, late in results])
        return [(v, d, True, False) if late else (v, d, ok, False) for v, d, ok, late in results]

    monkeypatch.setattr(blocks.line, "retry_late", retry)
    rows, v_preset = blocks.read_points(corner, "kit.spice", points, "lines0")
    assert asked == [[False, True, True]]
    assert [ok for *_, ok in rows] == [False, True, True]
    assert v_preset == 0.79


def test_a_short_line_read_fails(corner, monkeypatch):
    monkeypatch.setattr(blocks.line, "read_schedule", lambda corner, name: ([(0.79, 7.6e-9, True, False)], 0.79))
    with pytest.raises(spice.SimulationError):
        blocks.read_points(corner, "kit.spice", [(0, "+0"), (1, "+0")], "lines1")


def test_comparator_codes_follow_one_another_in_one_schedule():
    rises, errors, firsts, reads = blocks.pdcp_schedule([0, 8, 15])
    part = len(blocks.PD_ERRORS) * blocks.line.PD_CYCLES
    assert len(rises) == blocks.line.PD_SETTLE_CYCLES + part + 2 * (blocks.PD_RESETTLE + part)
    assert firsts == [0, blocks.line.PD_SETTLE_CYCLES + part,
                      blocks.line.PD_SETTLE_CYCLES + blocks.PD_RESETTLE + 2 * part]
    # the first code reads the cycles of the line bench's own schedule
    assert reads[0] == blocks.line.pdcp_reads(blocks.PD_ERRORS)
    for trim, first, end in zip((0, 8, 15), firsts, firsts[1:] + [len(rises)]):
        assert first < reads[trim][0] and reads[trim][-1] < end
        assert list(errors[reads[trim]]) == pytest.approx(np.array(blocks.PD_ERRORS) * 1e-12)
        # each read follows a cycle at the same error
        assert list(errors[np.array(reads[trim]) - 1]) == list(errors[reads[trim]])


def test_comparator_deck_steps_the_code_and_ends_after_its_last_read(corner):
    text = blocks.pdcp_deck(corner, "kit.spice", [0, 8, 15], "pdcp")
    rises, _, firsts, _ = blocks.pdcp_schedule([0, 8, 15])
    assert text.splitlines()[1] == ".options klu"
    stop = float(re.search(r"^\.csparam tstop=(\S+)$", text, flags=re.MULTILINE).group(1))
    assert stop == pytest.approx(rises[-1] + blocks.PERIOD / 2 + blocks.END_MARGIN, rel=1e-6)
    # bit 3 of the codes 0, 8 and 15 is low, then high from the second part on
    step = rises[firsts[1]] - blocks.PERIOD / 2
    pwl = re.search(r"^vset_t3 set_t3 0 pwl\((.*)\)$", text, flags=re.MULTILINE).group(1).split()
    assert [float(x) for x in pwl[:6]] == pytest.approx([0, 0, step, 0, step + 100e-12, 1.8])
    assert len(pwl) == 6
    # bit 0 rises for code 15 only
    last = rises[firsts[2]] - blocks.PERIOD / 2
    pwl = re.search(r"^vset_t0 set_t0 0 pwl\((.*)\)$", text, flags=re.MULTILINE).group(1).split()
    assert [float(x) for x in pwl] == pytest.approx([0, 0, last, 0, last + 100e-12, 1.8])


def test_a_single_code_keeps_its_fixed_pins(corner):
    text = blocks.pdcp_deck(corner, "kit.spice", [8], "pdcp")
    assert "pwl" not in "".join(re.findall(r"^vset_t\d.*$", text, flags=re.MULTILINE))


def test_a_deck_without_a_stop_time_fails():
    with pytest.raises(spice.SimulationError):
        blocks.end_at("* deck\n.csparam tstep=1e-12\n", 1e-9, "deck")


@pytest.mark.parametrize("trips, starts", [(None, (-1, -1)), ({"range_low_v": 0.45, "range_high_v": 1.26}, (45, 126))])
def test_window_deck_ends_with_the_long_state_read_and_starts_the_range_search(corner, trips, starts):
    text = blocks.window_tables(corner, trips)[0][1]
    _, rises = blocks.window_schedule()
    stop = float(re.search(r"^\.csparam tstop=(\S+)$", text, flags=re.MULTILINE).group(1))
    assert stop == pytest.approx(rises[-2] + blocks.PERIOD, rel=1e-4)
    found = [int(re.search(rf"^\.csparam range_{key}_start=(\S+)$", text, flags=re.MULTILINE).group(1))
             for key in ("low", "high")]
    assert tuple(found) == starts
