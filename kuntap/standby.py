"""Standby entry bench: kt_top entering standby at four phases of the reference, and the bias restart."""

import argparse
import os
import re
import sys

import numpy as np

from . import calibration, line, loop, measure, model, spice
from .waves import read_wrdata

PERIOD = loop.NOMINAL_PERIOD
FIRST_EDGE = 2e-9
EDGE = 100e-12
BLOCKS = spice.ROOT / "benches" / "blocks"
DECK = "standby_entry"

# reference rises ahead of the first entry, the lines running from their operating point
ENTRY_RISE = 4
PHASES = (0.0, 0.25, 0.5, 0.75)
PHASE_NAMES = ("xp0", "xp1", "xp2", "xp3")
STANDBY_SPAN = 1.2e-6
RESTART_SPAN = 600e-9
READS = (100e-9, 1e-6)
# The reference stops this long after the last entry. In standby it only toggles the gated first
# stages of the receiver and the window generator, and while it runs the simulator cannot take the
# long steps that make a microsecond of standby affordable.
REFERENCE_SPAN = 300e-9

# a node between these levels drives its unstarved load into crowbar current
MID_LOW = 0.3
MID_HIGH = 1.5
SETTLE_BAND = 2e-6
# The bias counts as cut once vbn is under a tenth of its running level, and as restarted once
# vbn and vdd - vbp are both back within 1 % of theirs.
CUT_FRACTION = 0.1
RESTART_TOLERANCE = 0.01
# the controller waits three periods at 62.5 MHz, and the relock budget gives the bias 300 ns
LEAST_CUT_DELAY = 48e-9
MOST_RESTART_DELAY = 300e-9
SCAN_NODES = ("s1", "s2", "s1b", "s2b", "out", "mon")
NO_READ = -99.0

LOCK_PROBES = 4
LOCK_PROBE_STEP = 0.045


class BenchError(ValueError):
    pass


# corner and lock point

def corner_setup(name, label, fresh=True):
    """Corner of a signoff run, or the header of benches/corners for any corner there."""
    if os.environ.get("SIGNOFF_HEADER"):
        corner = spice.corner_from_environment(DECK, name)
        corner.workdir = corner.workdir / label
        corner.workdir.mkdir(parents=True, exist_ok=True)
        return corner
    header = spice.ROOT / "benches" / "corners" / f"{name}.spice"
    if not header.is_file():
        raise SystemExit(f"unknown corner {name}")
    text = header.read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", text, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\.temp\s+(-?[0-9.]+)", text, re.MULTILINE | re.IGNORECASE)
    if not vdd or not temp:
        raise BenchError(f"{header}: no vdd or temperature")
    workdir = spice.ROOT / "build" / "run" / DECK / name / label
    if fresh:
        snapshot(workdir)
    cells = [workdir / "analog" / f"{leaf}.spice" for leaf in spice.LEAVES]
    return spice.Corner(name, float(vdd.group(1)), float(temp.group(1)), header, cells, workdir, 1)


def snapshot(workdir):
    """Copy the netlists into the run folder, so that the run keeps the design it started with."""
    folder = workdir / "analog"
    folder.mkdir(parents=True, exist_ok=True)
    for path in (spice.ROOT / "analog").glob("*.spice"):
        (folder / path.name).write_text(path.read_text())


def lock_point(corner):
    """Band and vctrl where the open line's delay is one period.

    A corner with a committed parameter set takes the band that the controller's rule accepts and
    its lock point from the model. Any other corner probes band 3 around tt's lock point, moving
    the probe a bounded number of times.
    """
    path = model.PARAMETERS / f"{corner.name}.json"
    if path.is_file():
        parameters = model.load_parameters(corner.name)
        band = calibration.cold_start(parameters, 1 / PERIOD).band
        return band, model.lock_vctrl(parameters, band, PERIOD), "model, committed parameter set"
    band = 3
    estimate = model.lock_vctrl(model.load_parameters("tt"), band, PERIOD)
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    for attempt in range(LOCK_PROBES):
        voltages = [round(estimate + offset, 4) for offset in loop.PROBE_OFFSETS]
        delays, measured = line.line_delays(corner, kit, band, voltages, name=f"lock_probe{attempt}")
        if measured.all() and np.all(np.diff(delays) < 0) and delays[-1] <= PERIOD <= delays[0]:
            # as in the loop bench's probe, log delay is close to linear in vctrl over 45 mV
            vlock = float(np.interp(np.log(PERIOD), np.log(delays[::-1]), np.array(voltages)[::-1]))
            return band, vlock, "line probe"
        # the line is slow where its delays exceed the period: raise vctrl
        slow = (not measured.all()) or delays[-1] > PERIOD
        estimate += LOCK_PROBE_STEP if slow else -LOCK_PROBE_STEP
    raise BenchError(f"{corner.name}: no lock point of band {band} found in {LOCK_PROBES} probes")


# stimulus

def entry_times():
    rise = FIRST_EDGE + ENTRY_RISE * PERIOD
    return [rise + phase * PERIOD for phase in PHASES]


def stimulus(corner, band, trim, vlock, maxstep):
    entries = entry_times()
    stop = entries[-1] + STANDBY_SPAN + PERIOD
    cycles = int((entries[-1] + REFERENCE_SPAN - FIRST_EDGE) / PERIOD) + 1
    rises, periods, _ = loop.reference_edges([(1.0, cycles)], FIRST_EDGE)
    lines = [f"vref ref_src 0 pwl(\n+ {loop.reference_pwl(rises, periods, corner.vdd)} )"]
    lines.append(f".param tedge={EDGE:.3e}")
    lines.append(".param " + " ".join(f"band{k}={(band >> k) & 1}" for k in range(3)))
    lines.append(".param " + " ".join(f"trim{k}={(trim >> k) & 1}" for k in range(4)))
    lines.append(".param " + " ".join(f"tentry{k}={t:.6e}" for k, t in enumerate(entries))
                 + f" texit={entries[0] + RESTART_SPAN:.6e}")
    lines.append(f".csparam tstep={maxstep:.3e}")
    lines.append(f".csparam tmax={maxstep:.3e}")
    lines.append(f".csparam tstop={stop:.6e}")
    lines.append(f".csparam tread_early={READS[0]:.3e}")
    lines.append(f".csparam tread_late={READS[1]:.3e}")
    lines += [f".csparam tentry{k}={t:.6e}" for k, t in enumerate(entries)]
    lines += [f".ic v({case}.xtop.vctrl)={vlock:.5f}" for case in (*PHASE_NAMES, "xrestart")]
    return "\n".join(lines) + "\n"


def run_deck(corner, text):
    """The deck from a run folder holding header.spice and stimulus.spice. The netlists come from
    the folder of the corner's cells, and any other relative include is made absolute."""
    (corner.workdir / "header.spice").write_text(f".include {corner.header}\n")
    (corner.workdir / "stimulus.spice").write_text(text)
    cells = corner.cells[0].parent
    lines = []
    for row in (BLOCKS / f"{DECK}.sp").read_text().splitlines():
        fields = row.split()
        if (len(fields) == 2 and fields[0].lower() == ".include"
                and fields[1] not in ("header.spice", "stimulus.spice")
                and not fields[1].startswith(("/", "$"))):
            path = (BLOCKS / fields[1]).resolve()
            if path.parent == spice.ROOT / "analog" and (cells / path.name).is_file():
                path = cells / path.name
            row = f".include {path}"
        lines.append(row)
    return spice.run("\n".join(lines) + "\n", corner.workdir, DECK)


# measurement

def read_scan(text, cases=PHASE_NAMES, cells=10):
    """{case: {node: (early, late)}} from the deck's scan lines; every node of every cell must be read."""
    scan = {case: {} for case in cases}
    for row in text.splitlines():
        fields = row.split()
        if len(fields) != 5 or fields[0] != "scan":
            continue
        case, node = fields[1], fields[2]
        if case not in scan:
            raise BenchError(f"scan of an unknown case {case}")
        try:
            values = (float(fields[3]), float(fields[4]))
        except ValueError:
            raise BenchError(f"garbled scan line: {row.strip()}") from None
        if not all(np.isfinite(values)) or NO_READ in values:
            raise BenchError(f"{case} {node}: not read")
        scan[case][node] = values
    expected = cells * len(SCAN_NODES)
    for case, nodes in scan.items():
        if len(nodes) != expected:
            raise BenchError(f"{case}: {len(nodes)} nodes read, {expected} expected")
    return scan


def mid_rail(values, low=MID_LOW, high=MID_HIGH):
    """Names of the nodes whose value lies between low and high."""
    return sorted(node for node, value in values.items() if low < value < high)


def period_means(t, current, start, stop, period=PERIOD):
    """Mean of a current over each whole period from start until stop."""
    edges = start + period * np.arange(int(np.floor((stop - start) / period + 1e-9)) + 1)
    if len(edges) < 2 or edges[-1] > t[-1] + 1e-12 or start < t[0]:
        raise BenchError("current trace shorter than the span read")
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no points between {a:.3e} and {b:.3e} s")
        means.append(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return edges[:-1], np.array(means)


def settle_time(starts, means, reference, band=SETTLE_BAND):
    """Time from the first start until the period means stay within band of the reference; None if
    the last one is still outside."""
    outside = np.flatnonzero(np.abs(means - reference) > band)
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(means) - 1:
        return None
    return starts[outside[-1] + 1] - starts[0]


def crossing(t, v, level, after, rising):
    """First time after `after` at which v crosses level in the given direction, interpolated."""
    times = measure.crossings(t, v, level, rising)
    later = times[times > after]
    return float(later[0]) if len(later) else None


def bias_cut_delay(t, standby, vbn, vdd, before):
    """From standby rising through half supply to vbn under CUT_FRACTION of its level just before."""
    entry = crossing(t, standby, vdd / 2, 0.0, True)
    if entry is None:
        raise BenchError("standby never rose")
    running = float(np.interp(min(entry, before), t, vbn))
    if running < 0.2:
        raise BenchError(f"vbn {running:.3f} V before entry: the bias was not running")
    cut = crossing(t, vbn, CUT_FRACTION * running, entry, False)
    return entry, (None if cut is None else cut - entry)


def restart_delay(t, standby, vbp, vbn, vdd, running_at):
    """From standby falling through half supply until vbn and vdd - vbp stay within RESTART_TOLERANCE
    of their running levels; None if they are not back by the end."""
    release = crossing(t, standby, vdd / 2, running_at, False)
    if release is None:
        raise BenchError("standby never fell")
    vbn_run = float(np.interp(running_at, t, vbn))
    vsg_run = vdd - float(np.interp(running_at, t, vbp))
    error = np.maximum(np.abs(vbn / vbn_run - 1), np.abs((vdd - vbp) / vsg_run - 1))
    after = t > release
    outside = np.flatnonzero(after & (error > RESTART_TOLERANCE))
    if len(outside) and outside[-1] == len(t) - 1:
        return release, None
    last = outside[-1] if len(outside) else np.flatnonzero(after)[0]
    return release, t[min(last + 1, len(t) - 1)] - release


# bench

def entry(corner_name, maxstep, label, reread=False):
    corner = corner_setup(corner_name, label, fresh=not reread)
    if reread:
        log = (corner.workdir / f"{DECK}.log").read_text()
        if spice.fatal_lines(log) or "scan " not in log:
            raise BenchError(f"{corner.workdir}: no finished run to read")
        print(f"corner {corner.name}: read again from {corner.workdir}")
    else:
        band, vlock, source = lock_point(corner)
        # a corner with no parameter set of its own takes the trim that tt calibrates to
        known = (model.PARAMETERS / f"{corner.name}.json").is_file()
        trim = calibration.cold_start(model.load_parameters(corner.name if known else "tt"), 1 / PERIOD).trim
        print(f"corner {corner.name}: band {band}, trim {trim}, vctrl {vlock:.4f} V ({source}), "
              f"largest step {maxstep * 1e12:.0f} ps")
        log = run_deck(corner, stimulus(corner, band, trim, vlock, maxstep))
    data = read_wrdata(corner.workdir / f"{DECK}.dat")
    scan = read_scan(log)
    return report(corner, data, scan)


def report(corner, data, scan):
    t = data["time"]
    vdd = corner.vdd
    failures = 0
    settled = quiet_standby_current(t, data["i(vddrestart)"], data["v(stbrestart)"], vdd)
    print(f"standby_current_ua = {settled * 1e6:.2f}")
    for index, case in enumerate(PHASE_NAMES):
        standby = data[f"v(stb{index})"]
        start, cut = bias_cut_delay(t, standby, data[f"v({case}.xtop.vbn)"], vdd, start_before(t, standby, vdd))
        starts, means = period_means(t, -data[f"i(vdd{index})"], start, start + STANDBY_SPAN)
        settle = settle_time(starts, means, settled)
        name = f"phase{index}"
        print(f"{name}: standby {PHASES[index]:.2f} T after a reference rise")
        print(f"{name}_bias_cut_ns = {fmt(cut, 1e9)}")
        trace = " ".join(f"{(s - start) * 1e9:.0f}:{m * 1e6:.1f}" for s, m in thin(starts, means))
        print(f"{name} supply current by period (ns after entry: uA): {trace}")
        print(f"{name}_peak_period_ua = {np.max(means) * 1e6:.2f}")
        print(f"{name}_end_ua = {means[-1] * 1e6:.2f}")
        print(f"{name}_settle_ns = {fmt(settle, 1e9)}")
        for read, when in zip((0, 1), ("100ns", "1us")):
            values = {node: pair[read] for node, pair in scan[case].items()}
            floating = mid_rail(values)
            print(f"{name}_mid_nodes_{when} = {len(floating)}")
            if floating:
                print(f"{name} between {MID_LOW} and {MID_HIGH} V at {when}: "
                      + " ".join(f"{node}={values[node]:.3f}" for node in floating))
            failures += bool(floating)
        if settle is None:
            print(f"{name}: supply current not within {SETTLE_BAND * 1e6:.0f} uA of standby "
                  f"{STANDBY_SPAN * 1e6:.1f} us after entry")
            failures += 1
        if cut is None or cut < LEAST_CUT_DELAY:
            failures += 1

    standby = data["v(stbrestart)"]
    vbp = data["v(xrestart.xtop.vbp)"]
    vbn = data["v(xrestart.xtop.vbn)"]
    before = start_before(t, standby, vdd)
    _, cut = bias_cut_delay(t, standby, vbn, vdd, before)
    _, restart = restart_delay(t, standby, vbp, vbn, vdd, before)
    print(f"idle_line_bias_cut_ns = {fmt(cut, 1e9)}")
    print(f"bias_restart_ns = {fmt(restart, 1e9)}")
    failures += cut is None or cut < LEAST_CUT_DELAY
    failures += restart is None or restart > MOST_RESTART_DELAY
    print(f"failures = {failures}")
    return failures


def quiet_standby_current(t, current, standby, vdd):
    """Mean supply current of the macro that entered standby with its line idle, over the last
    half of its standby."""
    entry = crossing(t, standby, vdd / 2, 0.0, True)
    release = None if entry is None else crossing(t, standby, vdd / 2, entry, False)
    if entry is None or release is None:
        raise BenchError("the idle-line macro did not enter and leave standby")
    span = (t >= (entry + release) / 2) & (t <= release - EDGE)
    if np.count_nonzero(span) < 2:
        raise BenchError("no points in the idle-line macro's standby")
    return float(-np.trapezoid(current[span], t[span]) / (t[span][-1] - t[span][0]))


def start_before(t, standby, vdd):
    """A time one period before standby first rises, where the bias is still running."""
    entry = crossing(t, standby, vdd / 2, 0.0, True)
    if entry is None:
        raise BenchError("standby never rose")
    return entry - PERIOD


def thin(starts, means):
    """The period means at about 0, 25, 50, 100, 200 and 500 ns, 1 and 2 us after entry."""
    marks = [0, 25e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6]
    picks = sorted({int(np.argmin(np.abs(starts - starts[0] - mark))) for mark in marks})
    return [(starts[i], means[i]) for i in picks]


def fmt(value, scale):
    return "never" if value is None else f"{value * scale:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.standby")
    sub = parser.add_subparsers(dest="bench", required=True)
    run = sub.add_parser("entry", help="kt_top entering standby at four phases, and the bias restart")
    run.add_argument("--corner", default="tt")
    run.add_argument("--maxstep", type=float, default=500e-12, help="largest time step, s")
    run.add_argument("--label", default="run", help="run folder under build/run/standby_entry/<corner>")
    run.add_argument("--reread", action="store_true", help="read a finished run again without running it")
    args = parser.parse_args(argv)
    return int(entry(args.corner, args.maxstep, args.label, args.reread) > 0)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError, ValueError) as failure:
        print(f"standby bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
