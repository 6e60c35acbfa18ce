import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import ac, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
VIN = 0.5 * np.exp(0.3j)


def sweep_with_edges():
    """48 and 864 MHz on the grid, with one point outside the band at each end."""
    return np.concatenate(([30e6], np.geomspace(48e6, 864e6, 41), [2e9]))


def balanced(freq):
    ones = np.ones(len(freq), dtype=complex)
    return VIN * ones, 3.0 * VIN * ones, -3.0 * VIN * ones


def write_ac(path, freq, vin, vp, vn):
    spicedata.write(path, {"frequency": freq, "v(rf_in)": vin, "v(out_p)": vp, "v(out_n)": vn})


# KNOWN PAIR

def test_known_pair():
    freq = np.geomspace(40e6, 1e9, 61)
    ones = np.ones(len(freq))
    vp = 3.0 * VIN * ones
    vn = -2.6 * np.exp(1j * np.radians(4.0)) * VIN * ones
    figures = ac.measure(freq, VIN * ones, vp, vn)

    expected_gain = 20 * np.log10(abs(3.0 + 2.6 * np.exp(1j * np.radians(4.0))))
    assert figures.gain_db == pytest.approx(expected_gain, abs=1e-6)
    assert figures.imbalance_db == pytest.approx(20 * np.log10(3.0 / 2.6), abs=1e-6)
    assert figures.phase_err_deg == pytest.approx(4.0, abs=1e-6)
    np.testing.assert_allclose(figures.phase_curve_deg, -4.0, atol=1e-9)


def test_swapped_outputs_flip_phase_sign():
    freq = np.geomspace(40e6, 1e9, 61)
    vin, vp, vn = balanced(freq)
    vn = vn * np.exp(1j * np.radians(np.linspace(-6.0, 3.0, len(freq))))
    straight = ac.measure(freq, vin, vp, vn)
    swapped = ac.measure(freq, vin, vn, vp)
    np.testing.assert_allclose(swapped.phase_curve_deg, -straight.phase_curve_deg, atol=1e-9)
    assert np.ptp(straight.phase_curve_deg) > 8
    assert swapped.gain_db == pytest.approx(straight.gain_db, abs=1e-9)


def test_phase_error_wraps_near_180():
    vp = np.array([1.0, 1.0, 1.0])
    vn = np.exp(1j * np.radians([0.0, 179.0, -179.0]))
    np.testing.assert_allclose(ac.phase_error_deg(vp, vn), [180.0, 1.0, -1.0], atol=1e-9)


# WORST VALUES

@pytest.mark.parametrize("low, high", [(3.0, 1.0), (1.0, 3.0)])
def test_gain_minimum_at_either_end(low, high):
    freq = sweep_with_edges()
    vin, vp, vn = balanced(freq)
    scale = np.ones(len(freq))
    scale[[1, -2]] = 10 ** (-np.array([low, high]) / 20)
    scale[[0, -1]] = 0.01
    figures = ac.measure(freq, vin, vp * scale, vn * scale)
    assert figures.gain_db == pytest.approx(20 * np.log10(6.0) - 3.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.8, -0.5), (0.5, -0.8)])
def test_imbalance_maximum_at_either_end(low, high):
    freq = sweep_with_edges()
    vin, vp, vn = balanced(freq)
    shift_db = np.zeros(len(freq))
    shift_db[[1, -2]] = [low, high]
    shift_db[[0, -1]] = 10.0
    figures = ac.measure(freq, vin, vp * 10 ** (shift_db / 20), vn)
    assert figures.imbalance_db == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("low, high", [(-4.5, 2.0), (2.0, -4.5)])
def test_phase_maximum_at_either_end(low, high):
    freq = sweep_with_edges()
    vin, vp, vn = balanced(freq)
    turn = np.zeros(len(freq))
    turn[[1, -2]] = [low, high]
    turn[[0, -1]] = 60.0
    figures = ac.measure(freq, vin, vp, vn * np.exp(1j * np.radians(turn)))
    assert figures.phase_err_deg == pytest.approx(4.5, abs=1e-9)


def test_band_edge_between_points():
    freq = np.geomspace(40e6, 1e9, 23)
    assert not np.any(np.isclose(freq, 48e6, rtol=1e-3))
    ones = np.ones(len(freq))
    vp = 3.0 + 0.5 * np.log(freq / 48e6)
    figures = ac.measure(freq, ones, vp, -3.0 * ones)
    assert figures.gain_db == pytest.approx(20 * np.log10(6.0), abs=1e-9)


# SWEEP COVERAGE

@pytest.mark.parametrize("start, stop", [(48e6, 800e6), (50e6, 1e9), (10e6, 863e6)])
def test_truncated_sweep_raises(start, stop):
    freq = np.geomspace(start, stop, 31)
    with pytest.raises(DataError, match="does not cover"):
        ac.measure(freq, *balanced(freq))


def test_sweep_within_tolerance_is_accepted():
    freq = np.geomspace(48.04e6, 863.4e6, 31)
    assert ac.measure(freq, *balanced(freq)).gain_db == pytest.approx(20 * np.log10(6.0))


def test_zero_input_raises():
    freq = np.geomspace(40e6, 1e9, 11)
    vin, vp, vn = balanced(freq)
    vin[3] = 0
    with pytest.raises(DataError, match="vin is exactly zero"):
        ac.measure(freq, vin, vp, vn)


# COMMAND LINE

@pytest.fixture
def good_file(tmp_path):
    freq = np.geomspace(40e6, 1e9, 61)
    ones = np.ones(len(freq))
    path = tmp_path / "ac.txt"
    write_ac(path, freq, VIN * ones, 3.0 * VIN * ones, -2.6 * np.exp(1j * np.radians(4.0)) * VIN * ones)
    return path


def test_cli_prints_figures(good_file, capsys):
    assert spicedata.run(ac.main, [str(good_file)]) == 0
    gain = 20 * np.log10(abs(3.0 + 2.6 * np.exp(1j * np.radians(4.0))))
    assert capsys.readouterr().out.splitlines() == [
        f"gain_db = {gain:.4f}", f"imbalance_db = {20 * np.log10(3 / 2.6):.4f}", "phase_err_deg = 4.0000"]


def test_cli_vector_options(tmp_path, capsys):
    freq = np.geomspace(40e6, 1e9, 11)
    ones = np.ones(len(freq))
    path = tmp_path / "named.txt"
    spicedata.write(path, {"frequency": freq, "v(a)": ones + 0j, "v(p)": 2.0 * ones + 0j, "v(n)": -2.0 * ones + 0j})
    assert spicedata.run(ac.main, [str(path), "--vin", "v(a)", "--vp", "v(p)", "--vn", "v(n)"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"gain_db = {20 * np.log10(4.0):.4f}"


def damage(path, kind):
    lines = path.read_text().splitlines()
    if kind == "missing vector":
        path.write_text("\n".join(line.rsplit(None, 2)[0] for line in lines) + "\n")
    elif kind == "garbled line":
        lines[7] = lines[7][: len(lines[7]) // 2]
        path.write_text("\n".join(lines) + "\n")
    elif kind == "nan":
        fields = lines[9].split()
        fields[3] = "nan"
        lines[9] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif kind == "truncated":
        path.write_text("\n".join(lines[:40]) + "\n")
    elif kind == "missing file":
        path.unlink()


@pytest.mark.parametrize("kind, message", [
    ("missing vector", r"no vector v\(out_n\)"),
    ("garbled line", "line 8: "),
    ("nan", r"'nan' under v\(out_p\) is not finite"),
    ("truncated", "does not cover"),
    ("missing file", "cannot read"),
])
def test_cli_bad_input_prints_no_figure(good_file, capsys, kind, message):
    damage(good_file, kind)
    assert spicedata.run(ac.main, [str(good_file)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
    assert re.search(message, captured.err)


def test_module_entry(good_file):
    command = [sys.executable, "-m", "balunlna.ac", str(good_file)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2] == "phase_err_deg = 4.0000"

    good_file.unlink()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr
