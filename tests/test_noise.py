import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from balunlna import noise, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(deck, folder, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?im)^\s*error", log), log
    for name in outputs:
        assert (folder / name).is_file(), log


def nf_of_deck(deck, folder, capsys):
    output = deck.replace(".cir", ".txt")
    simulate(deck, folder, [output])
    assert spicedata.run(noise.main, [str(folder / output)]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "nf_db"
    return float(value)


def density(factor, rs=50.0, t0=290.0):
    return np.sqrt(factor * 4 * BOLTZMANN * t0 * rs)


# RESISTOR DECKS

def test_matched_resistors_at_290_kelvin(tmp_path, capsys):
    # the circuit runs at 125 C, so a dtemp that ngspice ignored would read 4.39 dB
    assert nf_of_deck("nf_matched.cir", tmp_path, capsys) == pytest.approx(10 * np.log10(2.0), abs=0.05)


def test_hot_series_resistor(tmp_path, capsys):
    expected = 10 * np.log10(1 + (125 + 273.15) / 290.0)
    assert nf_of_deck("nf_hot.cir", tmp_path, capsys) == pytest.approx(expected, abs=0.05)


def test_instance_temp_is_not_the_noise_temperature(tmp_path, capsys):
    # ngspice 45 takes TNOM (300.15 K) plus the temp= value in Celsius as a resistor's noise
    # temperature, 317 K here, so benches must hold the source at 290 K with dtemp instead
    nf = nf_of_deck("nf_instance_temp.cir", tmp_path, capsys)
    assert nf == pytest.approx(10 * np.log10(2 * (300.15 + 16.85) / 290.0), abs=0.05)
    assert abs(nf - 10 * np.log10(2.0)) > 0.3


# SYNTHETIC SPECTRA

def test_known_factor():
    freq = np.geomspace(10e6, 2e9, 41)
    assert noise.nf_db(freq, density(np.full(41, 2.0))) == pytest.approx(10 * np.log10(2.0), abs=1e-9)
    assert noise.nf_db(freq, density(np.full(41, 2.0), rs=75.0), rs=75.0) == pytest.approx(10 * np.log10(2.0))
    assert noise.nf_db(freq, density(np.full(41, 2.0), t0=300.0)) == pytest.approx(10 * np.log10(2.0 * 300 / 290))


@pytest.mark.parametrize("low, high", [(3.0, 2.5), (2.5, 3.0)])
def test_worst_at_either_band_edge(low, high):
    freq = np.concatenate(([10e6], np.geomspace(48e6, 864e6, 31), [2e9]))
    factor = np.full(len(freq), 2.0)
    factor[[1, -2]] = [low, high]
    factor[[0, -1]] = 10.0
    assert noise.nf_db(freq, density(factor)) == pytest.approx(10 * np.log10(3.0), abs=1e-9)


@pytest.mark.parametrize("start, stop", [(10e6, 800e6), (60e6, 2e9)])
def test_truncated_sweep_raises(start, stop):
    freq = np.geomspace(start, stop, 31)
    with pytest.raises(DataError, match="does not cover"):
        noise.nf_db(freq, density(np.full(31, 2.0)))


def test_zero_density_raises():
    freq = np.geomspace(10e6, 2e9, 11)
    inoise = density(np.full(11, 2.0))
    inoise[4] = 0.0
    with pytest.raises(DataError, match="positive"):
        noise.nf_db(freq, inoise)


# COMMAND LINE

@pytest.fixture
def noise_file(tmp_path):
    freq = np.geomspace(10e6, 2e9, 41)
    path = tmp_path / "noise.txt"
    spicedata.write(path, {"frequency": freq, "onoise_spectrum": density(np.full(41, 8.0)),
                           "inoise_spectrum": density(np.full(41, 2.0))})
    return path


def test_cli_rs_option(noise_file, capsys):
    assert spicedata.run(noise.main, [str(noise_file), "--rs", "100"]) == 0
    assert capsys.readouterr().out == f"nf_db = {10 * np.log10(1.0):.4f}\n"


@pytest.mark.parametrize("kind, message", [
    ("garbled", "line 5: "),
    ("no inoise", "no vector inoise_spectrum"),
    ("truncated", "does not cover"),
    ("missing", "cannot read"),
])
def test_cli_bad_input_prints_no_figure(noise_file, capsys, kind, message):
    lines = noise_file.read_text().splitlines()
    if kind == "garbled":
        lines[4] = lines[4].replace("e", "x", 1)
    elif kind == "no inoise":
        lines = [line.rsplit(None, 1)[0] for line in lines]
    elif kind == "truncated":
        lines = lines[:20]
    noise_file.write_text("\n".join(lines) + "\n")
    if kind == "missing":
        noise_file.unlink()
    assert spicedata.run(noise.main, [str(noise_file)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_module_entry(noise_file):
    command = [sys.executable, "-m", "balunlna.noise", str(noise_file), "--rs", "100"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "nf_db = 0.0000\n"

    noise_file.write_text(" frequency\n 1.0e+06 x\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
