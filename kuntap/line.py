"""Line bench: band table, window thresholds, acquirable range, and the phase comparator's transfer."""

import argparse
import sys
import time

import numpy as np

from . import bands, measure, spice
from .stimulus import clock_pwl, driven_clock
from .waves import read_wrdata

PERIOD = 1 / 75e6
VCTRL_RANGE = (0.5, 1.2)
REFERENCE_START = 1e-9
# the plotted tuning curves take more points than the row needs
CURVE_VOLTAGES = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
KIT = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2"]

# phase comparator sweep, ps: settle at zero first, then both signs
PD_SETTLE_CYCLES = 20
PD_CYCLES = 6
PD_ERRORS_PS = [0, 10, -10, 25, -25, 50, -50, 100, -100, 250, -250, 500, -500,
                1000, -1000, 2000, -2000]
PD_TRIM = 8


def line_deck(corner, kit, band, voltages, periods=4):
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
Xvcdl_bias{n} vctrl{n} 0 vbp{n} vdd 0 kt_vcdl_bias
Xreceiver{n} ref_in 0 ref_buf{n} vdd 0 kt_input_buffer
Xline{n} ref_buf{n} vctrl{n} vbp{n} band0 band1 band2 {taps} {mons} {pulses} vdd 0 kt_delay_line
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
tran 33p {periods * PERIOD:.4e} 0 33p
wrdata line.dat {saves}
quit
.endc
.end
"""


def steady_delay(data, index, vdd):
    """P0-to-P8 delay of the third edge; the operating point leaves the line empty, so edges pair by count.

    A line too slow to pass any edge within the run gives the time it was watched, a lower bound on D.
    """
    t = data["time"]
    rise0 = measure.crossings(t, data[f"v(mon0_{index})"], vdd / 2)
    rise8 = measure.crossings(t, data[f"v(mon8_{index})"], vdd / 2)
    if len(rise0) < 1:
        # the cells are identical, so a cell 0 this slow bounds D from below as well
        return t[-1] - REFERENCE_START, False
    if len(rise8) < 1:
        return t[-1] - rise0[0], False
    if len(rise0) < len(rise8):
        raise spice.SimulationError(f"line {index}: more edges out of cell 8 than into the line")
    k = min(2, len(rise8) - 1)
    return rise8[k] - rise0[k], True


def line_delays(corner, kit, band, voltages, name="line"):
    """Delays at each vctrl, and whether each is a measured value rather than a lower bound."""
    spice.run(line_deck(corner, kit, band, voltages), corner.workdir, name)
    data = read_wrdata(corner.workdir / "line.dat")
    results = [steady_delay(data, i, corner.vdd) for i in range(len(voltages))]
    return np.array([d for d, _ in results]), np.array([ok for _, ok in results])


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


def window_deck(corner, kit, rises, delays):
    """kt_window_gen fed with monitor waveforms of a line whose delay ramps cycle by cycle."""
    clocks = []
    for tap in range(10):
        edges = rises + tap * delays / 8
        clocks.append(driven_clock(f"tap{tap}", f"mon{tap}", edges, PERIOD / 2, corner.vdd))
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
Xwindow {mons} vctrl v_preset 0 ib_win 0 vunder vover pwin vdd 0 kt_window_gen
cload_under vunder 0 5f
cload_over vover 0 5f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 33p {stop:.4e} 0 33p
wrdata window.dat v(vunder) v(vover) v(pwin)
quit
.endc
.end
"""


def window_thresholds(corner, kit):
    """Ramp D from 0.8 T to 1.25 T, one step a cycle, and read where vunder falls and vover rises."""
    cycles = 120
    ratios = np.linspace(0.8, 1.25, cycles)
    rises = 2e-9 + PERIOD * np.arange(cycles)
    spice.run(window_deck(corner, kit, rises, ratios * PERIOD), corner.workdir, "window")
    data = read_wrdata(corner.workdir / "window.dat")
    t = data["time"]
    # cycle k's snapshot is registered at the next launch; read it half a period later
    sample_times = rises[1:] + PERIOD / 2
    under = np.interp(sample_times, t, data["v(vunder)"]) > corner.vdd / 2
    over = np.interp(sample_times, t, data["v(vover)"]) > corner.vdd / 2
    window = np.interp(sample_times, t, data["v(pwin)"]) > corner.vdd / 2
    ratios = ratios[:-1]
    if not under[0] or under[-1] or over[0] or not over[-1]:
        raise spice.SimulationError("window: flags do not switch within 0.8 T to 1.25 T")
    theta_under = ratios[np.argmax(~under)]
    theta_over = ratios[np.argmax(over)]
    inside = (ratios > theta_under + 0.01) & (ratios < theta_over - 0.01)
    if not window[inside].all():
        raise spice.SimulationError("window: pwin low inside the window")
    return float(theta_under), float(theta_over)


def pdcp_deck(corner, kit, rises, errors):
    mon0 = driven_clock("p0", "mon0", rises, PERIOD / 2, corner.vdd)
    mon8 = driven_clock("p8", "mon8", rises + errors, PERIOD / 2, corner.vdd)
    trim = {f"t{k}": (PD_TRIM >> k) & 1 for k in range(4)}
    controls = {"pwin": 1, "pump_en": 1, **trim}
    drive = "\n".join(
        f"vset_{pin} set_{pin} 0 {corner.vdd * level}\n"
        f"Xdrive_{pin} set_{pin} 0 0 vddb vddb {pin} sky130_fd_sc_hd__buf_2"
        for pin, level in controls.items()
    )
    stop = rises[-1] + 1.5 * PERIOD
    return f"""* kuntap phase comparator transfer, {corner.name}
{spice.includes(corner)}
.include {kit}
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
{mon0}
{mon8}
{drive}
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_win ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the window generator's input load on both monitors
cload_mon0 mon0 0 3f
cload_mon8 mon8 0 3f
vhold vctrl 0 0.85
Xpdcp mon0 mon8 pwin pump_en t0 t1 t2 t3 ib_pd 0 vctrl vdd 0 kt_pdcp
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p {stop:.4e} 0 10p
wrdata pdcp.dat i(vhold)
quit
.endc
.end
"""


def pdcp_transfer(corner, kit):
    """Charge into vctrl a cycle against the P0-to-P8 error, on both signs."""
    schedule = [0.0] * PD_SETTLE_CYCLES
    for error in PD_ERRORS_PS:
        schedule += [error * 1e-12] * PD_CYCLES
    errors = np.array(schedule)
    rises = 3e-9 + PERIOD * np.arange(len(errors))
    spice.run(pdcp_deck(corner, kit, rises, errors), corner.workdir, "pdcp")
    data = read_wrdata(corner.workdir / "pdcp.dat")
    t, current = data["time"], data["i(vhold)"]

    # charge of each cycle, from half a period before its P0 edge
    charges = []
    for rise in rises:
        span = (t >= rise - PERIOD / 2) & (t < rise + PERIOD / 2)
        charges.append(np.trapezoid(current[span], t[span]))
    charges = np.array(charges)

    points = {}
    for index, error in enumerate(PD_ERRORS_PS):
        last = PD_SETTLE_CYCLES + (index + 1) * PD_CYCLES - 1
        points[error] = charges[last]
    e = np.array(sorted(points)) * 1e-12
    q = np.array([points[k] for k in sorted(points)])

    small = np.abs(e) <= 50e-12
    kpd = np.polyfit(e[small], q[small], 1)[0]
    offset = -points[0] / kpd
    linear = max(abs(x) for x, y in zip(e, q) if x != 0 and abs(y - kpd * x) <= 0.1 * abs(kpd * x))
    qsat = min(abs(points[2000]), abs(points[-2000]))
    monotonic = bool(np.all(np.diff(q) > 0))

    # latency: 90 % of the +100 ps charge, counted from the later edge
    index = PD_ERRORS_PS.index(100)
    cycle = PD_SETTLE_CYCLES + (index + 1) * PD_CYCLES - 1
    rise = rises[cycle]
    span = (t >= rise - PERIOD / 2) & (t < rise + PERIOD / 2)
    cumulative = np.concatenate([[0], np.cumsum(np.diff(t[span]) * 0.5 * (current[span][1:] + current[span][:-1]))])
    total = cumulative[-1]
    reached = t[span][np.argmax(np.abs(cumulative - points[0]) >= 0.9 * abs(total - points[0]))]
    latency = reached - (rise + 100e-12)
    return dict(kpd=kpd, offset=offset, linear=linear, qsat=qsat, monotonic=monotonic,
                latency=latency, points=points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.line")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--pdcp", action="store_true",
                        help="also sweep the phase comparator's transfer (about half an hour a corner)")
    parser.add_argument("--curves", action="store_true", help="sweep vctrl finely for the tuning plot")
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment("line", args.corner)
    kit = spice.kit_cells(KIT, corner.workdir / "kit_cells.spice")
    started = time.monotonic()

    # band table: the row needs D at the ends of the vctrl range and at v_preset
    v_preset = preset_voltage(corner)
    voltages = CURVE_VOLTAGES if args.curves else [VCTRL_RANGE[0], round(v_preset, 4), VCTRL_RANGE[1]]
    table = []
    rows = ["band,vctrl_v,delay_ns"]
    for band in range(8):
        delays, measured = line_delays(corner, kit, band, voltages)
        for v, d, ok in zip(voltages, delays, measured):
            if not ok:
                print(f"band {band}: no edge through the line at {v} V in {d * 1e9:.1f} ns; "
                      "that time stands as a lower bound on D")
        if not measured[1:].all():
            raise spice.SimulationError(f"band {band}: no edge through the line at v_preset or above")
        table.append((np.array(voltages), delays))
        rows += [f"{band},{v},{d * 1e9:.5f}" for v, d in zip(voltages, delays)]
        print(f"band {band}: D at 0.5 V {np.interp(0.5, voltages, delays)*1e9:.3f} ns, "
              f"at v_preset {np.interp(v_preset, voltages, delays)*1e9:.3f} ns, "
              f"at 1.2 V {np.interp(1.2, voltages, delays)*1e9:.3f} ns")
    (corner.workdir / "bands.csv").write_text("\n".join(rows) + "\n")

    # thresholds and the range the loop can acquire
    theta_under, theta_over = window_thresholds(corner, kit)
    coverage = bands.band_coverage(table, v_preset, theta_under, theta_over, VCTRL_RANGE)
    for band, (low, high) in enumerate(coverage.intervals):
        print(f"band {band}: acquires {8 / high / 1e6:.1f} to {8 / low / 1e6:.1f} MHz")
    print(f"v_preset_v = {v_preset:.4f}")
    print(f"theta_under = {theta_under:.4f}")
    print(f"theta_over = {theta_over:.4f}")
    print(f"fout_min_mhz = {coverage.fout_min_mhz:.1f}")
    print(f"fout_max_mhz = {coverage.fout_max_mhz:.1f}")
    print(f"band_overlap_min_pct = {coverage.band_overlap_min_pct:.1f}")

    # phase comparator
    if args.pdcp:
        pd = pdcp_transfer(corner, kit)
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
