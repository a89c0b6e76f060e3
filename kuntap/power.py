"""Power by block in lock: the loop bench's short-run surroundings with one supply a block."""

import argparse
import sys

import numpy as np

from . import calibration, loop, measure, model, spice
from .waves import read_wrdata

# instances of kt_top that draw from vdd, each put on its own supply, and their names in print
BLOCKS = {
    "Xbias": "bias",
    "Xreceiver": "receiver",
    "Xvcdl_bias": "vcdl_bias",
    "Xline": "line",
    "Xcombiner": "combiner",
    "Xlanes": "lanes",
    "Xwindow": "window",
    "Xpdcp": "pdcp",
}
SPLIT_TOP = "kt_top_blocks"

# The pump comes on mid-cycle after the same open hold as the loop bench's short run, and the
# supplies are read over the last whole cycles, which begin a cycle and a half after it.
CYCLES = 10
READ_CYCLES = 4
# the settled read: the macro's power of any read cycle within this share of their mean
CYCLE_SPREAD_MAX = 0.01

# The loop bench's power_mw in lock, clean-clone CI run of commit 1b06102. The sum of the blocks
# must lie within AGREEMENT of it. The loop bench reads both step segments, one of them at a
# period 0.5 % longer, so a few tenths of a percent apart is expected.
LOOP_POWER_MW = {"tt": 4.588, "ss_hot": 4.57, "ff_cold": 5.066}
AGREEMENT = 0.03


def supply(block):
    return f"vdd_{block}"


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for row in text.splitlines():
        if row.startswith("+") and lines:
            lines[-1] += " " + row[1:].strip()
        else:
            lines.append(row.rstrip())
    return lines


def split_top(text):
    """kt_top's text with every block's vdd renamed to a supply of its own.

    Fails where a block is missing, where a block has no vdd or more than one, and where any
    other element or instance is still on vdd, because that current would go unread.
    """
    out, found = [], set()
    subckt = None
    for row in logical_lines(text):
        tokens = row.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(row)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if tokens[1] != "kt_top" or tokens.count("vdd") != 1:
                raise spice.SimulationError("kt_top.spice: no .subckt kt_top with one vdd port")
            ports = [supply(block) for block in BLOCKS.values()]
            index = tokens.index("vdd")
            subckt = [".subckt", SPLIT_TOP] + tokens[2:index] + ports + tokens[index + 1:]
            out.append(" ".join(subckt))
            continue
        if head == ".ends":
            out.append(f".ends {SPLIT_TOP}")
            continue
        if head.startswith("."):
            out.append(row)
            continue
        name = tokens[0]
        if name in BLOCKS:
            if tokens.count("vdd") != 1:
                raise spice.SimulationError(f"kt_top.spice: {name} has {tokens.count('vdd')} vdd nodes")
            tokens = [supply(BLOCKS[name]) if token == "vdd" else token for token in tokens]
            found.add(name)
        elif "vdd" in tokens:
            raise spice.SimulationError(f"kt_top.spice: {name} is on vdd and has no supply of its own")
        out.append(" ".join(tokens))
    if subckt is None:
        raise spice.SimulationError("kt_top.spice: no .subckt line")
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise spice.SimulationError(f"kt_top.spice: no instance {', '.join(missing)}")
    return "\n".join(out) + "\n"


def start_conditions():
    """The short run's .ic lines, so that the window generator's flops start as the loop bench's do."""
    lines = [row for row in logical_lines((loop.BENCH / "short.sp").read_text())
             if row.lower().startswith(".ic")]
    if not lines:
        raise spice.SimulationError("short.sp: no .ic lines")
    return "\n".join(lines)


def vectors():
    nodes = ["v(xtop.mon0)", "v(xtop.mon8)", "v(lane0)", "v(lane1)", "v(lane2)", "v(lane3)",
             "v(xtop.vctrl)", "v(xtop.pwin)", "v(vunder)", "v(vover)"]
    return nodes + [f"i({supply(block)})" for block in BLOCKS.values()] + ["i(vddb)"]


def power_deck(corner, pins):
    drive = "\n".join(f"rdrive_{pin} set_{pin} {pin} 1k" for pin in pins)
    supplies = "\n".join(f"{supply(block)} {supply(block)} 0 {{vsupply}}" for block in BLOCKS.values())
    ports = " ".join(supply(block) for block in BLOCKS.values())
    lanes = []
    for lane in range(4):
        lanes.append(f"Xlane_load{lane} lane{lane} 0 0 vddb vddb lane_out{lane} sky130_fd_sc_hd__clkbuf_4")
        lanes.append(f"cwire_lane{lane} lane{lane} 0 50f")
        lanes.append(f"cload_lane_out{lane} lane_out{lane} 0 5f")
    taps = "\n".join(f"cload_tap{tap} tap{tap} 0 20f" for tap in range(8))
    saved = " ".join(vectors())
    return f"""* kuntap power by block in lock, {corner.name}
.include header.spice
.include cells.spice
.include macro_blocks.spice
.include kit_cells.spice
.include stimulus.spice

* supplies: one a block of the macro, bench drivers and lane loads on vddb
{supplies}
vddb vddb 0 {{vsupply}}

* reference through a kit clock buffer
Xref_buffer ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2

* control pins through 1 kOhm of source resistance
{drive}

Xtop ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 lane0 lane1 lane2 lane3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vunder vover {ports} 0 {SPLIT_TOP}

* lane and tap loads
{chr(10).join(lanes)}
{taps}

* window generator flops as the short run starts them
{start_conditions()}

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {saved}
tran $&tmax $&tstop 0 $&tmax
wrdata power.dat {saved}
rusage all
quit
.endc
.end
"""


def place_macro(corner):
    """The loop bench's header and cells, then the line and the split top beside the deck."""
    loop.place_bench(corner)
    line = (spice.ROOT / "analog" / "kt_delay_line.spice").read_text()
    top = split_top((spice.ROOT / "analog" / "kt_top.spice").read_text())
    header = f"* {SPLIT_TOP}: analog/kt_top.spice with one supply a block, for the power bench\n"
    (corner.workdir / "macro_blocks.spice").write_text(line + "\n" + header + top)


def cycle_energies(t, current, edges):
    """Charge drawn in each interval between edges, from the running integral of the current."""
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    at_edges = np.interp(edges, t, charge)
    return np.diff(at_edges)


def analyse(data, rises, periods, vdd):
    missing = [name for name in ["time", *vectors()] if name not in data]
    if missing:
        raise spice.SimulationError(f"power.dat: no vector {', '.join(missing)}")
    t = data["time"]
    edges = np.append(rises, rises[-1] + periods[-1])[-READ_CYCLES - 1:]
    # the deck's stop time is written to seven digits
    if edges[-1] - t[-1] > 1e-12:
        raise spice.SimulationError(f"run ends at {t[-1]:.4e} s, before the last cycle at {edges[-1]:.4e} s")
    span = edges[-1] - edges[0]

    # each supply over the read cycles
    by_cycle = {}
    for block in [*BLOCKS.values(), "bench"]:
        name = "i(vddb)" if block == "bench" else f"i({supply(block)})"
        by_cycle[block] = cycle_energies(t, -data[name], edges) * vdd / np.diff(edges)
    macro = sum(by_cycle[block] for block in BLOCKS.values())
    power = {block: float(np.sum(values * np.diff(edges)) / span) for block, values in by_cycle.items()}

    # the loop in lock over the read cycles
    level = vdd / 2
    p0 = measure.crossings(t, data["v(xtop.mon0)"], level)
    p8 = measure.crossings(t, data["v(xtop.mon8)"], level)
    pair_times, errors = measure.pair_errors(p0, p8, periods[0])
    read = (pair_times > edges[0]) & (pair_times < edges[-1])
    inside = (t >= edges[0]) & (t <= edges[-1])
    lanes = [measure.crossings(t, data[f"v(lane{k})"], level) for k in range(4)]
    return dict(
        power=power, by_cycle=by_cycle, macro=macro, errors=errors[read],
        spread=float((macro.max() - macro.min()) / macro.mean()),
        lanes_ok=measure.lane_edges_ok(lanes, (edges[0], edges[-1]), 8 * READ_CYCLES),
        under=bool((data["v(vunder)"][inside] > level).any()),
        over=bool((data["v(vover)"][inside] > level).any()),
        vctrl=float(np.mean(data["v(xtop.vctrl)"][inside])),
        window=(float(edges[0]), float(edges[-1])),
    )


def settled_failures(result):
    failures = []
    if len(result["errors"]) < READ_CYCLES - 1:
        failures.append(f"only {len(result['errors'])} compared pairs in {READ_CYCLES} read cycles")
    elif np.max(np.abs(result["errors"])) > measure.LOCK_ERROR_MAX:
        failures.append(f"pair error up to {np.max(np.abs(result['errors'])) * 1e12:.1f} ps")
    if not result["lanes_ok"]:
        failures.append("lane edges missing or extra")
    if result["under"] or result["over"]:
        failures.append(f"vunder {int(result['under'])}, vover {int(result['over'])}")
    if result["spread"] > CYCLE_SPREAD_MAX:
        failures.append(f"macro power moves by {result['spread'] * 100:.2f} % between read cycles")
    return failures


def report(result, corner, reference_mw):
    power = result["power"]
    total = sum(power[block] for block in BLOCKS.values())
    print(f"read cycles: {result['window'][0] * 1e9:.2f} to {result['window'][1] * 1e9:.2f} ns, "
          f"vctrl {result['vctrl']:.4f} V, pair errors "
          + " ".join(f"{e * 1e12:.1f}" for e in result["errors"]) + " ps")
    print("macro power by read cycle: "
          + " ".join(f"{p * 1e3:.3f}" for p in result["macro"])
          + f" mW, spread {result['spread'] * 100:.2f} %")
    print(f"{'block':<10} {'mW':>7} {'share':>7}   per read cycle (mW)")
    for block in BLOCKS.values():
        cycles = " ".join(f"{p * 1e3:.3f}" for p in result["by_cycle"][block])
        print(f"{block:<10} {power[block] * 1e3:7.3f} {power[block] / total * 100:6.1f} %   {cycles}")
    print(f"{'sum':<10} {total * 1e3:7.3f} {100.0:6.1f} %")
    print(f"{'bench':<10} {power['bench'] * 1e3:7.3f}  on vddb: reference buffer and lane loads, not the macro")

    for block in BLOCKS.values():
        print(f"power_{block}_mw = {power[block] * 1e3:.4f}")
    print(f"power_sum_mw = {total * 1e3:.4f}")
    print(f"power_bench_mw = {power['bench'] * 1e3:.4f}")
    if reference_mw is None:
        print(f"no loop bench figure at {corner.name}: the sum is not checked")
        return True
    change = total * 1e3 / reference_mw - 1
    print(f"loop bench power_mw {reference_mw:.3f}: the sum lies {change * 100:+.2f} % from it, "
          f"{AGREEMENT * 100:.0f} % allowed")
    print(f"agreement_pct = {change * 100:.2f}")
    return abs(change) <= AGREEMENT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.power")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--maxstep", type=float, default=16.5e-12)
    parser.add_argument("--loop-power", type=float, default=None, metavar="MW",
                        help="the loop bench's power_mw at this corner, in place of the last CI figure")
    args = parser.parse_args(argv)
    bench = "power"
    if args.maxstep != parser.get_default("maxstep"):
        bench += f"_{args.maxstep * 1e12:g}ps"
    corner = spice.corner_from_environment(bench, args.corner)
    kit = spice.kit_cells(loop.BENCH_CELLS, corner.workdir / "kit_cells.spice")
    period = loop.NOMINAL_PERIOD

    # band, trim and lock point as the loop bench takes them
    parameters = model.load_parameters(corner.name)
    start = calibration.cold_start(parameters, 1 / period)
    estimate = model.lock_vctrl(parameters, start.band, period)
    vlock, gain = loop.lock_point(corner, kit, start.band, estimate, period=period)
    print(f"band {start.band}, trim {start.trim} from the controller's sequence on the model; "
          f"lock probe vctrl {vlock:.4f} V, K_dl {gain * 1e9:.1f} ns/V")

    # open hold, then the pump on mid-cycle
    rises, periods, stop = loop.reference_edges([(1.0, CYCLES)], nominal=period)
    closed = rises[loop.HOLD_OPEN] + periods[loop.HOLD_OPEN] / 2
    controls = loop.control_pins(start.band, start.trim)
    place_macro(corner)
    (corner.workdir / "stimulus.spice").write_text(
        loop.loop_stimulus(corner, controls, vlock, rises, periods, closed, stop, args.maxstep))
    spice.run(power_deck(corner, [*controls, "pump_en"]), corner.workdir, "power")

    result = analyse(read_wrdata(corner.workdir / "power.dat"), rises, periods, corner.vdd)
    reference = args.loop_power if args.loop_power is not None else LOOP_POWER_MW.get(corner.name)
    agrees = report(result, corner, reference)
    failures = settled_failures(result)
    for failure in failures:
        print(f"not settled: {failure}")
    print(f"band = {start.band}")
    print(f"trim = {start.trim}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"maxstep_ps = {args.maxstep * 1e12:g}")
    if failures or not agrees:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print("\n".join(spice.cost_lines("power")), file=sys.stderr)
