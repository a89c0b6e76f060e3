"""Standby benches: kt_top entering standby at four phases, alone and with the synthesised controller."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import calibration, line, loop, measure, model, netlist, spice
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
    """Mean of a current over each whole period from start until stop.

    The charge is integrated piecewise linearly and read at the period edges by interpolation, so
    a spike at an edge counts once, in the period it falls in.
    """
    edges = start + period * np.arange(int(np.floor((stop - start) / period + 1e-9)) + 1)
    if len(edges) < 2 or edges[-1] > t[-1] + 1e-12 or start < t[0]:
        raise BenchError("current trace shorter than the span read")
    for a, b in zip(edges[:-1], edges[1:]):
        if np.count_nonzero((t >= a) & (t <= b)) < 2:
            raise BenchError(f"no points between {a:.3e} and {b:.3e} s")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    return edges[:-1], np.diff(np.interp(edges, t, charge)) / period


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


# CI bench: the synthesised controller and four copies, then the relock

CONTROLLER_DECK = "standby_controller"
RELOCK_DECK = "standby_relock"
PHASES_DECK = "standby_phases"
COPY_FOLDERS = ("copy0", "copy1", "copy2", "copy3")
BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4"]
# the controller's ports in the order of the deck's xctrl line
CONTROLLER_PORTS = (["clk", "rst_n"] + [f"reg_addr_{k}" for k in range(4)]
                    + [f"reg_wdata_{k}" for k in range(8)] + ["reg_we"]
                    + [f"reg_rdata_{k}" for k in range(8)] + ["vunder", "vover"]
                    + [f"band_{k}" for k in range(3)] + [f"trim_{k}" for k in range(4)]
                    + ["preset", "pump_en", "cal", "standby", "locked", "lock_lost", "band_fail",
                       "vdd", "vss"])

# controller edges, counted from the first reference rise
RESET_RELEASE = 1e-9
WRITE_RISE = 2
DRAIN_CYCLES = 3
STANDBY_RISE = WRITE_RISE + DRAIN_CYCLES
BUS_DELAY = PERIOD / 4
MID_BAND = 3
ADDRESS_CONTROL = 0
ADDRESS_BIAS = 3
ADDRESS_PRESET = 4
ADDRESS_STATE = 7
STATE_STANDBY = 7

# The controller deck holds the controller and copy 0 on the product's connection, from reset
# to about 300 ns after entry. Copies 0 to 3 then run in decks of their own on the pins that it
# recorded, copies 1 to 3 taking the reference a quarter, half and three quarters of a period
# late, so the controller's standby edge meets them at 3T/4, T/2 and T/4 of their own reference.
COPIES = ("xp0", "xp1", "xp2", "xp3")
COPY_SHIFTS = (0.0, 0.25, 0.5, 0.75)
COPY_LEAD = 3
CONTROLLER_READ_START = 14
CONTROLLER_READS = (100e-9, 200e-9)
REPLAY_TOLERANCE = 0.05

# In the copy decks the references run on through the current read, which starts 140 ns after the
# bias cut at tt, and the late scan follows it. A node that the cut leaves mid-rail stays there
# for far longer (up to a millisecond cold), so reading it then rather than at 1 us saves the
# microsecond of standby that the largest step alone would fill with 2,000 time points.
HOLD_SPAN = 200e-9
RESUME = 200e-9
COPY_READS = (100e-9, 380e-9)
REPLAY_STEP = 5e-3
READ_START = 6
READ_PERIODS = 8
READBACK_SAMPLE = 0.9

# Shorter bias wait and preset, written through the register bus in standby. The line's bias is
# back in about 70 ns at tt, but v_preset overshoots and takes about 160 ns to come within 1 %, so
# the bias wait is 13 cycles (173 ns). The relock deck checks both inside it, and vctrl against
# v_preset at the release.
BIAS_CYCLES = 13
PRESET_CYCLES = 8
EXIT_RISE = 1
CLOCK_TO_OUT = 0.5e-9
AFTER_RELEASE = 6
BIAS_BACK = 0.9
PRESET_BACK = 0.01
PRESET_TOLERANCE = 2e-3
CONTROLLER_BUDGET = 5e-6


def ci_corner(name, label):
    corner = spice.corner_from_environment("standby", name)
    if not os.environ.get("SIGNOFF_DIR"):
        corner.workdir = corner.workdir / label
        corner.workdir.mkdir(parents=True, exist_ok=True)
    return corner


def synthesised_netlist(workdir):
    """Gate-level netlist of the controller from the flow's own synthesis."""
    folder = workdir / "synth"
    result = subprocess.run([sys.executable, str(spice.ROOT / "flow" / "run.py"), "--synth-only", str(folder)],
                            cwd=spice.ROOT, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    if result.returncode != 0 or not lines:
        reason = (result.stderr.strip().splitlines() or ["no output"])[-1]
        raise BenchError(f"flow synthesis failed (exit {result.returncode}): {reason}")
    path = lines[-1].strip()
    if not os.path.isfile(path):
        raise BenchError(f"flow synthesis names no netlist file: {path}")
    return path


def place_run(corner, folder, kit_names, controller=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".include {corner.header}\n")
    (folder / "cells.spice").write_text("".join(cell.read_text() + "\n" for cell in corner.cells))
    (folder / "macro.spice").write_text("".join((spice.ROOT / "analog" / name).read_text() + "\n"
                                                for name in ["kt_delay_line.spice", "kt_top.spice"]))
    spice.kit_cells(kit_names, folder / "kit_cells.spice")
    if controller is not None:
        (folder / "controller.spice").write_text(controller)


def controller_subckt(path):
    """The flow's netlist as a subcircuit, and the kit cells it uses."""
    try:
        text, ports, kinds = netlist.convert(open(path).read(), spice.KIT_CELLS.read_text(), "kt_controller")
    except netlist.NetlistError as failure:
        raise BenchError(f"controller netlist: {failure}") from None
    if ports != CONTROLLER_PORTS:
        raise BenchError(f"controller ports {' '.join(ports)} are not those of the deck")
    return text, kinds


def pwl(states, vdd, edge=EDGE):
    """PWL text of a logic level that takes each (time, level) from its time on."""
    points = [f"0 {vdd * states[0][1]:g}"]
    level = states[0][1]
    for time, new in states[1:]:
        if new != level:
            points += [f"{time:.6e} {vdd * level:g}", f"{time + edge:.6e} {vdd * new:g}"]
            level = new
    return " ".join(points)


def controller_plan():
    """Reference grid, the controller deck's rises, bus cycles and read window, and each copy
    deck's running rises and read window."""
    grid = FIRST_EDGE + PERIOD * np.arange(400)
    entry = grid[STANDBY_RISE]
    hold = int(np.flatnonzero(grid < entry + HOLD_SPAN)[-1])
    resume = int(np.flatnonzero(grid >= entry + RESUME)[0])
    last = resume + READ_START + READ_PERIODS
    running = {}
    for index, shift in enumerate(COPY_SHIFTS):
        first = 0 if index == 0 else STANDBY_RISE - COPY_LEAD
        rises = [n for n in range(first, last + 1) if n <= hold or n >= resume]
        running[COPIES[index]] = np.array([grid[n] + shift * PERIOD for n in rises])
    read_start = grid[resume + READ_START]

    # controller deck: bus cycles as (rise that takes the cycle, address, data, write)
    start = STANDBY_RISE + CONTROLLER_READ_START
    cycles = [(WRITE_RISE, ADDRESS_CONTROL, 1, 1),
              (STANDBY_RISE + 2, ADDRESS_BIAS, BIAS_CYCLES, 1),
              (STANDBY_RISE + 3, ADDRESS_PRESET, PRESET_CYCLES, 1),
              (STANDBY_RISE + 4, ADDRESS_BIAS, 0, 0),
              (STANDBY_RISE + 5, ADDRESS_PRESET, 0, 0)]
    controller = dict(rises=grid[:start + READ_PERIODS + 1], cycles=cycles,
                      stop=grid[start] + READ_PERIODS * PERIOD + PERIOD / 2)
    return dict(grid=grid, running=running, controller=controller,
                read=(read_start, read_start + READ_PERIODS * PERIOD),
                stop=read_start + READ_PERIODS * PERIOD + PERIOD / 2)


def bus_sources(plan, vdd):
    """Register bus sources: address 7 and no write between the cycles of the plan."""
    idle = (ADDRESS_STATE, 0, 0)
    states = [(0.0, idle)]
    for rise, address, data, write in plan["controller"]["cycles"]:
        states.append((plan["grid"][rise - 1] + BUS_DELAY, (address, data, write)))
        states.append((plan["grid"][rise] + BUS_DELAY, idle))
    # a cycle that follows another takes over at the same time
    merged = {}
    for time, state in states:
        merged[round(time, 15)] = state
    states = sorted(merged.items())
    lines = []
    for bit in range(4):
        lines.append(f"va{bit} a{bit} 0 pwl({pwl([(t, (s[0] >> bit) & 1) for t, s in states], vdd)})")
    for bit in range(8):
        lines.append(f"vd{bit} d{bit} 0 pwl({pwl([(t, (s[1] >> bit) & 1) for t, s in states], vdd)})")
    lines.append(f"vwe we 0 pwl({pwl([(t, s[2]) for t, s in states], vdd)})")
    lines.append(f"vrst rst_n 0 pwl({pwl([(0.0, 0), (RESET_RELEASE, 1)], vdd)})")
    return lines


def controller_stimulus(corner, plan, vstart, maxstep):
    vdd = corner.vdd
    deck = plan["controller"]
    rises = deck["rises"]
    lines = [f"* standby controller stimulus, {corner.name}", f".param vsupply={vdd}"]
    text = loop.reference_pwl(rises, np.full(len(rises), PERIOD), vdd)
    lines.append(f"vref0 ref_src0 0 pwl(\n+ {text} )")
    lines += bus_sources(plan, vdd)
    lines += read_parameters(deck["stop"], vdd, maxstep, CONTROLLER_READS)
    lines.append(f".ic v(xp0.xtop.vctrl)={vstart:.5f}")
    return "\n".join(lines) + "\n"


def read_parameters(stop, vdd, maxstep, reads=READS):
    return [f".csparam tstep={maxstep:.3e}", f".csparam tmax={maxstep:.3e}",
            f".csparam tstop={stop:.6e}", f".csparam vhalf={vdd / 2:g}",
            f".csparam tread_early={reads[0]:.3e}", f".csparam tread_late={reads[1]:.3e}"]


REPLAYED = ("standby", "preset", "pump_en", "cal", "b0", "b1", "b2", "t0", "t1", "t2", "t3")


def replay(t, v, tolerance=REPLAY_STEP):
    """PWL points of a recorded waveform that follow it within tolerance.

    Every kept point is a breakpoint of the copy deck, so the pins' small wiggles from the macro's
    own switching are dropped: kept as they were, they set 7,000 of a copy deck's 10,700 time
    points. The points are chosen by splitting each span at its farthest sample from the chord.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v):
        raise BenchError("a replayed pin has fewer than two samples")
    keep = np.zeros(len(v), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(v) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inside = np.arange(first + 1, last)
        chord = v[first] + (v[last] - v[first]) * (t[inside] - t[first]) / (t[last] - t[first])
        miss = np.abs(v[inside] - chord)
        worst = int(np.argmax(miss))
        if miss[worst] > tolerance:
            middle = int(inside[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return " ".join(f"{t[i]:.6e} {v[i]:.6f}" for i in np.flatnonzero(keep))


def phases_stimulus(corner, plan, recorded, index, vstart, maxstep):
    """Copy index on its own shifted reference, with the controller's pins as the controller deck
    recorded them at copy 0."""
    vdd = corner.vdd
    lines = [f"* standby phase stimulus, copy {index}, {corner.name}", f".param vsupply={vdd}"]
    rises = plan["running"][COPIES[index]]
    text = loop.reference_pwl(rises, np.full(len(rises), PERIOD), vdd)
    lines.append(f"vref ref_src 0 pwl(\n+ {text} )")
    for pin in REPLAYED:
        name = f"v({pin})"
        if name not in recorded:
            raise BenchError(f"controller deck wrote no {name}")
        points = replay(recorded["time"], recorded[name])
        lines.append(f"vreplay_{pin} {pin} 0 pwl(" + "\n+ ".join(wrap_points(points)) + " )")
    lines += read_parameters(plan["stop"], vdd, maxstep, COPY_READS)
    lines.append(f".ic v(xp.xtop.vctrl)={vstart:.5f}")
    return "\n".join(lines) + "\n"


def wrap_points(points, per_line=8):
    words = points.split()
    pairs = [" ".join(words[i:i + 2]) for i in range(0, len(words), 2)]
    return [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]


def relock_plan():
    release = EXIT_RISE + BIAS_CYCLES + PRESET_CYCLES + 2
    rises = FIRST_EDGE + PERIOD * np.arange(release + AFTER_RELEASE + 1)
    return dict(rises=rises, exit=EXIT_RISE, release=release,
                samples=(release - 3, release - 2),
                stop=rises[-1] + PERIOD)


def relock_stimulus(corner, plan, band, trim, vstart, maxstep):
    """Pins as the controller drives them from the write of 0 at the exit rise: standby falls and
    the preset closes on it, and the preset opens with the pump on two cycles after the preset
    count, when two clear samples accept the kept band."""
    vdd = corner.vdd
    rises = plan["rises"]
    leave = rises[plan["exit"]] + CLOCK_TO_OUT
    release = rises[plan["release"]] + CLOCK_TO_OUT
    lines = [f"* standby relock stimulus, {corner.name}", f".param vsupply={vdd}"]
    text = loop.reference_pwl(rises, np.full(len(rises), PERIOD), vdd)
    lines.append(f"vref ref_src 0 pwl(\n+ {text} )")
    lines.append(f"vset_standby set_standby 0 pwl({pwl([(0.0, 1), (leave, 0)], vdd)})")
    lines.append(f"vset_preset set_preset 0 pwl({pwl([(0.0, 0), (leave, 1), (release, 0)], vdd)})")
    lines.append(f"vset_pump_en set_pump_en 0 pwl({pwl([(0.0, 0), (release, 1)], vdd)})")
    lines.append("vset_cal set_cal 0 0")
    for pin, code, count in (("b", band, 3), ("t", trim, 4)):
        for k in range(count):
            lines.append(f"vset_{pin}{k} set_{pin}{k} 0 {vdd * ((code >> k) & 1):g}")
    lines.append(f".csparam tstep={maxstep:.3e}")
    lines.append(f".csparam tmax={maxstep:.3e}")
    lines.append(f".csparam tstop={plan['stop']:.6e}")
    lines.append(f".ic v(xtop.vctrl)={vstart:.5f}")
    return "\n".join(lines) + "\n"


# CI measurement

def edges(t, v, level):
    return measure.crossings(t, v, level, True), measure.crossings(t, v, level, False)


def sample_bits(t, data, names, when, level):
    """Unsigned value of the bits named, lowest first, sampled at when."""
    value = 0
    for bit, name in enumerate(names):
        if name not in data:
            raise BenchError(f"no vector {name}")
        value |= int(np.interp(when, t, data[name]) > level) << bit
    return value


def phase_after(rises, time, period=PERIOD):
    """Fraction of a period from the last rise before time."""
    before = rises[rises < time]
    if len(before) == 0:
        raise BenchError(f"no reference rise before {time:.4e} s")
    return (time - before[-1]) / period


def mean_current(t, current, window):
    """Mean of a supply current over the whole periods of window."""
    _, means = period_means(t, current, window[0], window[1])
    return float(np.mean(means))


def controller_checks(data, log, plan, vdd):
    """The controller's edges, readback and current in the controller deck."""
    t = data["time"]
    level = vdd / 2
    notes = []
    need = ["v(ref_in0)", "v(standby)", "v(preset)", "v(pump_en)", "v(cal)", "i(vddc)", "i(vdd0)"]
    missing = [name for name in need if name not in data]
    if missing:
        raise BenchError(f"controller deck wrote no {', '.join(missing)}")

    # the controller's edges
    deck = plan["controller"]
    clock = measure.crossings(t, data["v(ref_in0)"], level)
    if len(clock) != len(deck["rises"]):
        raise BenchError(f"{len(clock)} rises of the controller's clock, {len(deck['rises'])} driven")
    entry = single_entry(t, data["v(standby)"], level)
    delay = entry - clock[STANDBY_RISE]
    if not 0 < delay < BUS_DELAY:
        raise BenchError(f"standby rose {delay * 1e9:.2f} ns after clock rise {STANDBY_RISE}, not on it")
    up, down = edges(t, data["v(preset)"], level)
    if len(up) or len(down) != 1 or not 0 < down[0] - clock[WRITE_RISE] < BUS_DELAY:
        raise BenchError("preset did not open once on the edge that took the standby write")
    for pin in ("v(pump_en)", "v(cal)"):
        if np.any(data[pin] > level):
            raise BenchError(f"{pin} rose during the standby entry")
    check_echo(log, entry)
    notes.append(f"controller: standby rose {delay * 1e9:.2f} ns after clock rise {STANDBY_RISE} "
                 f"(the write of 1 taken on rise {WRITE_RISE}), preset opened "
                 f"{(down[0] - clock[WRITE_RISE]) * 1e9:.2f} ns after rise {WRITE_RISE}")

    # register readback and state in standby
    rdata = [f"v(rd{k})" for k in range(8)]
    # a read cycle ends on the rise that takes it, so each value is sampled just before that rise
    read = {"bias_cycles": sample_bits(t, data, rdata, clock[STANDBY_RISE + 3] + READBACK_SAMPLE * PERIOD, level),
            "preset_cycles": sample_bits(t, data, rdata, clock[STANDBY_RISE + 4] + READBACK_SAMPLE * PERIOD, level),
            "state": sample_bits(t, data, rdata, t[-1], level)}
    notes.append("controller in standby: read back " + ", ".join(f"{k} {v}" for k, v in read.items()))
    if (read["bias_cycles"], read["preset_cycles"], read["state"]) != (BIAS_CYCLES, PRESET_CYCLES, STATE_STANDBY):
        raise BenchError(f"register readback {read} is not the writes and the standby state")

    # current with the reference running
    start = clock[STANDBY_RISE + CONTROLLER_READ_START]
    window = (float(start), float(start) + READ_PERIODS * PERIOD)
    current = mean_current(t, -data["i(vddc)"], window)
    starts, means = period_means(t, -data["i(vddc)"], entry, window[1])
    trace = " ".join(f"{(s - entry) * 1e9:.0f}:{m * 1e6:.2f}" for s, m in thin(starts, means))
    notes.append(f"controller supply current by period (ns after entry: uA): {trace}")
    last = means[-READ_PERIODS:]
    notes.append(f"controller: period means over the read from {last.min() * 1e6:.3f} to {last.max() * 1e6:.3f} uA")
    return dict(entry=entry, window=window, current=current, notes=notes, log=log)


def single_entry(t, standby, level):
    up, down = edges(t, standby, level)
    if len(up) != 1 or len(down):
        raise BenchError(f"standby rose {len(up)} and fell {len(down)} times, once and never expected")
    return float(up[0])


def check_echo(log, entry):
    # the meas line also starts with "entry", so only the echoed one is read
    echoed = re.search(r"^entry\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not echoed or abs(float(echoed.group(1)) - entry) > 50e-12:
        raise BenchError("a deck's scan was not timed from the standby edge")


def copy_currents(data, reference, supply, entry, window):
    """Phase of entry on the copy's reference, its current over the read window, and its period means."""
    t = data["time"]
    for name in (reference, supply):
        if name not in data:
            raise BenchError(f"no vector {name}")
    rises = measure.crossings(t, data[reference], 0.5 * np.max(data[reference]))
    phase = phase_after(rises, entry)
    current = mean_current(t, -data[supply], window)
    starts, means = period_means(t, -data[supply], entry, window[1])
    return phase, current, starts, means


def standby_figures(controller, copies, scans):
    """Figures, notes and failures of the four copies and the controller."""
    figures, notes, failures = [], list(controller["notes"]), []
    entry = controller["entry"]
    quiet = min(copy[1] for copy in copies)
    for index, (phase, current, starts, means) in enumerate(copies):
        name = f"copy{index}"
        settle = settle_time(starts, means, quiet)
        notes.append(f"{name}: standby {phase:.3f} T after its reference rise")
        trace = " ".join(f"{(s - entry) * 1e9:.0f}:{m * 1e6:.2f}" for s, m in thin(starts, means))
        notes.append(f"{name} supply current by period (ns after entry: uA): {trace}")
        figures.append(f"{name}_phase = {phase:.3f}")
        figures.append(f"{name}_analog_ua = {current * 1e6:.3f}")
        figures.append(f"{name}_peak_period_ua = {np.max(means) * 1e6:.2f}")
        figures.append(f"{name}_settle_ns = {fmt(settle, 1e9)}")
        if settle is None:
            failures.append(f"{name}: supply current not within {SETTLE_BAND * 1e6:.0f} uA of the "
                            f"quietest copy's {quiet * 1e6:.2f} uA by the read")
        for read_index, when in enumerate(tuple(f"{delay * 1e9:.0f}ns" for delay in COPY_READS)):
            values = {node: pair[read_index] for node, pair in scans[index].items()}
            floating = mid_rail(values)
            figures.append(f"{name}_mid_nodes_{when} = {len(floating)}")
            if floating:
                failures.append(f"{name} between {MID_LOW} and {MID_HIGH} V at {when}: "
                                + " ".join(f"{node}={values[node]:.3f}" for node in floating))
    worst = int(np.argmax([copy[1] for copy in copies]))
    analog = copies[worst][1]
    window = controller["window"]
    figures.append(f"controller_ua = {controller['current'] * 1e6:.3f}")
    figures.append(f"analog_ua = {analog * 1e6:.3f}")
    figures.append(f"current_ua = {(controller['current'] + analog) * 1e6:.3f}")
    notes.append(f"current: the controller's {controller['current'] * 1e6:.3f} uA against its budget of "
                 f"{CONTROLLER_BUDGET * 1e6:.0f} uA, over {READ_PERIODS} periods from "
                 f"{(window[0] - entry) * 1e9:.0f} ns after entry, and copy {worst}'s "
                 f"{analog * 1e6:.3f} uA, the largest, over {READ_PERIODS} periods from "
                 f"{(copies[worst][2][-READ_PERIODS] - entry) * 1e9:.0f} ns after entry")
    return figures, notes, failures


def relock_figures(data, plan, vdd):
    """Figures and failures of the relock deck."""
    t = data["time"]
    level = vdd / 2
    figures, notes, failures = [], [], []
    need = ["v(ref_in)", "v(standby)", "v(preset)", "v(pump_en)", "v(vunder)", "v(vover)",
            "v(xtop.vctrl)", "v(xtop.v_preset)", "v(xtop.vbn)", "v(xtop.mon0)", "v(xtop.mon8)",
            "v(xtop.xpdcp.hold0)", "v(xtop.xpdcp.hold8)"]
    missing = [name for name in need if name not in data]
    if missing:
        raise BenchError(f"relock deck wrote no {', '.join(missing)}")
    rises = measure.crossings(t, data["v(ref_in)"], level)
    if len(rises) != len(plan["rises"]):
        raise BenchError(f"{len(rises)} reference rises at ref_in, {len(plan['rises'])} driven")

    up, down = edges(t, data["v(standby)"], level)
    if len(up) or len(down) != 1:
        raise BenchError("standby did not fall once")
    leave = float(down[0])
    up, down = edges(t, data["v(preset)"], level)
    if len(up) != 1 or len(down) != 1:
        raise BenchError("the preset did not close and open once")
    release = float(down[0])
    pump = measure.crossings(t, data["v(pump_en)"], level)
    if len(pump) != 1:
        raise BenchError("the pump enable did not rise once")

    # bias and preset back inside the shortened counts
    vbn = data["v(xtop.vbn)"]
    vpreset = data["v(xtop.v_preset)"]
    vctrl = data["v(xtop.vctrl)"]
    bias_end = rises[plan["exit"] + BIAS_CYCLES]
    vbn_level = float(np.interp(release, t, vbn))
    vbn_back = crossing(t, vbn, BIAS_BACK * vbn_level, leave, True)
    preset_level = float(np.interp(release, t, vpreset))
    away = np.flatnonzero((t > leave) & (t < release) & (np.abs(vpreset / preset_level - 1) > PRESET_BACK))
    vpreset_back = (t[away[-1] + 1] if len(away) else leave) - leave
    offset = float(np.interp(release, t, vctrl)) - preset_level
    figures.append(f"relock_bias_wait_ns = {(bias_end - leave) * 1e9:.1f}")
    figures.append(f"relock_vbn_back_ns = {fmt(None if vbn_back is None else vbn_back - leave, 1e9)}")
    figures.append(f"relock_v_preset_back_ns = {vpreset_back * 1e9:.1f}")
    figures.append(f"relock_preset_v = {preset_level:.4f}")
    figures.append(f"relock_preset_offset_mv = {offset * 1e3:.2f}")
    notes.append(f"relock: vctrl {np.interp(leave, t, vctrl):.4f} V at the exit and "
                 f"{np.interp(release, t, vctrl):.4f} V at the release against v_preset {preset_level:.4f} V; "
                 f"vbn {vbn_level:.4f} V at the release")
    if vbn_back is None or vbn_back > bias_end or leave + vpreset_back > bias_end:
        failures.append("relock: the bias is not back inside the bias wait")
    if abs(offset) > PRESET_TOLERANCE:
        failures.append(f"relock: vctrl {offset * 1e3:.2f} mV from v_preset at the release")

    # band kept: both flag samples of the search clear
    for index in plan["samples"]:
        for flag in ("v(vunder)", "v(vover)"):
            if np.interp(rises[index], t, data[flag]) > level:
                failures.append(f"relock: {flag} high at the search sample on rise {index}, the band would move")

    # flags and corrections with the pump on
    cycles = np.arange(plan["release"], len(rises) - 1)
    flagged = 0
    for flag in ("v(vunder)", "v(vover)"):
        high = loop.flags_per_cycle(t, data[flag], rises[cycles], np.full(len(cycles), PERIOD), level)
        flagged += int(high.sum())
    figures.append(f"relock_flag_cycles = {flagged}")
    if flagged:
        failures.append(f"relock: {flagged} flagged cycles after the release")

    try:
        p0 = measure.crossings(t, data["v(xtop.mon0)"], level)
        p8 = measure.crossings(t, data["v(xtop.mon8)"], level)
        up_latch = loop.latch_intervals(t, data["v(xtop.xpdcp.hold0)"], level)
        down_latch = loop.latch_intervals(t, data["v(xtop.xpdcp.hold8)"], level)
        times, errors, wrong = loop.compared_pairs(up_latch, down_latch, p0, p8, PERIOD)
    except ValueError as failure:
        raise BenchError(f"relock pairs: {failure}") from None
    if wrong.any():
        failures.append(f"relock: {int(wrong.sum())} wrong pairs")
    before = errors[times < release]
    after = times > release
    if not len(before) or after.sum() < 3:
        raise BenchError(f"relock: {len(before)} compared pairs before the release and {int(after.sum())} after")
    closed_errors = errors[after]
    moves = np.diff(np.interp(times[after], t, vctrl))
    right = correction_signs(closed_errors, moves)
    notes.append("relock P0-to-P8 error by pair after the release (ps): "
                 + " ".join(f"{e * 1e12:.1f}" for e in closed_errors))
    notes.append("relock vctrl move over the next pair (mV): " + " ".join(f"{m * 1e3:.2f}" for m in moves))
    figures.append(f"relock_error_at_release_ps = {before[-1] * 1e12:.1f}")
    figures.append(f"relock_first_error_ps = {closed_errors[0] * 1e12:.1f}")
    figures.append(f"relock_last_error_ps = {closed_errors[-1] * 1e12:.1f}")
    figures.append(f"relock_right_corrections = {int(right.sum())}")
    figures.append(f"relock_wrong_corrections = {int((~right).sum())}")
    if not right.all():
        failures.append(f"relock: {int((~right).sum())} of {len(right)} corrections of the wrong sign")
    return figures, notes, failures


def correction_signs(errors, moves, floor=loop.CORRECTION_FLOOR):
    """Whether each vctrl move over the next pair has the sign of the error before it, for the
    errors beyond floor. A late P8 (positive error) needs vctrl to rise."""
    errors = np.asarray(errors, dtype=float)
    moves = np.asarray(moves, dtype=float)
    if len(moves) != len(errors) - 1:
        raise BenchError(f"{len(errors)} errors against {len(moves)} moves")
    judged = np.abs(errors[:-1]) > floor
    if not judged.any():
        raise BenchError("relock: no pair after the release far enough from zero to judge the correction")
    return np.sign(moves[judged]) == np.sign(errors[:-1][judged])


def copy_runs(corner, folders, plan, recorded, checked, vlock, maxstep):
    """The four copies from decks of their own side by side, and copy 0 of the controller deck
    against its replay."""
    jobs = []
    for index, name in enumerate(COPY_FOLDERS):
        (folders[name] / "stimulus.spice").write_text(
            phases_stimulus(corner, plan, recorded, index, vlock, maxstep))
        jobs.append(((BLOCKS / f"{PHASES_DECK}.sp").read_text(), folders[name], PHASES_DECK))
    logs = spice.run_all(jobs, workers=len(jobs))

    entry = checked["entry"]
    copies, scans = [], []
    for name, log in zip(COPY_FOLDERS, logs):
        data = read_wrdata(folders[name] / f"{PHASES_DECK}.dat")
        if "v(standby)" not in data:
            raise BenchError(f"{name} deck wrote no v(standby)")
        if abs(single_entry(data["time"], data["v(standby)"], corner.vdd / 2) - entry) > 20e-12:
            raise BenchError(f"{name}: the replayed standby edge is not the controller's")
        check_echo(log, entry)
        copies.append(copy_currents(data, "v(ref_in)", "i(vddx)", entry, plan["read"]))
        scans.append(read_scan(log, cases=("xp",))["xp"])
    product = dict(trace=copy_currents(recorded, "v(ref_in0)", "i(vdd0)", entry, checked["window"]),
                   scan=read_scan(checked["log"], cases=("xp0",))["xp0"])
    return copies, scans, product


def replay_figures(product, replayed, replayed_scan):
    """Copy 0 on the product's connection against its replay, over the controller deck's span."""
    figures, failures = [], []
    _, _, starts, means = product["trace"]
    _, _, replay_starts, replay_means = replayed
    count = min(len(means), len(replay_means))
    if count < READ_PERIODS or not np.allclose(starts[:count], replay_starts[:count]):
        raise BenchError("copy 0 and its replay have no common periods")
    difference = np.abs(means[:count] - replay_means[:count])
    allowed = max(SETTLE_BAND, 0.05 * np.max(means[:count]))
    scan_difference = max(abs(product["scan"][node][0] - replayed_scan[node][0]) for node in product["scan"])
    figures.append(f"replay_current_difference_ua = {np.max(difference) * 1e6:.2f}")
    figures.append(f"replay_scan_difference_v = {scan_difference:.4f}")
    if np.max(difference) > allowed:
        failures.append(f"replay of copy 0 differs by {np.max(difference) * 1e6:.2f} uA in a period")
    if scan_difference > REPLAY_TOLERANCE:
        failures.append(f"replay of copy 0 differs by {scan_difference:.3f} V at the 100 ns scan")
    for read_index, when in enumerate(("100ns", "200ns")):
        values = {node: pair[read_index] for node, pair in product["scan"].items()}
        floating = mid_rail(values)
        figures.append(f"copy0_product_mid_nodes_{when} = {len(floating)}")
        if floating:
            failures.append(f"copy0 on the product's connection between {MID_LOW} and {MID_HIGH} V at "
                            f"{when}: " + " ".join(f"{node}={values[node]:.3f}" for node in floating))
    return figures, failures


def bench(corner_name, maxstep, label):
    corner = ci_corner(corner_name, label)
    band, vlock, source = lock_point(corner)
    trim = calibration.cold_start(model.load_parameters(corner.name), 1 / PERIOD).trim
    if band != MID_BAND:
        raise BenchError(f"{corner.name}: the lock band is {band}, and the controller starts at {MID_BAND}")

    # controller netlist
    verilog = synthesised_netlist(corner.workdir)
    controller, kinds = controller_subckt(verilog)

    folders = {name: corner.workdir / name for name in ("controller", "relock", *COPY_FOLDERS)}
    place_run(corner, folders["controller"], sorted(set(kinds) | set(BENCH_CELLS)), controller)
    for name in ("relock", *COPY_FOLDERS):
        place_run(corner, folders[name], BENCH_CELLS)
    plan = controller_plan()
    relock = relock_plan()
    (folders["controller"] / "stimulus.spice").write_text(controller_stimulus(corner, plan, vlock, maxstep))
    (folders["relock"] / "stimulus.spice").write_text(relock_stimulus(corner, relock, band, trim, vlock, maxstep))

    # The relock runs beside the controller deck, and the copy decks follow the controller deck,
    # whose pins they replay.
    with ThreadPoolExecutor(max_workers=1) as pool:
        relock_run = pool.submit(spice.run, (BLOCKS / f"{RELOCK_DECK}.sp").read_text(),
                                 folders["relock"], RELOCK_DECK)
        log = spice.run((BLOCKS / f"{CONTROLLER_DECK}.sp").read_text(), folders["controller"], CONTROLLER_DECK)
        recorded = read_wrdata(folders["controller"] / f"{CONTROLLER_DECK}.dat")
        checked = controller_checks(recorded, log, plan, corner.vdd)
        copies, scans, product = copy_runs(corner, folders, plan, recorded, checked, vlock, maxstep)
        relock_run.result()

    figures, notes, failures = standby_figures(checked, copies, scans)
    more = replay_figures(product, copies[0], scans[0])
    figures += more[0]
    failures += more[1]
    more = relock_figures(read_wrdata(folders["relock"] / f"{RELOCK_DECK}.dat"), relock, corner.vdd)
    figures += more[0]
    notes += more[1]
    failures += more[2]

    print(f"corner {corner.name}: band {band}, vctrl {vlock:.4f} V ({source}), controller from {verilog} "
          f"({len(kinds)} kit cell types), largest step {maxstep * 1e12:.0f} ps")
    print(f"relock: bias wait {BIAS_CYCLES} and preset {PRESET_CYCLES} cycles as written in standby, "
          f"trim {trim}")
    for row in notes:
        print(row)
    for row in figures:
        print(row)
    for row in failures:
        print(f"failure: {row}")
    return len(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.standby")
    sub = parser.add_subparsers(dest="bench", required=True)
    run = sub.add_parser("entry", help="kt_top entering standby at four phases, and the bias restart")
    run.add_argument("--corner", default="tt")
    run.add_argument("--maxstep", type=float, default=500e-12, help="largest time step, s")
    run.add_argument("--label", default="run", help="run folder under build/run/standby_entry/<corner>")
    run.add_argument("--reread", action="store_true", help="read a finished run again without running it")
    ci = sub.add_parser("bench", help="the synthesised controller with four copies entering standby, and the relock")
    ci.add_argument("--corner", default="tt")
    ci.add_argument("--maxstep", type=float, default=500e-12, help="largest time step, s")
    ci.add_argument("--label", default="run", help="run folder under build/run/standby/<corner>")
    args = parser.parse_args(argv)
    if args.bench == "bench":
        try:
            return int(bench(args.corner, args.maxstep, args.label) > 0)
        finally:
            for row in spice.cost_lines("standby"):
                print(row, file=sys.stderr)
    return int(entry(args.corner, args.maxstep, args.label, args.reread) > 0)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError, ValueError) as failure:
        print(f"standby bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
