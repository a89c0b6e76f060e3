"""Window generator benches: standby exit, recovery under the preset, dead line and preset time."""

import argparse
import math
import sys

import numpy as np

from . import line, loop, spice
from .waves import read_wrdata

PERIOD = loop.NOMINAL_PERIOD
FIRST_EDGE = 2e-9
BLOCKS = spice.ROOT / "benches" / "blocks"


def block_deck(name, corner_name, workdir):
    """Run a deck of benches/blocks at a corner, from a run folder that holds its header.spice.

    The deck goes into the run folder with its other relative includes made absolute.
    """
    corner = spice.corner_from_environment(name, corner_name)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(f".include {corner.header}\n")
    lines = []
    for text in (BLOCKS / f"{name}.sp").read_text().splitlines():
        fields = text.split()
        if (len(fields) == 2 and fields[0].lower() == ".include" and fields[1] != "header.spice"
                and not fields[1].startswith(("/", "$"))):
            text = f".include {(BLOCKS / fields[1]).resolve()}"
        lines.append(text)
    spice.run("\n".join(lines) + "\n", workdir, name)
    return workdir


def first_rise(t, v, level, after):
    index = np.flatnonzero((t > after) & (v > level))
    return t[index[0]] if len(index) else None


def standby():
    """Three window generators through a standby exit: line in the window, short, and dead."""
    vdd = spice.CORNERS["tt"]["vdd"]
    workdir = block_deck("window_standby", "tt", spice.ROOT / "build" / "run" / "window_standby" / "tt")
    data = read_wrdata(workdir / "window_standby.dat")
    t = data["time"]
    exit_time = FIRST_EDGE + 1.25 * PERIOD
    # expected flag, or None for none
    cases = {"xwindow": None, "xshort": "vunder", "xdead": "vover"}
    failures = 0
    for case, expected in cases.items():
        figures = {}
        for flag in ("vunder", "vover", "pwin"):
            rise = first_rise(t, data[f"v({case}.{flag})"], vdd / 2, exit_time)
            figures[flag] = None if rise is None else (rise - exit_time) / PERIOD
        # vctrl current averaged over each reference period after the exit, out of the block
        edges = exit_time + PERIOD * np.arange(7)
        means = [-float(np.mean(data[f"i(v.{case}.vvc)"][(t >= a) & (t < b)]))
                 for a, b in zip(edges[:-1], edges[1:]) if b <= t[-1] + 1e-12]
        peak = max(abs(m) for m in means)
        text = ", ".join(f"{flag} {'never' if c is None else f'{c:.2f} T'}" for flag, c in figures.items())
        print(f"{case}: first rise after the exit: {text}")
        print(f"{case}: vctrl current by period (uA, out of vctrl): "
              + " ".join(f"{m * 1e6:+.2f}" for m in means))
        for flag in ("vunder", "vover"):
            if (flag == expected) != (figures[flag] is not None):
                print(f"{case}: {flag} wrong")
                failures += 1
        if expected is None and (figures["pwin"] is None or peak > 0.5e-6):
            print(f"{case}: pwin never rose or a recovery current flowed")
            failures += 1
        if expected is not None and figures["pwin"] is not None:
            print(f"{case}: pwin rose out of the window")
            failures += 1
    print(f"failures = {failures}")
    return failures


def preset_recovery():
    """vctrl under the closed preset with the line short, against the open preset."""
    vdd = spice.CORNERS["ss_hot"]["vdd"]
    workdir = block_deck("window_preset", "ss_hot", spice.ROOT / "build" / "run" / "window_preset" / "ss_hot")
    data = read_wrdata(workdir / "window_preset.dat")
    t = data["time"]
    settled = t > FIRST_EDGE + 3 * PERIOD
    failures = 0
    for case in ("xclosed", "xopen"):
        error = (data[f"v({case}.vctrl)"] - data[f"v({case}.v_preset)"])[settled]
        under = data[f"v({case}.vunder)"][settled] > vdd / 2
        print(f"{case}: vctrl - v_preset from {error[0] * 1e3:.2f} to {error[-1] * 1e3:.2f} mV, "
              f"largest {np.max(np.abs(error)) * 1e3:.2f} mV; vunder high {under.mean() * 100:.0f} % of the time")
        if case == "xclosed":
            print(f"preset_drift_mv = {np.max(np.abs(error)) * 1e3:.3f}")
            failures += int(np.max(np.abs(error)) > 2e-3)
        else:
            # the control must show the current that the closed preset removes
            times = t[settled]
            slope = (error[-1] - error[0]) / (times[-1] - times[0]) * PERIOD
            print(f"open_preset_slope_mv_per_cycle = {slope * 1e3:.3f}")
            failures += int(error[-1] - error[0] > -20e-3)
        failures += int(not under[-1])
    print(f"failures = {failures}")
    return failures


def top_run(corner_name, bench, vstart, cycles, preset, label):
    """kt_top in the loop bench's deck for a number of reference cycles, v_preset saved as well."""
    corner = spice.corner_from_environment(bench, corner_name)
    workdir = corner.workdir / label
    workdir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(loop.BENCH_CELLS, workdir / "kit_cells.spice")
    rises, periods, stop = loop.reference_edges([(1.0, cycles)])
    controls = loop.control_pins(3, 8, preset=preset, pump_en=0 if preset else 1)
    deck = loop.bench_top(corner, controls, vstart, loop.reference_pwl(rises, periods, corner.vdd),
                          stop, 33e-12, kit)
    deck = deck.replace("v(vunder) v(vover) i(vdd)", "v(vunder) v(vover) v(xtop.v_preset) i(vdd)")
    spice.run(deck, workdir, "loop")
    return corner, rises, read_wrdata(workdir / "loop.dat")


def dead_line(corner_name, vstart, cycles):
    """From a vctrl where the line may pass no edge: which flag, and which way vctrl moves."""
    label = f"vstart_{vstart:.2f}"
    corner, rises, data = top_run(corner_name, "window_dead", vstart, cycles, 0, label)
    t = data["time"]
    vctrl = data["v(xtop.vctrl)"]
    mon8 = data["v(xtop.mon8)"]
    p8_edges = np.count_nonzero((mon8[1:] > corner.vdd / 2) & (mon8[:-1] <= corner.vdd / 2))
    # flags read late in each cycle, from the fourth on
    reads = rises[3:] + 0.9 * PERIOD
    under = np.interp(reads, t, data["v(vunder)"]) > corner.vdd / 2
    over = np.interp(reads, t, data["v(vover)"]) > corner.vdd / 2
    window = np.interp(reads, t, data["v(xtop.pwin)"]) > corner.vdd / 2
    v_reads = np.interp(reads, t, vctrl)
    slope = (v_reads[-1] - v_reads[0]) / (reads[-1] - reads[0])
    print(f"{corner.name} from vctrl {vstart:.3f} V: {p8_edges} P8 edges in {cycles} cycles")
    print(f"vctrl {v_reads[0]:.4f} V at cycle 3, {v_reads[-1]:.4f} V at cycle {cycles - 1}, "
          f"{slope * PERIOD * 1e3:+.2f} mV a cycle")
    print("cycle flags: " + " ".join(
        ("U" if u else "-") + ("O" if o else "-") + ("W" if w else "-")
        for u, o, w in zip(under, over, window)))
    print(f"vctrl_slope_mv_per_cycle = {slope * PERIOD * 1e3:.3f}")
    return corner, under, over, window, v_reads


def judge_recovery(under, over, window, vctrl, slow):
    """Whether a run from outside the window shows the right flag and moves toward the window.

    Until pwin first opens, a slow line must read vover alone and vctrl must rise; a fast one must
    read vunder and vctrl must fall. Once pwin has opened, the last quarter of the reads from
    there on must hold pwin with no flag. Returns (right, index of the first read with pwin open
    or None, vctrl slope a read before it).
    """
    under, over, window = (np.asarray(x, dtype=bool) for x in (under, over, window))
    vctrl = np.asarray(vctrl, dtype=float)
    if not len(vctrl) == len(under) == len(over) == len(window) or len(vctrl) < 4:
        raise ValueError("recovery: flag and vctrl reads of unequal or too short length")
    opened = np.flatnonzero(window)
    first = int(opened[0]) if len(opened) else None
    before = slice(0, first if first is not None else len(vctrl))
    if before.stop < 2:
        raise ValueError("recovery: pwin open from the first read, so the run started in the window")
    slope = (vctrl[before.stop - 1] - vctrl[0]) / (before.stop - 1)
    if slow:
        right = bool(over[before].all() and not under[before].any() and slope > 0)
    else:
        right = bool(under[before].all() and slope < 0)
    if first is not None:
        tail = slice(len(vctrl) - max(1, (len(vctrl) - first) // 4), len(vctrl))
        right = right and bool(window[tail].all() and not (under[tail] | over[tail]).any())
    return right, first, float(slope)


def preset_time(corner_name, cycles):
    """vctrl from 0 V through the closed preset: time constant and time to settle."""
    corner, rises, data = top_run(corner_name, "window_preset_time", 0.0, cycles, 1, "from_0v")
    t = data["time"]
    vctrl = data["v(xtop.vctrl)"]
    target = float(data["v(xtop.v_preset)"][-1])
    error = target - vctrl
    start = t[0]
    failures = 0
    print(f"{corner.name}: v_preset {target:.4f} V at the end, vctrl {vctrl[-1]:.4f} V")
    for millivolts in (10, 5, 3, 1):
        outside = np.flatnonzero(np.abs(error) > millivolts * 1e-3)
        if len(outside) == 0 or outside[-1] == len(t) - 1:
            print(f"within {millivolts} mV: not reached in {cycles} cycles")
            failures += millivolts >= 3
            continue
        print(f"settle_{millivolts}mv_ns = {(t[outside[-1] + 1] - start) * 1e9:.1f}")
    # time constant from the log of the error between 63 % and 1 % of the step
    span = (error < 0.37 * target) & (error > 0.01 * target)
    if np.count_nonzero(span) < 10:
        raise spice.SimulationError("preset: too few points to fit a time constant")
    slope = np.polyfit(t[span], np.log(error[span]), 1)[0]
    tau = -1 / slope
    first = t[np.argmax(error < target / math.e)] - start
    print(f"tau_fit_ns = {tau * 1e9:.1f}")
    print(f"tau_63pct_ns = {first * 1e9:.1f}")
    print(f"failures = {failures}")
    return failures


def thresholds(corner_name):
    """The window part of the line bench alone."""
    corner = spice.corner_from_environment("line", corner_name)
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    jobs = line.window_jobs(corner, kit)
    while jobs:
        spice.run_all(jobs, workers=1)
        jobs = line.window_refine_jobs(corner, kit)
    theta_under, theta_over = line.window_thresholds(corner)
    print(f"theta_under = {theta_under:.4f}")
    print(f"theta_over = {theta_over:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.window")
    sub = parser.add_subparsers(dest="bench", required=True)
    sub.add_parser("standby", help="standby exit at tt, six cycles")
    sub.add_parser("preset-recovery", help="closed preset at ss_hot, line at 0.85 T, 40 cycles")
    dead = sub.add_parser("dead", help="kt_top from a fixed vctrl, loop closed")
    dead.add_argument("--corner", default="tt")
    dead.add_argument("--vstart", type=float, required=True)
    dead.add_argument("--cycles", type=int, default=20)
    settle = sub.add_parser("preset-time", help="kt_top from vctrl at 0 V through the preset")
    settle.add_argument("--corner", default="ss_hot")
    settle.add_argument("--cycles", type=int, default=36)
    limits = sub.add_parser("thresholds", help="the line bench's window sweep alone")
    limits.add_argument("--corner", default="tt")
    deck = sub.add_parser("deck", help="any deck of benches/blocks at a corner, in build/run/blocks")
    deck.add_argument("name", help="deck name without .sp, such as window_static")
    deck.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    if args.bench == "thresholds":
        return thresholds(args.corner)
    if args.bench == "deck":
        folder = spice.ROOT / "build" / "run" / "blocks" / args.name / args.corner
        workdir = block_deck(args.name, args.corner, folder)
        print(f"results in {workdir}")
        return 0

    if args.bench == "standby":
        return int(standby() > 0)
    if args.bench == "preset-recovery":
        return int(preset_recovery() > 0)
    if args.bench == "preset-time":
        return int(preset_time(args.corner, args.cycles) > 0)
    corner, under, over, window, vctrl = dead_line(args.corner, args.vstart, args.cycles)
    # below the window the line is slow: vover and a rising vctrl; above it, vunder and falling
    right, first, slope = judge_recovery(under, over, window, vctrl, slow=args.vstart < 0.7)
    # reads start at cycle 3
    print(f"pwin first open at cycle {first + 3}" if first is not None else "pwin never open")
    print(f"vctrl_slope_before_window_mv = {slope * 1e3:.3f}")
    print(f"failures = {int(not right)}")
    return int(not right)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"window bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
