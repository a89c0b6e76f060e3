"""Random jitter and phase noise of the lane clock, estimated from kick sensitivities and .noise."""

import argparse
import dataclasses
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, measure, spice
from .stimulus import driven_clock
from .waves import read_wrdata

BOLTZMANN = 1.380649e-23
BAND_EDGES = (10e3, 37.5e6)
MULTIPLY = 8
KIT = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2",
       "sky130_fd_sc_hd__buf_2"]

LINE_CELLS = ["kt_delay_line.spice"]

# the line's nodes that kt_vcdl_bias drives; an ideal-bias line holds these at their DC level
BIAS_NODES = ["vbp", "vbn"]

# kicks: charge, triangle width, and how many per node
CELL_KICK = 2e-15
GATE_KICK = 1e-15
KICK_WIDTH = 20e-12
GATE_KICK_WIDTH = 10e-12
CELL_NODES = {"s1": 10, "s2": 10, "s2b": 4, "out": 4}
GATE_NODES = {"pb": 2, "or": 2, "nor": 2}
SHARED_NODES = {"clk600": 3, "stage1_b": 3, "stage2": 2, "drive_b": 2, "lane0": 2}
# starved nodes slew for about a nanosecond; the others are kicked from well before they move
SLOW_NODES = ["s1", "s2"]
# Cells 4 to 7 take one kick each a cycle, told apart at their taps. The lane edge of pulse 2
# takes the kicks on its own gates and those of pulses 1 and 3 the kicks on the shared stages.
# These edges start at P0 to P2, ahead of every kicked cell. A kick on the gates of pulse 4 would
# reach cell 4 through its pulse NAND while cell 4 switches, and was seen to move its delay.
KICKED_CELLS = [4, 5, 6, 7]
GATE_EDGES = [2]
SHARED_EDGES = [1, 3]
WARM_CYCLES = 3
STEP = 33e-12
# The kick run ends a quarter period after the launch that follows the last kicked cycle, once that
# cycle's last tap edge (0.7 ns after the launch at tt and ff_cold) has reached its meter. A run may
# then end between the two copies' crossings of one edge, so an extra last crossing this close to
# the end is dropped.
KICK_TAIL = 0.25
END_EDGE = 50e-12

PUMP_TRIM = 8
# The pulse-control feedback comes up from 0 V and settles within 20 cycles at ss_hot. K_pd is
# read from the last cycle at zero error and the last at a small error. The 20 ps step stays,
# because K_pd read 2.5 % low at 50 ps and 8 % low at 33 ps at tt: the held vctrl's current
# rings under trap and the charge difference is small.
PUMP_CYCLES = 22
PUMP_ERROR = 50e-12
PUMP_ERROR_CYCLES = 3
PUMP_STEP = 20e-12
NOISE_SWEEP = "dec 10 1e3 2e10"


def line_nodes(tag):
    """Instance and node names of one line, as kuntap.line.line_deck names them."""
    return {
        "vctrl": f"vctrl{tag}",
        "ref_buf": f"ref_buf{tag}",
        "taps": [f"tap{i}{tag}" for i in range(8)],
        "mons": [f"mon{i}{tag}" for i in range(10)],
        "pulses": [f"pb{i}{tag}" for i in range(1, 9)],
        "bias": {name: f"{name}{tag}" for name in BIAS_NODES},
    }


def bias_and_line(tag, bias_levels=None):
    """kt_vcdl_bias and kt_delay_line with the ports of kuntap.line.line_deck.

    With bias_levels the line's bias nodes are held by ideal sources at those levels instead, so
    the line's own noise can be told from the bias stage's.
    """
    n = line_nodes(tag)
    bias = n["bias"]
    if bias_levels is None:
        stage = f"Xvcdl_bias{tag} {n['vctrl']} 0 {bias['vbp']} {bias['vbn']} vdd 0 kt_vcdl_bias"
    else:
        stage = "\n".join(f"vhold_{name}{tag} {node} 0 {bias_levels[name]}"
                          for name, node in bias.items())
    loads = "\n".join(f"cload_tap{i}{tag} {node} 0 20f" for i, node in enumerate(n["taps"]))
    line = (f"Xline{tag} {n['ref_buf']} {bias['vbn']} {bias['vbp']} band0 band1 band2 "
            f"{' '.join(n['taps'])} {' '.join(n['mons'])} {' '.join(n['pulses'])} vdd 0 kt_delay_line")
    return f"{stage}\n{line}\n{loads}"


def combiner_and_lanes(tag):
    """kt_edge_combiner and kt_output_buffer on a line's pulses, with kt_top's routes and lane loads."""
    pulses = " ".join(f"pb{i}{tag}" for i in range(1, 9))
    routes = "\n".join(f"cwire_pb{i}{tag} pb{i}{tag} 0 5f" for i in range(1, 9))
    lanes = " ".join(f"lane{i}{tag}" for i in range(4))
    loads = "\n".join(
        f"Xlane_load{i}{tag} lane{i}{tag} 0 0 vdd vdd lane_out{i}{tag} sky130_fd_sc_hd__clkbuf_4\n"
        f"cwire_lane{i}{tag} lane{i}{tag} 0 50f"
        for i in range(4))
    return f"""Xcombiner{tag} {pulses} clk600{tag} vdd 0 kt_edge_combiner
Xlanes{tag} clk600{tag} {lanes} vdd 0 kt_output_buffer
{routes}
cwire_clk600{tag} clk600{tag} 0 8f
{loads}"""


def band_sources(corner, band):
    bits = [(band >> k) & 1 for k in range(3)]
    return "\n".join(f"vband{k} band{k} 0 {corner.vdd * bits[k]}" for k in range(3))


def reference_clock(corner, period):
    return (f"vref ref_src 0 pulse(0 {corner.vdd} 1e-9 100p 100p {period / 2 - 100e-12:.4e} "
            f"{period:.4e})\nXref_buffer ref_src 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_2")


def receiver(tag):
    return f"Xreceiver{tag} ref_in 0 ref_buf{tag} vdd 0 kt_input_buffer"


def cell_node(tag, name, cell):
    """A node of one cell inside a line, by its name in kt_delay_cell ('out' is the cell's output)."""
    if name == "out":
        return f"xline{tag}.p{cell}"
    return f"xline{tag}.xc{cell}.{name}"


def lane_node(tag, name, edge=2):
    """A node on the path of a lane edge by a short name; 'pb', 'or' and 'nor' are the edge's own."""
    first_level = {1: "or15", 5: "or15", 2: "or26", 6: "or26", 3: "or37", 7: "or37", 4: "or48", 8: "or48"}
    return {
        "pb": f"pb{edge}{tag}",
        "or": f"xcombiner{tag}.{first_level[edge]}",
        "nor": f"xcombiner{tag}.{'even_b' if edge % 2 == 0 else 'odd_b'}",
        "clk600": f"clk600{tag}",
        "stage1_b": f"xlanes{tag}.stage1_b",
        "stage2": f"xlanes{tag}.stage2",
        "drive_b": f"xlanes{tag}.drive_b",
        "lane0": f"lane0{tag}",
    }[name]


# direction of each node on the lane's rising edge, True for rising
RISING = {"s1": False, "s2": True, "s2b": False, "out": True, "pb": False, "or": True,
          "nor": False, "clk600": True, "stage1_b": False, "stage2": True, "drive_b": False,
          "lane0": True}


def control(saves, stop, name, step=STEP):
    return f""".options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {saves}
tran {step:.3e} {stop:.4e} 0 {step:.3e}
wrdata {name}.dat {saves}
quit
.endc
.end
"""


# probe

def setup_table(corner, band, vctrl, period, stop, step=STEP):
    """vctrl, the period, the band pins and the run length of a line deck."""
    return "\n".join([f".param vctrl={vctrl:.6f} period={period:.6e}", band_sources(corner, band),
                      f".csparam tstep={step:.4e}", f".csparam tstop={stop:.4e}", ""])


def probe_deck(corner, band, vctrl, period):
    """The open line at vctrl with its combiner and lanes, warmed for WARM_CYCLES."""
    spice.kit_cells(KIT, corner.workdir / "kit_cells.spice")
    stop = (WARM_CYCLES + 0.9) * period + 1e-9
    return blocks.stage(corner, "noise/probe", [("probe_setup.spice", setup_table(corner, band, vctrl, period, stop))],
                        LINE_CELLS)


def first_crossing(t, v, level, rising, after):
    edges = measure.crossings(t, v, level, rising)
    edges = edges[edges > after]
    if not len(edges):
        raise spice.SimulationError(f"no {'rising' if rising else 'falling'} crossing after {after:.4e}")
    return edges[0]


def transition(t, v, vdd, rising, after):
    """Where a node leaves its rail, crosses half supply and reaches the other rail, after a time."""
    middle = first_crossing(t, v, vdd / 2, rising, after)
    start_level, end_level = (0.03 * vdd, 0.97 * vdd) if rising else (0.97 * vdd, 0.03 * vdd)
    before = (t <= middle) & (t >= after - 1e-9)
    outside = (v < start_level) if rising else (v > start_level)
    left = t[before & outside]
    leave = left[-1] if len(left) else after
    arrive = first_crossing(t, v, end_level, rising, middle)
    return leave, middle, arrive


def line_delay(data, tag, vdd, cycle):
    rise0 = measure.crossings(data["time"], data[f"v(mon0{tag})"], vdd / 2)
    rise8 = measure.crossings(data["time"], data[f"v(mon8{tag})"], vdd / 2)
    if len(rise8) <= cycle or len(rise0) <= cycle:
        raise spice.SimulationError(f"line{tag}: no P8 edge in cycle {cycle}")
    return rise8[cycle] - rise0[cycle]


def read_probe(corner, period):
    """Delay and the kick windows of every kicked node, from one probe run."""
    # the probe deck writes probe.dat whatever the run is named
    data = read_wrdata(corner.workdir / "probe.dat")
    t, vdd, cycle = data["time"], corner.vdd, WARM_CYCLES - 1
    delay = line_delay(data, "_a", vdd, cycle)

    # rising edges of P0 to P6 in the measured cycle
    start = 1e-9 + cycle * period
    inputs = [first_crossing(t, data[f"v(xline_a.p{k})"], vdd / 2, True, start)
              for k in range(max(KICKED_CELLS))]

    windows = {}
    for cell in KICKED_CELLS:
        for node in CELL_NODES:
            leave, _, arrive = transition(
                t, data[f"v({cell_node('_a', node, cell)})"], vdd, RISING[node], inputs[cell - 1])
            windows[("cell", node, cell)] = (inputs[cell - 1], leave, arrive)
    for edge in [*GATE_EDGES, *SHARED_EDGES]:
        names = GATE_NODES if edge in GATE_EDGES else SHARED_NODES
        for node in names:
            leave, _, arrive = transition(
                t, data[f"v({lane_node('_a', node, edge)})"], vdd, RISING[node], inputs[edge - 1])
            windows[("lane", node, edge)] = (inputs[edge - 1], leave, arrive)
    return dict(delay=delay, windows=windows)


# kicks

def kick_schedule(probe, period):
    """Every kick: (group, node, cell or edge, cycle, time, input edge time, charge)."""
    kicks = []

    def spread(window, count, index, slow):
        edge, leave, arrive = window
        span = arrive - leave
        if slow:
            first, last = leave - 0.4 * span, arrive + 0.4 * span
        else:
            first, last = leave - span, arrive + 0.3 * span
        return first + (index + 0.5) * (last - first) / count

    def add(group, node, place, slot, index, count, charge):
        window = probe["windows"][(group, node, place)]
        shift = (slot + 1) * period
        kicks.append((group, node, place, WARM_CYCLES + slot,
                      spread(window, count, index, node in SLOW_NODES) + shift, window[0] + shift, charge))

    items = [(node, i, count) for node, count in CELL_NODES.items() for i in range(count)]
    for m, (node, i, count) in enumerate(items):
        add("cell", node, KICKED_CELLS[m % len(KICKED_CELLS)], m // len(KICKED_CELLS), i, count, CELL_KICK)
    items = [(node, i, count) for node, count in GATE_NODES.items() for i in range(count)]
    for m, (node, i, count) in enumerate(items):
        add("lane", node, GATE_EDGES[m % len(GATE_EDGES)], m // len(GATE_EDGES), i, count, GATE_KICK)
    items = [(node, i, count) for node, count in SHARED_NODES.items() for i in range(count)]
    for m, (node, i, count) in enumerate(items):
        add("lane", node, SHARED_EDGES[m % len(SHARED_EDGES)], m // len(SHARED_EDGES), i, count, GATE_KICK)
    return kicks


def kick_sources(kicks):
    """One current source a node, a triangle of the kick's charge at each of its kicks."""
    by_node = {}
    for group, node, place, cycle, when, edge, charge in kicks:
        target = cell_node("_k", node, place) if group == "cell" else lane_node("_k", node, place)
        width = KICK_WIDTH if group == "cell" else GATE_KICK_WIDTH
        by_node.setdefault(target, []).append((when, charge, width))
    lines = []
    for index, (target, pulses) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for when, charge, width in sorted(pulses):
            points += [f"{when - width / 2:.6e} 0", f"{when:.6e} {2 * charge / width:.6e}",
                       f"{when + width / 2:.6e} 0"]
        lines.append(f"ikick{index} 0 {target} pwl(\n+ " + "\n+ ".join(points) + " )")
    return "\n".join(lines)


def kick_deck(corner, band, vctrl, period, kicks):
    """The kicked line and an identical quiet one, each with its combiner and lanes."""
    spice.kit_cells(KIT, corner.workdir / "kit_cells.spice")
    cycles = max(kick[3] for kick in kicks) + 1
    setup = setup_table(corner, band, vctrl, period, 1e-9 + (cycles + KICK_TAIL) * period)
    return blocks.stage(corner, "noise/kicks", [("kicks_setup.spice", setup),
                                                ("kicks_table.spice", kick_sources(kicks) + "\n")], LINE_CELLS)


def smooth_crossings(t, v, level):
    """Rising crossings, each from the cubic through the two samples either side of it."""
    t, v = np.asarray(t), np.asarray(v)
    index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    times = []
    for i in index:
        lo, hi = max(i - 1, 0), min(i + 3, len(t))
        origin, span = t[i], t[i + 1] - t[i]
        coefficients = np.polyfit((t[lo:hi] - origin) / span, v[lo:hi] - level, min(3, hi - lo - 1))
        inside = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-6 and -1e-9 <= r.real <= 1 + 1e-9]
        if inside:
            times.append(origin + min(inside) * span)
        else:
            fraction = (level - v[i]) / (v[i + 1] - v[i])
            times.append(origin + fraction * span)
    return np.array(times)


def paired(kicked, quiet, end, node):
    """Crossings of the kicked and the quiet copy of a node, edge for edge."""
    count = min(len(kicked), len(quiet))
    extra = [*kicked[count:], *quiet[count:]]
    if len(extra) > 1 or (extra and extra[0] < end - END_EDGE):
        raise spice.SimulationError(f"kicks: {node} has {len(kicked)} edges, its quiet copy {len(quiet)}")
    return kicked[:count], quiet[:count]


def read_kicks(corner, kicks, name):
    """Impulse sensitivity samples of every kicked node: {(group, node): (phases, s/C)}."""
    data = read_wrdata(corner.workdir / f"{name}.dat")
    t, vdd = data["time"], corner.vdd

    def rises(node):
        return paired(smooth_crossings(t, data[f"v(meter_{node}_k)"], vdd / 2),
                      smooth_crossings(t, data[f"v(meter_{node}_r)"], vdd / 2), t[-1], node)

    mons = {}
    for c in sorted({c for c in KICKED_CELLS} | {c - 1 for c in KICKED_CELLS}):
        kicked, quiet = rises(f"tap{c}")
        mons[c] = kicked - quiet
    lane_kicked, lane_quiet = rises("lane0")

    samples = {}
    for group, node, place, cycle, when, edge, charge in kicks:
        if group == "cell":
            if len(mons[place]) <= cycle:
                raise spice.SimulationError(f"kicks: no tap{place} edge in cycle {cycle}")
            shift = mons[place][cycle] - mons[place - 1][cycle]
        else:
            index = np.searchsorted(lane_quiet, edge)
            if index >= len(lane_quiet):
                raise spice.SimulationError(f"kicks: no lane edge after {edge:.4e}")
            shift = lane_kicked[index] - lane_quiet[index]
        samples.setdefault((group, node), []).append((when - edge, shift / charge))
    return {key: tuple(np.array(column) for column in zip(*sorted(values)))
            for key, values in samples.items()}


# device noise

def force(name, node, level, ac=""):
    """Hold a node at a level through a sensing source, and give its current as a voltage."""
    return (f"vforce_{name} force_{name} 0 dc {level} {ac}\n"
            f"vsense_{name} force_{name} {node} 0\n"
            f"hsense_{name} sense_{name} 0 vsense_{name} 1")


# Nodes held at half supply in the line noise deck, each with the held neighbours that put its
# driving device in the state of the lane's rising edge: (line, cell, node, held high).
LINE_FORCES = [
    ("_a", 1, "s1", ["xline_a.p1"]),
    ("_a", 3, "s2b", ["xline_a.p3"]),
    ("_a", 5, "s2", ["xline_a.p5"]),
    ("_a", 8, "out", []),
    ("_b", 1, "s1", ["xline_b.p1"]),
    ("_b", 5, "s2", ["xline_b.p5"]),
]
# the pulse NAND of cell 7 with its input high and its restored stage-1 node held high
PULSE_FORCE = ("_a", 7)
LANE_FORCES = ["or", "nor", "clk600", "stage1_b", "stage2", "drive_b", "lane0"]


def gate_path(tag):
    """kt_edge_combiner and kt_output_buffer held with pulse 2 low and the other pulses high."""
    pulses = " ".join("pulse_low" if i == 2 else "pulse_high" for i in range(1, 9))
    lanes = " ".join(f"lane{i}{tag}" for i in range(4))
    loads = "\n".join(
        f"Xlane_load{i}{tag} lane{i}{tag} 0 0 vdd vdd lane_out{i}{tag} sky130_fd_sc_hd__clkbuf_4"
        for i in range(4))
    return f"""Xcombiner{tag} {pulses} clk600{tag} vdd 0 kt_edge_combiner
Xlanes{tag} clk600{tag} {lanes} vdd 0 kt_output_buffer
{loads}"""


def line_noise_deck(corner, kit, band, vctrl, name):
    """.noise of every kicked node's driving devices at the lane edge's bias point.

    Line _a has kt_vcdl_bias, line _b has its bias held by ideal sources at the same levels, so
    _a less _b is the bias stage's noise, common to every cell.
    """
    middle = corner.vdd / 2
    parts, outputs = [], []
    for tag, cell, node, highs in LINE_FORCES:
        key = f"{node}{tag}"
        parts.append(force(key, cell_node(tag, node, cell), middle))
        parts += [f"vhigh_{key}_{i} {high} 0 {corner.vdd}" for i, high in enumerate(highs)]
        outputs.append(key)
    tag, cell = PULSE_FORCE
    parts.append(f"vhigh_pulse {cell_node(tag, 's1r', cell)} 0 {corner.vdd}")
    parts.append(force(f"pb{tag}", f"pb{cell}{tag}", middle))
    outputs.append(f"pb{tag}")
    for index, node in enumerate(LANE_FORCES):
        gate_tag = f"_g{index}"
        parts += [gate_path(gate_tag), force(node, lane_node(gate_tag, node), middle)]
        outputs.append(node)
    levels = {name: "0" for name in BIAS_NODES}
    runs = "\n".join(f"noise v(sense_{key}) vctrl_a {NOISE_SWEEP}\n"
                     f"setplot previous\nwrdata {name}_{key}.dat onoise_spectrum"
                     for key in outputs)
    alters = "\n".join(f"let level_{b} = v({b}_a)\nalter vhold_{b}_b dc = level_{b}" for b in BIAS_NODES)
    body = "\n".join(parts)
    deck = f"""* kuntap noise sources of the line and lane path, band {band}, {corner.name}
{spice.includes(corner, ["kt_delay_line.spice"])}
.include {kit}
vdd vdd 0 {corner.vdd}
{band_sources(corner, band)}
vctrl_a vctrl_a 0 dc {vctrl} ac 1
vctrl_b vctrl_b 0 dc {vctrl}
vin_a ref_buf_a 0 {corner.vdd}
vin_b ref_buf_b 0 {corner.vdd}
vpulse_high pulse_high 0 {corner.vdd}
vpulse_low pulse_low 0 0
{bias_and_line("_a")}
{bias_and_line("_b", levels)}
{body}
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
{alters}
{runs}
quit
.endc
.end
"""
    return deck, outputs


# pump

PUMP_NODES = ["window_pump", "int_up", "int_down", "feedback", "int_bias", "pulse0_b"]


def pump_controls(corner, drive):
    """pwin, pump_en, cal and the trim bits at PUMP_TRIM, through kit buffers for a transient."""
    trim = {f"t{k}": (PUMP_TRIM >> k) & 1 for k in range(4)}
    levels = {"pwin": 1, "pump_en": 1, "cal": 0, **trim}
    if not drive:
        return "\n".join(f"v{pin} {pin} 0 {corner.vdd * level}" for pin, level in levels.items())
    return "\n".join(
        f"vset_{pin} set_{pin} 0 {corner.vdd * level}\n"
        f"Xdrive_{pin} set_{pin} 0 0 vddb vddb {pin} sky130_fd_sc_hd__buf_2"
        for pin, level in levels.items())


def pump_transient_deck(corner, vctrl, period):
    """kt_pdcp with vctrl held at the lock level, at zero error and then at a small one."""
    spice.kit_cells(KIT, corner.workdir / "kit_cells.spice")
    rises = 3e-9 + period * np.arange(PUMP_CYCLES + PUMP_ERROR_CYCLES)
    errors = np.where(np.arange(len(rises)) >= PUMP_CYCLES, PUMP_ERROR, 0.0)
    setup = "\n".join([driven_clock("p0", "mon0", rises, period / 2, corner.vdd),
                       driven_clock("p8", "mon8", rises + errors, period / 2, corner.vdd),
                       f".param vctrl={vctrl:.6f}", f".csparam tstep={PUMP_STEP:.4e}",
                       f".csparam tstop={rises[-1] + 0.9 * period:.4e}", ""])
    return blocks.stage(corner, "noise/pump", [("pump_setup.spice", setup)])


def read_pump_transient(corner, period, name):
    """Window length, integration time, peak and feedback levels of the last whole cycle."""
    rise = 3e-9 + period * np.arange(PUMP_CYCLES + PUMP_ERROR_CYCLES)
    return pump_figures(read_wrdata(corner.workdir / f"{name}.dat"), corner.vdd, period, rise[PUMP_CYCLES - 2],
                        rise[PUMP_CYCLES - 1], rise[-1], PUMP_ERROR)


def pump_figures(data, vdd, period, start, zero, late, error):
    """Window length, integration time, peak and feedback levels of the cycle from start, and K_pd
    from the charges of the cycles whose P0 edges are zero (no error) and late (P8 error late)."""
    t = data["time"]

    def pulse(node, rising):
        v = data[f"v(xpdcp.{node})"]
        first = first_crossing(t, v, vdd / 2, rising, start)
        second = first_crossing(t, v, vdd / 2, not rising, first)
        return first, second

    open_at, close_at = pulse("window_pump", True)
    low_at, high_at = pulse("pulse0_b", False)
    middle = 0.5 * (open_at + close_at)
    peaks = [float(np.interp(middle, t, data[f"v(xpdcp.{node})"])) for node in ("int_up", "int_down")]
    if min(peaks) < 0.25 or abs(peaks[0] - peaks[1]) > 0.05:
        raise spice.SimulationError(f"pump: integrator peaks {peaks[0]:.3f} and {peaks[1]:.3f} V "
                                    "at zero error, not settled")

    # charge into vctrl over a cycle, from half a period before its P0 edge
    def charge(rise):
        span = (t >= rise - period / 2) & (t < rise + period / 2)
        return integrate(data["i(vhold)"][span], t[span])

    kpd = abs(charge(late) - charge(zero)) / error
    if kpd < 1e-6:
        raise spice.SimulationError(f"pump: K_pd {kpd * 1e6:.2f} uA, the comparator gives no charge")
    return dict(window=close_at - open_at, integration=high_at - low_at, peak=float(np.mean(peaks)),
                kpd=kpd,
                peak_split=peaks[0] - peaks[1],
                feedback=float(np.interp(open_at, t, data["v(xpdcp.feedback)"])),
                integrator_bias=float(np.interp(low_at, t, data["v(xpdcp.int_bias)"])))


def loop_capacitor():
    """C_loop as kt_top draws it, as the subcircuit kt_loop_cap (vctrl vss)."""
    return blocks.design_cap()[0]


def pump_noise_deck(corner, vctrl, pump, name):
    """.noise of kt_pdcp held in its comparison window at lock, then idle.

    The window state is forced on the internal nodes that the sequencer drives, with both
    integrators at the measured peak and the pulse-control feedback at its measured level. The
    integrators' bias is held too, because its noise reaches IntU and IntD alike and cancels in
    the comparison.
    """
    vdd = corner.vdd
    held = {"window_pump": vdd, "window_pump_b": 0, "int_down": pump["peak"],
            "feedback": pump["feedback"], "int_bias": pump["integrator_bias"], "pulse0_b": 0,
            "pulse8_b": 0, "hold0": vdd, "hold8": vdd, "reset_int": 0}
    holds = "\n".join(f"vheld_{node} xpdcp.{node} 0 {level}" for node, level in held.items())
    return f"""* kuntap pump noise, {corner.name}
{spice.includes(corner)}
vdd vdd 0 {vdd}
{pump_controls(corner, drive=False)}
vmon0 mon0 0 0
vmon8 mon8 0 0
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_win ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
{force("vctrl", "vctrl", vctrl)}
Xpdcp mon0 mon8 pwin pump_en cal t0 t1 t2 t3 ib_pd 0 vctrl vdd 0 kt_pdcp
{holds}
{force("up", "xpdcp.int_up", pump["peak"], "ac 1")}
{loop_capacitor()}
* the varactor's capacitance follows its bias, so the meter sits at vctrl
vmeter meter 0 dc {vctrl} ac 1
Xcloop meter 0 kt_loop_cap
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print i(vsense_up) i(vsense_vctrl)
ac lin 1 1e6 1e6
let gain = mag(i(vsense_vctrl))
let meter = mag(imag(i(vmeter)) / (2 * pi * frequency))
print gain meter
ac lin 1 1e9 1e9
let integrator = mag(imag(i(vsense_up)) / (2 * pi * frequency))
print integrator
noise v(sense_vctrl) vforce_up {NOISE_SWEEP}
setplot previous
wrdata {name}_window.dat onoise_spectrum
noise v(sense_up) vforce_up {NOISE_SWEEP}
setplot previous
wrdata {name}_integrator.dat onoise_spectrum
alter vheld_window_pump dc = 0
alter vheld_window_pump_b dc = {vdd}
noise v(sense_vctrl) vforce_up {NOISE_SWEEP}
setplot previous
wrdata {name}_idle.dat onoise_spectrum
quit
.endc
.end
"""


# spectra

def read_spectrum(path):
    """Frequencies and current noise densities (A^2/Hz) from a wrdata file of onoise_spectrum."""
    try:
        text = open(path).read()
    except OSError as failure:
        raise spice.SimulationError(f"{path}: no .noise output ({failure.strerror})") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2 or len(rows[0]) != 2 or rows[0][0].lower() != "frequency":
        raise spice.SimulationError(f"{path}: not a two-column .noise spectrum")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise spice.SimulationError(f"{path}: not a number in the spectrum") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise spice.SimulationError(f"{path}: ragged spectrum")
    frequency, amplitude = data.T
    if not np.all(np.isfinite(data)) or np.any(amplitude < 0):
        raise spice.SimulationError(f"{path}: negative or non-finite noise density")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError(f"{path}: frequencies not positive and increasing")
    if frequency[0] > BAND_EDGES[0] or frequency[-1] < 1e9:
        raise spice.SimulationError(f"{path}: spectrum does not reach from {BAND_EDGES[0]:.0e} to 1e9 Hz")
    if np.any(amplitude == 0):
        raise spice.SimulationError(f"{path}: zero noise density, the output is not connected")
    return frequency, amplitude ** 2


def density(spectrum, f):
    """Log-log interpolation of a spectrum, held flat past its ends."""
    frequency, values = spectrum
    f = np.clip(np.abs(f), frequency[0], frequency[-1])
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(values)))


def isf_transform(phases, sensitivity, f):
    """Fourier transform of the piecewise-linear sensitivity through the kick samples.

    The samples are closed with a zero one spacing beyond each end.
    """
    phases = np.asarray(phases, dtype=float)
    spacing = np.median(np.diff(phases))
    knots = np.concatenate([[phases[0] - spacing], phases, [phases[-1] + spacing]])
    knots = knots - knots[0]
    values = np.concatenate([[0.0], sensitivity, [0.0]])
    slopes = np.diff(values) / np.diff(knots)
    turns = np.diff(np.concatenate([[0.0], slopes, [0.0]]))
    omega = 2 * np.pi * np.abs(np.asarray(f, dtype=float))
    area = integrate(values, knots)
    small = omega * knots[-1] < 1e-3
    safe = np.where(small, 1.0, omega)
    phase = np.exp(-1j * safe[..., None] * knots)
    transform = -(phase * turns).sum(axis=-1) / safe ** 2
    return np.where(small, area, transform)


def rectangle_transform(width, f):
    f = np.abs(np.asarray(f, dtype=float))
    return np.where(f > 0, np.sin(np.pi * f * width) / (np.pi * np.maximum(f, 1e-300)), width)


def fold(f, reference_hz, spectrum, kernel, f_max=2e10):
    """One-sided density of a once-a-cycle sample of noise filtered by a kernel, aliases folded in.

    kernel(frequencies) gives the kernel's transform; spectrum is a one-sided density (A^2/Hz).
    """
    count = int(np.ceil(f_max / reference_hz))
    shifted = np.abs(np.asarray(f)[:, None] - np.arange(-count, count + 1)[None, :] * reference_hz)
    return (density(spectrum, shifted) * np.abs(kernel(shifted)) ** 2).sum(axis=1)


# loop and jitter

def integrate(y, x):
    return float(np.sum(np.diff(x) * 0.5 * (y[1:] + y[:-1])))


def loop_transfer(f, loop_factor, reference_hz):
    """Closed-loop transfer a/(z - 1 + a) of the sampled first-order loop."""
    z = np.exp(2j * np.pi * np.asarray(f) / reference_hz)
    return loop_factor / (z - 1 + loop_factor)


def line_shaping(f, loop_factor, reference_hz):
    """|1 - H|^2, the high-pass that the loop puts on noise of the whole line's delay."""
    return np.abs(1 - loop_transfer(f, loop_factor, reference_hz)) ** 2


def jitter_rms(f, timing_density, band=BAND_EDGES):
    """rms jitter (s) of a one-sided timing-error density (s^2/Hz) over a band."""
    f = np.asarray(f, dtype=float)
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or f[inside][0] > band[0] * 1.001 or f[inside][-1] < band[1] * 0.999:
        raise ValueError("the frequency grid does not cover the band")
    return float(np.sqrt(integrate(np.asarray(timing_density)[inside], f[inside])))


def phase_noise_dbc(timing_density, carrier_hz):
    """Single-sideband phase noise (dBc/Hz) of a carrier with this timing-error density."""
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * np.asarray(timing_density) / 2)


def timing_density(phase_noise, carrier_hz):
    return 2 * 10 ** (np.asarray(phase_noise) / 10) / (2 * np.pi * carrier_hz) ** 2


def offsets(points=400):
    return np.geomspace(BAND_EDGES[0], BAND_EDGES[1], points)


# runs

PROBE_STEP_V = 0.01


def printed(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise spice.SimulationError(f"{name} not printed")


def measure_sources(corner, band, vctrl, line_gain, reference_hz=75e6, probe=None, pump=None):
    """Every simulation of the estimate at one corner: sensitivities, .noise spectra, loop parts.

    line_gain is -dD/dvctrl of the open line at vctrl (s/V), from the model or from the probes.
    pump holds the figures of pump_figures from a comparator run at PUMP_TRIM made elsewhere, or
    none for the pump transient of this module.
    """
    period = 1 / reference_hz
    work = corner.workdir
    # The pump and .noise runs have a folder of their own, because both sides write the tables
    # and cell lists that their decks include.
    quiet = dataclasses.replace(corner, workdir=work / "pump")
    quiet.workdir.mkdir(exist_ok=True)
    kit = spice.kit_cells(KIT, quiet.workdir / "kit_cells.spice")
    # outputs of an earlier run must not stand in for a run that wrote nothing
    stale = [work / "kicks.dat", *quiet.workdir.glob("pump_noise_*.dat"), *quiet.workdir.glob("source_*.dat")]
    if pump is None:
        stale.append(quiet.workdir / "pump.dat")
    if probe is None:
        stale.append(work / "probe.dat")
    for path in stale:
        path.unlink(missing_ok=True)

    def line_side():
        found = probe
        if found is None:
            spice.run(probe_deck(corner, band, vctrl, period), work, "probe")
            found = read_probe(corner, period)
        kicks = kick_schedule(found, period)
        spice.run(kick_deck(corner, band, vctrl, period, kicks), work, "kicks")
        return found, read_kicks(corner, kicks, "kicks")

    def noise_side():
        found = pump
        if found is None:
            spice.run(pump_transient_deck(quiet, vctrl, period), quiet.workdir, "pump")
            found = read_pump_transient(quiet, period, "pump")
        text = spice.run(pump_noise_deck(quiet, vctrl, found, "pump_noise"), quiet.workdir, "pump_noise")
        deck, outputs = line_noise_deck(quiet, kit, band, vctrl, "source")
        spice.run(deck, quiet.workdir, "sources")
        return dict(found), text, outputs

    # the line's transients on one side, the pump and the .noise runs on the other
    with ThreadPoolExecutor(max_workers=min(2, spice.WORKERS)) as pool:
        line_future, noise_future = pool.submit(line_side), pool.submit(noise_side)
        pump, pump_text, outputs = noise_future.result()
        probe, isf = line_future.result()

    pump.update(gain=printed(pump_text, "gain"), integrator_c=printed(pump_text, "integrator"),
                loop_c=printed(pump_text, "meter"))
    for name in ("window", "integration", "gain", "integrator_c", "loop_c", "kpd"):
        if not pump[name] > 0:
            raise spice.SimulationError(f"pump: {name} is {pump[name]}")
    if not line_gain > 0:
        raise ValueError(f"line gain {line_gain} s/V is not positive")

    spectra = {key: read_spectrum(quiet.workdir / f"source_{key}.dat") for key in outputs}
    for part in ("window", "integrator", "idle"):
        spectra[f"pump_{part}"] = read_spectrum(quiet.workdir / f"pump_noise_{part}.dat")
    return dict(corner=corner.name, temp=corner.temp, band=band, vctrl=vctrl,
                reference_hz=reference_hz, probe=probe, isf=isf, line_gain=line_gain,
                spectra=spectra, pump=pump)


# estimate

# where each kicked node takes its noise: the line with ideal bias for the cell's own noise
OWN_SPECTRA = {"s1": "s1_b", "s2": "s2_b", "s2b": "s2b_a", "out": "out_a"}
BIASED = ["s1", "s2"]
# lane-path nodes: spectrum, how many such nodes, and the edges each carries in a cycle (in T)
GATE_PATH = {
    "pb": ("pb_a", 8, [0]),
    "or": ("or", 4, [0, 0.5]),
    "nor": ("nor", 2, [0, 0.25, 0.5, 0.75]),
    **{node: (node, 1, list(np.arange(MULTIPLY) / MULTIPLY)) for node in SHARED_NODES},
}
SOURCES = {"line": "line cells", "pump_vctrl": "pump and vctrl", "combiner_buffer": "combiner and output buffer"}


def edge_kernel(phases, sensitivity, edges, period):
    """A lane-path node's share of the mean of the eight lane edges, for the edges it carries (in T)."""
    offsets_t = np.array(edges) * period

    def transform(x):
        comb = np.exp(-2j * np.pi * np.asarray(x)[..., None] * offsets_t).sum(-1) / MULTIPLY
        return isf_transform(phases, sensitivity, x) * comb

    return transform


def common_spectrum(biased, ideal):
    """The part of a node's noise that comes through the bias stage."""
    frequency, values = biased
    rest = values - density(ideal, frequency)
    return frequency, np.maximum(rest, 1e-9 * values)


def estimate(sources, loop_factor, reference_hz=None):
    """Timing-error densities of the lane clock by source, and their rms over the band.

    The lane clock's density below f_ref/2 is taken as that of the mean of the eight lane edges of
    one reference cycle.
    """
    reference_hz = reference_hz or sources["reference_hz"]
    period = 1 / reference_hz
    f = offsets()
    spectra, isf, pump = sources["spectra"], sources["isf"], sources["pump"]
    loop = loop_transfer(f, loop_factor, reference_hz)
    z = np.exp(2j * np.pi * f / reference_hz)

    def kernel(group, node, edges=None):
        phases, sensitivity = isf[(group, node)]
        if edges is None:
            return lambda x: isf_transform(phases, sensitivity, x)
        return edge_kernel(phases, sensitivity, edges, period)

    # line: each cell's own noise, weighted by how many lane edges it moves, less the loop's share
    cell = sum(fold(f, reference_hz, spectra[OWN_SPECTRA[node]], kernel("cell", node)) for node in CELL_NODES)
    share = sum(k + 1 for k in range(MULTIPLY)) / MULTIPLY ** 2
    weights = [(MULTIPLY - j) / MULTIPLY for j in range(1, MULTIPLY + 1)]
    gain = np.abs(1 - share * loop * (1 - z)) ** 2 + sum(np.abs(w - share * loop) ** 2 for w in weights)
    line = cell * gain

    # bias stage: common to every cell, summed in amplitude over the nodes it reaches
    common = sum(np.sqrt(fold(f, reference_hz, common_spectrum(spectra[f"{node}_a"], spectra[f"{node}_b"]),
                              kernel("cell", node))) for node in BIASED) ** 2
    mean_edge = (MULTIPLY + 1) / 2
    bias = np.abs(mean_edge - share * loop * (MULTIPLY + 1 - z)) ** 2 * common

    # pump: charge a cycle from the window, the idle outputs and the integrators' peaks
    window, integration = pump["window"], pump["integration"]
    kelvin = sources["temp"] + 273.15
    charge = fold(f, reference_hz, spectra["pump_window"], lambda x: rectangle_transform(window, x))
    charge += fold(f, reference_hz, spectra["pump_idle"], lambda x: rectangle_transform(period - window, x))
    peak = BOLTZMANN * kelvin / pump["integrator_c"] * 2 * period
    peak += fold(f, reference_hz, spectra["pump_integrator"],
                 lambda x: rectangle_transform(integration, x)) / pump["integrator_c"] ** 2
    charge += 2 * (pump["gain"] * window) ** 2 * peak
    # The charge becomes a phase error through the K_pd of the same trim. A trim that lengthens
    # the window scales the charge noise and K_pd alike, so the error does not depend on it.
    line_gain = sources["line_gain"]
    pump_part = np.abs(share * loop / pump["kpd"]) ** 2 * charge

    # combiner and output buffer, with the pulse NAND of each cell
    gates = sum(copies * fold(f, reference_hz, spectra[name], kernel("lane", node, edges))
                for node, (name, copies, edges) in GATE_PATH.items())

    densities = {"line": line, "pump_vctrl": bias + pump_part, "combiner_buffer": gates}
    total = sum(densities.values())
    result = {f"{key}_ps": jitter_rms(f, value) * 1e12 for key, value in densities.items()}
    result.update(
        rj_rms_ps=jitter_rms(f, total) * 1e12,
        pump_ps=jitter_rms(f, pump_part) * 1e12,
        bias_ps=jitter_rms(f, bias) * 1e12,
        cell_ps=jitter_rms(f, cell) * 1e12,
        line_gain_ns_per_v=line_gain * 1e9,
        loop_c_pf=pump["loop_c"] * 1e12,
        kpd_from_loop_ua=loop_factor * pump["loop_c"] / line_gain * 1e6,
        kpd_ua=pump["kpd"] * 1e6,
        frequency=f, densities=densities, total=total, loop_factor=loop_factor,
        isf_ends={key: max(abs(h[0]), abs(h[-1])) / np.max(np.abs(h)) for key, (phases, h) in isf.items()},
    )
    return result


def random_jitter(corner, loop_factor, band, vctrl, line_gain, reference_hz=75e6, probe=None, pump=None):
    """Random jitter of the lane clock (model estimate from the schematic), rms by source."""
    sources = measure_sources(corner, band, vctrl, line_gain, reference_hz, probe, pump)
    result = estimate(sources, loop_factor, reference_hz)
    result["sources"] = sources
    return result


def lock_vctrl(corner, band, reference_hz=75e6, start=0.85, tries=6, guess=60e-9):
    """vctrl at which the open line's delay is one reference period, by secant steps on probes.

    Returns vctrl, the probe there and the line gain -dD/dvctrl in s/V.
    """
    period = 1 / reference_hz
    vctrl, gain, previous = start, None, None

    def delay_at(v, name):
        spice.run(probe_deck(corner, band, v, period), corner.workdir, name)
        return read_probe(corner, period)

    for attempt in range(tries):
        name = f"probe{attempt}"
        try:
            probe = delay_at(vctrl, name)
        except spice.SimulationError:
            # no edge through the line in time: a faster line is needed
            vctrl += 0.05
            continue
        if previous is not None and previous[0] != vctrl:
            gain = (previous[1] - probe["delay"]) / (vctrl - previous[0])
        error = probe["delay"] - period
        print(f"probe at {vctrl:.4f} V: D {probe['delay'] * 1e9:.3f} ns")
        if abs(error) <= 0.01 * period:
            if gain is None:
                gain = (probe["delay"] - delay_at(vctrl + PROBE_STEP_V, "probe_step")["delay"]) / PROBE_STEP_V
            return vctrl, probe, gain
        previous = (vctrl, probe["delay"])
        vctrl = round(vctrl + float(np.clip(error / (gain or guess), -0.1, 0.1)), 4)
    raise spice.SimulationError(f"line delay not within 1 % of T after {tries} probes")


def write_densities(result, path, run):
    """Timing-error densities by source (s^2/Hz) against offset, the run named on the first line."""
    rows = [f"# {run}", "offset_hz," + ",".join(SOURCES) + ",total"]
    for i, f in enumerate(result["frequency"]):
        values = [result["densities"][key][i] for key in SOURCES] + [result["total"][i]]
        rows.append(f"{f:.6e}," + ",".join(f"{v:.6e}" for v in values))
    path.write_text("\n".join(rows) + "\n")


def plot(result, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    carrier = MULTIPLY * result["sources"]["reference_hz"]
    f = result["frequency"]
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for key, label in SOURCES.items():
        axis.semilogx(f, phase_noise_dbc(result["densities"][key], carrier),
                      label=f"{label}, {result[f'{key}_ps']:.2f} ps")
    axis.semilogx(f, phase_noise_dbc(result["total"], carrier), "k",
                  label=f"total, {result['rj_rms_ps']:.2f} ps rms")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.noise")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--vctrl", type=float, default=None,
                        help="lock vctrl; by default found on the open line")
    parser.add_argument("--loop-factor", type=float, default=0.2)
    parser.add_argument("--reference-mhz", type=float, default=75.0)
    parser.add_argument("--plot", action="store_true", help="write doc/phase_noise.png")
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment("noise", args.corner)
    reference_hz = args.reference_mhz * 1e6
    started = time.monotonic()

    if args.vctrl is None:
        vctrl, probe, gain = lock_vctrl(corner, args.band, reference_hz)
    else:
        vctrl, probe = args.vctrl, None
        period = 1 / reference_hz
        spice.run(probe_deck(corner, args.band, vctrl + PROBE_STEP_V, period), corner.workdir, "probe_step")
        stepped = read_probe(corner, period)["delay"]
        spice.run(probe_deck(corner, args.band, vctrl, period), corner.workdir, "probe")
        probe = read_probe(corner, period)
        gain = (probe["delay"] - stepped) / PROBE_STEP_V
    result = random_jitter(corner, args.loop_factor, args.band, vctrl, gain, reference_hz, probe)

    write_densities(result, corner.workdir / "timing_density.csv",
                    f"python3 -m kuntap.noise, {corner.name}, band {args.band}, vctrl {vctrl:.3f} V, "
                    f"a = {args.loop_factor}, {time.strftime('%d %B %Y')}")

    pump = result["sources"]["pump"]
    print(f"band {args.band}, vctrl {vctrl:.4f} V, loop factor {args.loop_factor}")
    print(f"line gain {result['line_gain_ns_per_v']:.1f} ns/V, C_loop {result['loop_c_pf']:.2f} pF, "
          f"K_pd at trim {PUMP_TRIM} {result['kpd_ua']:.1f} uA "
          f"(the loop factor with this line gain needs {result['kpd_from_loop_ua']:.1f} uA)")
    print(f"pump window {pump['window'] * 1e9:.3f} ns, integration {pump['integration'] * 1e9:.3f} ns, "
          f"peak {pump['peak']:.3f} V, C_int {pump['integrator_c'] * 1e15:.1f} fF")
    print(f"one cell's own delay noise in the band {result['cell_ps']:.3f} ps; "
          f"pump {result['pump_ps']:.3f} ps, bias stage {result['bias_ps']:.3f} ps")
    for (group, node), end in result["isf_ends"].items():
        if end > 0.2:
            print(f"note: the {node} sensitivity ends at {end:.0%} of its peak inside the kicked span")
    trimmed = pump["kpd"] * result["line_gain_ns_per_v"] * 1e-9 / pump["loop_c"]
    for other in (0.15, 0.25, round(trimmed, 3)):
        if other != args.loop_factor:
            print(f"at loop factor {other}: {estimate(result['sources'], other)['rj_rms_ps']:.3f} ps rms")
    print(f"(trim {PUMP_TRIM} gives a loop factor of {trimmed:.3f} here)")
    for key in SOURCES:
        print(f"rj_{key}_ps = {result[f'{key}_ps']:.3f}")
    print(f"rj_rms_ps = {result['rj_rms_ps']:.3f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
    if args.plot:
        out = spice.ROOT / "doc" / "phase_noise.png"
        plot(result, out, f"600 MHz lane clock by source, {corner.name}, band {args.band}, "
                          f"vctrl {vctrl:.3f} V, a = {args.loop_factor}\n"
                          f"model estimate from the schematic, {time.strftime('%d %B %Y')}")
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"noise estimate failed: {failure}", file=sys.stderr)
        sys.exit(1)
