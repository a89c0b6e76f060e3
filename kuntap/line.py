"""Line bench: band table, window thresholds, acquirable range, and the phase comparator's transfer."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bands, measure, spice
from .stimulus import clock_pwl, driven_clock
from .waves import read_wrdata

PERIOD = 1 / 75e6
VCTRL_RANGE = (0.5, 1.2)
REFERENCE_START = 1e-9
# The range rows need D at v_preset, at 1.2 V and at a vctrl low enough that the thresholds,
# not the vctrl range, end each band's interval. 80 mV under v_preset gives 1.2 times the delay
# or more, and passes every edge even in the slowest band. The gain at the lock point takes two
# more points, run only for the bands that band search would accept.
TABLE_VOLTAGES = [1.2]
TABLE_OFFSETS = [-0.08]
# five periods, so that the third edge of the slowest band can pass at 80 mV under v_preset
TABLE_PERIODS = 5
GAIN_OFFSETS = [-0.04, 0.04]


def spaced(voltages, v_preset, least=0.015):
    """Sorted voltages with v_preset, less any closer than least to v_preset or to a kept one."""
    kept = []
    for v in sorted(v for v in voltages if abs(v - v_preset) >= least):
        if not kept or v - kept[-1] >= least:
            kept.append(round(v, 4))
    return sorted(kept + [v_preset])
# the plotted tuning curves take more points than the row needs
CURVE_VOLTAGES = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
KIT = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2"]

# Phase comparator sweep in ps, in two parts that run side by side. Each part first settles at
# zero error, long enough for the pulse-control feedback to come up from 0 V at ss_hot.
PD_SETTLE_CYCLES = 16
PD_CYCLES = 6
PD_PARTS = [[0, 10, -10, 25, -25, 50, -50, 100, -100], [250, -250, 500, -500, 1000, -1000, 2000, -2000]]
# trim code and held vctrl of each corner, until the band-indexed trim table gives them; the
# vctrl is near the lock point that the V-to-I line gives its accepted band at every corner
PD_TRIM = {"tt": 8, "ss_hot": 8, "ff_cold": 8}
PD_VCTRL = {"tt": 0.79, "ss_hot": 0.79, "ff_cold": 0.79}
PD_STEP = "33p"


def line_deck(corner, kit, band, voltages, name, periods=4):
    """Open lines, one a vctrl value, all fed by one receiver from a kit clock buffer."""
    bits = [(band >> k) & 1 for k in range(3)]
    blocks = []
    for index, v in enumerate(voltages):
        n = f"_{index}"
        taps = " ".join(f"tap{i}{n}" for i in range(8))
        mons = " ".join(f"mon{i}{n}" for i in range(10))
        pulses = " ".join(f"pb{i}{n}" for i in range(1, 9))
        loads = "\n".join(f"cload_tap{i}{n} tap{i}{n} 0 20f" for i in range(8))
        blocks.append(f"""vctrl{n} vctrl{n} 0 {v}
Xvcdl_bias{n} vctrl{n} 0 vbp{n} vbn{n} vdd 0 kt_vcdl_bias
Xreceiver{n} ref_in 0 ref_buf{n} vdd 0 kt_input_buffer
Xline{n} ref_buf{n} vbn{n} vbp{n} band0 band1 band2 {taps} {mons} {pulses} vdd 0 kt_delay_line
{loads}""")
    saves = " ".join(f"v(mon0_{i}) v(mon8_{i})" for i in range(len(voltages)))
    return f"""* kuntap line, band {band}, {corner.name}
{spice.includes(corner, ["kt_delay_line.spice"])}
.include {kit}
vdd vdd 0 {corner.vdd}
vref ref_src 0 pulse(0 {corner.vdd} {REFERENCE_START:.3e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
Xref_buffer ref_src 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_2
vband0 band0 0 {corner.vdd * bits[0]}
vband1 band1 0 {corner.vdd * bits[1]}
vband2 band2 0 {corner.vdd * bits[2]}
{chr(10).join(blocks)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {saves}
tran 33p {periods * PERIOD:.4e} 0 33p
wrdata {name}.dat {saves}
quit
.endc
.end
"""


def steady_delay(data, index, vdd):
    """P0-to-P8 delay of the third edge, and whether the line delivered every edge up to it.

    The operating point leaves the line empty, so edges pair by count. Where the third edge has
    not left cell 8 by the end of the run, the time it was watched stands as a lower bound on D
    and the point is marked unmeasured. So is a point where a later pair disagrees with the third
    by a quarter period or more, which means an edge was lost inside the line.
    """
    t = data["time"]
    rise0 = measure.crossings(t, data[f"v(mon0_{index})"], vdd / 2)
    rise8 = measure.crossings(t, data[f"v(mon8_{index})"], vdd / 2)
    if len(rise0) < 3:
        # the cells are identical, so a cell 0 this slow bounds D from below as well
        return t[-1] - REFERENCE_START - 2 * PERIOD, False
    if len(rise8) < 3:
        return t[-1] - rise0[2], False
    if len(rise0) < len(rise8):
        raise spice.SimulationError(f"line {index}: more edges out of cell 8 than into the line")
    delays = rise8 - rise0[:len(rise8)]
    delivered = bool(np.all(np.abs(delays[2:] - delays[2]) < PERIOD / 4) and np.all(delays > 0))
    return delays[2], delivered


def read_delays(corner, voltages, name):
    """Delays at each vctrl, and whether each is a measured value rather than a lower bound."""
    data = read_wrdata(corner.workdir / f"{name}.dat")
    results = [steady_delay(data, i, corner.vdd) for i in range(len(voltages))]
    return np.array([d for d, _ in results]), np.array([ok for _, ok in results])


def line_delays(corner, kit, band, voltages, name="line"):
    spice.run(line_deck(corner, kit, band, voltages, name), corner.workdir, name)
    return read_delays(corner, voltages, name)


def preset_voltage(corner):
    """v_preset of kt_bias at this corner, with its receiving diodes."""
    deck = f"""* kuntap v_preset, {corner.name}
{spice.includes(corner)}
vdd vdd 0 {corner.vdd}
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode_win ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
print v(v_preset)
quit
.endc
.end
"""
    text = spice.run(deck, corner.workdir, "preset")
    for line in text.splitlines():
        if line.strip().startswith("v(v_preset)"):
            return float(line.split("=")[1])
    raise spice.SimulationError("v_preset not printed")


def window_deck(corner, kit, rises, delays, name):
    """kt_window_gen fed with monitor waveforms of a line whose delay ramps cycle by cycle."""
    clocks = []
    for tap in range(10):
        edges = rises + tap * delays / 8
        clocks.append(driven_clock(f"tap{tap}", f"mon{tap}", edges, PERIOD / 2, corner.vdd))
    clocks.append(driven_clock("reference", "ref", rises, PERIOD / 2, corner.vdd))
    mons = " ".join(f"mon{i}" for i in range(10))
    stop = rises[-1] + 3 * PERIOD
    return f"""* kuntap window thresholds, {corner.name}
{spice.includes(corner)}
.include {kit}
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
{chr(10).join(clocks)}
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhold vctrl 0 0.85
Xwindow {mons} ref vctrl v_preset 0 ib_win 0 vunder vover pwin vdd 0 kt_window_gen
cload_under vunder 0 5f
cload_over vover 0 5f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vunder) v(vover) v(pwin)
tran 33p {stop:.4e} 0 33p
wrdata {name}.dat v(vunder) v(vover) v(pwin)
quit
.endc
.end
"""


# Window sweep, one ratio D/T a cycle, in two parts that run side by side, one across each
# threshold. Fine steps of 0.0015 cover 8/9 and 8/7 with room for the corners; a few coarse
# points on either side check that each flag is set and cleared well away from its threshold.
# The first and last cycle of a part are not read.
WINDOW_FINE_STEP = 0.0015
WINDOW_PARTS = [
    np.concatenate([[0.80, 0.80, 0.83, 0.86], np.arange(0.8665, 0.9115, WINDOW_FINE_STEP),
                    [0.94, 0.98, 1.02, 1.02]]),
    np.concatenate([[1.01, 1.01, 1.06, 1.10], np.arange(1.1205, 1.1655, WINDOW_FINE_STEP),
                    [1.19, 1.22, 1.25, 1.25]]),
]


def window_part(index):
    ratios = WINDOW_PARTS[index]
    return ratios, 2e-9 + PERIOD * np.arange(len(ratios))


def window_jobs(corner, kit):
    jobs = []
    for index in range(len(WINDOW_PARTS)):
        ratios, rises = window_part(index)
        jobs.append((window_deck(corner, kit, rises, ratios * PERIOD, f"window{index}"),
                     corner.workdir, f"window{index}"))
    return jobs


def window_flags(corner, index):
    """Ratios of D to T and the flags read for each, from one part of the sweep."""
    ratios, rises = window_part(index)
    data = read_wrdata(corner.workdir / f"window{index}.dat")
    t = data["time"]
    # cycle k's snapshot is registered at the next launch, read half a period later; the
    # first two samples after reset are not used
    sample_times = rises[2:] + PERIOD / 2
    flags = [np.interp(sample_times, t, data[f"v({name})"]) > corner.vdd / 2
             for name in ("vunder", "vover", "pwin")]
    return ratios[1:-1], *flags


def _fine_crossing(ratios, flags, name):
    """First ratio with the flag changed, which must lie inside the fine part of the sweep."""
    first = int(np.argmax(flags))
    steps = np.diff(ratios)
    if not (0 < first < len(ratios) and flags[first:].all()
            and abs(steps[first - 1] - WINDOW_FINE_STEP) < 1e-9):
        raise spice.SimulationError(f"window: {name} does not change once inside the fine part of the sweep")
    return ratios[first]


def window_thresholds(corner):
    """Where vunder falls in the lower part of the sweep and vover rises in the upper."""
    ratios, under, over, window = window_flags(corner, 0)
    if not under[0] or under[-1] or over.any():
        raise spice.SimulationError("window: vunder does not fall, or vover is high, in 0.8 T to 1.02 T")
    theta_under = _fine_crossing(ratios, ~under, "vunder")
    if not window[ratios > theta_under + 0.01].all():
        raise spice.SimulationError("window: pwin low above the lower threshold")

    ratios, under, over, window = window_flags(corner, 1)
    if under.any() or over[0] or not over[-1]:
        raise spice.SimulationError("window: vover does not rise, or vunder is high, in 1.01 T to 1.25 T")
    theta_over = _fine_crossing(ratios, over, "vover")
    if not window[ratios < theta_over - 0.01].all():
        raise spice.SimulationError("window: pwin low below the upper threshold")
    return float(theta_under), float(theta_over)


def pdcp_settings(corner, trim=None, vctrl=None):
    """Trim code and held vctrl of the transfer: the arguments, else the corner's table entries."""
    trim = PD_TRIM.get(corner.name, 8) if trim is None else trim
    vctrl = PD_VCTRL.get(corner.name, 0.85) if vctrl is None else vctrl
    if not 0 <= trim <= 15:
        raise ValueError(f"trim code {trim} outside 0 to 15")
    return trim, vctrl


def pdcp_deck(corner, kit, p0_rises, p8_rises, name, trim, vctrl, probes=(), standby_until=None):
    """kt_pdcp driven on mon0 and mon8 by kit inverters, its vctrl held by a source.

    With standby_until, the block and its bias start in standby and leave it at that time.
    """
    mon0 = driven_clock("p0", "mon0", p0_rises, PERIOD / 2, corner.vdd)
    mon8 = driven_clock("p8", "mon8", p8_rises, PERIOD / 2, corner.vdd)
    bits = {f"t{k}": (trim >> k) & 1 for k in range(4)}
    controls = {"pwin": 1, "pump_en": 1, **bits}
    drive = "\n".join(
        f"vset_{pin} set_{pin} 0 {corner.vdd * level}\n"
        f"Xdrive_{pin} set_{pin} 0 0 vddb vddb {pin} sky130_fd_sc_hd__buf_2"
        for pin, level in controls.items()
    )
    saved = " ".join(["i(vhold)", "v(mon0)", "v(mon8)", *probes])
    standby = "0"
    if standby_until is not None:
        standby = "standby"
        drive += (f"\nvset_standby set_standby 0 pwl(0 {corner.vdd} {standby_until:.4e} {corner.vdd} "
                  f"{standby_until + 100e-12:.4e} 0)\n"
                  "Xdrive_standby set_standby 0 0 vddb vddb standby sky130_fd_sc_hd__buf_2")
    stop = max(p0_rises[-1], p8_rises[-1]) + 1.5 * PERIOD
    return f"""* kuntap phase comparator transfer, {corner.name}, trim {trim}, vctrl {vctrl} V
{spice.includes(corner)}
.include {kit}
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
{mon0}
{mon8}
{drive}
Xbias {standby} ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_win ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the window generator's input load on both monitors
cload_mon0 mon0 0 3f
cload_mon8 mon8 0 3f
vhold vctrl 0 {vctrl}
Xpdcp mon0 mon8 pwin pump_en t0 t1 t2 t3 ib_pd {standby} vctrl vdd 0 kt_pdcp
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {saved}
tran {PD_STEP} {stop:.4e} 0 {PD_STEP}
wrdata {name}.dat {saved}
quit
.endc
.end
"""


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


def cycle_charge(t, current, rise):
    """Charge into vctrl over one cycle, from half a period before its P0 edge, and its running sum."""
    span = (t >= rise - PERIOD / 2) & (t < rise + PERIOD / 2)
    steps = np.diff(t[span]) * 0.5 * (current[span][1:] + current[span][:-1])
    return t[span], np.concatenate([[0], np.cumsum(steps)])


def pdcp_transfer(corner, trim=None, vctrl=None):
    """Charge a cycle against the P0-to-P8 error, on both signs, from the parts of the sweep."""
    trim, vctrl = pdcp_settings(corner, trim, vctrl)
    points, latency = {}, None
    for index, part in enumerate(PD_PARTS):
        rises, _ = pdcp_schedule(part)
        data = read_wrdata(corner.workdir / f"{pdcp_name(index, trim, vctrl)}.dat")
        t, current = data["time"], data["i(vhold)"]
        for k, error in enumerate(part):
            # the last cycle of each error, once the feedback has followed it
            last = PD_SETTLE_CYCLES + (k + 1) * PD_CYCLES - 1
            times, running = cycle_charge(t, current, rises[last])
            points[error] = running[-1]
            if error == 100:
                # latency: 90 % of the charge, counted from the later edge at the block's mon8 pin
                zero = PD_SETTLE_CYCLES - 1
                idle = cycle_charge(t, current, rises[zero])[1][-1]
                reached = times[np.argmax(np.abs(running - idle) >= 0.9 * abs(running[-1] - idle))]
                edges = measure.crossings(t, data["v(mon8)"], corner.vdd / 2)
                later = edges[np.argmin(np.abs(edges - rises[last] - 100e-12))]
                latency = reached - later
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
    return dict(kpd=kpd, offset=offset, linear=linear, qsat=qsat, monotonic=monotonic,
                latency=latency, points=points, trim=trim, vctrl=vctrl)


def timed_run(minutes, deck_text, workdir, name):
    """spice.run, with the wall time of the deck kept in minutes[name]."""
    started = time.monotonic()
    text = spice.run(deck_text, workdir, name)
    minutes[name] = (time.monotonic() - started) / 60
    return text


def band_table(corner, voltages, name):
    """One band's (vctrl, delay, measured) arrays from its decks, sorted by vctrl."""
    delays, measured = read_delays(corner, voltages, name)
    order = np.argsort(voltages)
    vctrl, delays, measured = np.array(voltages)[order], delays[order], measured[order]
    return vctrl, bands.unwrap_lost_edges(vctrl, delays, PERIOD), measured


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
    started = time.monotonic()

    v_preset = round(preset_voltage(corner), 4)
    if args.curves:
        voltages = spaced(CURVE_VOLTAGES, v_preset)
    else:
        voltages = spaced([v_preset + offset for offset in TABLE_OFFSETS] + TABLE_VOLTAGES, v_preset)
    gain_voltages = [round(v_preset + offset, 4) for offset in GAIN_OFFSETS]

    # Band decks go first, so that the gain decks of the bands near the reference can queue
    # behind the window sweep and the phase comparator on the same workers.
    pool = ThreadPoolExecutor(max_workers=spice.WORKERS)
    minutes = {}
    try:
        line_runs = [pool.submit(timed_run, minutes,
                                 line_deck(corner, kit, band, voltages, f"line{band}", TABLE_PERIODS),
                                 corner.workdir, f"line{band}") for band in range(8)]
        other_runs = [] if args.curves else [pool.submit(timed_run, minutes, *job)
                                             for job in [*window_jobs(corner, kit), *pdcp_jobs(corner, kit, args.pd_trim, args.pd_vctrl)]]
        for run in line_runs:
            run.result()
        table = [band_table(corner, voltages, f"line{band}") for band in range(8)]

        # gain points for the bands whose D at v_preset lies well inside any likely window
        near = [] if args.curves else accepted_bands(table, v_preset, 0.85, 1.2)
        gain_runs = [pool.submit(timed_run, minutes, line_deck(corner, kit, band, gain_voltages, f"gain{band}"),
                                 corner.workdir, f"gain{band}") for band in near]
        for run in [*other_runs, *gain_runs]:
            run.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    print("deck minutes: " + ", ".join(f"{name} {value:.1f}" for name, value in minutes.items()))

    # band table
    rows = ["band,vctrl_v,delay_ns,measured"]
    for band, (vctrl, delays, measured) in enumerate(table):
        if band in near:
            extra = band_table(corner, gain_voltages, f"gain{band}")
            merged = np.concatenate([np.stack(table[band]), np.stack(extra)], axis=1)
            merged = merged[:, np.argsort(merged[0])]
            table[band] = (merged[0], bands.unwrap_lost_edges(merged[0], merged[1], PERIOD),
                           merged[2].astype(bool))
            vctrl, delays, measured = table[band]
        if not measured[vctrl >= v_preset].all():
            raise spice.SimulationError(f"band {band}: the line loses edges at v_preset or above")
        for v, d, ok in zip(vctrl, delays, measured):
            if not ok:
                print(f"band {band}: the line does not pass every edge at {v} V; the point is not counted")
        rows += [f"{band},{v},{d * 1e9:.5f},{int(ok)}" for v, d, ok in zip(vctrl, delays, measured)]
        lowest = vctrl[measured][0]
        print(f"band {band}: D at {lowest:.4f} V {delays[measured][0]*1e9:.3f} ns, "
              f"at v_preset {np.interp(v_preset, vctrl, delays)*1e9:.3f} ns, "
              f"at 1.2 V {np.interp(1.2, vctrl, delays)*1e9:.3f} ns")
    (corner.workdir / "bands.csv").write_text("\n".join(rows) + "\n")
    print(f"v_preset_v = {v_preset:.4f}")
    if args.curves:
        print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
        return 0

    # thresholds and the range the loop can acquire
    theta_under, theta_over = window_thresholds(corner)
    # the band table starts under v_preset, so the reach is read from its lowest point up
    reach = (min(voltages), VCTRL_RANGE[1])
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
    for band in accepted:
        if band not in near:
            raise spice.SimulationError(f"band {band}: accepted but its gain points were not run")
        lock = bands.lock_gain(*table[band][:2], PERIOD, table[band][2])
        if lock is None:
            raise spice.SimulationError(f"band {band}: no lock point at 75 MHz in the vctrl range")
        print(f"band {band}: lock vctrl {lock[0]:.4f} V")
        print(f"band {band}: K_dl at lock {lock[1] * 1e9:.1f} ns/V")

    # phase comparator at the corner's trim and vctrl
    pd = pdcp_transfer(corner, args.pd_trim, args.pd_vctrl)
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
    print(f"pd_latency_ns = {pd['latency'] * 1e9:.3f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"line bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
