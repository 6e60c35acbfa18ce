import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import spicedata, tran
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent

F0 = 400e6
PERIOD = 1 / F0


def uneven_time(periods, seed=11):
    rng = np.random.default_rng(seed)
    steps = PERIOD / 400 * rng.uniform(0.3, 1.7, int(periods * 420))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * PERIOD]


def waveforms(t, gain, startup_gain=None, settle_periods=10):
    """vin, vp, vn with a tone of the given differential gain, and another gain before settle_periods."""
    phase = 2 * np.pi * F0 * t + 0.4
    vin = 0.3 + 0.01 * np.sin(phase)
    amplitude = np.where(t < settle_periods * PERIOD, startup_gain or gain, gain) * 0.01 / 2
    swing = amplitude * np.sin(phase + 2.0) + 0.002 * np.sin(2 * phase)
    return vin, 0.9 + swing, 0.9 - swing


# KNOWN ANSWER

def test_known_gain_on_uneven_steps():
    t = uneven_time(32)
    vin, vp, vn = waveforms(t, 5.0, startup_gain=10.0)
    assert tran.tone_gain_db(t, vin, vp - vn, F0, 20) == pytest.approx(20 * np.log10(5.0), abs=1e-3)


def test_early_periods_are_left_out():
    t = uneven_time(32)
    vin, vp, vn = waveforms(t, 5.0, startup_gain=10.0, settle_periods=16)
    assert tran.tone_gain_db(t, vin, vp - vn, F0, 20) > 20 * np.log10(5.0) + 0.5
    assert tran.tone_gain_db(t, vin, vp - vn, F0, 15) == pytest.approx(20 * np.log10(5.0), abs=1e-3)


def test_fewer_periods_than_asked_raises():
    t = uneven_time(19.5)
    vin, vp, vn = waveforms(t, 5.0)
    with pytest.raises(DataError, match="fewer than the 20 asked for"):
        tran.tone_gain_db(t, vin, vp - vn, F0, 20)


def test_coarse_step_raises():
    t = np.linspace(0, 30 * PERIOD, 91)
    vin, vp, vn = waveforms(t, 5.0)
    with pytest.raises(DataError, match="too coarse"):
        tran.tone_gain_db(t, vin, vp - vn, F0, 20)


def test_no_input_tone_raises():
    t = uneven_time(25)
    _, vp, vn = waveforms(t, 5.0)
    with pytest.raises(DataError, match="no tone"):
        tran.tone_gain_db(t, np.full(len(t), 0.3), vp - vn, F0, 20)


# COMMAND LINE

@pytest.fixture
def tran_file(tmp_path):
    t = uneven_time(24)
    vin, vp, vn = waveforms(t, 5.0, startup_gain=1.0, settle_periods=3)
    path = tmp_path / "tran.txt"
    spicedata.write(path, {"time": t, "v(rf_in)": vin, "v(out_p)": vp, "v(out_n)": vn})
    return path


def test_cli_prints_gain(tran_file, capsys):
    assert spicedata.run(tran.main, [str(tran_file)]) == 0
    assert capsys.readouterr().out == f"gain_db = {20 * np.log10(5.0):.4f}\n"


def test_cli_swapped_outputs_keep_gain(tran_file, capsys):
    assert spicedata.run(tran.main, [str(tran_file), "--vp", "v(out_n)", "--vn", "v(out_p)"]) == 0
    assert capsys.readouterr().out == f"gain_db = {20 * np.log10(5.0):.4f}\n"


@pytest.mark.parametrize("arguments, message", [
    (["--cycles", "30"], "fewer than the 30 asked for"),
    (["--vp", "v(out)"], r"no vector v(out)"),
    (["--f0", "100e9"], "too coarse"),
])
def test_cli_bad_request_prints_no_figure(tran_file, capsys, arguments, message):
    assert spicedata.run(tran.main, [str(tran_file)] + arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("kind, message", [
    ("garbled", "line 100: "),
    ("time goes back", "time scale does not increase"),
    ("ac file", "the scale is frequency, not time"),
])
def test_cli_bad_file_prints_no_figure(tran_file, capsys, kind, message):
    lines = tran_file.read_text().splitlines()
    if kind == "garbled":
        lines[99] = lines[99].split()[0] + " 0.3 0.9 0.9 0.1"
    elif kind == "time goes back":
        lines[200], lines[201] = lines[201], lines[200]
    elif kind == "ac file":
        lines[0] = lines[0].replace("time", "frequency")
    tran_file.write_text("\n".join(lines) + "\n")
    assert spicedata.run(tran.main, [str(tran_file)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_module_entry(tran_file):
    command = [sys.executable, "-m", "balunlna.tran", str(tran_file)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"gain_db = {20 * np.log10(5.0):.4f}\n"

    tran_file.write_text(" frequency\n 1.0e+06 x\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
