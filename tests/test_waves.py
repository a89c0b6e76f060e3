import numpy as np
import pytest

from kuntap.waves import read_wrdata

GOOD = """ time             v(p0)            v(p8)
 0.00000000e+00  0.00000000e+00  1.80000000e+00
 1.00000000e-11  9.00000000e-01  1.70000000e+00
 2.00000000e-11  1.80000000e+00 -1.20000000e-03
"""


def write(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    return path


def test_reads_names_and_columns(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))
    assert list(waves) == ["time", "v(p0)", "v(p8)"]
    np.testing.assert_allclose(waves["time"], [0, 10e-12, 20e-12])
    np.testing.assert_allclose(waves["v(p0)"], [0, 0.9, 1.8])
    np.testing.assert_allclose(waves["v(p8)"], [1.8, 1.7, -1.2e-3])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        " time v(p0)\n",
        " 0.0 0.0\n 1e-11 0.9\n",
        " time v(p0)\n 0.0 0.0\n 1e-11\n",
        " time v(p0)\n 0.0 0.0 1.8\n",
        " time v(p0)\n 0.0 0.0\n 1e-11 0.9x\n",
        " time v(p0)\n 0.0 0.0\n 1e-11 nan\n",
        " time v(p0)\n 0.0 0.0\n 1e-11 0.9\n 1e-11 1.8\n",
        " time v(p0)\n 0.0 0.0\n 2e-11 0.9\n 1e-11 1.8\n",
    ],
    ids=[
        "empty",
        "blank",
        "header-only",
        "no-header",
        "short-row",
        "long-row",
        "garbled",
        "nan",
        "time-repeats",
        "time-falls",
    ],
)
def test_refuses_bad_file(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.data")
