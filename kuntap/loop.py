"""Closed-loop bench: the whole transistor loop from a preset start, then two period steps."""

import argparse
import math
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bands, calibration, line, measure, model, spice
from .waves import read_wrdata

NOMINAL_PERIOD = 1 / 75e6
# the specification's range of the reference
REFERENCE_HZ = (62.5e6, 87.5e6)
STEP = 0.005

# reference cycles of each segment at most: settle from the start error, +0.5 %, back by -0.5 %
SEGMENTS = [(1.0, 56), (1.0 + STEP, 30), (1.0, 30)]
LOCK_CYCLES = 16
START_ERROR_TARGET = 650e-12
EDGE = 100e-12

# Settle lengths come from the loop factor that the probe's line gain gives with the design
# K_pd (40 uA) and C_loop (16 pF). The start error in the loop runs well above the probe's
# target, because vbp is still settling when the first pair is compared; 1.2 to 1.7 ns were seen.
KPD_OVER_CLOOP = 40e-6 / 16e-12
SATURATION = 250e-12
START_SETTLE_ERROR = 2e-9
SETTLED = 1e-12

BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2",
               "sky130_fd_sc_hd__inv_2"]


def reference_edges(segments, first=2e-9, nominal=NOMINAL_PERIOD):
    """Rising-edge times and periods of the reference, each segment's period a scale of nominal."""
    rises, periods = [], []
    t = first
    for scale, cycles in segments:
        period = nominal * scale
        for _ in range(cycles):
            rises.append(t)
            periods.append(period)
            t += period
    return np.array(rises), np.array(periods), t


def reference_pwl(rises, periods, vdd):
    points = ["0 0"]
    for rise, period in zip(rises, periods):
        fall = rise + period / 2
        points += [
            f"{rise:.6e} 0",
            f"{rise + EDGE:.6e} {vdd}",
            f"{fall:.6e} {vdd}",
            f"{fall + EDGE:.6e} 0",
        ]
    return "\n+ ".join(points)


def control_pins(band, trim, **levels):
    """Static pins of kt_top: standby, preset and cal low unless given, then the band and trim codes."""
    pins = {"standby": 0, "preset": 0, "cal": 0, **levels}
    pins.update({f"b{k}": (band >> k) & 1 for k in range(3)})
    pins.update({f"t{k}": (trim >> k) & 1 for k in range(4)})
    return pins


def bench_top(corner, controls, vstart, pwl, stop, maxstep, kit, name="loop"):
    """Deck around kt_top. A kit clock buffer drives the reference; the static control pins see 1 kOhm."""
    drive = []
    for pin, level in controls.items():
        value = corner.vdd if level else 0
        drive.append(f"vset_{pin} set_{pin} 0 {value}")
        drive.append(f"rdrive_{pin} set_{pin} {pin} 1k")
    lanes = []
    for lane in range(4):
        lanes.append(f"Xlane_load{lane} lane{lane} 0 0 vddb vddb lane_out{lane} sky130_fd_sc_hd__clkbuf_4")
        lanes.append(f"cwire_lane{lane} lane{lane} 0 50f")
        lanes.append(f"cload_lane_out{lane} lane_out{lane} 0 5f")
    taps = [f"cload_tap{i} tap{i} 0 20f" for i in range(8)]
    return f"""* kuntap closed loop, {corner.name}
{spice.includes(corner, ["kt_delay_line.spice", "kt_top.spice"])}
.include {kit}

* supplies: the macro alone on vdd, bench drivers and lane loads on vddb
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}

* reference through a kit clock buffer
vref ref_src 0 pwl(
+ {pwl} )
Xref_buffer ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2

* static control pins through their source resistance
{chr(10).join(drive)}

Xtop ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 lane0 lane1 lane2 lane3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vunder vover vdd 0 kt_top

* lane and tap loads
{chr(10).join(lanes)}
{chr(10).join(taps)}

.ic v(xtop.vctrl)={vstart:.4f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xtop.mon0) v(xtop.mon8) v(lane0) v(lane1) v(lane2) v(lane3) v(xtop.vctrl) v(xtop.pwin) v(vunder) v(vover) i(vdd)
tran {maxstep:.3e} {stop:.4e} 0 {maxstep:.3e}
wrdata {name}.dat v(xtop.mon0) v(xtop.mon8) v(lane0) v(lane1) v(lane2) v(lane3) v(xtop.vctrl) v(xtop.pwin) v(vunder) v(vover) i(vdd)
quit
.endc
.end
"""


def settle_cycles(error, factor):
    """Cycles for an error to fall to SETTLED: slewing at the saturated charge, then decaying."""
    if not 0 < factor < 1:
        raise ValueError(f"loop factor {factor} outside 0 to 1")
    slew = max(0.0, error - SATURATION) / (factor * SATURATION)
    decay = math.log(min(error, SATURATION) / SETTLED) / -math.log(1 - factor)
    return math.ceil(slew + decay)


def segment_plan(factor, period=NOMINAL_PERIOD):
    """Segments no longer than SEGMENTS, each long enough to settle before its lock window."""
    errors = [START_SETTLE_ERROR, STEP * period, STEP * period]
    return [(scale, min(cycles, settle_cycles(error, factor) + LOCK_CYCLES))
            for (scale, cycles), error in zip(SEGMENTS, errors)]


def line_gain(probe, delay):
    """Line gain in s/V at the given delay, from the probe interpolated on a log scale."""
    voltages = np.array(sorted(probe))
    delays = np.array([probe[v] for v in voltages])
    for k in range(len(voltages) - 1):
        if delays[k + 1] <= delay <= delays[k]:
            return delay * math.log(delays[k] / delays[k + 1]) / (voltages[k + 1] - voltages[k])
    raise ValueError(f"delay {delay * 1e9:.3f} ns outside the probe")


def choose_start(corner, band, kit, target_delay):
    """Open-line delays at a few vctrl values, to place the start error before the loop runs."""
    voltages = [0.8, 0.9, 1.0]
    delays, measured = line.line_delays(corner, kit, band, voltages, name="probe")
    if not measured.all():
        raise spice.SimulationError("line probe: no edge through the line")
    if not np.all(np.diff(delays) < 0):
        raise spice.SimulationError(f"line probe: delay not falling with vctrl: {delays}")
    if not delays[-1] <= target_delay <= delays[0]:
        raise spice.SimulationError(
            f"line probe: band {band} spans {delays[-1]*1e9:.3f} to {delays[0]*1e9:.3f} ns, "
            f"start target {target_delay*1e9:.3f} ns out of reach"
        )
    vstart = float(np.interp(target_delay, delays[::-1], np.array(voltages)[::-1]))
    return vstart, dict(zip(voltages, delays))


def analyse(data, rises, periods, vdd, segments):
    t = data["time"]
    p0 = measure.crossings(t, data["v(xtop.mon0)"], vdd / 2)
    p8 = measure.crossings(t, data["v(xtop.mon8)"], vdd / 2)
    pair_times, errors = measure.pair_errors(p0, p8, periods[0])

    # the first pair that the comparator acts on: pwin is high over it
    compared = np.interp(pair_times, t, data["v(xtop.pwin)"]) > vdd / 2
    if not compared.any():
        raise spice.SimulationError("pwin never rose: no pair was compared")
    start_error = abs(errors[np.argmax(compared)])

    vctrl = data["v(xtop.vctrl)"]
    under = data["v(vunder)"] > vdd / 2
    over = data["v(vover)"] > vdd / 2
    lanes = [measure.crossings(t, data[f"v(lane{k})"], vdd / 2) for k in range(4)]

    results = []
    end = 0
    for scale, cycles in segments:
        end += cycles
        window = (rises[end - LOCK_CYCLES], rises[end - 1] + periods[end - 1])
        inside = (pair_times >= window[0]) & (pair_times < window[1])
        if inside.sum() < LOCK_CYCLES:
            raise spice.SimulationError(f"only {inside.sum()} compared pairs in a lock window")
        span = (t >= window[0]) & (t < window[1])
        lanes_ok = measure.lane_edges_ok(lanes, window, 8 * LOCK_CYCLES)
        decision = measure.lock_decision(
            pair_times[inside],
            errors[inside],
            start_error,
            bool(under[span].any()),
            bool(over[span].any()),
            lanes_ok,
            cycles=LOCK_CYCLES,
        )
        jitter = max(measure.tie_pp(edges, window)[0] for edges in lanes)
        power = float(np.mean(-data["i(vdd)"][span]) * vdd)
        results.append(
            dict(window=window, decision=decision, jitter=jitter, power=power,
                 vctrl=float(np.mean(vctrl[span])))
        )
    return pair_times, errors, start_error, results


# Short transistor run of the two-run form: the whole macro from the probed lock point. The
# pump stays off for the first cycles of the hold while the line bias, the window generator and
# the comparator's feedback come up, as they do under the controller before lock wait. It then
# runs closed for the rest of the hold, so that its turn-on transient is over before the step.
HOLD_OPEN = 4
HOLD_CLOSED = 3
SHORT_SEGMENTS = [(1.0, HOLD_OPEN + HOLD_CLOSED), (1.0 + STEP, 14), (1.0, 14)]
# Each step segment lasts at least this many of the model's time constants. The static error is
# read on the two steps' records averaged, where what is left of either step cancels.
STEP_TIME_CONSTANTS = 3
# The lock point and the gain come from the two points either side of the period, the middle
# point and one neighbour at every corner so far. The first point is there only to bring the line
# bias up from the operating point, because the delay read there sits 60 to 180 ps off the curve
# of the others.
PROBE_OFFSETS = [-0.03, -0.015, 0.0, 0.015]
CORRECTION_FLOOR = 20e-12
JITTER_CYCLES = 6
BENCH = spice.ROOT / "benches" / "loop"
START_PROBE = [0.8, 0.9, 1.0]


def lock_point(corner, kit, band, estimate, name="lock_probe", period=NOMINAL_PERIOD):
    """vctrl where the open line's delay equals the period, from a fine probe around estimate."""
    voltages = [round(estimate + offset, 4) for offset in PROBE_OFFSETS]
    delays, measured = line.line_delays(corner, kit, band, voltages, name=name)
    if not measured.all():
        raise spice.SimulationError(f"lock probe: no edge through the line at {voltages}")
    if not np.all(np.diff(delays) < 0):
        raise spice.SimulationError(f"lock probe: delay not falling with vctrl: {delays}")
    if not delays[-1] <= period <= delays[0]:
        raise spice.SimulationError(
            f"lock probe: band {band} spans {delays[-1] * 1e9:.3f} to {delays[0] * 1e9:.3f} ns "
            f"around {estimate:.3f} V, not the period"
        )
    # log delay is close to linear in vctrl over 60 mV
    vlock = float(np.interp(math.log(period), np.log(delays[::-1]), np.array(voltages)[::-1]))
    gain = line_gain(dict(zip(voltages, delays)), period)
    return vlock, gain


def correction_signs(errors, vctrl_at_pairs, final):
    """Share of cycles, among those away from the final error, whose vctrl move shrinks the error.

    A late P8 (positive error) means the line is too slow, so vctrl must rise over that cycle.
    """
    errors = np.asarray(errors, dtype=float)
    moves = np.diff(np.asarray(vctrl_at_pairs, dtype=float))
    away = np.abs(errors[:-1] - final) > CORRECTION_FLOOR
    if not away.any():
        raise ValueError("no cycle far enough from the final error to judge the correction")
    right = np.sign(moves[away]) == np.sign(errors[:-1][away])
    return float(right.mean()), int(away.sum())


def probe_vctrl(probe, delay):
    """vctrl at which the probed open line gives delay, interpolated on log delay between neighbours."""
    voltages = np.array(sorted(probe), dtype=float)
    delays = np.array([probe[v] for v in sorted(probe)], dtype=float)
    if len(voltages) < 2 or not np.all(delays > 0) or not np.all(np.diff(delays) < 0):
        raise ValueError(f"probe delays not falling with vctrl: {delays}")
    for k in range(len(voltages) - 1):
        if delays[k + 1] <= delay <= delays[k]:
            share = math.log(delays[k] / delay) / math.log(delays[k] / delays[k + 1])
            return float(voltages[k] + share * (voltages[k + 1] - voltages[k]))
    raise ValueError(f"delay {delay * 1e9:.3f} ns outside the probe")


def start_point(corner, kit, band, ratio, period=NOMINAL_PERIOD):
    """vctrl where the open line's delay is ratio times the period: a coarse probe, then a fine one."""
    target = ratio * period
    coarse, measured = line.line_delays(corner, kit, band, START_PROBE, name="start_probe")
    if not measured.all():
        raise spice.SimulationError(f"start probe: no edge through the line at {START_PROBE}")
    estimate = probe_vctrl(dict(zip(START_PROBE, coarse)), target)

    # the first fine point only brings the line bias up
    voltages = [round(estimate + offset, 4) for offset in PROBE_OFFSETS]
    fine, measured = line.line_delays(corner, kit, band, voltages, name="start_probe_fine")
    if not measured.all():
        raise spice.SimulationError(f"start probe: no edge through the line at {voltages}")
    vstart = probe_vctrl(dict(zip(voltages[1:], fine[1:])), target)
    return vstart, dict(zip(START_PROBE, coarse)), dict(zip(voltages, fine))


def segment_pairs(pair_times, rises, periods, first, last):
    """Pairs that close the periods of reference edges first to last - 1.

    The pair at a segment's first edge still closes the period before it, so the segment's pairs
    start half a period after that edge and end half a period after the next segment's first edge.
    """
    start = rises[first] + periods[first] / 2
    stop = rises[last] + periods[last] / 2 if last < len(rises) else rises[-1] + periods[-1]
    return (pair_times > start) & (pair_times < stop)


def settled_error(up, down, cycles=JITTER_CYCLES):
    """Mean and wander over the last cycles of the step and step-back records averaged cycle by cycle.

    The two steps are equal and opposite, so their decaying tails cancel in the average and what
    is left is the loop's static error.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or down.ndim != 1:
        raise ValueError("step records must be one-dimensional")
    count = min(len(up), len(down))
    if count < cycles:
        raise ValueError(f"{count} matching cycles in the step records, {cycles} needed")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("step records hold a value that is not a number")
    tail = ((up[:count] + down[:count]) / 2)[-cycles:]
    return float(tail.mean()), float(tail.max() - tail.min())


def step_figures(errors):
    """Tail mean, fitted asymptote and decay ratio of one step record; nan where no decay fits."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < JITTER_CYCLES:
        raise ValueError(f"{len(errors)} errors after the step, {JITTER_CYCLES} needed")
    try:
        final, _, ratio = measure.exponential_fit(errors)
    except ValueError:
        final, ratio = float("nan"), float("nan")
    return dict(tail=float(np.mean(errors[-JITTER_CYCLES:])), final=final, ratio=ratio)


def analyse_short(data, rises, periods, vdd, segments, closed):
    """Figures of the short transistor run from the pairs of its step and step-back segments."""
    t = data["time"]
    p0 = measure.crossings(t, data["v(xtop.mon0)"], vdd / 2)
    p8 = measure.crossings(t, data["v(xtop.mon8)"], vdd / 2)
    pair_times, errors = measure.pair_errors(p0, p8, periods[0])

    # segment bounds by reference edge
    up_index = segments[0][1]
    down_index = up_index + segments[1][1]
    end = rises[-1] + periods[-1]
    window = (rises[up_index], end)
    up = segment_pairs(pair_times, rises, periods, up_index, down_index)
    down = segment_pairs(pair_times, rises, periods, down_index, len(rises))
    for name, chosen, cycles in [("step", up, segments[1][1]), ("step back", down, segments[2][1])]:
        if chosen.sum() < cycles - 2:
            raise spice.SimulationError(f"only {chosen.sum()} edge pairs in the {name} segment of {cycles} cycles")

    # counts and flags over both step segments
    stepped = up | down
    compared = np.interp(pair_times[stepped], t, data["v(xtop.pwin)"]) > vdd / 2
    span = (t >= window[0]) & (t < window[1])
    under = bool((data["v(vunder)"][span] > vdd / 2).any())
    over = bool((data["v(vover)"][span] > vdd / 2).any())
    lanes = [measure.crossings(t, data[f"v(lane{k})"], vdd / 2) for k in range(4)]
    count_ok = measure.lane_edges_ok(lanes, window, 8 * (len(rises) - up_index)) and bool(compared.all())

    # the open loop before the pump comes on
    held = (pair_times > closed - 2 * periods[0]) & (pair_times < closed)
    hold_error = float(np.mean(errors[held])) if held.any() else float("nan")
    hold_under = bool((data["v(vunder)"][t < window[0]] > vdd / 2).any())
    hold_over = bool((data["v(vover)"][t < window[0]] > vdd / 2).any())
    feedback = data["v(xtop.xpdcp.feedback)"]
    feedback_levels = (float(np.interp(closed, t, feedback)), float(np.mean(feedback[span])))

    # static error where the step and the step back cancel
    up_errors, down_errors = errors[up], errors[down]
    final, wander = settled_error(up_errors, down_errors)
    records = [step_figures(up_errors), step_figures(down_errors)]

    # each step's correction judged against its own tail
    right, judged = 0.0, 0
    for chosen, record in zip([up, down], records):
        vctrl_pairs = np.interp(pair_times[chosen], t, data["v(xtop.vctrl)"])
        share, count = correction_signs(errors[chosen], vctrl_pairs, record["tail"])
        right += share * count
        judged += count

    # power as the time integral of the supply current over both step segments
    current = -data["i(vdd)"][span]
    energy = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t[span]))) * vdd

    # jitter over the last cycles of each step segment, the larger of the two
    tails = [(rises[down_index - JITTER_CYCLES], rises[down_index]), (rises[-JITTER_CYCLES], end)]
    jitter = max(measure.tie_pp(edges, tail)[0] for edges in lanes for tail in tails)
    return dict(
        pair_times=pair_times, errors=errors, step_errors=up_errors, back_errors=down_errors,
        final=final, wander=wander, records=records, ratio=records[0]["ratio"],
        right_share=right / judged, judged=judged,
        count_ok=count_ok, under=under, over=over, jitter=jitter, hold_error=hold_error,
        hold_under=hold_under, hold_over=hold_over, feedback_levels=feedback_levels,
        power=float(energy / (t[span][-1] - t[span][0])),
        vctrl=float(np.mean(data["v(xtop.vctrl)"][span])),
    )


def full_run(args, corner, kit):
    """The whole transistor loop from a preset start, then two period steps (make loop-full)."""
    band = args.band if args.band is not None else 3
    started = time.monotonic()
    period = 1 / args.reference

    # start with P8 early: the line short by more than the 500 ps the row asks
    segments = SEGMENTS
    if args.vstart is None:
        vstart, probe = choose_start(corner, band, kit, period - START_ERROR_TARGET)
        for v, d in probe.items():
            print(f"line probe: band {band} vctrl {v:.2f} V delay {d*1e9:.4f} ns")
        factor = KPD_OVER_CLOOP * line_gain(probe, period)
        segments = segment_plan(factor, period)
        print(f"loop factor from the probe: {factor:.3f}, segments of "
              + ", ".join(str(cycles) for _, cycles in segments) + " cycles")
    else:
        vstart = args.vstart
    if args.timing:
        segments = [(1.0, args.timing)]
    rises, periods, stop = reference_edges(segments, nominal=period)
    controls = control_pins(band, args.trim)
    place_bench(corner)
    (corner.workdir / "stimulus.spice").write_text(
        loop_stimulus(corner, controls, vstart, rises, periods, None, stop, args.maxstep,
                      trtol=args.trtol))
    simulated = time.monotonic()
    spice.run((BENCH / "full.sp").read_text(), corner.workdir, "loop")
    if args.timing:
        seconds = time.monotonic() - simulated
        print(f"timing: {args.timing} cycles in {seconds:.0f} s, {seconds / args.timing:.1f} s a cycle")
        return 0
    data = read_wrdata(corner.workdir / "loop.dat")
    pair_times, errors, start_error, results = analyse(data, rises, periods, corner.vdd, segments)

    np.savetxt(corner.workdir / "errors.csv", np.column_stack([pair_times, errors]),
               delimiter=",", header="time_s,error_s", comments="")
    for name, result in zip(["start", "plus", "minus"], results):
        d = result["decision"]
        print(f"segment {name}: locked {d.locked} mean error {d.static_error*1e12:.2f} ps "
              f"wander {d.wander*1e12:.2f} ps dj {result['jitter']*1e12:.1f} ps "
              f"power {result['power']*1e3:.3f} mW vctrl {result['vctrl']:.4f} V")

    locked = int(all(r["decision"].locked for r in results))
    print(f"band = {band}")
    print(f"trim = {args.trim}")
    print(f"vctrl_start_v = {vstart:.4f}")
    print(f"locked = {locked}")
    print(f"start_error_ps = {start_error*1e12:.2f}")
    print(f"static_phase_error_ps = {max(r['decision'].static_error for r in results)*1e12:.2f}")
    print(f"dj_pp_ps = {max(r['jitter'] for r in results)*1e12:.2f}")
    print(f"power_mw = {results[0]['power']*1e3:.3f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
    return 0



def short_segments(tau_cycles):
    """Hold, step and step-back segments of the short run, each step long enough for the loop's time constant."""
    (hold_scale, hold), (up_scale, up), (down_scale, down) = SHORT_SEGMENTS
    length = max(up, down, math.ceil(STEP_TIME_CONSTANTS * tau_cycles))
    return [(hold_scale, hold), (up_scale, length), (down_scale, length)]


def loop_stimulus(corner, controls, vstart, rises, periods, closed, stop, maxstep, released=None,
                  trtol=None):
    """Stimulus table of a loop run: supply, pin levels, reference, pump enable and start.

    The pump enable rises at closed, or is held high from the start where closed is None. Where
    released is given, the preset pin is high until then and the pump enable rises an edge later.
    Where trtol is given, the truncation-error control sets the step below maxstep.
    """
    if released is not None:
        if closed is not None:
            raise ValueError("a preset start sets the pump enable itself")
        controls = {pin: level for pin, level in controls.items() if pin != "preset"}
        closed = released + EDGE
    levels = [f"vset_{pin} set_{pin} 0 {corner.vdd if level else 0}" for pin, level in controls.items()]
    if released is not None:
        levels.append(f"vset_preset set_preset 0 pwl(0 {corner.vdd} {released:.6e} {corner.vdd} "
                      f"{released + EDGE:.6e} 0)")
    if closed is None:
        pump = f"vset_pump_en set_pump_en 0 {corner.vdd}"
    else:
        pump = f"vset_pump_en set_pump_en 0 pwl(0 0 {closed:.6e} 0 {closed + EDGE:.6e} {corner.vdd})"
    options = f".options trtol={trtol:g}" if trtol is not None else ""
    return f"""* loop run stimulus, {corner.name}
.param vsupply={corner.vdd}
.csparam tstop={stop:.6e}
.csparam tmax={maxstep:.3e}
{options}

{chr(10).join(levels)}
{pump}

vref ref_src 0 pwl(
+ {reference_pwl(rises, periods, corner.vdd)} )

.ic v(xtop.vctrl)={vstart:.4f}
"""


def place(source, destination):
    """Copy a file into the run folder unless it is already the file there."""
    if destination.exists() and destination.resolve() == source.resolve():
        return
    shutil.copyfile(source, destination)


def place_bench(corner):
    """Header, leaf cells and the macro's own levels beside the deck in the run folder."""
    place(corner.header, corner.workdir / "header.spice")
    if [cell.resolve() for cell in corner.cells] != [(corner.workdir / "cells.spice").resolve()]:
        text = "".join(cell.read_text() + "\n" for cell in corner.cells)
        (corner.workdir / "cells.spice").write_text(text)
    macro = "".join((spice.ROOT / "analog" / name).read_text() + "\n"
                    for name in ["kt_delay_line.spice", "kt_top.spice"])
    (corner.workdir / "macro.spice").write_text(macro)


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def short_run(args, corner, kit, vlock, segments=SHORT_SEGMENTS):
    """The transistor half of the two-run form: start at the probed lock point, step the period."""
    period = 1 / args.reference

    # pump on in the middle of a cycle, away from the compared edges
    rises, periods, stop = reference_edges(segments, nominal=period)
    closed = rises[HOLD_OPEN] + periods[HOLD_OPEN] / 2
    controls = control_pins(args.band, args.trim)
    place_bench(corner)
    (corner.workdir / "stimulus.spice").write_text(
        loop_stimulus(corner, controls, vlock, rises, periods, closed, stop, args.maxstep,
                      trtol=args.trtol))
    spent = core_seconds()
    spice.run((BENCH / "short.sp").read_text(), corner.workdir, "short")
    print(f"core time: short run {core_seconds() - spent:.0f} s for {len(rises)} cycles")
    data = read_wrdata(corner.workdir / "short.dat")
    return analyse_short(data, rises, periods, corner.vdd, segments, closed)


# Settling run of the two-run form, on the reference-cycle model with this corner's parameter
# set: P8 early by START_ERROR_TARGET, then +0.5 %; and P8 late, then -0.5 %.
MODEL_SEGMENTS = [(1.0, 200), (None, 100)]


def settling_run(parameters, band, trim, late, period=NOMINAL_PERIOD):
    """Errors (T - D) and flags of one model run, with the start and step segments' bounds."""
    sign = -1 if late else 1
    start = model.lock_vctrl(parameters, band, period - sign * START_ERROR_TARGET)
    loop_model = model.Loop(parameters, 1 / period, vctrl=start)
    errors, under, over, bounds = [], [], [], []
    for scale, cycles in MODEL_SEGMENTS:
        scale = scale if scale is not None else 1 + sign * STEP
        loop_model.reference_hz = 1 / (period * scale)
        first = len(errors)
        for _ in range(cycles):
            flags = loop_model.cycle(band, trim, False, True, False)
            under.append(flags[0])
            over.append(flags[1])
            errors.append(loop_model.error_s)
        bounds.append((first, len(errors)))
    return np.array(errors), np.array(under), np.array(over), bounds


def judge_settling(errors, under, over, bounds, lanes_ok, period=NOMINAL_PERIOD):
    """Lock decision of each segment against its own starting error.

    A step segment is judged by the change of its error from the mean that the segment before it
    locked to, against the 67 ps of the step, so that a static offset counts once.
    """
    decisions = []
    reference = 0.0
    for index, (first, last) in enumerate(bounds):
        own_start = errors[first] if index == 0 else STEP * period
        window = slice(last - LOCK_CYCLES, last)
        decisions.append(measure.lock_decision(
            np.arange(first, last)[-LOCK_CYCLES:] * period, errors[window] - reference,
            own_start, under[window], over[window], lanes_ok, cycles=LOCK_CYCLES))
        reference = float(np.mean(errors[window]))
    return decisions


def model_short_errors(parameters, band, trim, segments, period=NOMINAL_PERIOD):
    """Errors of the model on the short run's own stimulus, in the transistors' sign (P8 late positive).

    The model starts at its own lock point, holds the pump off for HOLD_OPEN cycles, runs closed
    for the rest of the hold and then sees the stepped period. Returns the errors of the stepped
    cycles, which pair one for one with the transistors' stepped pairs.
    """
    loop_model = model.Loop(parameters, 1 / period, vctrl=model.lock_vctrl(parameters, band, period))
    errors = []
    cycle = 0
    for scale, cycles in segments:
        loop_model.reference_hz = 1 / (period * scale)
        for _ in range(cycles):
            loop_model.cycle(band, trim, False, cycle >= HOLD_OPEN, False)
            errors.append(-loop_model.error_s)
            cycle += 1
    return np.array(errors[segments[0][1]:])


def probe_band(corner, kit, theta_under, theta_over, name="band_probe", period=NOMINAL_PERIOD):
    """Band that the controller's search takes from this run's own line at v_preset.

    Returns the band, the delay of every band at v_preset and v_preset.
    """
    points = [(band, "+0") for band in range(8)]
    results, v_preset = line.line_points(corner, kit, points, name)
    if len(results) != len(points):
        raise spice.SimulationError(f"band probe: {len(results)} points read, {len(points)} asked for")
    missed = [band for band, (_, _, measured, _) in enumerate(results) if not measured]
    if missed:
        raise spice.SimulationError(f"band probe: no whole edge through bands {missed} at v_preset")
    delays = [delay for _, delay, _, _ in results]
    return bands.search_band(delays, period, theta_under, theta_over), delays, v_preset


def step_line(name, errors, record):
    """One printed line of a step record: its errors, tail mean and fitted asymptote."""
    return (f"{name}: errors " + " ".join(f"{e * 1e12:.1f}" for e in errors)
            + f" ps; tail mean {record['tail'] * 1e12:.2f} ps, asymptote {record['final'] * 1e12:.2f} ps")


def time_constant(ratio):
    return measure.cycles_constant(ratio) if np.isfinite(ratio) else None


def model_parameters(args, corner):
    """The model's parameter set: the corner's committed one, or the file given for a crossing."""
    if args.parameters is None:
        return model.load_parameters(corner.name)
    return model.read_parameters(args.parameters, corner.name)


def two_run(args, corner, kit):
    """Settling on the model with this corner's parameter set, then the short transistor run."""
    # The model runs on this corner's committed parameter set: the model bench of the same run
    # measures the blocks afresh and holds that set to 10 %, and measuring them twice would
    # double the bench's time.
    started = time.monotonic()
    spent = core_seconds()
    parameters = model_parameters(args, corner)
    period = 1 / args.reference

    # band and trim that the controller's sequence takes on the model, and the band of this run's
    # own line by the same search, which must agree; the lock probe runs beside the band probe at
    # the model's band, since a run whose bands differ stops anyway
    start = calibration.cold_start(parameters, args.reference)
    band = args.band if args.band is not None else start.band
    trim = start.trim
    args.band, args.trim = band, trim
    estimate = model.lock_vctrl(parameters, band, period)
    with ThreadPoolExecutor(max_workers=2) as pool:
        banding = pool.submit(probe_band, corner, kit, parameters.theta_under, parameters.theta_over,
                              period=period)
        locking = pool.submit(lock_point, corner, kit, band, estimate, period=period)
        probed, delays, v_preset = banding.result()
        vlock, gain = locking.result()
    print(f"band probe: v_preset {v_preset:.4f} V, " + ", ".join(
        f"band {b} {d * 1e9:.3f} ns" for b, d in enumerate(delays)))
    print(f"band probe: band {probed}; the model's cold start: band {start.band}, count "
          f"{start.count}, trim {start.trim}")
    if probed != start.band:
        raise spice.SimulationError(f"this run's line takes band {probed} and the controller's "
                                    f"sequence on the model band {start.band}")
    if band != probed:
        print(f"band {band} as asked, in place of the probe's band {probed}")
    print(f"lock probe: band {band} vctrl {vlock:.4f} V, K_dl {gain * 1e9:.1f} ns/V")
    probe_seconds = core_seconds() - spent

    # transistors: started at the probed lock point, a period step and the step back
    segments = short_segments(model.step_time_constant(parameters, band, trim, reference_hz=args.reference))
    print(f"short transistor run: {segments[0][1]} cycles, then {segments[1][1]} after the step "
          f"and {segments[2][1]} after the step back")
    short = short_run(args, corner, kit, vlock, segments)
    settled = short["wander"] < measure.LOCK_WANDER_MAX
    transistor_ok = (short["count_ok"] and not short["under"] and not short["over"] and settled
                     and short["right_share"] == 1.0 and abs(short["final"]) < measure.LOCK_ERROR_MAX)

    # model: the two settling runs
    runs = [settling_run(parameters, band, trim, late, period) for late in (False, True)]
    decisions = [judge_settling(*run, short["count_ok"], period=period) for run in runs]
    # the model on the same stimulus, its errors at the same pairs, with the same fit
    model_all = model_short_errors(parameters, band, trim, segments, period)
    model_up = model_all[:segments[1][1]][:len(short["step_errors"])]
    model_down = model_all[segments[1][1]:][:len(short["back_errors"])]
    model_records = [step_figures(model_up), step_figures(model_down)]
    tau_model = measure.cycles_constant(measure.exponential_fit(model_up)[2])
    taus = [(time_constant(m["ratio"]), time_constant(s["ratio"]))
            for m, s in zip(model_records, short["records"])]
    tau_transistor = taus[0][1]

    for name, run_decisions in zip(["P8 early", "P8 late"], decisions):
        for segment, d in zip(["start", "step"], run_decisions):
            print(f"model {name} {segment}: locked {d.locked} mean error {d.static_error * 1e12:.2f} ps "
                  f"wander {d.wander * 1e12:.3f} ps")
    print(f"transistors: open-loop error before the pump comes on {short['hold_error'] * 1e12:.1f} ps, "
          f"vunder {int(short['hold_under'])}, vover {int(short['hold_over'])} in the hold; comparator "
          f"feedback {short['feedback_levels'][0]:.4f} V at pump on, "
          f"{short['feedback_levels'][1]:.4f} V over the step segments")
    print(step_line("transistors, +0.5 % step", short["step_errors"], short["records"][0]))
    print(step_line("transistors, step back", short["back_errors"], short["records"][1]))
    print(step_line("model, +0.5 % step, same stimulus", model_up, model_records[0]))
    print(step_line("model, step back, same stimulus", model_down, model_records[1]))
    print(f"transistors: two steps averaged over the last {JITTER_CYCLES} cycles: mean "
          f"{short['final'] * 1e12:.2f} ps, wander {short['wander'] * 1e12:.2f} ps")
    if not settled:
        print(f"not locked: the averaged record wanders {short['wander'] * 1e12:.2f} ps over its last "
              f"{JITTER_CYCLES} cycles, {measure.LOCK_WANDER_MAX * 1e12:.0f} ps at most")
    print(f"transistors: correction of the right sign in {short['judged']} of {short['judged']} cycles"
          if short["right_share"] == 1.0 else
          f"transistors: correction of the right sign in {short['right_share'] * 100:.0f} % of "
          f"{short['judged']} cycles")
    print(f"transistors: lane edges and compared pairs complete {int(short['count_ok'])}, "
          f"vunder {int(short['under'])}, vover {int(short['over'])}")
    for name, (model_tau, transistor_tau) in zip(["step", "step back"], taus):
        print(f"time constant after the {name}: model "
              + (f"{model_tau:.2f}" if model_tau else "not fitted") + ", transistors "
              + (f"{transistor_tau:.2f} cycles" if transistor_tau else "not fitted"))
    print("runs: start_error_ps and the settling from the model on this corner's committed "
          "parameter set; band from this run's own line probe; static_phase_error_ps, dj_pp_ps, "
          "power_mw, the count and the correction from the transistor run (schematic)")

    locked = int(transistor_ok and all(d.locked for run in decisions for d in run))
    start_error = min(abs(run[0][0]) for run in runs)
    print(f"reference_mhz = {args.reference / 1e6:g}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"model_band = {start.band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"locked = {locked}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    print(f"static_phase_error_ps = {abs(short['final']) * 1e12:.2f}")
    print(f"dj_pp_ps = {short['jitter'] * 1e12:.2f}")
    print(f"power_mw = {short['power'] * 1e3:.3f}")
    if tau_transistor:
        print(f"tau_error_pct = {abs(tau_model - tau_transistor) / tau_transistor * 100:.1f}")
    print(f"core minutes: probes {probe_seconds / 60:.1f}, whole bench {(core_seconds() - spent) / 60:.1f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
    return 0


# Single run from a chosen start, the line emptied as after standby (benches/loop/empty.sp). The
# P0 and P8 latches of the pulse generator show which edges were compared.
SETTLE_BAND = 10e-12
FINAL_CYCLES = 8
LATCH_DELAY_MAX = 1e-9
RAIL_MARGIN = 0.1
START_CYCLES_MAX = 70
# preset start: vctrl from 0 V, the preset closed and the pump off for 0.4 us
PRESET_TIME = 0.4e-6
PRESET_CYCLES_MAX = 80
EDGE_NODES = ([f"v(xtop.xline.p{k})" for k in range(10)] + [f"v(xtop.mon{k})" for k in range(10)]
              + [f"v(tap{k})" for k in range(8)] + [f"v(xtop.pb{k})" for k in range(1, 9)]
              + ["v(ref_in)", "v(xtop.ref_buf)"])
QUIET_NODES = ["v(xtop.pwin)", "v(vunder)", "v(vover)"]


def read_start(text):
    """Values of the first time point from the deck's print lines ("v(node)[0] = value")."""
    values = {}
    for number, row in enumerate(text.splitlines(), start=1):
        if not row.strip():
            continue
        name, equals, value = row.partition("=")
        name = name.strip()
        if not equals or not name.endswith("[0]"):
            raise ValueError(f"start values, line {number}: not a first-point value: {row!r}")
        try:
            values[name[:-3]] = float(value)
        except ValueError:
            raise ValueError(f"start values, line {number}: not a number: {row!r}") from None
    if not values:
        raise ValueError("start values: none")
    return values


def mid_rail(values, nodes, vdd):
    """Nodes whose start value is neither within RAIL_MARGIN of ground nor of vdd."""
    missing = [node for node in nodes if node not in values]
    if missing:
        raise ValueError(f"no start value for {', '.join(missing)}")
    return [node for node in nodes if RAIL_MARGIN * vdd < values[node] < (1 - RAIL_MARGIN) * vdd]


def latch_intervals(t, hold, level):
    """(set, clear) times of a pulse latch; one still set at the end clears at the last time point."""
    hold = np.asarray(hold, dtype=float)
    if hold[0] > level:
        raise ValueError("latch set at the start of the run")
    sets = measure.crossings(t, hold, level)
    clears = measure.crossings(t, hold, level, rising=False)
    intervals = []
    for set_time in sets:
        later = clears[clears > set_time]
        intervals.append((set_time, later[0] if len(later) else float(t[-1])))
    return np.array(intervals, dtype=float).reshape(-1, 2)


def edge_before(edges, time):
    """The last edge before time, which must be under LATCH_DELAY_MAX before it."""
    index = int(np.searchsorted(edges, time)) - 1
    if index < 0 or time - edges[index] > LATCH_DELAY_MAX:
        raise ValueError(f"latch set at {time:.6e} s with no monitor edge before it")
    return edges[index]


def compared_pairs(up, down, p0, p8, period):
    """Edge pairs that the pulse generator compared, from its latch intervals.

    A pair is a P0 latch interval that overlaps a P8 latch interval; a latch set alone and cleared
    as a stale half-pair compares nothing. Each latch is traced back to the monitor edge that set
    it. Returns the later edge's time, the error (P8 edge less P0 edge, positive when P8 is late)
    and whether the pair is a wrong one. The right pair is P8 of the launch before P0's, and while
    the line's delay stays within half a period of the period, it is exactly the pair whose error
    lies within half a period: P8 of P0's own launch reads +D and two launches back D - 2T.
    """
    p0 = np.sort(np.asarray(p0, dtype=float))
    p8 = np.sort(np.asarray(p8, dtype=float))
    times, errors = [], []
    for up_set, up_clear in up:
        overlapping = [(s, c) for s, c in down if s < up_clear and c > up_set]
        if not overlapping:
            continue
        if len(overlapping) > 1:
            raise ValueError(f"P0 latch set at {up_set:.6e} s overlaps {len(overlapping)} P8 latches")
        edge0 = edge_before(p0, up_set)
        edge8 = edge_before(p8, overlapping[0][0])
        times.append(max(edge0, edge8))
        errors.append(edge8 - edge0)
    times, errors = np.array(times), np.array(errors)
    return times, errors, np.abs(errors) > period / 2


def cycle_index(times, rises):
    """Reference cycle of each time: the number of the last rise at or before it."""
    return np.searchsorted(np.asarray(rises, dtype=float), np.asarray(times, dtype=float), side="right") - 1


def flags_per_cycle(t, flag, rises, periods, level):
    """Whether flag is high at any time point of each reference cycle."""
    t = np.asarray(t, dtype=float)
    high = np.asarray(flag, dtype=float) > level
    cycles = cycle_index(t, rises)
    inside = (cycles >= 0) & (t < rises[-1] + periods[-1])
    result = np.zeros(len(rises), dtype=bool)
    np.logical_or.at(result, cycles[inside], high[inside])
    return result


def settle_cycle(cycles, errors, count, band=SETTLE_BAND):
    """First cycle from which every cycle to the last of count has one compared pair within band.

    None where the last cycle does not.
    """
    cycles = np.asarray(cycles, dtype=int)
    errors = np.asarray(errors, dtype=float)
    if len(cycles) != len(errors):
        raise ValueError(f"{len(cycles)} cycles against {len(errors)} errors")
    if np.any(np.diff(cycles) < 0) or np.any(cycles >= count):
        raise ValueError("pair cycles out of order or past the run")
    settled = None
    for cycle in range(count - 1, -1, -1):
        found = errors[cycles == cycle]
        if len(found) != 1 or abs(found[0]) > band:
            break
        settled = cycle
    return settled


def final_figures(errors, count=FINAL_CYCLES):
    """Mean and wander (peak to peak) of the last count errors."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < count:
        raise ValueError(f"{len(errors)} compared pairs, {count} needed")
    last = errors[-count:]
    return float(last.mean()), float(last.max() - last.min())


def analyse_start(data, start, rises, periods, vdd, vstart):
    """Start checks, compared pairs and flags of a run from an empty line; the first period is the nominal one."""
    t = data["time"]
    level = vdd / 2

    # empty line and quiet reference at the operating point
    moving = mid_rail(start, EDGE_NODES, vdd)
    if moving:
        raise spice.SimulationError(f"start: mid-edge at t = 0 on {', '.join(moving)}")
    raised = [node for node in QUIET_NODES if start[node] > RAIL_MARGIN * vdd]
    if raised:
        raise spice.SimulationError(f"start: {', '.join(raised)} high at t = 0")
    if abs(start["v(xtop.vctrl)"] - vstart) > 1e-3:
        raise spice.SimulationError(f"start: vctrl {start['v(xtop.vctrl)']:.4f} V, not {vstart:.4f} V")
    before = t < rises[0]
    for node in ["v(ref_in)", "v(xtop.ref_buf)", *QUIET_NODES]:
        if np.any(data[node][before] > RAIL_MARGIN * vdd):
            raise spice.SimulationError(f"start: {node} rises before the first reference edge")

    p0 = measure.crossings(t, data["v(xtop.mon0)"], level)
    p8 = measure.crossings(t, data["v(xtop.mon8)"], level)
    up = latch_intervals(t, data["v(xtop.xpdcp.hold0)"], level)
    down = latch_intervals(t, data["v(xtop.xpdcp.hold8)"], level)
    times, errors, wrong = compared_pairs(up, down, p0, p8, periods[0])
    cycles = cycle_index(times, rises)
    flags = {name: flags_per_cycle(t, data[node], rises, periods, level)
             for name, node in [("vunder", "v(vunder)"), ("vover", "v(vover)"), ("pwin", "v(xtop.pwin)")]}
    ends = np.minimum(rises + periods, t[-1])
    lanes = [measure.crossings(t, data[f"v(lane{k})"], level) for k in range(4)]
    tail = (rises[-FINAL_CYCLES], rises[-1] + periods[-1])
    return dict(
        times=times, errors=errors, wrong=wrong, cycles=cycles, flags=flags,
        vctrl=np.interp(ends, t, data["v(xtop.vctrl)"]),
        first_p8=float(p8[0]) if len(p8) else float("nan"),
        lanes_ok=measure.lane_edges_ok(lanes, tail, 8 * FINAL_CYCLES),
        singles=(len(up) + len(down) - 2 * len(times)),
    )


def first_steady(errors, count=LOCK_CYCLES, wander=measure.LOCK_WANDER_MAX):
    """Index of the pair that ends the first count pairs in a row whose wander is under wander, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a one-dimensional record of numbers")
    for last in range(count - 1, len(errors)):
        window = errors[last - count + 1:last + 1]
        if window.max() - window.min() < wander:
            return last
    return None


def preset_band(args, corner, kit):
    """Band by the controller's search on this run's own line and the calibrated trim of the
    controller's sequence on the model, as the loop bench takes them."""
    parameters = model_parameters(args, corner)
    band, delays, v_preset = probe_band(corner, kit, parameters.theta_under, parameters.theta_over,
                                        period=1 / args.reference)
    print(f"band probe: v_preset {v_preset:.4f} V, " + ", ".join(
        f"band {b} {d * 1e9:.3f} ns" for b, d in enumerate(delays)))
    start = calibration.cold_start(parameters, args.reference)
    print(f"band probe: band {band}; the model's cold start: band {start.band}, count "
          f"{start.count}, trim {start.trim}, a = {start.loop_factor:.3f}")
    if band != start.band:
        raise spice.SimulationError(f"this run's line takes band {band} and the controller's "
                                    f"sequence on the model band {start.band}")
    return band, start.trim


def start_run(args, corner, kit):
    """One segment of N reference cycles from an empty line: from a start delay ratio or vctrl,
    or from vctrl at 0 V through the preset."""
    started = time.monotonic()
    spent = core_seconds()
    released = None
    if args.preset_start:
        if args.band is None:
            args.band, args.trim = preset_band(args, corner, kit)
        args.vstart, released = 0.0, PRESET_TIME
    band = args.band if args.band is not None else 3
    cycles = args.timing or args.cycles
    most = PRESET_CYCLES_MAX if args.preset_start else START_CYCLES_MAX
    if not 0 < cycles <= most:
        raise ValueError(f"{cycles} cycles: a start run takes 1 to {most}")
    period = 1 / args.reference
    if args.vstart is None:
        vstart, coarse, fine = start_point(corner, kit, band, args.start_ratio, period)
        for name, probe in [("coarse", coarse), ("fine", fine)]:
            print(f"start probe, {name}: " + ", ".join(f"{v:.4f} V {d * 1e9:.4f} ns" for v, d in probe.items()))
        print(f"start: D = {args.start_ratio:.4f} T at vctrl {vstart:.4f} V (band {band})")
    else:
        vstart = args.vstart

    rises, periods, stop = reference_edges([(1.0, cycles)], nominal=period)
    controls = control_pins(band, args.trim)
    place_bench(corner)
    (corner.workdir / "stimulus.spice").write_text(
        loop_stimulus(corner, controls, vstart, rises, periods, None, stop, args.maxstep, released,
                      args.trtol))
    before = core_seconds()
    simulated = time.monotonic()
    spice.run((BENCH / "empty.sp").read_text(), corner.workdir, "empty")
    seconds = time.monotonic() - simulated
    print(f"run: {cycles} cycles in {seconds:.0f} s wall, {core_seconds() - before:.0f} s core, "
          f"{seconds / cycles:.1f} s a cycle")

    data = read_wrdata(corner.workdir / "empty.dat")
    start = read_start((corner.workdir / "start.txt").read_text())
    result = analyse_start(data, start, rises, periods, corner.vdd, vstart)
    np.savetxt(corner.workdir / "pairs.csv",
               np.column_stack([result["cycles"], result["times"], result["errors"], result["wrong"]]),
               delimiter=",", header="cycle,time_s,error_s,wrong", comments="", fmt=["%d", "%.6e", "%.6e", "%d"])

    print("start: no cell output mid-edge at t = 0; reference, flags and pwin low until the "
          "first reference edge")
    print(f"first P8 edge at {result['first_p8'] * 1e9:.3f} ns")
    print("cycle  error/ps  vunder vover pwin  vctrl/V")
    for cycle in range(cycles):
        found = result["errors"][result["cycles"] == cycle]
        wrong = result["wrong"][result["cycles"] == cycle]
        error = " ".join(f"{e * 1e12:8.1f}" + (" wrong" if w else "") for e, w in zip(found, wrong)) or "       -"
        flags = "".join(f"{int(result['flags'][name][cycle]):>6}" for name in ["vunder", "vover", "pwin"])
        print(f"{cycle:5d}  {error}{flags}  {result['vctrl'][cycle]:.4f}")

    settled = settle_cycle(result["cycles"], result["errors"], cycles)
    if released is not None:
        closed = result["times"] > released
        print(f"preset released and pump on at {released * 1e9:.1f} ns, "
              + (f"in cycle {int(cycle_index([released], rises)[0])}" if released < stop else "after the run"))
        if closed.any():
            print(f"first pair with the pump on: cycle {result['cycles'][closed][0]}, "
                  f"{result['errors'][closed][0] * 1e12:.1f} ps")
            steady = first_steady(result["errors"][closed])
            print("error within 5 ps wander over 16 pairs in a row: "
                  + (f"from cycle {result['cycles'][closed][steady]} on" if steady is not None else "not reached"))
        if closed.sum() >= LOCK_CYCLES:
            mean, wander = final_figures(result["errors"][closed], LOCK_CYCLES)
            print(f"lock_error_ps = {mean * 1e12:.2f}")
            print(f"lock_wander_ps = {wander * 1e12:.2f}")
    print(f"reference_mhz = {args.reference / 1e6:g}")
    print(f"band = {band}")
    print(f"trim = {args.trim}")
    print(f"vctrl_start_v = {vstart:.4f}")
    print(f"compared_pairs = {len(result['errors'])}")
    print(f"wrong_pairs = {int(result['wrong'].sum())}")
    print(f"stale_half_pairs = {result['singles']}")
    print(f"settled_cycle = {settled if settled is not None else 'none'}")
    if len(result["errors"]) >= FINAL_CYCLES:
        mean, wander = final_figures(result["errors"])
        print(f"final_error_ps = {mean * 1e12:.2f}")
        print(f"final_wander_ps = {wander * 1e12:.2f}")
    else:
        print(f"final error: only {len(result['errors'])} compared pairs")
    print(f"lane_edges_ok = {int(result['lanes_ok'])}")
    print(f"vctrl_final_v = {result['vctrl'][-1]:.4f}")
    print(f"core_minutes = {(core_seconds() - spent) / 60:.1f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.loop")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--trim", type=int, default=8)
    # At 33 ps the static error at tt moved by a quarter of itself against 16.5 ps (loop notes).
    parser.add_argument("--maxstep", type=float, default=16.5e-12)
    parser.add_argument("--trtol", type=float, default=None,
                        help="truncation-error control of the transient below the largest step")
    parser.add_argument("--vstart", type=float, default=None,
                        help="start vctrl of the full run, or the lock estimate of the short run")
    parser.add_argument("--full", action="store_true",
                        help="the whole transistor loop from a preset start, in place of the two-run form")
    parser.add_argument("--timing", type=int, default=None, metavar="CYCLES",
                        help="only time a run of this many reference cycles from the start")
    parser.add_argument("--start-ratio", type=float, default=None, metavar="D_OVER_T",
                        help="one segment from an empty line at this D/T, vctrl from the line probe")
    parser.add_argument("--cycles", type=int, default=None,
                        help="one segment of this many reference cycles from an empty line (--timing times one)")
    parser.add_argument("--reference", type=float, default=1 / NOMINAL_PERIOD, metavar="HZ",
                        help="reference frequency of the run, 62.5e6 to 87.5e6 (default 75e6)")
    parser.add_argument("--parameters", default=None, metavar="FILE",
                        help="the model's parameter set for a crossing corner with no committed "
                             "set, as the model bench writes it (build/run/model/CORNER/parameters.json)")
    parser.add_argument("--preset-start", action="store_true",
                        help="one segment from vctrl at 0 V through 0.4 us of preset, band and trim "
                             "from the line probe; with --cycles or --timing")
    args = parser.parse_args(argv)
    # the short run is the longest deck of the sign-off, so it takes a freed slot first
    spice.AHEAD = True
    if not REFERENCE_HZ[0] <= args.reference <= REFERENCE_HZ[1]:
        parser.error(f"reference {args.reference:g} Hz outside 62.5 to 87.5 MHz")

    start = args.start_ratio is not None or args.cycles is not None or args.preset_start
    if start:
        if args.preset_start and (args.start_ratio is not None or args.vstart is not None):
            parser.error("a preset start begins at 0 V; it takes no --start-ratio or --vstart")
        if not args.preset_start and args.start_ratio is None and args.vstart is None:
            parser.error("a run from an empty line needs --start-ratio or --vstart")
        if args.cycles is None and args.timing is None:
            parser.error("a run from an empty line needs --cycles or --timing")
        bench = "loop_preset" if args.preset_start else "loop_start"
        bench += "_timing" if args.timing else ""
    else:
        bench = "loop_timing" if args.timing else ("loop_full" if args.full else "loop")
    # a run at another step or reference gets its own folder, so that runs can go side by side
    if args.maxstep != parser.get_default("maxstep"):
        bench += f"_{args.maxstep * 1e12:g}ps"
    if args.trtol != parser.get_default("trtol"):
        bench += f"_trtol{args.trtol:g}"
    if args.reference != parser.get_default("reference"):
        bench += f"_{args.reference / 1e6:g}mhz"
    corner = spice.corner_from_environment(bench, args.corner)
    kit = spice.kit_cells(BENCH_CELLS, corner.workdir / "kit_cells.spice")
    if start:
        return start_run(args, corner, kit)
    if args.full or args.timing:
        return full_run(args, corner, kit)
    # One slot is kept from the first probe to the transistor run, so that the bench never queues
    # again between its decks. The second probe queues on the machine beside it, where a held
    # second slot would wait for a free core while the first stands idle.
    with spice.held_slots(1):
        return two_run(args, corner, kit)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print("\n".join(spice.cost_lines("loop")), file=sys.stderr)
