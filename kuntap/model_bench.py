"""Model bench: block measurements at one corner, then the reference-cycle model's figures."""

import argparse
import dataclasses
import datetime
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, calibration, model, noise, rails, spice, startup, window
from .model import CORNERS, NOMINAL_HZ, PARAMETERS, load_parameters, parameters_from_dict
from .waves import read_wrdata

DRIFT_SKIP = {"generated", "measured_on", "corner", "measure_minutes", "measured_reference_hz",
              "vdd_v", "temp_c", "shape_band", "trims", "p8_late_s", "vctrl_v",
              "window_vctrl_v", "leak_pump_idle_a"}

# comparator codes the block bench measures; the model scales the others between them
MEASURED_TRIMS = [0, 8, 15]
# The noise estimate reads the pump at zero error and at PUMP_ERROR_PS from the comparator deck's
# run at its code, at the comparator's held vctrl instead of the lock vctrl.
PUMP_ERROR_PS = 50

# The comparator's start-up is a share of its settled charge, read at the start code.
STARTUP_TRIM = 8
# a crossing corner takes the comparator latency of the sign-off corner of its transistors
SIMILAR = {"ss_cold": "ss_hot", "ss_rc_low": "ss_hot", "ff_hot": "ff_cold", "ff_rc_high": "ff_cold"}
RAIL_STEP_V = 2.5e-3
# compared shares the model carries: from the fourth launch on they lie within 1 % of 1
RAIL_SHARES = 4

# figure names of the two ends of the reference range
ENDS = {62.5e6: "ref_low", 87.5e6: "ref_high"}


def reference_figures(parameters, reference_hz):
    """Figures at one reference, at the band and trim of the controller's own cold start there."""
    start = calibration.cold_start(parameters, reference_hz)
    before = 400
    errors = model.step_response(parameters, start.band, start.trim, before=before,
                                 reference_hz=reference_hz)
    return {
        "band": start.band,
        "count": start.count,
        "trim": start.trim,
        "cal_fail": start.cal_fail,
        "loop_factor": start.loop_factor,
        "bandwidth_mhz": model.bandwidth_hz(start.loop_factor, reference_hz) / 1e6,
        "overshoot_pct": model.overshoot_pct(errors, before),
        "static_error_ps": float(np.mean(errors[before - 16:before])) * 1e12,
        "relock_us": calibration.relock_seconds(parameters, start.band, start.trim, reference_hz) * 1e6,
        "cold_lock_us": start.lock_s * 1e6,
    }


def figures(parameters):
    """The model bench's figures at 62.5, 75 and 87.5 MHz."""
    result = {hz: reference_figures(parameters, hz) for hz in calibration.REFERENCES_HZ}
    nominal = result[NOMINAL_HZ]
    nominal["kpd_ua"] = parameters.kpd(nominal["trim"]) * 1e6
    vlock = model.lock_vctrl(parameters, nominal["band"])
    nominal["kdl_ns_per_v"] = model.line_gain(parameters, nominal["band"], vlock) * 1e9
    nominal["step_tau_cycles"] = model.step_time_constant(parameters, nominal["band"], nominal["trim"])
    return result


def printed(result):
    """name = value lines of the bench, 75 MHz under the specification's names."""
    lines = []
    nominal = result[NOMINAL_HZ]
    for name in ["bandwidth_mhz", "overshoot_pct", "relock_us", "cold_lock_us", "loop_factor"]:
        lines.append(f"{name} = {nominal[name]:.3f}")
    for hz, end in ENDS.items():
        for name in ["bandwidth_mhz", "overshoot_pct", "relock_us", "loop_factor"]:
            unit = name.rsplit("_", 1)
            label = f"{unit[0]}_{end}_{unit[1]}" if name != "loop_factor" else f"loop_factor_{end}"
            lines.append(f"{label} = {result[hz][name]:.3f}")
    return lines


def drift_pct(fresh, committed):
    """Largest relative difference between two parameter sets, and where it is.

    Scalars are compared with their committed value, lists with the largest magnitude in them.
    """
    worst = (0.0, None)

    def walk(a, b, name):
        nonlocal worst
        key = name.split(".")[-1]
        if key in DRIFT_SKIP:
            return
        if isinstance(b, dict):
            if not isinstance(a, dict):
                raise ValueError(f"{name}: not an object in the fresh set")
            for k in b:
                if k not in a:
                    raise ValueError(f"{name}.{k}: missing from the fresh set")
                walk(a[k], b[k], f"{name}.{k}" if name else k)
            return
        if isinstance(b, list):
            a_arr, b_arr = np.array(a, dtype=float), np.array(b, dtype=float)
            if a_arr.shape != b_arr.shape:
                raise ValueError(f"{name}: {a_arr.shape} values against {b_arr.shape} committed")
            scale = np.abs(b_arr).max()
            value = float(np.abs(a_arr - b_arr).max() / scale * 100) if scale > 0 else math.inf
        else:
            value = abs(float(a) - float(b)) / abs(float(b)) * 100 if b != 0 else (0.0 if a == b else math.inf)
        if value > worst[0] or worst[1] is None:
            worst = (value, name)

    common = dict(committed)
    # only the trim codes that both sets measured
    trims = [t for t in committed["pdcp"]["trims"] if t in fresh["pdcp"]["trims"]]
    if not trims:
        raise ValueError("no trim code in common with the committed set")
    pick = lambda data: [data["pdcp"]["charge_c"][data["pdcp"]["trims"].index(t)] for t in trims]
    common["pdcp"] = dict(committed["pdcp"], charge_c=pick(committed))
    fresh = dict(fresh, pdcp=dict(fresh["pdcp"], charge_c=pick(fresh)))
    walk(fresh, common, "")
    return worst


def lock_point(data, reference_hz=NOMINAL_HZ):
    """Band and lock vctrl of the controller's band search from the line entries of a set.

    The rail and start-up entries do not enter either, so they stand at neutral values here.
    """
    neutral = dict(data, rail_response=[1.0], pd_startup_power_up=[1.0], pd_startup_standby=[1.0],
                   bias_restart_s=0.0)
    lines = parameters_from_dict(neutral)
    band = model.band_search(lines, reference_hz)
    return band, model.lock_vctrl(lines, band, 1 / reference_hz)


def committed_set(corner_name):
    """The committed set of a corner as a dict, or None for a corner without one."""
    try:
        return load_parameters(corner_name).raw
    except ValueError:
        return None


def comparator_pump(corner, period=1 / NOMINAL_HZ):
    """The noise estimate's pump figures from the comparator deck's run at noise.PUMP_TRIM."""
    rises, _, _, reads = blocks.pdcp_schedule(sorted(MEASURED_TRIMS))
    read = reads[noise.PUMP_TRIM]
    zero, late = (rises[read[blocks.PD_ERRORS.index(error)]] for error in (0, PUMP_ERROR_PS))
    return noise.pump_figures(read_wrdata(corner.workdir / "pdcp.dat"), corner.vdd, period, zero, zero, late,
                              PUMP_ERROR_PS * 1e-12)


def measure_corner(corner_name, log, simulate=True):
    corner = spice.corner_from_environment("model", corner_name)
    # a committed set only tells where the range search starts and how long the start-up cases run
    committed = committed_set(corner.name)
    data = blocks.measure_parameters(corner, MEASURED_TRIMS, log=log, simulate=simulate,
                                     probes=[f"v(xpdcp.{node})" for node in noise.PUMP_NODES], trips=committed)

    # rails and start-up at the 75 MHz lock point
    band, vlock = lock_point(data)
    latency = rails.LATENCY.get(corner.name, rails.LATENCY[SIMILAR.get(corner.name, corner.name)])
    # The bench pulse grows with a loop capacitor larger than designed, so that it still moves
    # vctrl by a few millivolts; at the designed size it stays at the rail bench's own charge.
    charge = max(rails.PULSE_CHARGE, RAIL_STEP_V * data["c_loop_f"])
    folder = corner.workdir / "bias_restart"

    # the rails, the comparator's start-up and the bias restart side by side
    with ThreadPoolExecutor(3) as pool:
        rail_run = pool.submit(rails.run, corner, band, round(vlock, 3), latency, simulate=simulate,
                               charge=charge)
        cycles = (startup.committed_cycles(committed["pd_startup_power_up"], committed["pd_startup_standby"])
                  if committed else startup.CYCLES)
        start_run = pool.submit(startup.comparator, corner, STARTUP_TRIM, round(vlock, 3), cycles=cycles,
                                simulate=simulate)
        bias_run = pool.submit(window.block_deck, "bias", corner.name, folder) if simulate else None
        response, start = rail_run.result(), start_run.result()
        if bias_run:
            bias_run.result()
    shares = [float(g) for g in response["compared_shares"][:RAIL_SHARES]]
    log(f"rail response at band {band}, {vlock:.3f} V: " + " ".join(f"{g:.3f}" for g in shares))
    log("comparator start-up: after power-up " + " ".join(f"{x:.2f}" for x in start["power_up"]["shares"])
        + "; after standby " + " ".join(f"{x:.2f}" for x in start["standby_exit"]["shares"]))
    restart, _ = startup.restart_figures((folder / "bias.log").read_text(errors="replace"))
    log(f"bias restart {restart * 1e9:.1f} ns")
    data.update(rail_response=shares,
                pd_startup_power_up=[float(x) for x in start["power_up"]["shares"]],
                pd_startup_standby=[float(x) for x in start["standby_exit"]["shares"]],
                bias_restart_s=restart)
    stamped = {"generated": f"by python3 -m kuntap.model_bench --write-parameters --corner {corner.name}; "
                            "measured on the schematic, do not edit",
               "measured_on": datetime.date.today().isoformat()}
    stamped.update({k: v for k, v in data.items() if k != "generated"})
    (corner.workdir / "parameters.json").write_text(json.dumps(stamped, indent=1) + "\n")
    return corner, stamped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.model_bench")
    parser.add_argument("--corner", action="append", default=None,
                        help="corner to measure; repeat for several (--write-parameters takes all three by default)")
    parser.add_argument("--write-parameters", action="store_true",
                        help="measure and write kuntap/parameters/<corner>.json")
    parser.add_argument("--reuse-runs", action="store_true",
                        help="read the decks' results already in the run folder instead of simulating")
    parser.add_argument("--crossing", action="store_true",
                        help="a crossing corner with no committed set: blocks and the controller's "
                             "sequence only, no noise estimate and no drift")
    args = parser.parse_args(argv)
    log = lambda text: print(text, file=sys.stderr, flush=True)

    if args.write_parameters:
        for name in args.corner or CORNERS:
            started = time.monotonic()
            corner, data = measure_corner(name, log, not args.reuse_runs)
            parameters_from_dict(data, corner.name)
            PARAMETERS.mkdir(parents=True, exist_ok=True)
            (PARAMETERS / f"{corner.name}.json").write_text(json.dumps(data, indent=1) + "\n")
            log(f"{corner.name}: written in {(time.monotonic() - started) / 60:.1f} min")
        return 0

    names = args.corner or [None]
    if len(names) != 1:
        parser.error("the bench takes one corner")
    started = time.monotonic()
    corner, data = measure_corner(names[0], log, not args.reuse_runs)
    parameters = parameters_from_dict(data, corner.name)
    measured = time.monotonic()
    result = figures(parameters)
    for hz, at in result.items():
        log(f"{hz / 1e6:g} MHz: band {at['band']}, count {at['count']}, trim {at['trim']}"
            + (" (count ran out)" if at["cal_fail"] else "")
            + f", a = {at['loop_factor']:.3f}, static error {at['static_error_ps']:.1f} ps")
    nominal = result[NOMINAL_HZ]
    log(f"75 MHz: K_pd {nominal['kpd_ua']:.1f} uA, K_dl {nominal['kdl_ns_per_v']:.1f} ns/V, "
        f"step tau {nominal['step_tau_cycles']:.2f} cycles")
    for line in printed(result):
        print(line)
    if args.crossing:
        return 0

    # random jitter, an estimate from kick sensitivities and .noise at the lock point
    folder = corner.workdir / "noise"
    folder.mkdir(exist_ok=True)
    band = nominal["band"]
    vlock = model.lock_vctrl(parameters, band)
    jitter = noise.random_jitter(dataclasses.replace(corner, workdir=folder), nominal["loop_factor"],
                                 band, vlock, model.line_gain(parameters, band, vlock), pump=comparator_pump(corner))
    log("random jitter by source (model estimate): "
        + ", ".join(f"{key} {jitter[key]:.2f} ps" for key in ["line_ps", "pump_vctrl_ps", "combiner_buffer_ps"]))
    print(f"rj_rms_ps = {jitter['rj_rms_ps']:.3f}")
    noise.write_densities(jitter, folder / "timing_density.csv",
                          f"python3 -m kuntap.model_bench, {corner.name}, band {band}, vctrl {vlock:.3f} V, "
                          f"a = {nominal['loop_factor']:.3f}, {datetime.date.today().isoformat()}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"model {time.monotonic() - measured:.1f} s, bench {(time.monotonic() - started) / 60:.1f} min, "
        f"simulator core time {(usage.ru_utime + usage.ru_stime) / 60:.1f} min")

    committed = load_parameters(corner.name)
    drift, where = drift_pct(data, committed.raw)
    log(f"largest drift from the committed set: {where}")
    print(f"parameter_drift_pct = {drift:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print("\n".join(spice.cost_lines("model")), file=sys.stderr)
