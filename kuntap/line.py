"""Line bench: band table, window thresholds, acquirable range, and the phase comparator's transfer."""

import argparse
import sys

import numpy as np

from . import bands, calibration, measure, model, spice
from .stimulus import clock_pwl
from .waves import read_wrdata

PERIOD = 1 / 75e6
VCTRL_RANGE = (0.5, 1.2)
REFERENCE_START = 1e-9
# The range rows need D at v_preset, at 1.2 V and at a vctrl low enough that the thresholds,
# not the vctrl range, end each band's interval. 80 mV under v_preset gives 1.2 times the delay
# or more. The gain at the lock point takes two more points, run only for the bands that band
# search would accept. A level is a vctrl (a string is an offset from v_preset) read in every band,
# with the schedule's bound on D in periods for band 7. Band 7 reads at most 1.57, 2.43 and 0.95
# periods at the three levels over tt, ss_hot and ff_cold.
PRESET_LEVELS = [("+0", 2.0)]
REACH_LEVELS = [("-0.08", 2.8), (1.2, 1.1)]
TABLE_LEVELS = PRESET_LEVELS + REACH_LEVELS
GAIN_LEVELS = [("-0.04", 2.6), ("+0.04", 1.6)]
# the plotted tuning curves take more points than the row needs
CURVE_VOLTAGES = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
CURVE_BOUND = 3.0
KIT = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2"]

# Phase comparator sweep in ps, in one run. It first settles at zero error, long enough for the
# pulse-control feedback to come up from where the operating point leaves it. Each error is then
# held for two cycles and the second read. Up to 50 ps the first cycle after a step reads up to
# 5 % off and the second within 0.5 % of the sixth. From 100 ps up the charge still moves by 1 to
# 3 % a cycle at ff_cold after a change of sign, so the second cycle reads within about 3 % of the
# third; a third cycle would cost a quarter more of the bench's longest decks.
PD_SETTLE_CYCLES = 10
PD_CYCLES = 2
# 750 and 1500 ps check that the charge holds between the saturation points and out to 2 ns,
# where the window generator takes over.
PD_PARTS = [[0, 10, -10, 25, -25, 50, -50, 100, -100, 250, -250, 500, -500, 750, -750, 1000, -1000,
             1500, -1500, 2000, -2000]]
# Block benches' defaults: the code that the calibration gives at each corner at 75 MHz on the
# committed parameter sets, and a vctrl near the lock point. The line bench itself takes both from
# the controller's sequence and its own band table.
PD_TRIM = {"tt": 7, "ss_hot": 12, "ff_cold": 4}
PD_VCTRL = {"tt": 0.79, "ss_hot": 0.79, "ff_cold": 0.79}
# At a fixed 5 ps every charge of the model's sweep lies within 0.8 % of a 2.5 ps run at every
# corner; at 10 ps the small errors at ff_cold are up to 4.6 % off, at 50 ps up to half. The deck
# lets the truncation-error control (trtol 0.3 in benches/line/pdcp.sp) take up to 50 ps between
# edges instead: every charge stays within 1.3 % of the fixed 5 ps run at every corner with a
# fifth of its time points (comparator notes).
PD_STEP = 5e-12
PD_MAXSTEP = 50e-12
# the model's window deck keeps the step it was first measured with
WINDOW_STEP = 33e-12
# from the last P0 edge to the end of a comparator run
PD_TAIL = 1.5 * PERIOD
# The line bench runs every code of its transfer in one deck. The first settles from the operating
# point as before. The trim pins step half a period before each later code's part, and that code
# settles at zero error for PD_RESETTLE cycles only, since the pulse-control feedback is up by then.
# After two cycles the zero-error charge still rang by 5 %, after four it lies within the spread of
# a settled run. The run stops once its last cycle read is over.
PD_RESETTLE = 4
TRANSFER_TAIL = 0.6 * PERIOD

# The line bench runs its decks on KLU, which solves the same matrices as ngspice's default sparse
# solver in less time. The delays at v_preset stay on the default solver: the band overlap follows
# their differences, and on KLU it moved by a tenth at ff_cold (line notes). Other benches build
# their decks with the same functions and keep the default solver.
SOLVER = "klu"

BENCH = spice.ROOT / "benches" / "line"

# One line a run, stepped through its points by the schedule table. The band pins and vctrl
# change between read edges; the edge read for a point is launched a settling time after the
# change and leaves cell 8 before the next one.
WARM_LAUNCHES = 2
BAND_SETTLE = PERIOD / 4
# the V-to-I stage's filter takes a few periods to follow a vctrl step
LEVEL_SETTLE = 3 * PERIOD
EXIT_MARGIN = 0.3e-9
# reference source to mon0, the kit buffer, receiver and cell 0 included
LAUNCH_LAG = 1.5e-9
BAND_RAMP = 0.2e-9
LEVEL_RAMP = 1e-9
# Delay bounds for the schedule, as multiples of T for the slowest band, scaled down for the
# faster codes. The binary band loads make D close to linear in the code, 2.6 times from 0 to 7.
BAND_SPAN = 2.64
BOUND_ABSOLUTE = 2.0
# A point that outruns its bound is run again with the bound doubled, up to this many times.
RETRIES = 2


def band_scale(band):
    return (1 + (BAND_SPAN - 1) / 7 * band) / BAND_SPAN


def plain_deck(corner, deck, name, tables, kit=None, extra_cells=(), solver=None):
    """A deck of benches/line with its includes resolved and its stimulus tables written in.

    The deck itself runs from a folder that holds header.spice, cells.spice, kit_cells.spice and
    its tables; here those includes point at the corner's files instead, so that the text runs
    from any folder and writes {name}.dat. A solver, if given, follows the header as an option.
    """
    text = (BENCH / f"{deck}.sp").read_text()
    cells = [*corner.cells, *(spice.ROOT / "analog" / cell for cell in extra_cells)]
    files = {"header.spice": f".include {corner.header}",
             "cells.spice": "\n".join(f".include {cell}" for cell in cells)}
    if solver is not None:
        files["header.spice"] += f"\n.options {solver}"
    if kit is not None:
        files["kit_cells.spice"] = f".include {kit}"
    files.update(tables)
    for file, replacement in files.items():
        old = f".include {file}\n"
        if text.count(old) != 1:
            raise spice.SimulationError(f"{deck}.sp: no single include of {file}")
        text = text.replace(old, replacement.rstrip("\n") + "\n")
    if text.count(f"{deck}.dat") != 1:
        raise spice.SimulationError(f"{deck}.sp: no single wrdata to {deck}.dat")
    return text.replace(f"{deck}.dat", f"{name}.dat")


def pwl(name, node, points):
    return f"v{name} {node} 0 pwl(\n+ " + "\n+ ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " )"


def point_level(point):
    """(rel, abs) of a point's vctrl: a number is absolute, a string an offset from v_preset."""
    value = point[1]
    if isinstance(value, str):
        return 1, float(value)
    return 0, float(value)


def point_bound(point):
    """Upper bound on D at a point for the schedule, in seconds."""
    if len(point) > 2:
        return point[2]
    band = point[0]
    return BOUND_ABSOLUTE * PERIOD * band_scale(band)


def launch(k):
    return REFERENCE_START + k * PERIOD


def line_schedule(points):
    """Read launch, change time and latest exit of each point, and the stop time.

    A point is (band, vctrl) or (band, vctrl, bound), vctrl as in point_level.
    """
    rows = []
    k = WARM_LAUNCHES
    previous = None
    for point in points:
        level = point_level(point)
        if previous is None:
            change = 0.0
        else:
            change = previous["exit"] + EXIT_MARGIN
            if level == previous["level"]:
                ready = change + BAND_RAMP + BAND_SETTLE
            else:
                ready = change + LEVEL_RAMP + LEVEL_SETTLE
            k = max(previous["launch_index"] + 1, int(np.ceil((ready - REFERENCE_START) / PERIOD - 1e-9)))
        exit = launch(k) + LAUNCH_LAG + 9 / 8 * point_bound(point)
        previous = dict(point=point, level=level, band=point[0], launch_index=k, launch=launch(k),
                        change=change, exit=exit)
        rows.append(previous)
    for row, following in zip(rows, rows[1:]):
        row["next_change"] = following["change"]
    rows[-1]["next_change"] = rows[-1]["exit"] + EXIT_MARGIN
    return rows, rows[-1]["next_change"]


def schedule_table(corner, rows, stop):
    """Stimulus table of the one-line deck: stop time, vctrl as rel * v_preset + abs, band pins."""
    first = rows[0]
    rel, absolute = [(0, first["level"][0])], [(0, first["level"][1])]
    bands = [[(0, corner.vdd * ((first["band"] >> bit) & 1))] for bit in range(3)]
    for before, row in zip(rows, rows[1:]):
        start = row["change"]
        if row["level"] != before["level"]:
            for series, index in ((rel, 0), (absolute, 1)):
                series += [(start, before["level"][index]), (start + LEVEL_RAMP, row["level"][index])]
        if row["band"] != before["band"]:
            for bit in range(3):
                old, new = ((before["band"] >> bit) & 1), ((row["band"] >> bit) & 1)
                bands[bit] += [(start, corner.vdd * old), (start + BAND_RAMP, corner.vdd * new)]
    lines = [f".param supply={corner.vdd}", f".csparam tstop={stop:.6e}",
             pwl("rel", "rel", rel), pwl("abs", "abs", absolute)]
    lines += [pwl(f"band{bit}", f"band{bit}", bands[bit]) for bit in range(3)]
    # the reader takes the read edges from these lines
    lines += [f"* read band {row['band']} rel {row['level'][0]} abs {row['level'][1]:.6g} "
              f"launch {row['launch']:.6e} next_change {row['next_change']:.6e}" for row in rows]
    return "\n".join(lines) + "\n"


def read_rows(corner, name):
    """The read lines of a run's schedule, from the deck as run."""
    rows = []
    for text in (corner.workdir / f"{name}.sp").read_text().splitlines():
        fields = text.split()
        if fields[:2] == ["*", "read"]:
            values = dict(zip(fields[2::2], fields[3::2]))
            rows.append(dict(band=int(values["band"]), level=(int(values["rel"]), float(values["abs"])),
                             launch=float(values["launch"]), next_change=float(values["next_change"])))
    if not rows:
        raise spice.SimulationError(f"{name}: no read lines in the schedule")
    return rows


def line_deck(corner, kit, band, voltages, name, periods=None):
    """The one-line deck stepped through voltages in one band, lowest first.

    periods is no longer used: every point gets the time its delay bound asks for.
    """
    return points_text(corner, kit, [(band, v) for v in sorted(voltages)], name)


def points_text(corner, kit, points, name, solver=None):
    rows, stop = line_schedule(points)
    return plain_deck(corner, "line", name, {"schedule.spice": schedule_table(corner, rows, stop)},
                      kit, ["kt_delay_line.spice"], solver)


def edge_through(data, start, vdd, stop):
    """Times at mon0 and mon8 of the first edge at mon0 after start, and whether it passed whole.

    The edge is followed through mon2, mon4 and mon6. Each quarter of the line must take less than
    a period, or the rise found further on belongs to a later edge and one was lost.
    """
    t = data["time"]
    times = []
    after = start
    for tap in (0, 2, 4, 6, 8):
        rises = measure.crossings(t, data[f"v(mon{tap})"], vdd / 2)
        later = rises[rises > after]
        if not len(later) or later[0] > stop or (times and later[0] - times[-1] > PERIOD):
            return (times[0] if times else None), None
        times.append(later[0])
        after = later[0]
    return times[0], times[-1]


def cut_by_the_end(data, p0, vdd):
    """Whether the run ended less than a period after the edge from p0 last reached a monitor.

    Such an edge may still be on its way through the line, so it is neither measured nor lost.
    """
    t = data["time"]
    last = p0
    for tap in (2, 4, 6, 8):
        rises = measure.crossings(t, data[f"v(mon{tap})"], vdd / 2)
        later = rises[rises > last]
        if not len(later) or later[0] - last > PERIOD:
            break
        last = later[0]
    return t[-1] - last < PERIOD


def read_schedule(corner, name):
    """(vctrl, delay, measured, late) of each point, and v_preset, from one run of the line deck.

    late marks a point whose edge left the line after the next change, or was still inside it
    when the run ended, so that its bound was short. A point whose edge did not pass whole is
    unmeasured, with the time it was watched as a lower bound on D.
    """
    rows = read_rows(corner, name)
    data = read_wrdata(corner.workdir / f"{name}.dat")
    t = data["time"]
    results = []
    for row in rows:
        p0, p8 = edge_through(data, row["launch"], corner.vdd, t[-1])
        vctrl = float(np.interp(row["launch"], t, data["v(vctrl)"]))
        if p0 is None or p0 > row["next_change"]:
            # the cells are identical, so a cell 0 this slow bounds D from below as well
            results.append((vctrl, row["next_change"] - row["launch"], False, False))
        elif p8 is None:
            results.append((vctrl, row["next_change"] - p0, False, cut_by_the_end(data, p0, corner.vdd)))
        else:
            results.append((vctrl, p8 - p0, True, p8 > row["next_change"]))
    return results, float(np.mean(data["v(v_preset)"]))


def retry_late(corner, kit, points, name, results, simulate=True, solver=None):
    """Points whose edge was late, run again with their bound doubled, up to RETRIES times.

    With simulate False the retry runs already in the run folder are read instead.
    """
    results = list(results)
    for attempt in range(1, RETRIES + 1):
        outrun = [index for index, row in enumerate(results) if row[3]]
        if not outrun:
            break
        again = [(points[i][0], points[i][1], 2 ** attempt * point_bound(points[i])) for i in outrun]
        retry = f"{name}_retry{attempt}"
        if simulate:
            spice.run(points_text(corner, kit, again, retry, solver), corner.workdir, retry)
        for index, row in zip(outrun, read_schedule(corner, retry)[0]):
            results[index] = row
    # still late: the edge saw the next point's settings, so only a lower bound is known
    return [(v, d, ok and not late, False) for v, d, ok, late in results]


def line_points(corner, kit, points, name, solver=None):
    """Run points through the one-line deck, again with longer bounds where an edge was late."""
    points = list(points)
    spice.run(points_text(corner, kit, points, name, solver), corner.workdir, name)
    results, v_preset = read_schedule(corner, name)
    return retry_late(corner, kit, points, name, results, solver=solver), v_preset


def read_delays(corner, voltages, name):
    """Delays at each vctrl, and whether each is a measured value rather than a lower bound."""
    results, _ = read_schedule(corner, name)
    order = np.argsort(np.argsort(voltages))
    delays = np.array([results[i][1] for i in order])
    measured = np.array([results[i][2] and not results[i][3] for i in order])
    return delays, measured


def line_delays(corner, kit, band, voltages, name="line"):
    """D at each vctrl in one band, from one run, and whether each was measured."""
    results, _ = line_points(corner, kit, [(band, v) for v in sorted(voltages)], name)
    order = np.argsort(np.argsort(voltages))
    return (np.array([results[i][1] for i in order]), np.array([results[i][2] for i in order]))


def clock_source(name, rises, high_times, vdd):
    return f"v{name} {name}_src 0 pwl(\n+ {clock_pwl(rises, high_times, vdd)} )"


def window_deck(corner, kit, rises, delays, name, step=WINDOW_STEP, solver=None):
    """kt_window_gen fed with monitor waveforms of a line whose delay steps cycle by cycle."""
    clocks = [f".param supply={corner.vdd}", f".csparam tstep={step:.4e}",
              f".csparam tstop={rises[-1] + 0.75 * PERIOD:.6e}"]
    clocks += [clock_source(f"tap{tap}", rises + tap * delays / 8, PERIOD / 2, corner.vdd)
               for tap in range(10)]
    clocks.append(clock_source("reference", rises, PERIOD / 2, corner.vdd))
    return plain_deck(corner, "window", name, {"clocks.spice": "\n".join(clocks)}, kit, solver=solver)


# Window thresholds, found by a search over a few runs. Each threshold lies on a fine grid of
# ratios D/T, 0.0015 apart, that covers 8/9 or 8/7 with room for the corners. The first run reads
# the two grid ratios on either side of where each threshold has sat so far (0.8905 and 1.1430 at
# every corner), and 0.8, 1.02 and 1.25 T, which check that each flag is set and cleared well away
# from its threshold. Where a change is not found between those two, every later run reads grid
# ratios inside the bracket left around it, until it lies between neighbours on the grid. One
# ratio a cycle, ascending, so that no monitor clock overlaps its next edge. The first and last
# cycle of a run are not read.
WINDOW_FINE_STEP = 0.0015
WINDOW_GRIDS = [0.8665 + WINDOW_FINE_STEP * np.arange(30), 1.1205 + WINDOW_FINE_STEP * np.arange(30)]
WINDOW_FIRST = [[15, 16], [14, 15]]
WINDOW_OUTSIDE = [0.80, 1.02, 1.25]
WINDOW_SEARCH_STEP = 100e-12
WINDOW_RUNS = 5


def window_ratios(stage, tests=None):
    """Ratios of run stage of the search, unread first and last cycles included."""
    if stage == 0:
        inside = np.concatenate([[WINDOW_OUTSIDE[0]], WINDOW_GRIDS[0][WINDOW_FIRST[0]],
                                 [WINDOW_OUTSIDE[1]], WINDOW_GRIDS[1][WINDOW_FIRST[1]],
                                 [WINDOW_OUTSIDE[2]]])
    else:
        inside = np.concatenate([WINDOW_GRIDS[0][tests[0]], WINDOW_GRIDS[1][tests[1]]])
    return np.concatenate([[inside[0]], inside, [inside[-1]]])


def window_run(corner, kit, stage, tests=None, solver=None):
    ratios = window_ratios(stage, tests)
    rises = 2e-9 + PERIOD * np.arange(len(ratios))
    name = f"window{stage}"
    text = window_deck(corner, kit, rises, ratios * PERIOD, name, WINDOW_SEARCH_STEP, solver)
    # the reader takes the ratios from this line
    text += "* ratios " + " ".join(f"{r:.4f}" for r in ratios) + "\n"
    return text, corner.workdir, name


def window_jobs(corner, kit, solver=None):
    """The first run of the threshold search. Results of an earlier search are removed first."""
    for stage in range(WINDOW_RUNS):
        (corner.workdir / f"window{stage}.dat").unlink(missing_ok=True)
    return [window_run(corner, kit, 0, solver=solver)]


def window_flags(corner, stage):
    """Ratios of D to T read in one run of the search, and the flags read for each."""
    text = (corner.workdir / f"window{stage}.sp").read_text().splitlines()
    listed = next(t for t in text if t.startswith("* ratios ")).split()[2:]
    ratios = np.array([float(r) for r in listed])
    rises = 2e-9 + PERIOD * np.arange(len(ratios))
    data = read_wrdata(corner.workdir / f"window{stage}.dat")
    t = data["time"]
    # cycle k's snapshot is registered at the next launch, read half a period later
    sample_times = rises[2:] + PERIOD / 2
    flags = [np.interp(sample_times, t, data[f"v({name})"]) > corner.vdd / 2
             for name in ("vunder", "vover", "pwin")]
    return ratios[1:-1], *flags


def window_reads(corner):
    """Every ratio read so far with its flags, sorted by ratio."""
    stages = []
    while (corner.workdir / f"window{len(stages)}.dat").is_file() and len(stages) < WINDOW_RUNS:
        stages.append(window_flags(corner, len(stages)))
    if not stages:
        raise spice.SimulationError("window: no run of the threshold search")
    ratios, under, over, window = (np.concatenate(column) for column in zip(*stages))
    order = np.argsort(ratios, kind="stable")
    return ratios[order], under[order], over[order], window[order], len(stages)


def _bracket(ratios, changed, grid, name):
    """Grid indices around the first change of a flag, last unchanged and first changed.

    -1 and len(grid) stand for an end where no such grid ratio was read.
    """
    on_grid = {}
    for r, c in zip(ratios, changed):
        j = int(np.argmin(np.abs(grid - r)))
        if abs(grid[j] - r) < 1e-6:
            on_grid[j] = bool(c)
    changed_at = [j for j in sorted(on_grid) if on_grid[j]]
    first = changed_at[0] if changed_at else len(grid)
    if not all(on_grid[j] for j in on_grid if j > first):
        raise spice.SimulationError(f"window: {name} changes back inside the fine grid")
    last = max([j for j in on_grid if j < first], default=-1)
    if first == 0:
        raise spice.SimulationError(f"window: {name} has changed at the lowest grid ratio {grid[0]:.4f}")
    return last, first


def _next_tests(low, high, size):
    """Grid indices to read inside the bracket (low, high), -1 or size for an open end.

    A closed bracket gets up to three ratios spread across it. An open one is read at 1, 2, 4
    and 8 steps from its known end and at the end of the grid, since a threshold that has moved
    has most likely moved a little.
    """
    if high - low <= 1:
        return []
    if high == size:
        return sorted({min(low + step, size - 1) for step in (1, 2, 4, 8)} | {size - 1})
    if low == -1:
        return sorted({max(high - step, 0) for step in (1, 2, 4, 8)} | {0})
    inside = np.arange(low + 1, high)
    if len(inside) <= 3:
        return [int(j) for j in inside]
    return [int(j) for j in np.unique(np.round(np.linspace(low, high, 5)[1:-1]).astype(int))]


def _window_brackets(corner):
    ratios, under, over, _, stages = window_reads(corner)
    return [_bracket(ratios, ~under, WINDOW_GRIDS[0], "vunder"),
            _bracket(ratios, over, WINDOW_GRIDS[1], "vover")], stages


def window_refine_jobs(corner, kit, solver=None):
    """The next run of the search, or none once both changes lie between grid neighbours."""
    brackets, stages = _window_brackets(corner)
    tests = [_next_tests(low, high, len(WINDOW_GRIDS[0])) for low, high in brackets]
    if not any(tests):
        return []
    if stages >= WINDOW_RUNS:
        raise spice.SimulationError(f"window: threshold search not closed in {WINDOW_RUNS} runs")
    return [window_run(corner, kit, stages, tests, solver)]


def window_thresholds(corner):
    """First grid ratio where vunder has fallen and where vover has risen, from every run."""
    ratios, under, over, window, _ = window_reads(corner)
    if not under[ratios <= 0.80].all() or under[ratios >= 1.02].any():
        raise spice.SimulationError("window: vunder is not high at 0.8 T and low from 1.02 T up")
    if over[ratios <= 1.02].any() or not over[ratios >= 1.25].all():
        raise spice.SimulationError("window: vover is not low up to 1.02 T and high at 1.25 T")
    thresholds = []
    for (low, high), grid, name in zip(_window_brackets(corner)[0], WINDOW_GRIDS, ("vunder", "vover")):
        if low < 0 or high >= len(grid) or high - low != 1:
            raise spice.SimulationError(f"window: {name} does not change once inside the fine grid")
        thresholds.append(float(grid[high]))
    inside = (ratios > thresholds[0] + 0.01) & (ratios < thresholds[1] - 0.01)
    if not window[inside].all():
        raise spice.SimulationError("window: pwin low between the thresholds")
    return tuple(thresholds)


def pdcp_settings(corner, trim=None, vctrl=None):
    """Trim code and held vctrl of the transfer: the arguments, else the corner's table entries."""
    trim = PD_TRIM.get(corner.name, 8) if trim is None else trim
    vctrl = PD_VCTRL.get(corner.name, 0.85) if vctrl is None else vctrl
    if not 0 <= trim <= 15:
        raise ValueError(f"trim code {trim} outside 0 to 15")
    return trim, vctrl


def pdcp_deck(corner, kit, p0_rises, p8_rises, name, trim, vctrl, probes=(), standby_until=None,
              tail=PD_TAIL, solver=None):
    """kt_pdcp driven on mon0 and mon8 by kit inverters, its vctrl held by a source.

    With standby_until, the block and its bias start in standby and leave it at that time.
    """
    stop = max(p0_rises[-1], p8_rises[-1]) + tail
    clocks = [f".param supply={corner.vdd}", f".csparam tstep={PD_STEP:.4e}", f".csparam tmax={PD_MAXSTEP:.4e}",
              f".csparam tstop={stop:.6e}",
              f"vhold vctrl 0 {vctrl}"]
    clocks += [f"vset_t{bit} set_t{bit} 0 {corner.vdd * ((trim >> bit) & 1)}" for bit in range(4)]
    if standby_until is None:
        clocks.append("vset_standby set_standby 0 0")
    else:
        clocks.append(f"vset_standby set_standby 0 pwl(0 {corner.vdd} {standby_until:.4e} {corner.vdd} "
                      f"{standby_until + 100e-12:.4e} 0)")
    clocks += [clock_source("p0", p0_rises, PERIOD / 2, corner.vdd),
               clock_source("p8", p8_rises, PERIOD / 2, corner.vdd)]
    text = plain_deck(corner, "pdcp", name, {"clocks.spice": "\n".join(clocks)}, kit, solver=solver)
    if probes:
        saved = "i(vhold) v(mon0) v(mon8)"
        if text.count(saved) != 2:
            raise spice.SimulationError("pdcp deck: save list not as expected")
        text = text.replace(saved, " ".join([saved, *probes]))
    return f"* kuntap phase comparator transfer, {corner.name}, trim {trim}, vctrl {vctrl} V\n" + text


def pdcp_reads(errors_ps):
    """Index of the cycle read for each error: the last it is held for."""
    return [PD_SETTLE_CYCLES + (k + 1) * PD_CYCLES - 1 for k in range(len(errors_ps))]


def pdcp_schedule(errors_ps):
    """P0 edge times and P8 errors of one part: settle at zero, then each error for PD_CYCLES."""
    errors = [0.0] * PD_SETTLE_CYCLES
    for error in errors_ps:
        errors += [error * 1e-12] * PD_CYCLES
    errors = np.array(errors)
    return 3e-9 + PERIOD * np.arange(len(errors)), errors


def pdcp_name(index, trim, vctrl):
    return f"pdcp{index}_t{trim}_v{round(vctrl * 1000)}"


def pdcp_jobs(corner, kit, trim=None, vctrl=None):
    trim, vctrl = pdcp_settings(corner, trim, vctrl)
    jobs = []
    for index, part in enumerate(PD_PARTS):
        rises, errors = pdcp_schedule(part)
        name = pdcp_name(index, trim, vctrl)
        jobs.append((pdcp_deck(corner, kit, rises, rises + errors, name, trim, vctrl), corner.workdir, name))
    return jobs


def transfer_schedule(codes, sweep=None, resettle=PD_RESETTLE):
    """P0 edges and P8 errors of a comparator deck that runs each code in turn through the sweep.

    The sweep is in ps, every part of PD_PARTS by default. The first code settles at zero error for
    PD_SETTLE_CYCLES, each later one for resettle cycles, and each error is held for PD_CYCLES with
    the last cycle read. Returns those, and for each code the first cycle of its part and the cycle
    read at each error.
    """
    sweep = [error for part in PD_PARTS for error in part] if sweep is None else list(sweep)
    errors, firsts, reads = [], [], []
    for index in range(len(codes)):
        firsts.append(len(errors))
        errors += [0.0] * (PD_SETTLE_CYCLES if index == 0 else resettle)
        reads.append([])
        for error in sweep:
            errors += [error * 1e-12] * PD_CYCLES
            reads[-1].append(len(errors) - 1)
    return 3e-9 + PERIOD * np.arange(len(errors)), np.array(errors), firsts, reads


def step_trims(text, corner, codes, firsts, rises, name):
    """A comparator deck whose trim pins step to each code half a period before its part."""
    for bit in range(4):
        levels = [corner.vdd * ((code >> bit) & 1) for code in codes]
        steps = [f"0 {levels[0]}"]
        for before, after, first in zip(levels, levels[1:], firsts[1:]):
            if after != before:
                at = rises[first] - PERIOD / 2
                steps += [f"{at:.6e} {before}", f"{at + 100e-12:.6e} {after}"]
        old = f"vset_t{bit} set_t{bit} 0 {levels[0]}\n"
        if len(steps) > 1:
            if text.count(old) != 1:
                raise spice.SimulationError(f"{name}: no single source on set_t{bit}")
            text = text.replace(old, f"vset_t{bit} set_t{bit} 0 pwl({' '.join(steps)})\n")
    return text


def transfer_name(codes, vctrl):
    return "pdcp_t" + "_t".join(str(code) for code in codes) + f"_v{round(vctrl * 1000)}"


def transfer_deck(corner, kit, codes, vctrl, name):
    """kt_pdcp through the sweep at each code in turn, its trim pins stepped between the codes."""
    rises, errors, firsts, _ = transfer_schedule(codes)
    text = pdcp_deck(corner, kit, rises, rises + errors, name, codes[0], vctrl, tail=TRANSFER_TAIL,
                     solver=SOLVER)
    text = step_trims(text, corner, codes, firsts, rises, name)
    listed = ", ".join(str(code) for code in codes)
    title = f"* kuntap phase comparator transfer, {corner.name}, codes {listed}, vctrl {vctrl} V"
    return title + "\n" + text.split("\n", 1)[1]


def cycle_charge(t, current, rise):
    """Charge into vctrl over one cycle, from half a period before its P0 edge, and its running sum."""
    span = (t >= rise - PERIOD / 2) & (t < rise + PERIOD / 2)
    steps = np.diff(t[span]) * 0.5 * (current[span][1:] + current[span][:-1])
    return t[span], np.concatenate([[0], np.cumsum(steps)])


def sweep_reads(data, rises, sweep, reads, zero, vdd):
    """Charge at each error of a sweep and the latency at +100 ps, zero being the idle cycle."""
    t, current = data["time"], data["i(vhold)"]
    points, latency = {}, None
    # the last cycle of each error, once the feedback has followed it
    for error, last in zip(sweep, reads):
        times, running = cycle_charge(t, current, rises[last])
        points[error] = running[-1]
        if error == 100:
            # latency: 90 % of the charge, counted from the later edge at the block's mon8 pin
            idle = cycle_charge(t, current, rises[zero])[1][-1]
            reached = times[np.argmax(np.abs(running - idle) >= 0.9 * abs(running[-1] - idle))]
            edges = measure.crossings(t, data["v(mon8)"], vdd / 2)
            later = edges[np.argmin(np.abs(edges - rises[last] - 100e-12))]
            latency = reached - later
    return points, latency


def pdcp_transfer(corner, trim=None, vctrl=None):
    """Charge a cycle against the P0-to-P8 error, on both signs, from the parts of the sweep."""
    trim, vctrl = pdcp_settings(corner, trim, vctrl)
    points, latency = {}, None
    for index, part in enumerate(PD_PARTS):
        rises, _ = pdcp_schedule(part)
        data = read_wrdata(corner.workdir / f"{pdcp_name(index, trim, vctrl)}.dat")
        found, at_100 = sweep_reads(data, rises, part, pdcp_reads(part), PD_SETTLE_CYCLES - 1, corner.vdd)
        points.update(found)
        latency = at_100 if at_100 is not None else latency
    return transfer_figures(points, latency, trim, vctrl)


def line_transfers(corner, codes, vctrl, name):
    """The transfer of each code from the line bench's deck, by code."""
    rises, _, firsts, reads = transfer_schedule(codes)
    data = read_wrdata(corner.workdir / f"{name}.dat")
    sweep = [error for part in PD_PARTS for error in part]
    transfers = {}
    for code, first, read in zip(codes, firsts, reads):
        zero = first + (PD_SETTLE_CYCLES if first == 0 else PD_RESETTLE) - 1
        points, latency = sweep_reads(data, rises, sweep, read, zero, corner.vdd)
        transfers[code] = transfer_figures(points, latency, code, vctrl)
    return transfers


def transfer_figures(points, latency, trim, vctrl):
    """Slope, offset, linear range, saturation and the rest of one code's transfer."""
    if sorted(points) != sorted(e for part in PD_PARTS for e in part) or latency is None:
        raise spice.SimulationError("pdcp: sweep points missing")
    e = np.array(sorted(points)) * 1e-12
    q = np.array([points[k] for k in sorted(points)])

    small = np.abs(e) <= 50e-12
    kpd = np.polyfit(e[small], q[small], 1)[0]
    offset = -points[0] / kpd
    linear = max((abs(x) for x, y in zip(e, q) if x != 0 and abs(y - kpd * x) <= 0.1 * abs(kpd * x)),
                 default=0.0)
    qsat = min(abs(points[2000]), abs(points[-2000]))
    monotonic = bool(np.all(np.diff(q) > 0))
    hold, grows = saturation_hold(points)
    return dict(kpd=kpd, offset=offset, linear=linear, qsat=qsat, monotonic=monotonic,
                hold=hold, grows=grows, latency=latency, points=points, trim=trim, vctrl=vctrl)


def saturation_hold(points):
    """Least charge beyond saturation as a share of the saturated charge, and whether the charge
    grows with the error up to it, on the worse side.

    The saturated charge of a side is its largest charge of that sign; the zero-error point starts
    both sides.
    """
    if 0 not in points:
        raise ValueError("the sweep has no zero-error point")
    hold, grows = 1.0, True
    for sign in (1, -1):
        errors = sorted((e for e in points if sign * e >= 0), key=abs)
        if len(errors) < 3:
            raise ValueError(f"too few points with sign {sign:+d} to judge saturation")
        charge = np.array([sign * points[e] for e in errors])
        peak = int(np.argmax(charge))
        if charge[peak] <= 0:
            return 0.0, False
        grows = grows and peak > 0 and bool(np.all(np.diff(charge[:peak + 1]) > 0))
        hold = min(hold, float(charge[peak:].min() / charge[peak]))
    return hold, grows


def level_points(bands, levels):
    return [(band, value, bound * PERIOD * band_scale(band)) for value, bound in levels for band in bands]


def band_tables(results, points):
    """One (vctrl, delay, measured) tuple of arrays a band, sorted by vctrl, from line_points.

    Every edge is followed through the line, so no delay needs a lost edge taken out.
    """
    table = []
    for band in sorted({point[0] for point in points}):
        # vctrl to 0.1 mV, so that the points of one level agree across the bands
        rows = sorted((round(row[0], 4), *row[1:3])
                      for row, point in zip(results, points) if point[0] == band)
        vctrl, delays, measured = (np.array(column) for column in zip(*rows))
        table.append((vctrl, delays, measured.astype(bool)))
    return table


def accepted_bands(table, v_preset, theta_under, theta_over, period=PERIOD):
    """Bands that band search accepts at v_preset for this reference period."""
    return [band for band, (vctrl, delay, measured) in enumerate(table)
            if theta_under < np.interp(v_preset, vctrl, delay) / period < theta_over]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.line")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--curves", action="store_true", help="sweep vctrl finely for the tuning plot")
    parser.add_argument("--pd-trim", type=int, default=None, help="trim code of the comparator transfer")
    parser.add_argument("--pd-vctrl", type=float, default=None, help="held vctrl of the comparator transfer")
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment("line_curves" if args.curves else "line", args.corner)
    kit = spice.kit_cells(KIT, corner.workdir / "kit_cells.spice")

    # band table, one line stepped through every band at each level
    if args.curves:
        points = level_points(range(8), [(v, CURVE_BOUND) for v in CURVE_VOLTAGES])
        results, v_preset = line_points(corner, kit, points, "bands")
    else:
        # v_preset in one run, 80 mV under it and 1.2 V in another, and the first window run beside them
        points = level_points(range(8), PRESET_LEVELS)
        ends = level_points(range(8), REACH_LEVELS)
        window = window_jobs(corner, kit, SOLVER)
        spice.run_all([(points_text(corner, kit, points, "bands"), corner.workdir, "bands"),
                       (points_text(corner, kit, ends, "reach", SOLVER), corner.workdir, "reach"), *window])
        results, v_preset = read_schedule(corner, "bands")
        results = retry_late(corner, kit, points, "bands", results)
        results += retry_late(corner, kit, ends, "reach", read_schedule(corner, "reach")[0], solver=SOLVER)
        points += ends
    v_preset = round(v_preset, 4)
    table = band_tables(results, points)
    print(f"v_preset_v = {v_preset:.4f}")
    near = [] if args.curves else accepted_bands(table, v_preset, 0.85, 1.2)

    # gain points for the bands whose D at v_preset lies well inside any likely window
    if near:
        gain_points = level_points(near, GAIN_LEVELS)
        gain_results, _ = line_points(corner, kit, gain_points, "gain", SOLVER)
        points += gain_points
        results += gain_results
        table = band_tables(results, points)

    rows = ["band,vctrl_v,delay_ns,measured"]
    for band, (vctrl, delays, measured) in enumerate(table):
        if not measured[vctrl >= v_preset - 1e-4].all():
            raise spice.SimulationError(f"band {band}: the line loses edges at v_preset or above")
        for v, ok in zip(vctrl, measured):
            if not ok:
                print(f"band {band}: the line does not pass every edge at {v:.4f} V; "
                      "the point is not counted")
        rows += [f"{band},{v:.4f},{d * 1e9:.5f},{int(ok)}" for v, d, ok in zip(vctrl, delays, measured)]
        print(f"band {band}: D at {vctrl[measured][0]:.4f} V {delays[measured][0] * 1e9:.3f} ns, "
              f"at v_preset {np.interp(v_preset, vctrl, delays) * 1e9:.3f} ns, "
              f"at 1.2 V {np.interp(1.2, vctrl, delays) * 1e9:.3f} ns")
    (corner.workdir / "bands.csv").write_text("\n".join(rows) + "\n")
    if args.curves:
        return 0

    # thresholds and the range the loop can acquire
    jobs = window_refine_jobs(corner, kit, SOLVER)
    while jobs:
        for job in jobs:
            spice.run(*job)
        jobs = window_refine_jobs(corner, kit, SOLVER)
    theta_under, theta_over = window_thresholds(corner)
    # the band table starts under v_preset, so the reach is read from its lowest point up
    reach = (min(float(vctrl[0]) for vctrl, _, _ in table), VCTRL_RANGE[1])
    coverage = bands.band_coverage(table, v_preset, theta_under, theta_over, reach)
    for band, (vctrl, delays, measured) in enumerate(table):
        at_preset = np.interp(v_preset, vctrl, delays)
        longest = delays[measured][0]
        print(f"band {band}: reaches {np.interp(1.2, vctrl, delays) / at_preset:.3f} to "
              f"{longest / at_preset:.3f} of D(v_preset) over {vctrl[measured][0]:.4f} to 1.2 V")
        if longest < at_preset / theta_under:
            print(f"band {band}: the table's lowest point, not the lower threshold, ends the interval")
    for band, (low, high) in enumerate(coverage.intervals):
        print(f"band {band}: acquires {8 / high / 1e6:.1f} to {8 / low / 1e6:.1f} MHz")
    print(f"theta_under = {theta_under:.4f}")
    print(f"theta_over = {theta_over:.4f}")
    print(f"fout_min_mhz = {coverage.fout_min_mhz:.1f}")
    print(f"fout_max_mhz = {coverage.fout_max_mhz:.1f}")
    print(f"band_overlap_min_pct = {coverage.band_overlap_min_pct:.1f}")

    # line gain at the 75 MHz lock point, for the pump trim table
    accepted = accepted_bands(table, v_preset, theta_under, theta_over)
    if not accepted:
        raise spice.SimulationError("no band is accepted at v_preset for 75 MHz")
    locks = {}
    for band in accepted:
        if band not in near:
            raise spice.SimulationError(f"band {band}: accepted but its gain points were not run")
        lock = bands.lock_gain(*table[band][:2], PERIOD, table[band][2])
        if lock is None:
            raise spice.SimulationError(f"band {band}: no lock point at 75 MHz in the vctrl range")
        locks[band] = lock[0]
        print(f"band {band}: lock vctrl {lock[0]:.4f} V")
        print(f"band {band}: K_dl at lock {lock[1] * 1e9:.1f} ns/V")

    # The band that band search takes from this run's line must be the one that the controller's
    # own sequence takes on the model's committed set, at every reference, and the comparator is
    # measured at the codes that the calibration gives there.
    parameters = model.load_parameters(corner.name)
    at_preset = [np.interp(v_preset, *table[b][:2]) for b in range(8)]
    codes = {}
    for hz in calibration.REFERENCES_HZ:
        try:
            own = bands.search_band(at_preset, 1 / hz, theta_under, theta_over)
        except ValueError as failure:
            raise spice.SimulationError(f"band search at v_preset, {hz / 1e6:g} MHz: {failure}") from failure
        start = calibration.cold_start(parameters, hz)
        print(f"{hz / 1e6:g} MHz: band search on this line takes band {own}; the model's cold start "
              f"takes band {start.band}, count {start.count}, trim {start.trim}")
        if own != start.band:
            raise spice.SimulationError(f"at {hz / 1e6:g} MHz this line takes band {own} and the "
                                        f"controller's sequence on the model band {start.band}")
        codes[hz] = start.trim
        if hz == 1 / PERIOD:
            band = own
    trim = codes[1 / PERIOD] if args.pd_trim is None else args.pd_trim
    vctrl = round(locks[band], 3) if args.pd_vctrl is None else args.pd_vctrl
    print(f"pd_band = {band}")
    # every code that the calibration gives at this corner, each at the 75 MHz lock vctrl
    trims = sorted(set(codes.values())) if args.pd_trim is None else [trim]
    # the code read in full goes first, from the operating point
    order = [trim, *(code for code in trims if code != trim)]
    name = transfer_name(order, vctrl)
    spice.run(transfer_deck(corner, kit, order, vctrl, name), corner.workdir, name)
    found = line_transfers(corner, order, vctrl, name)
    transfers = {code: found[code] for code in trims}
    for code, other in transfers.items():
        print(f"pdcp trim {code}: K_pd {other['kpd'] * 1e6:.2f} uA, offset {other['offset'] * 1e12:+.2f} ps, "
              f"least charge beyond saturation {other['hold'] * 100:.1f} %, grows to saturation "
              f"{int(other['grows'])}, charge at -2000/-1500/+1500/+2000 ps " + "/".join(
                  f"{other['points'][e] * 1e15:+.2f}" for e in (-2000, -1500, 1500, 2000)) + " fC")
    pd = transfers[trim]
    print(f"pd_trim = {pd['trim']}")
    print(f"pd_vctrl_v = {pd['vctrl']:.3f}")
    for error, charge in sorted(pd["points"].items()):
        print(f"pdcp: e {error:+6d} ps  Q {charge * 1e15:+8.3f} fC")
    print(f"pd_kpd_ua = {pd['kpd'] * 1e6:.2f}")
    print(f"pd_offset_ps = {pd['offset'] * 1e12:.2f}")
    print(f"pd_linear_ps = {pd['linear'] * 1e12:.0f}")
    print(f"pd_qsat_fc = {pd['qsat'] * 1e15:.3f}")
    print(f"pd_qsat_over_kpd_ps = {pd['qsat'] / pd['kpd'] * 1e12:.0f}")
    print(f"pd_monotonic = {int(pd['monotonic'])}")
    print(f"pd_saturation_hold_pct = {min(t['hold'] for t in transfers.values()) * 100:.1f}")
    print(f"pd_grows_to_saturation = {int(all(t['grows'] for t in transfers.values()))}")
    print(f"pd_latency_ns = {pd['latency'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"line bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print("\n".join(spice.cost_lines("line")), file=sys.stderr)
