import numpy as np
import pytest

from kuntap.noise import (
    BAND_EDGES,
    edge_kernel,
    fold,
    jitter_rms,
    line_shaping,
    loop_transfer,
    offsets,
    read_spectrum,
    rectangle_transform,
    timing_density,
)
from kuntap import noise
from kuntap.spice import SimulationError

F_REF = 75e6
CARRIER = 600e6


# integration of a known spectrum

@pytest.mark.parametrize("level", [-90.0, -110.0, -130.0])
def test_flat_phase_noise_gives_closed_form_jitter(level):
    f = offsets()
    density = timing_density(np.full(len(f), level), CARRIER)
    expected = np.sqrt(2 * 10 ** (level / 10) * (BAND_EDGES[1] - BAND_EDGES[0])) / (2 * np.pi * CARRIER)
    assert jitter_rms(f, density) == pytest.approx(expected, rel=1e-9)


def test_band_outside_the_grid_is_refused():
    f = np.geomspace(1e5, 1e7, 50)
    with pytest.raises(ValueError):
        jitter_rms(f, np.ones(50))


# loop shaping

def shaped_integral(low, high, loop_factor):
    """Closed form of the integral of |1 - H|^2 from low to high (Hz) for the sampled loop."""
    b = 1 - loop_factor

    def primitive(f):
        omega = 2 * np.pi * f / F_REF
        angle = np.arctan((1 + b) / (1 - b) * np.tan(omega / 2))
        return (omega - (1 - b) ** 2 * 2 / (1 - b ** 2) * angle) / b

    return F_REF / (2 * np.pi) * (primitive(high) - primitive(low))


@pytest.mark.parametrize("loop_factor", [0.15, 0.2, 0.5])
def test_high_pass_on_flat_input_matches_closed_form(loop_factor):
    level = 1e-26
    f = np.geomspace(*BAND_EDGES, 20001)
    shaped = level * line_shaping(f, loop_factor, F_REF)
    expected = level * shaped_integral(*BAND_EDGES, loop_factor)
    assert jitter_rms(f, shaped) ** 2 == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("loop_factor", [0.15, 0.2, 0.5])
def test_high_pass_over_the_whole_nyquist_band(loop_factor):
    # the noise gain of (z - 1)/(z - 1 + a) is 2/(2 - a)
    f = np.linspace(0, F_REF / 2, 200001)
    mean = np.mean(line_shaping(f, loop_factor, F_REF))
    assert mean == pytest.approx(2 / (2 - loop_factor), rel=1e-4)


def test_loop_passes_low_and_rejects_near_nyquist():
    transfer = np.abs(loop_transfer(np.array([1e3, F_REF / 2]), 0.2, F_REF))
    assert transfer[0] == pytest.approx(1, abs=1e-3)
    assert transfer[1] == pytest.approx(0.2 / 1.8)


# sampling a filtered white noise

def test_white_noise_through_a_window_folds_to_its_variance():
    level, width = 1e-24, 0.6e-9
    white = (np.array([1e2, 1e11]), np.array([level, level]))
    f = np.array([1e5, 1e7, 3e7])
    folded = fold(f, F_REF, white, lambda x: rectangle_transform(width, x))
    # a once-a-cycle integral of white current over the window: level * width * T
    np.testing.assert_allclose(folded, level * width / F_REF, rtol=0.02)


# .noise output

def write(tmp_path, text):
    path = tmp_path / "spectrum.dat"
    path.write_text(text)
    return path


def good_rows(count=40):
    f = np.geomspace(1e3, 2e10, count)
    return "".join(f" {x:.6e}  {1e-11 * (1 + 1e6 / x):.6e}\n" for x in f)


def test_good_spectrum_is_read_as_power(tmp_path):
    frequency, values = read_spectrum(write(tmp_path, " frequency  onoise_spectrum\n" + good_rows()))
    assert frequency[0] == pytest.approx(1e3)
    assert values[-1] == pytest.approx((1e-11 * (1 + 1e6 / 2e10)) ** 2)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_spectrum(tmp_path / "absent.dat")


def with_value(value, row=5):
    lines = good_rows().splitlines()
    frequency = lines[row].split()[0]
    lines[row] = f" {frequency}  {value}"
    return " frequency  onoise_spectrum\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("text", [
    "",
    " frequency  onoise_spectrum\n",
    " time  v(out)\n" + good_rows(),
    with_value("nan"),
    with_value("-1e-11"),
    with_value("0"),
    with_value("1e-11 7"),
    with_value("garbage"),
    " frequency  onoise_spectrum\n" + "".join(reversed(good_rows().splitlines(True))),
    " frequency  onoise_spectrum\n 1e3 1e-11\n 1e5 1e-11\n",
])
def test_garbled_noise_output_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        read_spectrum(write(tmp_path, text))


# lane-path nodes

def test_edges_of_one_node_and_of_eight_nodes_give_the_same_white_jitter():
    # eight pulse NANDs with one edge each, or one output stage with all eight: both carry eight
    # independent white-noise edges a cycle into the mean edge
    phases = np.linspace(0, 100e-12, 6)
    sensitivity = np.array([0.0, 1.0, 2.0, 2.0, 1.0, 0.0]) * 1e12
    white = (np.array([1e2, 1e11]), np.array([1e-23, 1e-23]))
    f = np.array([1e5, 1e7])
    period = 1 / F_REF
    single = 8 * fold(f, F_REF, white, edge_kernel(phases, sensitivity, [0], period))
    shared = fold(f, F_REF, white, edge_kernel(phases, sensitivity, list(np.arange(8) / 8), period))
    np.testing.assert_allclose(single, shared, rtol=0.03)


def test_kick_count_and_cycles():
    # 20 to 50 kicks, and the lane edges and cells never take two in one cycle
    windows = {}
    for cell in noise.KICKED_CELLS:
        for node in noise.CELL_NODES:
            windows[("cell", node, cell)] = (1e-9, 1.1e-9, 1.5e-9)
    for edge in [*noise.GATE_EDGES, *noise.SHARED_EDGES]:
        for node in [*noise.GATE_NODES, *noise.SHARED_NODES]:
            windows[("lane", node, edge)] = (1e-9, 1.1e-9, 1.2e-9)
    kicks = noise.kick_schedule({"windows": windows}, 1 / 75e6)
    assert 20 <= len(kicks) <= 50
    slots = [(group, place, cycle) for group, node, place, cycle, *_ in kicks]
    assert len(slots) == len(set(slots))
    assert max(kick[3] for kick in kicks) < noise.WARM_CYCLES + 7


def test_copies_pair_their_crossings_edge_for_edge():
    kicked, quiet = np.array([1e-9, 2e-9, 3e-9]), np.array([1.01e-9, 2.01e-9, 3.01e-9])
    a, b = noise.paired(kicked, quiet, 4e-9, "tap4")
    assert list(a) == list(kicked) and list(b) == list(quiet)


def test_a_run_may_end_between_the_copies_crossings_of_one_edge():
    end = 3.005e-9
    a, b = noise.paired(np.array([1e-9, 2e-9, 3e-9]), np.array([1.01e-9, 2.01e-9]), end, "lane0")
    assert len(a) == len(b) == 2


def test_an_edge_lost_before_the_end_fails():
    with pytest.raises(SimulationError):
        noise.paired(np.array([1e-9, 2e-9, 3e-9]), np.array([1.01e-9, 3.01e-9]), 5e-9, "tap4")
    with pytest.raises(SimulationError):
        noise.paired(np.array([1e-9, 2e-9, 3e-9, 3.004e-9]), np.array([1.01e-9]), 3.005e-9, "tap4")


def test_the_pump_is_read_at_the_cycles_given():
    period, vdd = 1 / F_REF, 1.8
    t = np.arange(0, 5 * period, 2e-12)
    rises = 3e-9 + period * np.arange(4)
    data = {"time": t, "i(vhold)": np.zeros_like(t)}
    # a window of 0.4 ns and an integration of 1.1 ns in every cycle, 0.3 fC more in the last cycle
    window = np.zeros_like(t)
    pulse = np.full_like(t, vdd)
    for rise in rises:
        window[(t >= rise + 1.5e-9) & (t < rise + 1.9e-9)] = vdd
        pulse[(t >= rise + 0.1e-9) & (t < rise + 1.2e-9)] = 0
    last = (t >= rises[-1] + 1e-9) & (t < rises[-1] + 2e-9)
    data["i(vhold)"][last] = 0.3e-15 / 1e-9
    data.update({"v(xpdcp.window_pump)": window, "v(xpdcp.pulse0_b)": pulse, "v(xpdcp.int_up)": np.full_like(t, 0.9),
                 "v(xpdcp.int_down)": np.full_like(t, 0.9), "v(xpdcp.feedback)": np.full_like(t, 0.8),
                 "v(xpdcp.int_bias)": np.full_like(t, 0.6)})
    pump = noise.pump_figures(data, vdd, period, rises[1], rises[1], rises[-1], 50e-12)
    assert pump["window"] == pytest.approx(0.4e-9, abs=5e-12)
    assert pump["integration"] == pytest.approx(1.1e-9, abs=5e-12)
    assert pump["kpd"] == pytest.approx(0.3e-15 / 50e-12, rel=0.01)
    assert pump["peak"] == pytest.approx(0.9)
