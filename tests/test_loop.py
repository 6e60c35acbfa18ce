import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import loop, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent


def injection_ratios(t, ratio):
    """Tv and Ti of a loop of gain T broken where source over load impedance is ratio."""
    return t * (1 + ratio) + ratio, t * (1 + 1 / ratio) + 1 / ratio


def single_pole(freq, t0, pole):
    return t0 / (1 + 1j * freq / pole)


# MIDDLEBROOK COMBINATION

def test_loop_gain_recovers_t_for_any_break_point():
    rng = np.random.default_rng(3)
    t = rng.normal(size=20) + 1j * rng.normal(size=20)
    ratio = rng.uniform(0.01, 100, 20) * np.exp(1j * rng.uniform(-1.5, 1.5, 20))
    np.testing.assert_allclose(loop.loop_gain(*injection_ratios(t, ratio)), t, rtol=1e-10)


def test_ideal_voltage_injection_point():
    t = np.array([2.0 - 1.0j, -0.4 + 0.1j])
    np.testing.assert_allclose(loop.loop_gain(t, np.full(2, 1e15)), t, rtol=1e-12)


def test_equal_impedances_give_equal_ratios():
    t = np.array([5.0 + 0.5j, 0.3 - 2.0j])
    tv, ti = injection_ratios(t, np.ones(2))
    np.testing.assert_allclose(tv, ti)
    np.testing.assert_allclose(loop.loop_gain(tv, ti), t, rtol=1e-12)


# MODULUS MARGIN

def test_single_pole_negative_feedback_is_closest_at_fmax():
    freq = np.geomspace(1e6, 10e9, 201)
    x = 10e9 / 1e9
    expected = np.sqrt(((1 + 3.0) ** 2 + x ** 2) / (1 + x ** 2))
    assert loop.modulus_margin(freq, single_pole(freq, 3.0, 1e9)) == pytest.approx(expected, abs=1e-12)


def test_single_pole_positive_feedback_is_closest_at_fmin():
    freq = np.geomspace(1e6, 10e9, 201)
    x = 1e6 / 100e6
    expected = np.sqrt((0.5 ** 2 + x ** 2) / (1 + x ** 2))
    assert loop.modulus_margin(freq, single_pole(freq, -0.5, 100e6)) == pytest.approx(expected, abs=1e-12)


def test_two_pole_minimum():
    # T0 / (1 + jf/p)^2 comes closest to -1 at f = p sqrt(T0 + 3), where |1 + T| = 2 / sqrt(T0 + 4)
    t0, pole = 12.0, 100e6
    freq = np.unique(np.concatenate((np.geomspace(1e6, 10e9, 401), [pole * np.sqrt(t0 + 3)])))
    t = t0 / (1 + 1j * freq / pole) ** 2
    assert loop.modulus_margin(freq, t) == pytest.approx(2 / np.sqrt(t0 + 4), abs=1e-12)
    assert loop.modulus_margin(freq, t) == pytest.approx(0.5)


@pytest.mark.parametrize("low, high", [(0.6, 0.8), (0.8, 0.6)])
def test_worst_at_either_end(low, high):
    freq = np.concatenate(([0.5e6], np.geomspace(1e6, 10e9, 51), [20e9]))
    t = np.full(len(freq), 1.0 + 0j)
    t[[1, -2]] = [low - 1, high - 1]
    t[[0, -1]] = -0.99
    assert loop.modulus_margin(freq, t) == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(1e6, 5e9), (2e6, 10e9)])
def test_truncated_sweep_raises(start, stop):
    freq = np.geomspace(start, stop, 41)
    with pytest.raises(DataError, match="does not cover"):
        loop.modulus_margin(freq, single_pole(freq, 3.0, 1e9))


# COMMAND LINE

@pytest.fixture
def loop_file(tmp_path):
    t0, pole = 12.0, 100e6
    freq = np.unique(np.concatenate((np.geomspace(1e6, 10e9, 401), [pole * np.sqrt(t0 + 3)])))
    t = t0 / (1 + 1j * freq / pole) ** 2
    tv, ti = injection_ratios(t, 0.2 * (1 + 1j * freq / 1e9))
    tv_x = 0.3 * np.exp(-1j * freq / 3e9)
    ti_x = 1e-3 * (1 + 1j * freq / 5e8)
    path = tmp_path / "loop.txt"
    spicedata.write(path, {"frequency": freq, "tv_x": tv_x, "tv_y": -tv * tv_x, "ti_x": ti_x, "ti_y": -ti * ti_x})
    return path


def test_cli_prints_margin(loop_file, capsys):
    assert spicedata.run(loop.main, [str(loop_file)]) == 0
    assert capsys.readouterr().out == "modulus_margin = 0.5000\n"


@pytest.mark.parametrize("kind, message", [
    ("no ti_y", "no vector ti_y"),
    ("real tv_x", "tv_x is not a complex AC vector"),
    ("garbled", "line 12: "),
    ("truncated", "does not cover"),
])
def test_cli_bad_input_prints_no_figure(loop_file, capsys, kind, message):
    data = spicedata.read(loop_file)
    if kind == "no ti_y":
        del data["ti_y"]
    elif kind == "real tv_x":
        data["tv_x"] = data["tv_x"].real
    elif kind == "truncated":
        data = {name: values[:300] for name, values in data.items()}
    spicedata.write(loop_file, data)
    if kind == "garbled":
        lines = loop_file.read_text().splitlines()
        lines[11] = lines[11].replace("e", "", 2)
        loop_file.write_text("\n".join(lines) + "\n")
    assert spicedata.run(loop.main, [str(loop_file)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_module_entry(loop_file):
    command = [sys.executable, "-m", "balunlna.loop", str(loop_file)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "modulus_margin = 0.5000\n"

    loop_file.write_text(" frequency\n 1.0e+06 x\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
