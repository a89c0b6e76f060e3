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
