"""Rail response: the share of a vctrl step that each launch of the line sees."""

import argparse
import re
import resource
import sys
import time

import numpy as np

from . import blocks, line, spice
from .waves import read_wrdata

PERIOD = line.PERIOD

# 75 MHz lock point (band, vctrl) of each corner's committed parameter set
LOCK = {"tt": (3, 0.787), "ss_hot": (3, 0.789), "ff_cold": (4, 0.808)}

# Comparator latency at the trim table's code for the corner's band, from the comparator notes:
# the later edge at mon8 to 90 % of the cycle's charge.
LATENCY = {"tt": 1.60e-9, "ss_hot": 1.97e-9, "ff_cold": 1.20e-9}

# Bench pulse into vctrl. It ends at the latency after the P8 edge of the launch before the one in
# flight, as the pump's charge does, and its 40 fC moves vctrl by about 3 mV.
PULSE_CHARGE = 40e-15
PULSE_WIDTH = 0.5e-9
PULSE_EDGE = 50e-12

# Launches: the first two still carry the start from the operating point, FIRST_READ to
# IN_FLIGHT - 1 give the delay before the pulse, and the last FINAL_LAUNCHES of the SHARES launches
# from IN_FLIGHT on give the final delay.
FIRST_READ = 2
IN_FLIGHT = 5
SHARES = 9
FINAL_LAUNCHES = 3
# the final launches must agree within this share of the change
FINAL_SPREAD = 0.02

# The probe run stops once the P8 edge of launch PROBE_LAUNCH is through; the line runs at a
# constant vctrl until the pulse, so that edge places every later P8 edge one period apart.
PROBE_LAUNCH = 2

MAXSTEP = 25e-12


def schedule(corner, band, stop):
    """Supply, stop time, and the band pins and vctrl sources that the line deck reads."""
    lines = [f".param supply={corner.vdd}", f".csparam tstop={stop:.6e}",
             "vrel rel 0 0", "vabs abs 0 0"]
    lines += [f"vband{bit} band{bit} 0 {corner.vdd * ((band >> bit) & 1)}" for bit in range(3)]
    return lines


def deck(corner, kit, band, vctrl, name, latency=None, maxstep=MAXSTEP, charge=PULSE_CHARGE):
    """The line bench's one-line deck with vctrl on the loop capacitor and a bench charge pulse.

    The deck first runs up to the P8 edge of PROBE_LAUNCH, places the pulse from it, and then
    runs the whole record from the operating point again.
    """
    latency = LATENCY[corner.name] if latency is None else latency
    launches = IN_FLIGHT + SHARES
    stop = line.launch(launches) + line.LAUNCH_LAG + 1.2 * PERIOD
    probe_stop = line.launch(PROBE_LAUNCH + 1) + line.LAUNCH_LAG + PERIOD / 2
    probe_from = line.launch(PROBE_LAUNCH) + line.LAUNCH_LAG + PERIOD / 2
    offset = (IN_FLIGHT - 1 - PROBE_LAUNCH) * PERIOD + latency - PULSE_WIDTH
    loop_cap, wire = blocks.design_cap()

    table = schedule(corner, band, stop)
    table += [
        "* vctrl on the loop capacitor as kt_top draws it, starting at the lock point",
        loop_cap.rstrip("\n"),
        "Xloop_cap vctrl 0 kt_loop_cap",
        f"cwire_vctrl vctrl 0 {wire:.4e}",
        f".ic v(vctrl)={vctrl}",
        "* charge pulse, placed by the control block",
        f"ipulse 0 vctrl pulse(0 0 1 {PULSE_EDGE:.3e} {PULSE_EDGE:.3e} {PULSE_WIDTH - PULSE_EDGE:.4e} 1)",
    ]
    text = line.plain_deck(corner, "line", name, {"schedule.spice": "\n".join(table) + "\n"},
                           kit, ["kt_delay_line.spice"])

    # vctrl is free, so the deck's own source drives a spare node
    driven = "bvctrl vctrl 0 v ="
    if text.count(driven) != 1:
        raise spice.SimulationError("line deck: no single vctrl source")
    text = text.replace(driven, "bvctrl vctrl_schedule 0 v =")

    amplitude = charge / PULSE_WIDTH
    run = "tran 100p $&tstop 0 100p"
    if text.count(run) != 1:
        raise spice.SimulationError("line deck: no single transient")
    control = "\n".join([
        f"tran {maxstep:.3e} {probe_stop:.6e} 0 {maxstep:.3e}",
        f"meas tran p8_probe when v(mon8)={corner.vdd / 2} rise=1 td={probe_from:.6e}",
        f"let pulse_start = p8_probe + {offset:.6e}",
        'echo "pulse_start = $&pulse_start"',
        f"alter @ipulse[pulse] = [ 0 {amplitude:.6e} $&pulse_start {PULSE_EDGE:.3e} {PULSE_EDGE:.3e} "
        f"{PULSE_WIDTH - PULSE_EDGE:.4e} 1 ]",
        f"tran {maxstep:.3e} $&tstop 0 {maxstep:.3e}",
    ])
    text = text.replace(run, control)
    return blocks.klu(f"* kuntap rail response, {corner.name}, band {band}, vctrl {vctrl} V, "
                      f"latency {latency * 1e9:.2f} ns\n" + text)


def pulse_start(log):
    found = re.findall(r"^pulse_start = (\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError("rail deck: no single pulse_start in the log")
    try:
        value = float(found[0])
    except ValueError:
        raise spice.SimulationError(f"rail deck: pulse_start {found[0]!r} is not a number") from None
    if not value > 0:
        raise spice.SimulationError(f"rail deck: pulse placed at {value}")
    return value


def edges(data, vdd, launches):
    """(P0, P8) of every launch; every one must pass the line whole."""
    t = data["time"]
    p0, p8 = [], []
    for k in range(launches):
        first, last = line.edge_through(data, line.launch(k), vdd, t[-1])
        if first is None or last is None:
            raise spice.SimulationError(f"launch {k} did not pass the line")
        p0.append(first)
        p8.append(last)
    p0, p8 = np.array(p0), np.array(p8)
    if np.any(np.diff(p0) <= 0) or np.any(p8 <= p0):
        raise spice.SimulationError("launch edges out of order")
    return p0, p8


def shares(values, before, in_flight, count, final=FINAL_LAUNCHES):
    """Share of the final change of values that each launch from in_flight on sees.

    before is the slice of launches read before the pulse; the change is taken against their mean.
    """
    values = np.asarray(values, dtype=float)
    if in_flight + count > len(values):
        raise ValueError(f"{len(values)} launches, {in_flight + count} needed")
    base = values[before].mean()
    after = values[in_flight:in_flight + count]
    change = after[-final:].mean() - base
    return (after - base) / change, base, change


def read_shares(data, vdd, start, latency, period=PERIOD, in_flight=IN_FLIGHT, count=SHARES):
    """Shares of the P0-to-P8 delay and of the compared interval, from the deck's waveforms.

    The compared interval of launch k is P8 of launch k to P0 of launch k + 1, plus one period;
    its share also carries the change of cell 0's delay in the next launch.
    """
    launches = in_flight + count + 1
    p0, p8 = edges(data, vdd, launches)
    if not (p0[in_flight] < start and start + PULSE_WIDTH < p8[in_flight]):
        raise spice.SimulationError("rail deck: the pulse is not inside the launch in flight")
    placed = start + PULSE_WIDTH - p8[in_flight - 1]
    if abs(placed - latency) > 20e-12:
        raise spice.SimulationError(f"rail deck: pulse ends {placed * 1e9:.3f} ns after P8, "
                                    f"{latency * 1e9:.3f} ns asked")
    before = slice(FIRST_READ, in_flight)
    delay = p8 - p0
    compared = p8[:-1] - p0[1:] + period
    spread = np.ptp(delay[before])
    h, base, change = shares(delay, before, in_flight, count)
    g, compared_base, compared_change = shares(compared, before, in_flight, count)
    if not change < 0:
        raise spice.SimulationError(f"charge into vctrl moved the delay by {change * 1e12:+.2f} ps")
    if np.ptp(h[-FINAL_LAUNCHES:]) > FINAL_SPREAD or np.ptp(g[-FINAL_LAUNCHES:]) > FINAL_SPREAD:
        raise spice.SimulationError("the delay has not settled in the last launches")
    if spread > FINAL_SPREAD * abs(change):
        raise spice.SimulationError(f"the delay wanders by {spread * 1e12:.2f} ps before the pulse")
    t = data["time"]
    vctrl = data["v(vctrl)"]
    step = np.interp(p0[-1], t, vctrl) - np.interp(start, t, vctrl)
    if not step > 0:
        raise spice.SimulationError(f"charge into vctrl moved it by {step * 1e3:+.3f} mV")
    return dict(delay_shares=h, compared_shares=g, delay_before=base, delay_change=change,
                compared_change=compared_change, vctrl_step=step, placed=placed,
                delay_spread_before=spread)


def settings(corner, band=None, vctrl=None):
    """Band and vctrl: the arguments, else the corner's lock point."""
    if band is None or vctrl is None:
        if corner.name not in LOCK:
            raise ValueError(f"no lock point known at {corner.name}; give the band and vctrl")
        band = LOCK[corner.name][0] if band is None else band
        vctrl = LOCK[corner.name][1] if vctrl is None else vctrl
    return band, vctrl


def run(corner, band=None, vctrl=None, latency=None, maxstep=MAXSTEP, simulate=True, charge=PULSE_CHARGE):
    """Shares at a corner, with the deck's wall and processor minutes."""
    band, vctrl = settings(corner, band, vctrl)
    if latency is None:
        if corner.name not in LATENCY:
            raise ValueError(f"no comparator latency known at {corner.name}; give one")
        latency = LATENCY[corner.name]
    name = f"rails_b{band}_v{round(vctrl * 1000)}_s{maxstep * 1e12:g}"
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    text = deck(corner, kit, band, vctrl, name, latency, maxstep, charge)
    started = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if simulate:
        spice.run(text, corner.workdir, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (corner.workdir / f"{name}.log").read_text(errors="replace")
    data = read_wrdata(corner.workdir / f"{name}.dat")
    result = read_shares(data, corner.vdd, pulse_start(log), latency)
    result.update(band=band, vctrl=vctrl, latency=latency, maxstep=maxstep,
                  minutes=(time.monotonic() - started) / 60,
                  cpu_minutes=(after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime) / 60)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.rails")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--latency", type=float, default=None, help="pulse end after P8, in ns")
    parser.add_argument("--maxstep", type=float, default=MAXSTEP * 1e12, help="largest step in ps")
    parser.add_argument("--report", action="store_true", help="read the last run only")
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment("rails", args.corner)
    latency = None if args.latency is None else args.latency * 1e-9
    result = run(corner, args.band, args.vctrl, latency, args.maxstep * 1e-12, not args.report)
    print(f"band {result['band']}, vctrl {result['vctrl']:.3f} V, pulse ends "
          f"{result['placed'] * 1e9:.3f} ns after P8, step {result['maxstep'] * 1e12:g} ps")
    print(f"delay before {result['delay_before'] * 1e9:.4f} ns, change {result['delay_change'] * 1e12:+.2f} ps "
          f"(compared {result['compared_change'] * 1e12:+.2f} ps), vctrl step {result['vctrl_step'] * 1e3:.3f} mV")
    for index, (h, g) in enumerate(zip(result["delay_shares"], result["compared_shares"])):
        print(f"rail_share_h{index} = {h:.4f}")
        print(f"rail_compared_share_g{index} = {g:.4f}")
    print(f"rail_minutes = {result['minutes']:.2f}")
    print(f"rail_cpu_minutes = {result['cpu_minutes']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"rail bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
