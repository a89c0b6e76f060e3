"""Phase comparator benches: the transfer over trim codes, start-up, and a dropped reference pulse."""

import argparse
import sys

import numpy as np

from . import line, loop, measure, spice
from .waves import read_wrdata

TRIMS = [4, 8, 12]
DROP_CYCLES = 24
DROP_AT = 10
DROP_MAXSTEP = 16.5e-12
SETTLED_ERROR = 10e-12
START_CYCLES = 24
PROBES = ["v(xpdcp.pulse0_b)", "v(xpdcp.pulse8_b)", "v(xpdcp.stale)", "v(xpdcp.int_up)",
          "v(xpdcp.int_down)", "v(xpdcp.feedback)"]


def transfer(corner, trims, vctrl, workers, run=True):
    """The line bench's comparator transfer at each trim code, both parts of every code side by side."""
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    jobs = [job for trim in trims for job in line.pdcp_jobs(corner, kit, trim, vctrl)]
    if run:
        spice.run_all(jobs, workers=workers)
    for trim in trims:
        pd = line.pdcp_transfer(corner, trim, vctrl)
        print(f"{corner.name} trim {trim:2d} vctrl {pd['vctrl']:.3f} V: K_pd {pd['kpd'] * 1e6:.2f} uA, "
              f"offset {pd['offset'] * 1e12:+.2f} ps, linear {pd['linear'] * 1e12:.0f} ps, "
              f"Qsat {pd['qsat'] * 1e15:.2f} fC ({pd['qsat'] / pd['kpd'] * 1e12:.0f} ps), "
              f"latency {pd['latency'] * 1e9:.3f} ns, monotonic {int(pd['monotonic'])}")
        print("  " + "  ".join(f"{e:+d}:{q * 1e15:+.2f}" for e, q in sorted(pd["points"].items())))


def block_drop(corner, trim, vctrl, error_ps):
    """kt_pdcp alone at a steady error with one reference pulse lost.

    A lost pulse removes P0 at cycle DROP_AT and P8 one cycle later, so P8 arrives alone first
    and P0 alone on the next cycle.
    """
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    rises = 3e-9 + line.PERIOD * np.arange(DROP_CYCLES)
    p0 = np.delete(rises, DROP_AT)
    p8 = np.delete(rises + error_ps * 1e-12, DROP_AT + 1)
    name = f"drop_t{trim}"
    deck = line.pdcp_deck(corner, kit, p0, p8, name, trim, vctrl, PROBES)
    spice.run(deck, corner.workdir, name)
    data = read_wrdata(corner.workdir / f"{name}.dat")
    t, current = data["time"], data["i(vhold)"]
    vdd = corner.vdd
    charges = [line.cycle_charge(t, current, rise)[1][-1] for rise in rises]
    stale = measure.crossings(t, data["v(xpdcp.stale)"], vdd / 2)
    for k, q in enumerate(charges):
        mark = {DROP_AT: "  P0 lost", DROP_AT + 1: "  P8 lost"}.get(k, "")
        print(f"cycle {k:2d}: Q {q * 1e15:+7.3f} fC{mark}")
    for edge in stale:
        last = rises[rises <= edge].max()
        print(f"stale clear at {(edge - last) * 1e9:.3f} ns after the cycle's edge")
    steady = np.median(charges[4:DROP_AT])
    worst = max(abs(q - steady) for q in charges[DROP_AT:DROP_AT + 3])
    print(f"drop_steady_fc = {steady * 1e15:.3f}")
    print(f"drop_worst_change_fc = {worst * 1e15:.3f}")
    print(f"drop_stale_clears = {len(stale)}")


def start(corner, trim, vctrl, error_ps, standby_cycles):
    """Charge a cycle at a steady error from power-up, or from standby exit after standby_cycles."""
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    rises = 3e-9 + line.PERIOD * np.arange(START_CYCLES + standby_cycles)
    until = rises[standby_cycles] - line.PERIOD / 2 if standby_cycles else None
    name = f"start_t{trim}_s{standby_cycles}"
    deck = line.pdcp_deck(corner, kit, rises, rises + error_ps * 1e-12, name, trim, vctrl,
                          ["v(xpdcp.feedback)", "v(ib_pd)"], standby_until=until)
    spice.run(deck, corner.workdir, name)
    data = read_wrdata(corner.workdir / f"{name}.dat")
    t, current = data["time"], data["i(vhold)"]
    charges = np.array([line.cycle_charge(t, current, rise)[1][-1] for rise in rises[standby_cycles:]])
    final = np.median(charges[-4:])
    for k, (rise, q) in enumerate(zip(rises[standby_cycles:], charges)):
        feedback = np.interp(rise, t, data["v(xpdcp.feedback)"])
        print(f"cycle {k:2d} after {'standby exit' if standby_cycles else 'power-up'}: "
              f"Q {q * 1e15:+7.3f} fC ({q / final * 100:5.1f} %), feedback {feedback:.3f} V")
    within = np.abs(charges / final - 1) <= 0.1
    settled = next((k for k in range(len(within)) if within[k:].all()), None)
    print(f"start_final_fc = {final * 1e15:.3f}")
    print(f"start_cycles_to_10pct = {settled if settled is not None else -1}")


def loop_drop(corner, band, trim, vstart, cycles, drop, maxstep=DROP_MAXSTEP):
    """The whole loop from vstart near lock, with reference pulse number drop left out."""
    # the errors after the lost pulse are the result, so a few cycles must follow it
    if not 0 < drop < cycles - 3:
        raise ValueError(f"pulse {drop} leaves too few of the {cycles} cycles on either side")
    # one folder for each largest step, so that a convergence pair can run side by side
    workdir = corner.workdir / f"step_{maxstep * 1e12:g}ps"
    workdir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(loop.BENCH_CELLS, workdir / "kit_cells.spice")
    rises, periods, stop = loop.reference_edges([(1.0, cycles)])
    kept = np.ones(len(rises), dtype=bool)
    kept[drop] = False
    controls = loop.control_pins(band, trim, pump_en=1)
    pwl = loop.reference_pwl(rises[kept], periods[kept], corner.vdd)
    deck = loop.bench_top(corner, controls, vstart, pwl, stop, maxstep, kit)
    # the comparator's window and stale clear, to tell its action from the window generator's
    extra = " v(xtop.xpdcp.window) v(xtop.xpdcp.stale)"
    deck = deck.replace("save v(xtop.mon0)", "save" + extra + " v(xtop.mon0)")
    deck = deck.replace("wrdata loop.dat v(xtop.mon0)", "wrdata loop.dat" + extra + " v(xtop.mon0)")
    spice.run(deck, workdir, "loop")
    data = read_wrdata(workdir / "loop.dat")
    t = data["time"]
    half = corner.vdd / 2
    windows = measure.crossings(t, data["v(xtop.xpdcp.window)"], half)
    clears = measure.crossings(t, data["v(xtop.xpdcp.stale)"], half)
    flags = measure.crossings(t, data["v(vunder)"], half)
    for name, edges in [("comparator window", windows), ("stale clear", clears), ("vunder", flags)]:
        cycles = [int(np.searchsorted(rises, edge) - 1) for edge in edges]
        print(f"{name} in cycles: " + " ".join(str(c) for c in cycles))
    p0 = measure.crossings(t, data["v(xtop.mon0)"], corner.vdd / 2)
    p8 = measure.crossings(t, data["v(xtop.mon8)"], corner.vdd / 2)
    # the P8 edge of the lost pulse has no P0 partner, so pair by hand and skip it
    nearest = p0[np.argmin(np.abs(p8[:, None] - p0[None, :]), axis=1)]
    paired = np.abs(p8 - nearest) < loop.NOMINAL_PERIOD / 2
    pair_times, errors = p8[paired], (p8 - nearest)[paired]
    under = data["v(vunder)"] > corner.vdd / 2
    over = data["v(vover)"] > corner.vdd / 2
    np.savetxt(workdir / "errors.csv", np.column_stack([pair_times, errors]),
               delimiter=",", header="time_s,error_s", comments="")
    for when, error in zip(pair_times, errors):
        cycle = int(np.argmin(np.abs(rises - when + loop.NOMINAL_PERIOD)))
        vctrl = np.interp(when, t, data["v(xtop.vctrl)"])
        print(f"pair at {when * 1e9:8.2f} ns (cycle {cycle:2d}): "
              f"error {error * 1e12:+8.2f} ps  vctrl {vctrl:.4f} V")
    lost = rises[drop]
    before = errors[(pair_times < lost) & (pair_times > lost - 4 * loop.NOMINAL_PERIOD)]
    after = errors[pair_times > lost]
    print(f"error_before_ps = {np.mean(before) * 1e12:.2f}")
    print(f"error_after_max_ps = {np.max(np.abs(after)) * 1e12:.2f}")
    print(f"error_after_largest_ps = {after[np.argmax(np.abs(after))] * 1e12:+.2f}")
    # pairs after the lost pulse until the error stays within SETTLED_ERROR
    outside = np.flatnonzero(np.abs(after) > SETTLED_ERROR)
    if len(outside) and outside[-1] == len(after) - 1:
        raise spice.SimulationError(f"the error is still over {SETTLED_ERROR * 1e12:.0f} ps at the end")
    print(f"pairs_to_10ps = {outside[-1] + 1 if len(outside) else 0}")
    print(f"error_last_ps = {errors[-1] * 1e12:.2f}")
    print(f"vunder_cycles_after = {int(under[t > lost].any())}")
    print(f"vover_cycles_after = {int(over[t > lost].any())}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.pdcp")
    parser.add_argument("bench", choices=["transfer", "start", "drop", "loop_drop"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--trim", type=int, action="append", default=None)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--error", type=float, default=100.0, help="steady P0-to-P8 error in ps, drop bench")
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--vstart", type=float, default=0.85)
    parser.add_argument("--cycles", type=int, default=DROP_CYCLES)
    parser.add_argument("--drop", type=int, default=DROP_AT)
    parser.add_argument("--maxstep", type=float, default=DROP_MAXSTEP * 1e12, help="loop_drop: largest step in ps")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", action="store_true", help="transfer: read the last runs only")
    parser.add_argument("--standby", type=int, default=0, metavar="CYCLES",
                        help="start bench: cycles in standby before the exit; 0 starts from power-up")
    args = parser.parse_args(argv)
    trims = args.trim or TRIMS
    trim = args.trim[0] if args.trim else line.PD_TRIM.get(args.corner or "tt", 8)
    corner = spice.corner_from_environment(f"pdcp_{args.bench}", args.corner)
    if args.bench == "transfer":
        transfer(corner, trims, args.vctrl, args.workers, not args.report)
    elif args.bench == "start":
        start(corner, trim, args.vctrl or line.PD_VCTRL.get(corner.name, 0.85), args.error, args.standby)
    elif args.bench == "drop":
        block_drop(corner, trim, args.vctrl or line.PD_VCTRL.get(corner.name, 0.85), args.error)
    else:
        loop_drop(corner, args.band, trim, args.vstart, args.cycles, args.drop, args.maxstep * 1e-12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"pdcp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
