"""kt_pdcp's input-referred P0-to-P8 time offset at the corner's lock level and trim code."""

import argparse
import dataclasses
import re
import resource
import sys
import time

import numpy as np

from . import line, measure, spice
from .waves import read_wrdata

# The offset needs the charge at zero error and the slope near it. The first PD_SETTLE_CYCLES
# cycles at zero let the pulse-control feedback come up, and the last of them is the zero reading.
# One error is then held for PD_CYCLES and its last cycle read, as in the line bench's sweep. A
# second error of the other sign would cost two more cycles a run and move the offset at tt by
# about 0.2 ps.
ERRORS_PS = [25]
NAME = "offset"
# the run stops this long after the last cycle read, where the sweep's deck runs a period more
TAIL = 0.2e-9
BIAS = spice.ROOT / "analog" / "kt_bias.spice"


def settings(corner_name, trim=None, vctrl=None):
    """Trim code and held vctrl: the arguments, else the corner's calibrated code and lock level."""
    if (trim is None or vctrl is None) and corner_name not in line.PD_TRIM:
        raise ValueError(f"no calibrated trim code or lock level for corner {corner_name}")
    trim = line.PD_TRIM[corner_name] if trim is None else trim
    vctrl = line.PD_VCTRL[corner_name] if vctrl is None else vctrl
    if not 0 <= trim <= 15:
        raise ValueError(f"trim code {trim} outside 0 to 15")
    return trim, vctrl


def schedule():
    """P0 edge times, P8 errors and the cycles read, zero error first."""
    rises, errors = line.pdcp_schedule(ERRORS_PS)
    return rises, errors, [line.PD_SETTLE_CYCLES - 1, *line.pdcp_reads(ERRORS_PS)]


def with_bias(corner):
    """The corner with kt_bias added from its schematic where the netlist lacks it.

    The deck feeds the block's ib_pd from kt_bias. A configuration that judges kt_pdcp alone
    hands over a netlist without it, and the bias is then a fixture of the bench.
    """
    pattern = re.compile(r"^\s*\.subckt\s+kt_bias\s", re.IGNORECASE | re.MULTILINE)
    if any(pattern.search(path.read_text()) for path in corner.cells):
        return corner
    if not BIAS.is_file():
        raise spice.SimulationError(f"missing {BIAS}")
    return dataclasses.replace(corner, cells=[*corner.cells, BIAS])


def pin_errors(t, mon0, mon8, rises, reads, vdd):
    """P8 minus P0 at the block's pins in each cycle read, at half the supply."""
    p0 = measure.crossings(t, mon0, vdd / 2)
    p8 = measure.crossings(t, mon8, vdd / 2)
    errors = []
    for k in reads:
        # the bench inverters delay both edges by well under a quarter period
        after = p0[(p0 >= rises[k]) & (p0 < rises[k] + line.PERIOD / 4)]
        if len(after) != 1:
            raise ValueError(f"cycle {k}: {len(after)} P0 edges at the pin")
        near = p8[np.abs(p8 - after[0]) < line.PERIOD / 4]
        if len(near) != 1:
            raise ValueError(f"cycle {k}: {len(near)} P8 edges near the P0 edge")
        errors.append(near[0] - after[0])
    return np.array(errors)


def read_offset(data, rises, reads, vdd):
    """Offset, slope, pin errors and charges of the cycles read (zero error first), from a wrdata dict.

    Errors are taken at the block's pins, so a difference between the two drivers' delays does
    not count as offset. The offset is the error at which the line through the two charges is
    zero, positive when P8 must be late for no charge.
    """
    for name in ("time", "i(vhold)", "v(mon0)", "v(mon8)"):
        if name not in data:
            raise ValueError(f"no vector {name}")
    t, current = data["time"], data["i(vhold)"]
    if len(reads) != 2:
        raise ValueError(f"the offset reads zero and one error, not {len(reads)} cycles")
    if t[0] > rises[min(reads)] - line.PERIOD / 2 or t[-1] < rises[max(reads)] + line.PERIOD / 2:
        raise ValueError("the run does not cover every cycle read")
    errors = pin_errors(t, data["v(mon0)"], data["v(mon8)"], rises, reads, vdd)
    if abs(errors[1] - errors[0]) < 5e-12:
        raise ValueError(f"errors at the pins {errors[0] * 1e12:+.2f} and {errors[1] * 1e12:+.2f} ps are too close")
    charges = np.array([line.cycle_charge(t, current, rises[k])[1][-1] for k in reads])
    slope = (charges[1] - charges[0]) / (errors[1] - errors[0])
    if not slope > 0:
        raise ValueError(f"charge falls with the error (slope {slope * 1e6:.2f} uA)")
    return dict(offset=errors[0] - charges[0] / slope, kpd=slope, errors=errors, charges=charges)


def shortened(deck, stop):
    """The deck with its stop time moved to stop."""
    pattern = re.compile(r"^\.csparam tstop=\S+$", re.MULTILINE)
    if len(pattern.findall(deck)) != 1:
        raise spice.SimulationError("pdcp deck: no single tstop")
    return pattern.sub(f".csparam tstop={stop:.6e}", deck)


def bench(corner, trim=None, vctrl=None):
    trim, vctrl = settings(corner.name, trim, vctrl)
    corner = with_bias(corner)
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    rises, errors, reads = schedule()
    name = f"{NAME}_t{trim}_v{round(vctrl * 1000)}"
    deck = line.pdcp_deck(corner, kit, rises, rises + errors, name, trim, vctrl)
    deck = shortened(deck, rises[reads[-1]] + line.PERIOD / 2 + TAIL)

    started = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, corner.workdir, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime

    result = read_offset(read_wrdata(corner.workdir / f"{name}.dat"), rises, reads, corner.vdd)
    for k, error, charge in zip(reads, result["errors"], result["charges"]):
        print(f"cycle {k:2d}: error at the pins {error * 1e12:+7.2f} ps, Q {charge * 1e15:+7.3f} fC")
    print(f"{corner.name} seed {corner.seed} trim {trim} vctrl {vctrl:.3f} V: {len(rises)} cycles at "
          f"{line.PD_STEP * 1e12:g} to {line.PD_MAXSTEP * 1e12:g} ps, {cpu:.0f} s of one core, {time.monotonic() - started:.0f} s")
    print(f"kpd_ua = {result['kpd'] * 1e6:.3f}")
    print(f"offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"offset_abs_ps = {abs(result['offset']) * 1e12:.3f}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.pdcp_offset")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--trim", type=int, default=None, help="default: the corner's calibrated code")
    parser.add_argument("--vctrl", type=float, default=None, help="default: the corner's lock level")
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment("pdcp_offset", args.corner)
    bench(corner, args.trim, args.vctrl)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"pdcp offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print("\n".join(spice.cost_lines("pdcp_offset")), file=sys.stderr)
