"""Block measurements that the reference-cycle model reads, one corner at a time."""

import re
import time
from pathlib import Path

import numpy as np

from . import line, spice
from .stimulus import driven_clock
from .waves import read_wrdata

PERIOD = line.PERIOD
TOP = spice.ROOT / "analog" / "kt_top.spice"
BENCHES = spice.ROOT / "benches"

# Delay curve of one band across the vctrl range. Every other band is read at v_preset only
# and scaled by this curve, because a whole band table costs four times the bench's time.
SHAPE_BAND = 3
# offsets from v_preset: the lock point at any reference lies within about 0.03 V of v_preset
SHAPE_OFFSETS = (-0.08, -0.03, 0.03, 0.08)
# late points run again from this far under v_preset up, which holds every lock point
RETRY_REACH = 0.035

# Phase comparator: errors in ps, each held for line.PD_CYCLES after line.PD_SETTLE_CYCLES. The
# RC window's transfer bends between 25 and 100 ps (at ff_cold it is 37 uA up to 25 ps and 68 uA
# from 25 to 50), and a period step starts the error near 67 ps, so 50 ps is read too.
PD_ERRORS = [0, 25, -25, 50, -50, 100, -100, 250, -250, 1000, -1000]
# the small-signal fit takes the points within this error
PD_LINEAR = 30e-12
# The codes run one after the other in one deck, so only the first waits for the pulse-control
# feedback to come up from the operating point. After a code step the later codes hold zero error
# for these cycles before their list starts again.
PD_RESETTLE = 2
# a deck that reads a cycle's charge runs this far past the end of its last read
END_MARGIN = 0.2e-9

# preset and leakage deck
PRESET_START = 80e-9
PRESET_STOP = 600e-9
LEAK_AWAKE = (350e-9, 450e-9)
LEAK_STOP = 460e-9
CAP_CURRENT = 1e-6
# the varactor's capacitance follows its bias, so it is read from near the lock vctrl
CAP_START = 0.79
CAP_WINDOW = (10e-9, 30e-9)
VCTRL_STEP = 2e-9

# Window deck: short for some cycles, a slow sweep across each threshold, then long. At ss_hot
# the sink current settles only in the third cycle after reset. The thresholds are the taps'
# ratios 8/9 and 8/7 and read 0.890 to 0.893 and 1.143 at every corner so far, so each sweep
# keeps the 0.003 steps with two of them either side.
RECOVERY_CYCLES = 3
RECOVERY_RATIOS = (0.8, 1.25)
THRESHOLD_SWEEPS = ((0.884, 0.896), (1.137, 1.149))
THRESHOLD_CYCLES = 5
WINDOW_STEP = 200e-12
# grid of the range trips' bisection, as the window deck steps it
RANGE_GRID = 0.01

# in-window burst that leaves the flags valid and clear before the clocks stop
BURST_START = 10e-9
BURST_CYCLES = 3
# a line of exactly T puts P8 on the sampling edge, so the burst runs a little long
BURST_RATIO = 1.05

# the window generators' own flags, apart from the range comparators
FLAG_NODES = ["v(xwindow_p.under_q)", "v(xwindow_p.over_q)", "v(xwindow_l.under_q)", "v(xwindow_l.over_q)"]



def design_cap():
    """The loop capacitor as kt_top draws it, as a subcircuit kt_loop_cap (vctrl vss), and the wire
    capacitance on vctrl."""
    text = TOP.read_text()
    units = re.findall(r"^X\S*\s+vctrl\s+vss\s.*sky130_fd_pr__cap_(?:mim_m3_1|var_lvt|var_hvt)\s.*$",
                       text, flags=re.MULTILINE | re.IGNORECASE)
    if not units:
        raise spice.SimulationError("kt_top: no capacitor from vctrl to vss")
    wires = re.findall(r"^c\S*\s+vctrl\s+vss\s+([\d.]+)f\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    subckt = "\n".join([".subckt kt_loop_cap vctrl vss", *units, ".ends kt_loop_cap", ""])
    return subckt, sum(float(w) for w in wires) * 1e-15


def klu(text):
    """A deck of the line bench's builders on the KLU solver, which solves the same matrices as the
    default solver in less time. The line decks keep the default solver, because there the other
    solver's rounding moves the time steps and the delays by up to 50 ps."""
    title, rest = text.split("\n", 1)
    return f"{title}\n.options klu\n{rest}"


def points_deck(corner, kit, points, name, periods=4):
    """The line bench's one-line deck, stepped through points in the order given.

    A point is (band, vctrl): a number in volts, or a string such as "+0.08" for an offset from
    the v_preset of the kt_bias in the same deck, which spares a run to find v_preset first.
    periods is no longer used: each point gets the time that its delay bound asks for.
    """
    return line.points_text(corner, kit, points, name)


def read_points(corner, kit, points, name, simulate=True):
    """(vctrl, delay, measured) of each point, and v_preset.

    A point whose edge left the line after the next point's settings came in, or had not left it
    when the run ended, is run again with a longer bound, as the line bench does. At ss_cold bands
    1 to 7 outrun their bounds at v_preset.
    """
    results, v_preset = line.read_schedule(corner, name)
    if len(results) != len(points):
        raise spice.SimulationError(f"{name}: {len(results)} points read, {len(points)} asked for")
    # Further down a late point stays unmeasured and marks the line's dead region, as it always
    # has: at tt the point 80 mV under v_preset is late.
    results = [(vctrl, delay, ok, late) if vctrl > v_preset - RETRY_REACH
               else (vctrl, delay, ok and not late, False)
               for vctrl, delay, ok, late in results]
    results = line.retry_late(corner, kit, points, name, results, simulate)
    return [(vctrl, delay, ok) for vctrl, delay, ok, _ in results], v_preset


def end_at(text, stop, deck):
    """A deck of the line bench's builders stopped at another time."""
    found = re.findall(r"^\.csparam tstop=\S+$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"{deck}: no single tstop")
    return text.replace(found[0], f".csparam tstop={stop:.6e}")


def pdcp_schedule(trims):
    """P0 edges, P8 errors, the first cycle of each code's part, and the cycle read at each error
    of a code, with the model's error list."""
    rises, errors, firsts, reads = line.transfer_schedule(trims, PD_ERRORS, PD_RESETTLE)
    return rises, errors, firsts, dict(zip(trims, reads))


def pdcp_deck(corner, kit, trims, name, probes=()):
    """The line bench's comparator deck stepped through the trim codes, with the model's error list."""
    rises, errors, firsts, _ = pdcp_schedule(trims)
    _, vctrl = line.pdcp_settings(corner, trims[0], None)
    text = line.pdcp_deck(corner, kit, rises, rises + errors, name, trims[0], vctrl, probes)
    text = line.step_trims(text, corner, trims, firsts, rises, name)
    return klu(end_at(text, rises[-1] + PERIOD / 2 + END_MARGIN, name))


def pdcp_charges(corner, name, trims):
    """Charge of the read cycle at each error, in PD_ERRORS order, for each trim code."""
    rises, _, _, reads = pdcp_schedule(trims)
    data = read_wrdata(corner.workdir / f"{name}.dat")
    t, current = data["time"], data["i(vhold)"]
    return {trim: [float(line.cycle_charge(t, current, rises[last])[1][-1]) for last in reads[trim]]
            for trim in trims}


def kpd(errors, charges):
    errors, charges = np.asarray(errors), np.asarray(charges)
    small = np.abs(errors) <= PD_LINEAR
    return float(np.polyfit(errors[small], charges[small], 1)[0])


def stage(corner, bench, tables=(), extra=()):
    """A deck of benches/<bench> as run text, with the corner's header, the cells and the tables in place.

    header.spice and cells.spice include the corner's own files by absolute path, and each table
    is (file name, text), so every .include of the deck is a name in the run folder.
    """
    folder, deck = bench.split("/")
    work = corner.workdir
    cells = [*corner.cells, *(spice.ROOT / "analog" / name for name in extra)]
    for name, sources in [("header.spice", [corner.header]), ("cells.spice", cells)]:
        # signoff may have put its own header and netlist here under these names already
        if any((work / name).resolve() == Path(source).resolve() for source in sources):
            if len(sources) > 1:
                raise spice.SimulationError(f"{work / name} is signoff's own, no room for {extra}")
            continue
        (work / name).write_text("".join(f".include {Path(source).resolve()}\n" for source in sources))
    for name, text in tables:
        (work / name).write_text(text)
    return (BENCHES / folder / f"{deck}.sp").read_text()


def vctrl_tables(corner):
    """Schedule, loop capacitor and monitor burst of the vctrl deck.

    A short burst of in-window monitor edges leaves the flags of the presetting and leaking window
    generators valid and clear. Their clocks then stop, as they do during a preset.
    """
    loop_cap, wire = design_cap()
    vdd = corner.vdd
    schedule = "\n".join([
        f".param cap_wire={wire:.4e} cap_current={CAP_CURRENT:.4e} cap_start={CAP_START}",
        f".param preset_start={PRESET_START:.4e}",
        f".csparam tstep={VCTRL_STEP:.4e}", f".csparam preset_stop={PRESET_STOP:.4e}",
        f".csparam leak_stop={LEAK_STOP:.4e}", ""])
    rises = BURST_START + PERIOD * np.arange(BURST_CYCLES)
    burst = [driven_clock(f"burst{tap}", f"burst_mon{tap}", rises + tap * BURST_RATIO * PERIOD / 8,
                          PERIOD / 2, vdd)
             for tap in range(10)]
    # the reference stops with the burst, so the dead-line counter stays quiet while vctrl is read
    burst.append(driven_clock("burstref", "burst_ref", rises, PERIOD / 2, vdd))
    return [("vctrl_schedule.spice", schedule), ("vctrl_burst.spice", "\n".join(burst) + "\n"),
            ("loop_cap.spice", loop_cap)]


def window_average(t, values, window):
    span = (t >= window[0]) & (t <= window[1])
    if span.sum() < 3:
        raise spice.SimulationError(f"too few points in {window}")
    return float(np.trapezoid(values[span], t[span]) / (t[span][-1] - t[span][0]))


def range_trips(corner):
    """Range trips from the window deck's bisection: the lowest grid point where each flag has turned.

    Each trip must sit one grid step above a point that has not turned, and the points either side
    must agree with a single trip, or the search did not close on it.
    """
    points = np.loadtxt(corner.workdir / "range.dat", skiprows=1, ndmin=2)
    if points.shape[1] != 3 or len(points) < 3:
        raise spice.SimulationError("range.dat: no bisection points")
    grid = np.round(points[:, 0] / RANGE_GRID).astype(int)
    order = np.unique(grid, return_index=True)[1]
    grid, high, low = grid[order], points[order, 1] > corner.vdd / 2, points[order, 2] > corner.vdd / 2
    if not (low[0] and not low[-1] and high[-1] and not high[0]):
        raise spice.SimulationError("range comparators do not trip inside 0 V to vdd")
    trips = {}
    for key, turned in [("range_low_v", ~low), ("range_high_v", high)]:
        first = int(np.argmax(turned))
        if not turned[first:].all() or grid[first] - grid[first - 1] != 1:
            raise spice.SimulationError(f"range comparators: {key} not bracketed on the grid")
        trips[key] = float(grid[first] * RANGE_GRID)
    return trips


def cal_current(leak):
    """Calibration current into the held vctrl of the leakage deck, averaged while awake."""
    if "i(ehold_cal)" not in leak:
        raise spice.SimulationError("leak deck: no calibration current saved")
    current = window_average(leak["time"], leak["i(ehold_cal)"], LEAK_AWAKE)
    if not current > 0:
        raise spice.SimulationError(f"calibration current {current:.3e} A, none into vctrl")
    return current


def vctrl_parameters(corner):
    """Range trips, loop capacitor, preset time constant, leakage and calibration current, from the
    window, preset and leak decks."""
    values = {}

    values.update(range_trips(corner))

    leak = read_wrdata(corner.workdir / "leak.dat")
    data = read_wrdata(corner.workdir / "preset.dat")
    for deck, flags in [(data, FLAG_NODES[:2]), (leak, FLAG_NODES[2:])]:
        t = deck["time"]
        after_burst = t > BURST_START + BURST_CYCLES * PERIOD
        for flag in flags:
            if (deck[flag][after_burst & (t < LEAK_AWAKE[1])] > corner.vdd / 2).any():
                raise spice.SimulationError(f"vctrl decks: {flag} set after the in-window burst")
    t = data["time"]

    # loop capacitor from the slope under a fixed current
    cap = data["v(cap_n)"]
    span = (t >= CAP_WINDOW[0]) & (t <= CAP_WINDOW[1])
    slope = np.polyfit(t[span], cap[span], 1)[0]
    if not slope > 0:
        raise spice.SimulationError("loop capacitor does not charge")
    values["c_loop_f"] = float(CAP_CURRENT / slope)

    # preset: log-linear fit of the excursion from a half to a hundredth of the start
    span = (t >= PRESET_START) & (t <= PRESET_STOP)
    target = data["v(v_preset_p)"][span][-1]
    excursion = np.abs(data["v(vctrl_p)"][span] - target)
    initial = excursion[0]
    fit = (excursion < 0.5 * initial) & (excursion > 0.01 * initial)
    if fit.sum() < 10 or initial < 0.1:
        raise spice.SimulationError("preset: vctrl does not settle toward v_preset")
    slope = np.polyfit(t[span][fit], np.log(excursion[fit]), 1)[0]
    if not slope < 0:
        raise spice.SimulationError("preset: vctrl does not settle toward v_preset")
    values["preset_tau_s"] = float(-1 / slope)
    outside = np.flatnonzero(excursion > 1e-3)
    if len(outside) and outside[-1] == len(excursion) - 1:
        # A slow preset still reaches the model through its time constant, so the settling time
        # is carried on from the fit rather than failing the bench.
        values["preset_settle_1mv_s"] = float(t[span][-1] - PRESET_START
                                              + np.log(excursion[-1] / 1e-3) * values["preset_tau_s"])
    else:
        values["preset_settle_1mv_s"] = float(t[span][outside[-1]] - PRESET_START) if len(outside) else 0.0

    # Leakage into vctrl. Current that a block pushes into vctrl leaves through the holding
    # source's positive pin. The pump's own idle current is part of its charge a cycle, so it is kept apart.
    t = leak["time"]
    values["leak_awake_a"] = window_average(t, leak["i(ehold_w)"], LEAK_AWAKE)
    values["leak_pump_idle_a"] = window_average(t, leak["i(ehold_c)"], LEAK_AWAKE)
    values["cal_current_a"] = cal_current(leak)
    standby = np.loadtxt(corner.workdir / "leak_standby.dat", skiprows=1, ndmin=1)
    if standby.shape != (2,) or not np.isfinite(standby).all():
        raise spice.SimulationError("leak_standby.dat: no operating point in standby")
    values["leak_standby_a"] = float(standby.sum())
    return values


def window_schedule():
    """D/T of each cycle: short, across the lower threshold, across the upper, long."""
    ratios = np.concatenate([np.full(RECOVERY_CYCLES, RECOVERY_RATIOS[0]),
                             np.linspace(*THRESHOLD_SWEEPS[0], THRESHOLD_CYCLES),
                             np.linspace(*THRESHOLD_SWEEPS[1], THRESHOLD_CYCLES),
                             np.full(RECOVERY_CYCLES, RECOVERY_RATIOS[1])])
    return ratios, 2e-9 + PERIOD * np.arange(len(ratios))


def window_tables(corner, trips=None):
    """Monitor and reference clocks of the window deck, a line whose D/T follows the schedule, and
    the grid points where the range trips' search starts (trips in volts, or none)."""
    ratios, rises = window_schedule()
    delays = ratios * PERIOD
    clocks = [driven_clock(f"tap{tap}", f"mon{tap}", rises + tap * delays / 8, PERIOD / 2, corner.vdd)
              for tap in range(10)]
    clocks.append(driven_clock("reference", "ref", rises, PERIOD / 2, corner.vdd))
    # The last launch only registers the cycle before it, which no reading needs, so the run ends
    # with the long state's last read cycle.
    clocks.append(f".csparam tstop={rises[-2] + PERIOD:.4e}")
    clocks.append(f".csparam tstep={WINDOW_STEP:.4e}")
    clocks.append(f".csparam range_grid={RANGE_GRID}")
    for side in ["low", "high"]:
        start = round(trips[f"range_{side}_v"] / RANGE_GRID) if trips else -1
        clocks.append(f".csparam range_{side}_start={start}")
    return [("window_clocks.spice", "\n".join(clocks) + "\n")]


def window_parameters(corner, name):
    """Thresholds as D/T and the recovery currents, from the window deck."""
    ratios, rises = window_schedule()
    data = read_wrdata(corner.workdir / f"{name}.dat")
    t = data["time"]

    # cycle k's snapshot is registered at the next launch, read half a period later, up to the
    # long state's first cycle
    samples = rises[1:-1] + PERIOD / 2
    under = np.interp(samples, t, data["v(vunder)"]) > corner.vdd / 2
    over = np.interp(samples, t, data["v(vover)"]) > corner.vdd / 2
    ratios = ratios[:-2]
    lower = slice(RECOVERY_CYCLES, RECOVERY_CYCLES + THRESHOLD_CYCLES)
    upper = slice(RECOVERY_CYCLES + THRESHOLD_CYCLES, RECOVERY_CYCLES + 2 * THRESHOLD_CYCLES)
    if not under[lower][0] or under[lower][-1] or over[lower].any():
        raise spice.SimulationError("window: vunder does not fall across the lower sweep")
    if under[upper].any() or over[upper][0] or not over[upper][-1]:
        raise spice.SimulationError("window: vover does not rise across the upper sweep")
    values = {"theta_under": float(ratios[lower][np.argmax(~under[lower])]),
              "theta_over": float(ratios[upper][np.argmax(over[upper])])}

    # recovery current over the last cycle of the short and the long state
    for last, flag, key, sign in [(RECOVERY_CYCLES - 1, "v(vunder)", "recovery_sink_a", -1),
                                  (len(rises) - 2, "v(vover)", "recovery_source_a", 1)]:
        window = (rises[last] + 0.1 * PERIOD, rises[last] + 0.9 * PERIOD)
        span = (t >= window[0]) & (t <= window[1])
        if not (data[flag][span] > corner.vdd / 2).all():
            raise spice.SimulationError(f"window: {flag} not set in the last cycle of its state")
        # the sink draws current out of vhold's positive pin, the source pushes it in
        values[key] = sign * window_average(t, data["i(vhold)"], window)
    values["window_vctrl_v"] = float(re.search(r"^vhold vctrl 0 (\S+)$", (BENCHES / "model" / "window.sp").read_text(),
                                               flags=re.MULTILINE).group(1))
    return values


def measure_parameters(corner, trims, log=print, simulate=True, probes=(), trips=None):
    """Every parameter of the model at this corner, as a dict ready for JSON.

    probes are further vectors the comparator deck saves, and trips the range trips where the
    window deck's search starts (a committed set's). With simulate False the decks' results already
    in the run folder are read again.
    """
    started = time.monotonic()
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    trims = sorted(set(trims))

    # line points: the shape band across the range, every band at v_preset
    shape = ([(SHAPE_BAND, line.VCTRL_RANGE[0])] + [(SHAPE_BAND, f"{v:+.3f}") for v in SHAPE_OFFSETS]
             + [(SHAPE_BAND, line.VCTRL_RANGE[1])])
    at_preset = [(band, "+0") for band in range(8)]
    line_decks = [shape + at_preset[:1], at_preset[1:]]

    # longest first, three side by side
    jobs = [(pdcp_deck(corner, kit, trims, "pdcp", probes), corner.workdir, "pdcp")]
    jobs += [(points_deck(corner, kit, points, f"lines{k}"), corner.workdir, f"lines{k}")
             for k, points in enumerate(line_decks)]
    vctrl = vctrl_tables(corner)
    jobs += [(stage(corner, "model/window", window_tables(corner, trips)), corner.workdir, "window"),
             (stage(corner, "model/leak", vctrl), corner.workdir, "leak"),
             (stage(corner, "model/preset", vctrl), corner.workdir, "preset")]
    if simulate:
        # tables that a deck writes from its control block must not survive from an earlier run
        for name in ["range.dat", "leak_standby.dat"]:
            (corner.workdir / name).unlink(missing_ok=True)
        spice.run_all(jobs)

    # line
    rows, presets = [], []
    for k, points in enumerate(line_decks):
        read, v_preset = read_points(corner, kit, points, f"lines{k}", simulate)
        rows += read
        presets.append(v_preset)
    v_preset = presets[0]
    if abs(presets[1] - v_preset) > 1e-4:
        raise spice.SimulationError(f"v_preset differs between the line decks: {presets}")
    shape_rows = rows[:len(shape)] + [rows[len(shape) + SHAPE_BAND]]
    shape_rows.sort()
    delay_at_preset = []
    for band, (_, delay, ok) in enumerate(rows[len(shape):]):
        if not ok:
            raise spice.SimulationError(f"band {band}: no edge through the line at v_preset")
        delay_at_preset.append(delay)
    log(f"v_preset {v_preset:.4f} V")
    log("line at v_preset: " + ", ".join(f"band {b} {d * 1e9:.3f} ns" for b, d in enumerate(delay_at_preset)))
    log(f"line band {SHAPE_BAND}: " + ", ".join(
        f"{v:.3f} V {d * 1e9:.3f} ns" + ("" if ok else " (no edge, lower bound)") for v, d, ok in shape_rows))

    # phase comparator
    errors = np.array(PD_ERRORS) * 1e-12
    charges = pdcp_charges(corner, "pdcp", trims)
    for trim in trims:
        log(f"pdcp trim {trim}: K_pd {kpd(errors, charges[trim]) * 1e6:.2f} uA, "
            f"Q at 0 ps {charges[trim][0] * 1e15:+.3f} fC")
    held = re.search(r"^vhold vctrl 0 (\S+)$", (corner.workdir / "pdcp.sp").read_text(), flags=re.MULTILINE)

    parameters = {
        "generated": "by python3 -m kuntap.model_bench --write-parameters; measured on the schematic, do not edit",
        "corner": corner.name,
        "vdd_v": corner.vdd,
        "temp_c": corner.temp,
        "measured_reference_hz": 1 / PERIOD,
        "v_preset_v": v_preset,
        "line": {
            "shape_band": SHAPE_BAND,
            "vctrl_v": [v for v, _, _ in shape_rows],
            "delay_s": [d for _, d, _ in shape_rows],
            "measured": [bool(ok) for _, _, ok in shape_rows],
            "delay_at_preset_s": delay_at_preset,
        },
        "pdcp": {
            "vctrl_v": float(held.group(1)),
            "p8_late_s": [float(e) for e in errors],
            "trims": trims,
            "charge_c": [charges[trim] for trim in trims],
        },
    }
    parameters.update(window_parameters(corner, "window"))
    parameters.update(vctrl_parameters(corner))
    parameters["measure_minutes"] = round((time.monotonic() - started) / 60, 2)
    return parameters
