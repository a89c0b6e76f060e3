"""Taps bench: adjacent tap spacings of one mismatch sample, the line held where the loop settles."""

import argparse
import math
import re
import sys

import numpy as np

from . import calibration, line, measure, spice
from .waves import read_wrdata

PERIOD = line.PERIOD
TAPS = 8

# At 20 ps a spacing lies up to 0.75 ps from a 10 ps run, depending on where its edges fall
# among the time steps (taps notes).
STEP = 20e-12

# The reference starts high, so the first edge through the line falls. A rising first edge from
# the operating point drives the floating plates of the unselected band capacitors below ground,
# and the delay then creeps for tens of cycles (line notes). The first low phase is shortened to
# save time; the spacings of cycles 2 and 3 still agree within 0.3 ps.
FIRST_FALL = 0.2e-9
FIRST_LOW = 4e-9
EDGE = 100e-12
# The short first run only steers the search, so it takes a longer step and reads cycle 1. The
# long runs read cycles 2 and 3.
SEARCH_STEP = 50e-12
SEARCH_CYCLE = 1
READ_CYCLES = (2, 3)
# from a launch to its last edge read (tap0 of the next cycle or mon8), with room for the corners
TAIL = 3e-9

# A run within RESIDUAL of one period ends the search. The spacings are then taken at D = T by
# scaling that run's tap offsets by T/D; at a 10 ps step, runs from 19 ps under to 48 ps over one
# period gave spacings within 0.12 ps of each other once scaled (taps notes).
RESIDUAL = 20e-12
LONG_RUNS = 3
# runs closer than this in vctrl give no usable secant, and the model's gain is used instead
SECANT_MIN = 0.3e-3
# largest vctrl step of the search
STEP_LIMIT = 0.05
# cycle-to-cycle agreement that a settled line keeps
SETTLED = 2e-12

# loads that kt_top puts on the line's outputs
TAP_LOAD = 20e-15
PULSE_ROUTE = 5e-15
REF_BUF_ROUTE = 5e-15
# The pulse outputs drive the gates of one combiner input each, the same devices that
# kt_delay_line hangs on cell 0's unused pulse output. The combiner itself costs about 40 % more
# time and moved no spacing by more than 0.6 ps (taps notes).
LINE = spice.ROOT / "analog" / "kt_delay_line.spice"
PULSE_DUMMY = "pb0_dummy"
# one receiving inverter (p 1 um, n 0.5 um), as the comparator deck takes the window generator's;
# the window generator has one on every monitor and the comparator one on mon0 and mon8
MONITOR_INPUT = 3e-15


def launches(count, period=PERIOD):
    """Rising edges of the reference, which falls once from a high start before the first."""
    return FIRST_FALL + FIRST_LOW + period * np.arange(count)


def reference_points(stop, vdd, period=PERIOD):
    points = [(0.0, vdd), (FIRST_FALL, vdd), (FIRST_FALL + EDGE, 0.0)]
    for rise in launches(int(stop / period) + 2, period):
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
    return points


def stop_time(last_cycle, period=PERIOD):
    return float(launches(last_cycle + 2, period)[-1]) + TAIL


def settings(corner, period=PERIOD):
    """Band and trim of the controller's sequence on the committed set, its lock vctrl and the
    model's log gain -d ln D / d vctrl there."""
    parameters = calibration.model.load_parameters(corner.name)
    start = calibration.cold_start(parameters, 1 / period)
    vctrl = calibration.model.lock_vctrl(parameters, start.band, period)
    gain = calibration.model.line_gain(parameters, start.band, vctrl) / parameters.delay(vctrl, start.band)
    if not gain > 0:
        raise ValueError(f"band {start.band}: the model's delay does not fall with vctrl")
    return start.band, start.trim, vctrl, gain


def pulse_loads(text):
    """The combiner-input gates of every pulse output, copied from the line's dummy on cell 0."""
    dummy = [fields for fields in (row.split() for row in text.splitlines())
             if fields and fields[0][:1].upper() == "X" and PULSE_DUMMY in fields[1:5]]
    if not dummy:
        raise spice.SimulationError(f"{LINE.name}: no devices on {PULSE_DUMMY}")
    nets = {PULSE_DUMMY: None, "vss": "0", "vdd": "vdd"}
    loads = []
    for pulse in range(1, 9):
        nets[PULSE_DUMMY] = f"pb{pulse}"
        for fields in dummy:
            pins = [nets.get(net, net) for net in fields[1:5]]
            if any(net not in nets.values() for net in pins):
                raise spice.SimulationError(f"{LINE.name}: {fields[0]} is not a gate load on {PULSE_DUMMY}")
            loads.append(" ".join([f"Xpulse{pulse}_{fields[0][1:]}", *pins, *fields[5:]]))
    return loads


def circuit(corner, kit, band, vctrl, stop):
    """The line as kt_top builds it, with vctrl held by a source."""
    pins = "\n".join(f"vband{bit} b{bit} 0 {corner.vdd * ((band >> bit) & 1)}" for bit in range(3))
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    monitors = " ".join(f"mon{k}" for k in range(10))
    pulses = " ".join(f"pb{k}" for k in range(1, 9))
    loads = [f"cload_tap{k} tap{k} 0 {TAP_LOAD:.3g}" for k in range(TAPS)]
    loads += [f"cwire_pb{k} pb{k} 0 {PULSE_ROUTE:.3g}" for k in range(1, 9)]
    loads += pulse_loads(LINE.read_text())
    loads += [f"cload_mon{k} mon{k} 0 {(2 if k in (0, 8) else 1) * MONITOR_INPUT:.3g}" for k in range(10)]
    return f"""{spice.includes(corner, ["kt_delay_line.spice"])}
.include {kit}

vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}

* reference through a kit clock buffer
{line.pwl("ref", "ref_src", reference_points(stop, corner.vdd))}
Xref_buffer ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2

* vctrl held, band pins static
vhold vctrl 0 {vctrl:.6f}
{pins}

Xreceiver ref_in 0 ref_buf vdd 0 kt_input_buffer
Xvcdl_bias vctrl 0 vbp vbn vdd 0 kt_vcdl_bias
Xline ref_buf vbn vbp b0 b1 b2 {taps}
+ {monitors} {pulses} vdd 0 kt_delay_line

* routes as kt_top estimates them, and the taps, combiner, window generator and comparator inputs
cwire_ref_buf ref_buf 0 {REF_BUF_ROUTE:.3g}
{chr(10).join(loads)}
"""


def search_control(name, vctrl, gain, step, period=PERIOD, vdd=1.8):
    """The control block: one short run at the model's lock vctrl, then up to LONG_RUNS long runs,
    the first at the vctrl that the model's gain gives from the short run and each later one at
    the secant of the two long runs before it, on log D.

    Every run writes {name}_{k}.dat. Once the next run has started, a run's vectors are reached
    only through its plot (tran1, tran2, ...), so each block names them so.
    """
    vectors = "v(vctrl) v(mon0) v(mon8) " + " ".join(f"v(tap{k})" for k in range(TAPS))
    half = vdd / 2

    def delay(label, cycle):
        # mon0 and mon8 start high, so their first rise is cycle 0
        return (f"meas tran {label} trig v(mon0) val={half:g} rise={cycle + 1} "
                f"targ v(mon8) val={half:g} rise={cycle + 1}")

    def move(label):
        return [f"let shift = ln({label} / {period:.10e}) / gain",
                f"if abs(shift) gt {STEP_LIMIT:g}",
                f"  let shift = {STEP_LIMIT:g} * sgn(shift)",
                "end",
                "let vctrl_next = vctrl_now + shift"]

    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"save {vectors}",
             f"tran {SEARCH_STEP:.4e} {stop_time(SEARCH_CYCLE, period):.6e} 0 {SEARCH_STEP:.4e}",
             delay("settled", SEARCH_CYCLE),
             f"wrdata {name}_1.dat {vectors}",
             f"let vctrl_now = {vctrl:.6f}",
             f"let gain = {gain:.6f}", *move("settled")]
    closing = []
    for run in range(2, LONG_RUNS + 2):
        before = f"tran{run - 1}"
        block = ["alter vhold dc = $&vctrl_next",
                 f"tran {step:.4e} {stop_time(READ_CYCLES[-1], period):.6e} 0 {step:.4e}"]
        block += [delay(f"settled{k}", cycle) for k, cycle in enumerate(READ_CYCLES)]
        block += [f"wrdata {name}_{run}.dat {vectors}",
                  "let settled = (" + " + ".join(f"settled{k}" for k in range(len(READ_CYCLES)))
                  + f") / {len(READ_CYCLES)}",
                  f"let vctrl_now = {before}.vctrl_next",
                  f"let gain = {gain:.6f}"]
        if run > 2:
            block += [f"let moved = vctrl_now - {before}.vctrl_now",
                      f"if abs(moved) gt {SECANT_MIN:g}",
                      f"  let gain = ln({before}.settled / settled) / moved",
                      "end"]
        block += move("settled")
        if run < LONG_RUNS + 1:
            block.append(f"if abs(settled - {period:.10e}) gt {RESIDUAL:.4e}")
        indent = "  " * (run - 2)
        lines += [indent + text for text in block]
        if run < LONG_RUNS + 1:
            closing.append(indent + "end")
    lines += reversed(closing)
    lines.append("quit")
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def deck(corner, kit, band, vctrl, gain, name, step=STEP, period=PERIOD):
    title = f"* kuntap tap spacing, {corner.name}, band {band}, seed {corner.seed}"
    stop = stop_time(READ_CYCLES[-1], period)
    options = f".options method=trap {line.SOLVER}"
    return "\n".join([title, circuit(corner, kit, band, vctrl, stop), options,
                      search_control(name, vctrl, gain, step, period, corner.vdd), ".end\n"])


# measurement

def first_after(edges, start, within):
    """The first edge in (start, start + within), or None."""
    later = edges[(edges > start) & (edges < start + within)]
    return float(later[0]) if len(later) else None


def cycle_edges(taps, mon0, mon8, rises, cycles, period=PERIOD):
    """Edge times of each cycle read: tap0 to tap7, mon0, mon8 and the next cycle's tap0.

    Each edge is followed from its launch through the taps one cell at a time, so that an edge
    lost in the line, or one of a neighbouring cycle, is never taken for it.
    """
    if len(taps) != TAPS:
        raise ValueError(f"{len(taps)} taps, not {TAPS}")
    taps = [np.sort(np.asarray(edges, dtype=float)) for edges in taps]
    mon0, mon8 = (np.sort(np.asarray(edges, dtype=float)) for edges in (mon0, mon8))
    rises = np.asarray(rises, dtype=float)
    if not len(cycles):
        raise ValueError("no cycle to read")
    rows = []
    for cycle in cycles:
        if cycle + 1 >= len(rises):
            raise ValueError(f"cycle {cycle}: no launch after it for the wrap spacing")
        row = [first_after(taps[0], rises[cycle], period / 2)]
        for k in range(1, TAPS):
            row.append(None if row[-1] is None else first_after(taps[k], row[-1], period / 2))
        row.append(first_after(mon0, rises[cycle], period / 2))
        row.append(None if row[TAPS - 1] is None else first_after(mon8, row[TAPS - 1], period / 2))
        row.append(first_after(taps[0], rises[cycle + 1], period / 2))
        names = [f"tap{k}" for k in range(TAPS)] + ["mon0", "mon8", "next tap0"]
        missing = [label for label, time in zip(names, row) if time is None]
        if missing:
            raise ValueError(f"cycle {cycle}: no edge at " + ", ".join(missing))
        rows.append(row)
    return np.array(rows)


def spacings(edges):
    """Adjacent spacings of each cycle: tap1 - tap0 to tap7 - tap6, then the next tap0 - tap7."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != TAPS + 3:
        raise ValueError(f"edge table of shape {edges.shape}, not (cycles, {TAPS + 3})")
    taps = edges[:, :TAPS]
    result = np.column_stack([np.diff(taps, axis=1), edges[:, TAPS + 2] - taps[:, TAPS - 1]])
    if np.any(result <= 0):
        raise ValueError("a tap edge comes before the tap ahead of it")
    return result


def delays(edges):
    """P0-to-P8 delay of each cycle at the monitors."""
    edges = np.asarray(edges, dtype=float)
    return edges[:, TAPS + 1] - edges[:, TAPS]


def at_lock(spaced, delay, period=PERIOD):
    """Spacings of each cycle moved to D = T.

    The offsets of tap1 to tap7 from tap0 scale with the line's delay, and the wrap spacing takes
    what the reference period leaves of them.
    """
    spaced = np.atleast_2d(np.asarray(spaced, dtype=float))
    delay = np.broadcast_to(np.asarray(delay, dtype=float), spaced.shape[:1])
    if spaced.shape[1] != TAPS:
        raise ValueError(f"{spaced.shape[1]} spacings a cycle, not {TAPS}")
    if not np.all(delay > 0):
        raise ValueError("a P0-to-P8 delay is not positive")
    offsets = np.cumsum(spaced[:, :TAPS - 1], axis=1)
    scaled = offsets * (period / delay)[:, None]
    wrap = spaced[:, TAPS - 1] + offsets[:, -1] - scaled[:, -1]
    return np.column_stack([np.diff(scaled, axis=1, prepend=0.0), wrap])


def spacing_error(spaced, period=PERIOD):
    """Largest |spacing - T/8| in % of T/8, and which spacing (0 is tap1 - tap0, 7 the wrap)."""
    spaced = np.asarray(spaced, dtype=float)
    if spaced.shape != (TAPS,):
        raise ValueError(f"{spaced.size} spacings, not {TAPS}")
    errors = np.abs(spaced - period / TAPS) / (period / TAPS) * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


def spacing_name(index):
    return "tap0 of the next cycle - tap7" if index == TAPS - 1 else f"tap{index + 1} - tap{index}"


def read_run(path, vdd, cycles, period=PERIOD):
    """vctrl, edge table and spacings of the cycles read, from one run's wrdata file."""
    data = read_wrdata(path)
    names = ["time", "v(vctrl)", "v(mon0)", "v(mon8)", *(f"v(tap{k})" for k in range(TAPS))]
    for label in names:
        if label not in data:
            raise ValueError(f"{path.name}: no vector {label}")
    t = data["time"]
    rises = launches(max(cycles) + 2, period)
    if t[-1] < rises[-1]:
        raise ValueError(f"{path.name}: the run ends at {t[-1] * 1e9:.2f} ns, before the last launch read")

    def edges(label):
        return measure.crossings(t, data[label], vdd / 2)
    table = cycle_edges([edges(f"v(tap{k})") for k in range(TAPS)], edges("v(mon0)"), edges("v(mon8)"),
                        rises, cycles, period)
    vctrl = data["v(vctrl)"]
    if np.ptp(vctrl) > 1e-6:
        raise ValueError(f"{path.name}: vctrl moved by {np.ptp(vctrl) * 1e3:.3f} mV in the run")
    return dict(vctrl=float(vctrl[-1]), edges=table, spacings=spacings(table), delays=delays(table))


def lock_vctrl(runs, gain):
    """vctrl at D = T from the last run, the gain used and where it came from.

    The gain is the secant on log D of the last two long runs, or the model's where there is one
    long run or the two lie too close. The short run is left out, since its longer step puts a
    few ps on its delay.
    """
    last = runs[-1]
    source = "the model"
    if len(runs) > 2 and abs(last["vctrl"] - runs[-2]["vctrl"]) > SECANT_MIN:
        before = runs[-2]
        gain = math.log(float(np.mean(before["delays"]) / np.mean(last["delays"]))) / (last["vctrl"] - before["vctrl"])
        source = f"runs {len(runs) - 1} and {len(runs)}"
    if not gain > 0:
        raise ValueError(f"the delay does not fall with vctrl near {last['vctrl']:.5f} V")
    return last["vctrl"] + math.log(float(np.mean(last["delays"])) / PERIOD) / gain, gain, source


def bench(corner, step=STEP):
    band, trim, vctrl, gain = settings(corner)
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    name = "taps"
    for stale in corner.workdir.glob(f"{name}_*.dat"):
        stale.unlink()
    spice.run(deck(corner, kit, band, vctrl, gain, name, step), corner.workdir, name)

    # every run, the short one first
    runs = []
    for run in range(1, LONG_RUNS + 2):
        path = corner.workdir / f"{name}_{run}.dat"
        if not path.is_file():
            break
        cycles = [SEARCH_CYCLE] if run == 1 else [SEARCH_CYCLE, *READ_CYCLES]
        found = read_run(path, corner.vdd, cycles)
        found["search_delay"] = float(found["delays"][0])
        if run > 1:
            for key in ("edges", "spacings", "delays"):
                found[key] = found[key][1:]
        runs.append(found)
    if len(runs) < 2:
        raise spice.SimulationError(f"{name}: no long run written")
    for run, found in enumerate(runs, start=1):
        text = f"run {run}: vctrl {found['vctrl']:.6f} V, P0 to P8 {found['search_delay'] * 1e12:.2f} ps in cycle 1"
        if run > 1:
            text += f", {np.mean(found['delays']) * 1e12:.2f} ps over cycles " + " and ".join(map(str, READ_CYCLES))
        print(text)
    last = runs[-1]
    residual = float(np.mean(last["delays"])) - PERIOD
    if abs(residual) > RESIDUAL:
        raise ValueError(f"vctrl search did not converge: P0 to P8 is {residual * 1e12:+.1f} ps from one "
                         f"period after {len(runs)} runs")
    if not line.VCTRL_RANGE[0] <= last["vctrl"] <= line.VCTRL_RANGE[1]:
        raise ValueError(f"vctrl {last['vctrl']:.4f} V outside the range {line.VCTRL_RANGE}")
    cycles = at_lock(last["spacings"], last["delays"])
    spread = float(np.ptp(cycles, axis=0).max())
    if spread > SETTLED:
        raise ValueError(f"the line has not settled: a spacing moves by {spread * 1e12:.2f} ps between cycles")
    found_vctrl, secant, source = lock_vctrl(runs, gain)

    locked = cycles.mean(axis=0)
    error, worst = spacing_error(locked)
    mismatch = re.search(r"MC_MM_SWITCH\s*=\s*1\b", corner.header.read_text()) is not None
    print(f"{corner.name}, " + (f"mismatch seed {corner.seed}" if mismatch else "no mismatch") +
          f", band {band} and trim {trim} of the controller's sequence; the trim sets only the "
          "comparator, which the bench holds as its input load")
    print(f"last run: P0 to P8 {residual * 1e12:+.2f} ps from {PERIOD * 1e9:.4f} ns, spacings scaled by T/D "
          f"to lock, where its cycles agree within {spread * 1e12:.3f} ps")
    print(f"vctrl at lock {found_vctrl:.5f} V, along a gain of {secant:.3f} /V in log D from {source}")
    print("spacings at lock, ps: " + " ".join(f"{s * 1e12:.2f}" for s in locked))
    print("errors, %: " + " ".join(f"{(s - PERIOD / TAPS) / (PERIOD / TAPS) * 100:+.2f}" for s in locked))
    print(f"worst spacing: {spacing_name(worst)}")
    print(f"spacing_error_pct = {error:.3f}")
    return dict(error=error, worst=worst, spacings=locked, vctrl=found_vctrl, runs=runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.taps")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--step", type=float, default=STEP, help="largest transient step")
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment("taps", args.corner)
    bench(corner, args.step)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"taps bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print("\n".join(spice.cost_lines("taps")), file=sys.stderr)
