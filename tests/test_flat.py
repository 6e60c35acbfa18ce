import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import flat, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent


def typical_gain(freq):
    return 20.0 - 2.0 * np.log10(freq / 48e6)


# KNOWN ANSWER

def test_reference_interpolated_onto_corner_grid():
    ref_freq = np.geomspace(40e6, 1e9, 30)
    freq = np.geomspace(45e6, 900e6, 57)
    share = np.log(freq / 48e6) / np.log(18.0)
    gain = typical_gain(freq) - 0.3 - 0.4 * share
    deviation = flat.gain_deviation(freq, gain, ref_freq, typical_gain(ref_freq), (48e6, 864e6))
    assert deviation == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("low, high", [(1.2, -0.8), (0.8, -1.2)])
def test_worst_at_either_end(low, high):
    ref_freq = np.geomspace(30e6, 1e9, 25)
    freq = np.concatenate(([30e6], np.geomspace(48e6, 864e6, 33), [1e9]))
    offset = np.zeros(len(freq))
    offset[[1, -2]] = [low, high]
    offset[[0, -1]] = 5.0
    deviation = flat.gain_deviation(freq, typical_gain(freq) + offset, ref_freq, typical_gain(ref_freq))
    assert deviation == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("corner_stop, typical_stop, which", [(800e6, 1e9, "corner"), (1e9, 700e6, "typical")])
def test_truncated_sweep_raises(corner_stop, typical_stop, which):
    freq = np.geomspace(40e6, corner_stop, 31)
    ref_freq = np.geomspace(40e6, typical_stop, 31)
    with pytest.raises(DataError, match=f"{which} sweep .* does not cover"):
        flat.gain_deviation(freq, typical_gain(freq), ref_freq, typical_gain(ref_freq))


# COMMAND LINE

def write_ac(path, freq, gain):
    ones = np.ones(len(freq))
    spicedata.write(path, {"frequency": freq, "v(rf_in)": 0.2j * ones,
                           "v(out_p)": 0.1j * gain * ones, "v(out_n)": -0.1j * gain * ones})


@pytest.fixture
def files(tmp_path):
    corner, typical = tmp_path / "corner.txt", tmp_path / "typical.txt"
    write_ac(corner, np.geomspace(40e6, 1e9, 41), 4.8)
    write_ac(typical, np.geomspace(45e6, 900e6, 23), 6.0)
    return corner, typical


def test_cli_prints_deviation(files, capsys):
    assert spicedata.run(flat.main, [str(path) for path in files]) == 0
    assert capsys.readouterr().out == f"gain_dev_db = {20 * np.log10(6.0 / 4.8):.4f}\n"


@pytest.mark.parametrize("kind, message", [
    ("garbled typical", "typical.txt: line 3: "),
    ("missing corner", "corner.txt: cannot read"),
    ("zero input", "gain_db holds NaN"),
])
def test_cli_bad_input_prints_no_figure(files, capsys, kind, message):
    corner, typical = files
    if kind == "garbled typical":
        lines = typical.read_text().splitlines()
        lines[2] = lines[2] + " 1.0"
        typical.write_text("\n".join(lines) + "\n")
    elif kind == "missing corner":
        corner.unlink()
    elif kind == "zero input":
        data = spicedata.read(corner)
        data["v(rf_in)"][5] = 0
        spicedata.write(corner, data)
    assert spicedata.run(flat.main, [str(corner), str(typical)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_module_entry(files):
    command = [sys.executable, "-m", "balunlna.flat", str(files[0]), str(files[1])]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"gain_dev_db = {20 * np.log10(6.0 / 4.8):.4f}\n"

    files[0].write_text(" frequency\n 1.0e+06 x\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
