import numpy as np
import pytest

from kuntap import line, spice

T = line.PERIOD


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=1.8\n")
    cells = [tmp_path / "cells.spice"]
    cells[0].write_text("* cells\n")
    return spice.Corner("tt", 1.8, 27, header, cells, tmp_path, 1)


# schedule

def table_points():
    return line.level_points(range(8), line.TABLE_LEVELS)


def test_every_read_edge_leaves_before_the_next_change():
    rows, stop = line.line_schedule(table_points())
    for row, following in zip(rows, rows[1:]):
        assert row["exit"] + line.EXIT_MARGIN <= following["change"] + 1e-15
        assert following["launch"] > row["launch"]
    assert stop >= rows[-1]["exit"]


def test_a_vctrl_step_gets_the_longer_settling_time():
    rows, _ = line.line_schedule(table_points())
    for before, row in zip(rows, rows[1:]):
        settle = line.LEVEL_SETTLE if row["level"] != before["level"] else line.BAND_SETTLE
        assert row["launch"] - row["change"] >= settle


def test_the_first_point_reads_a_warm_line():
    rows, _ = line.line_schedule([(3, "+0")])
    assert rows[0]["launch_index"] == line.WARM_LAUNCHES


def test_faster_bands_get_shorter_bounds():
    bounds = [line.point_bound(point) for point in line.level_points(range(8), [("+0", 2.0)])]
    assert np.all(np.diff(bounds) > 0)
    assert bounds[-1] == pytest.approx(2.0 * T)


def test_point_levels():
    assert line.point_level((0, "-0.08")) == (1, -0.08)
    assert line.point_level((0, 1.2)) == (0, 1.2)


def test_the_deck_carries_its_read_lines(corner):
    points = line.level_points([2, 5], line.GAIN_LEVELS)
    text = line.points_text(corner, corner.workdir / "kit.spice", points, "gain")
    (corner.workdir / "gain.sp").write_text(text)
    rows = line.read_rows(corner, "gain")
    expected, _ = line.line_schedule(points)
    assert [row["band"] for row in rows] == [2, 5, 2, 5]
    assert [row["launch"] for row in rows] == pytest.approx([row["launch"] for row in expected])
    assert "gain.dat" in text and "line.dat" not in text


def test_band_pins_step_at_the_change(corner):
    rows, stop = line.line_schedule([(0, "+0"), (7, "+0")])
    table = line.schedule_table(corner, rows, stop)
    band2 = next(text for text in table.split("\nv") if text.startswith("band2"))
    assert f"{rows[1]['change']:.6e} 0" in band2
    assert f"{rows[1]['change'] + line.BAND_RAMP:.6e} 1.8" in band2


# plain decks

@pytest.mark.parametrize("deck, tables", [("line", ["schedule.spice"]), ("window", ["clocks.spice"]),
                                          ("pdcp", ["clocks.spice"])])
def test_plain_decks_resolve_every_include(corner, deck, tables):
    text = line.plain_deck(corner, deck, "run7", {table: "* table\n" for table in tables}, "kit.spice")
    includes = [text.split()[1] for text in text.splitlines() if text.lower().startswith(".include")]
    assert str(corner.header) in includes and "kit.spice" in includes
    assert not any(name.endswith(("header.spice", "cells.spice", "schedule.spice", "clocks.spice"))
                   and "/" not in name for name in includes)
    assert f"wrdata run7.dat" in text


def test_a_solver_follows_the_header(corner):
    text = line.points_text(corner, "kit.spice", [(3, "+0")], "reach", "klu")
    assert f".include {corner.header}\n.options klu\n" in text
    assert ".options klu" not in line.points_text(corner, "kit.spice", [(3, "+0")], "bands")


def test_a_missing_include_fails(corner):
    with pytest.raises(spice.SimulationError):
        line.plain_deck(corner, "line", "x", {"nothing.spice": ""}, "kit.spice")


def test_window_deck_keeps_what_the_model_edits(corner):
    rises = 2e-9 + T * np.arange(4)
    text = line.window_deck(corner, "kit.spice", rises, np.full(4, T), "window")
    assert text.count("v(vunder) v(vover) v(pwin)") == 2
    assert "\nvhold vctrl 0 0.85\n" in text


def test_pdcp_deck_names_its_held_vctrl(corner):
    rises, errors = line.pdcp_schedule([0, 100])
    text = line.pdcp_deck(corner, "kit.spice", rises, rises + errors, "p", 8, 0.79, ["v(xpdcp.feedback)"])
    assert "\nvhold vctrl 0 0.79\n" in text
    assert text.count("i(vhold) v(mon0) v(mon8) v(xpdcp.feedback)") == 2


# reading edges

def square(t, rises, vdd=1.8):
    high = np.zeros_like(t)
    for rise in rises:
        high[(t >= rise) & (t < rise + T / 2)] = vdd
    return high


def line_data(delay, launches, lost=()):
    t = np.arange(0, 12 * T, 10e-12)
    data = {"time": t}
    for tap in (0, 2, 4, 6, 8):
        rises = [launch + 1e-9 + tap * delay / 8 for k, launch in enumerate(launches)
                 if not (tap > 4 and k in lost)]
        data[f"v(mon{tap})"] = square(t, rises)
    return data


def test_an_edge_is_followed_through_the_line():
    launches = line.REFERENCE_START + T * np.arange(6)
    data = line_data(1.4 * T, launches)
    p0, p8 = line.edge_through(data, launches[2], 1.8, data["time"][-1])
    assert p8 - p0 == pytest.approx(1.4 * T, abs=20e-12)


def test_a_lost_edge_is_not_counted():
    launches = line.REFERENCE_START + T * np.arange(6)
    data = line_data(1.4 * T, launches, lost=[2])
    p0, p8 = line.edge_through(data, launches[2], 1.8, data["time"][-1])
    assert p0 is not None and p8 is None


def test_a_line_too_slow_for_cell_0_reads_a_lower_bound(corner):
    points = [(7, 0.5)]
    text = line.points_text(corner, "kit.spice", points, "slow")
    (corner.workdir / "slow.sp").write_text(text)
    t = np.arange(0, 6 * T, 10e-12)
    flat = np.zeros_like(t)
    columns = {"time": t, **{f"v(mon{tap})": flat for tap in (0, 2, 4, 6, 8)},
               "v(vctrl)": flat + 0.5, "v(v_preset)": flat + 0.8}
    (corner.workdir / "slow.dat").write_text(
        " ".join(columns) + "\n" + "\n".join(" ".join(f"{column[i]:.12e}" for column in columns.values())
                                             for i in range(len(t))) + "\n")
    results, v_preset = line.read_schedule(corner, "slow")
    vctrl, delay, measured, late = results[0]
    assert not measured and not late and delay > 0
    assert v_preset == pytest.approx(0.8)



def one_point_run(corner, name, points, delay, stop_after, lost=False):
    """A run of one point whose read edge takes delay through the line, ending stop_after its launch."""
    (corner.workdir / f"{name}.sp").write_text(line.points_text(corner, "kit.spice", points, name))
    launch = line.read_rows(corner, name)[0]["launch"]
    stop = launch + stop_after
    launches = line.REFERENCE_START + T * np.arange(int(stop / T) + 1)
    t = np.arange(0, stop, 10e-12)
    columns = {"time": t}
    for tap in (0, 2, 4, 6, 8):
        rises = [k + 1e-9 + tap * delay / 8 for k in launches
                 if not (lost and tap > 4 and abs(k - launch) < T / 2)]
        columns[f"v(mon{tap})"] = square(t, rises)
    columns["v(vctrl)"] = t * 0 + 0.8
    columns["v(v_preset)"] = t * 0 + 0.8
    (corner.workdir / f"{name}.dat").write_text(
        " ".join(columns) + "\n" + "\n".join(" ".join(f"{column[i]:.12e}" for column in columns.values())
                                             for i in range(len(t))) + "\n")
    return launch


def test_an_edge_still_in_the_line_at_the_end_is_late(corner):
    one_point_run(corner, "cut", [(0, "+0")], 1.2 * T, 1e-9 + 0.9 * 1.2 * T)
    vctrl, delay, measured, late = line.read_schedule(corner, "cut")[0][0]
    assert late and not measured


def test_an_edge_lost_in_the_middle_of_a_run_is_not_late(corner):
    one_point_run(corner, "lost", [(0, "+0")], 1.2 * T, 6 * T, lost=True)
    vctrl, delay, measured, late = line.read_schedule(corner, "lost")[0][0]
    assert not late and not measured


def test_a_late_point_is_run_again_with_twice_its_bound(corner, monkeypatch):
    points = [(0, "+0")]
    one_point_run(corner, "slow", points, 1.2 * T, 1e-9 + 0.9 * 1.2 * T)
    results, _ = line.read_schedule(corner, "slow")
    asked = []

    def run(text, workdir, name):
        asked.append(text)
        retried = [(band, level, bound) for (band, level), bound in
                   zip(points, [2 * line.point_bound(points[0])])]
        one_point_run(corner, name, retried, 1.2 * T, 6 * T)

    monkeypatch.setattr(spice, "run", run)
    vctrl, delay, measured, late = line.retry_late(corner, "kit.spice", points, "slow", results)[0]
    assert len(asked) == 1
    assert asked[0] == line.points_text(corner, "kit.spice", [(0, "+0", 2 * line.point_bound(points[0]))],
                                        "slow_retry1")
    assert measured and not late
    assert delay == pytest.approx(1.2 * T, abs=20e-12)


def test_a_missing_retry_run_fails(corner):
    points = [(0, "+0")]
    one_point_run(corner, "alone", points, 1.2 * T, 1e-9 + 0.9 * 1.2 * T)
    results, _ = line.read_schedule(corner, "alone")
    with pytest.raises((OSError, ValueError, spice.SimulationError)):
        line.retry_late(corner, "kit.spice", points, "alone", results, simulate=False)

# window thresholds

def search(corner, monkeypatch, theta_under, theta_over, pwin_gap=False):
    """The line bench's search loop on flags made from given thresholds, and the runs it took."""
    def flags(corner, stage):
        text = (corner.workdir / f"window{stage}.sp").read_text().splitlines()
        listed = next(t for t in text if t.startswith("* ratios ")).split()[2:]
        ratios = np.array([float(r) for r in listed])[1:-1]
        under = ratios < theta_under
        over = ratios >= theta_over
        window = ~under & ~over
        if pwin_gap:
            window &= np.abs(ratios - 1.02) > 1e-9
        return ratios, under, over, window

    monkeypatch.setattr(line, "window_flags", flags)
    jobs = line.window_jobs(corner, "kit.spice")
    runs = []
    while jobs:
        for text, workdir, name in jobs:
            (workdir / f"{name}.sp").write_text(text)
            (workdir / f"{name}.dat").write_text("")
            runs.append(name)
        jobs = line.window_refine_jobs(corner, "kit.spice")
    return line.window_thresholds(corner), len(runs)


def test_thresholds_land_on_the_grid(corner, monkeypatch):
    thresholds, runs = search(corner, monkeypatch, 0.8901, 1.1426)
    assert thresholds == pytest.approx((0.8905, 1.1430))
    assert runs == 1
    thresholds, runs = search(corner, monkeypatch, 0.8931, 1.1396)
    assert thresholds == pytest.approx((0.8935, 1.1400))
    assert runs == 2


@pytest.mark.parametrize("index", [0 + 1, 7, 13, 15, 16, 17, 22, 29])
def test_every_grid_point_can_be_found(corner, monkeypatch, index):
    theta = line.WINDOW_GRIDS[0][index]
    thresholds, runs = search(corner, monkeypatch, theta - 1e-4, 1.1430 - 1e-4)
    assert thresholds[0] == pytest.approx(theta)
    assert runs <= line.WINDOW_RUNS


@pytest.mark.parametrize("theta_under", [0.86, 0.92])
def test_a_threshold_outside_the_grid_fails(corner, monkeypatch, theta_under):
    with pytest.raises(spice.SimulationError):
        search(corner, monkeypatch, theta_under, 1.1430)


def test_pwin_low_between_the_thresholds_fails(corner, monkeypatch):
    with pytest.raises(spice.SimulationError):
        search(corner, monkeypatch, 0.8905, 1.1430, pwin_gap=True)


def test_a_stale_search_is_not_read(corner, monkeypatch):
    (corner.workdir / "window3.dat").write_text("stale")
    search(corner, monkeypatch, 0.8901, 1.1426)
    assert not (corner.workdir / "window3.dat").exists()


# phase comparator schedule

def test_pdcp_schedule_holds_each_error():
    rises, errors = line.pdcp_schedule([10, -10, 250])
    assert len(rises) == line.PD_SETTLE_CYCLES + 3 * line.PD_CYCLES
    assert np.all(errors[:line.PD_SETTLE_CYCLES] == 0)
    reads = line.pdcp_reads([10, -10, 250])
    assert errors[reads] == pytest.approx([10e-12, -10e-12, 250e-12])
    assert reads[-1] == len(rises) - 1
    assert errors[reads[0] + 1] != errors[reads[0]]


def test_the_first_code_of_the_transfer_deck_keeps_its_cycles():
    part = line.PD_PARTS[0]
    rises, errors, firsts, reads = line.transfer_schedule([7, 4, 10])
    old_rises, old_errors = line.pdcp_schedule(part)
    assert reads[0] == line.pdcp_reads(part)
    assert np.allclose(rises[:len(old_rises)], old_rises)
    assert np.allclose(errors[:len(old_errors)], old_errors)
    for first, read in zip(firsts[1:], reads[1:]):
        assert np.all(errors[first:first + line.PD_RESETTLE] == 0)
        assert errors[read] == pytest.approx(np.array(part) * 1e-12)
    assert reads[-1][-1] == len(rises) - 1


def test_the_transfer_deck_steps_the_trim_pins_between_codes(corner):
    codes = [7, 4, 10]
    rises, _, firsts, reads = line.transfer_schedule(codes)
    text = line.transfer_deck(corner, "kit.spice", codes, 0.79, "p")
    for bit in range(4):
        source = next(t for t in text.splitlines() if t.startswith(f"vset_t{bit} "))
        levels = [1.8 * ((code >> bit) & 1) for code in codes]
        for before, after, first in zip(levels, levels[1:], firsts[1:]):
            assert (f"{rises[first] - T / 2:.6e} {before}" in source) == (before != after)
    stop = float(next(t for t in text.splitlines() if t.startswith(".csparam tstop=")).split("=")[1])
    assert rises[reads[-1][-1]] + T / 2 < stop < rises[reads[-1][-1]] + T
    assert ".options klu" in text and "\nvhold vctrl 0 0.79\n" in text
    (default, _, _), = line.pdcp_jobs(corner, "kit.spice", 7, 0.79)
    assert ".options klu" not in default
    assert f".csparam tstop={line.pdcp_schedule(line.PD_PARTS[0])[0][-1] + 1.5 * T:.6e}" in default


def test_saturation_hold_of_a_transfer_that_grows_to_the_end():
    points = {0: -0.3e-15, 100: 5e-15, -100: -5e-15, 1000: 10e-15, -1000: -9e-15, 2000: 11e-15, -2000: -9.5e-15}
    hold, grows = line.saturation_hold(points)
    assert hold == 1.0
    assert grows


def test_saturation_hold_reads_the_charge_that_falls_back():
    points = {0: 0.0, 100: 5e-15, -100: -5e-15, 1000: 10e-15, -1000: -10e-15, 2000: 7e-15, -2000: -9e-15}
    hold, grows = line.saturation_hold(points)
    assert hold == pytest.approx(0.7)
    assert grows


def test_saturation_hold_sees_a_dip_before_saturation():
    points = {0: 0.0, 100: 5e-15, 250: 4e-15, 1000: 10e-15, -100: -5e-15, -1000: -10e-15}
    _, grows = line.saturation_hold(points)
    assert not grows


def test_saturation_hold_of_a_side_without_charge_of_its_sign():
    points = {0: 0.0, 100: -1e-15, 1000: -2e-15, -100: -5e-15, -1000: -10e-15}
    assert line.saturation_hold(points) == (0.0, False)


def test_saturation_hold_needs_the_zero_point():
    with pytest.raises(ValueError):
        line.saturation_hold({100: 5e-15, -100: -5e-15, 1000: 1e-14, -1000: -1e-14})
