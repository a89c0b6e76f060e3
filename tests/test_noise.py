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
