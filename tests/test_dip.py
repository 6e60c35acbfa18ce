import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import dip, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent

RAMP_END, EDGE, HOLD, VDD = 10e-6, 0.1e-6, 40e-6, 1.8
FIRST = 30e-6
DIPS = [(1e-6, 0.0), (20e-6, 0.2)]
STEP = 10e-9
LN50 = np.log(50.0)


def schedule(dips=DIPS):
    """(fall, return) of each interruption, each followed by HOLD at full supply."""
    times, fall = [], FIRST
    for length, _ in dips:
        back = fall + 2 * EDGE + length
        times.append((fall, back))
        fall = back + HOLD
    return times, fall


def waveforms(taus, levels=None, dips=DIPS):
    """Supply voltage and one current of level 1 mA that restarts with the given time constant after each dip."""
    times, end = schedule(dips)
    t = np.arange(0.0, end + STEP / 2, STEP)
    supply = np.interp(t, [0, RAMP_END], [0, VDD])
    current = np.where(t < RAMP_END, 0.3e-3 * t / RAMP_END, 1e-3 * (1 - 0.7 * np.exp(-(t - RAMP_END) / 1e-6)))
    levels = levels or [1.0] * len(dips)
    for (fall, back), (length, low), tau, level in zip(times, dips, taus, levels):
        corners = [fall, fall + EDGE, back - EDGE, back]
        shape = np.interp(t, corners, [VDD, low, low, VDD])
        inside = (t > fall) & (t < back)
        supply = np.where(inside, shape, supply)
        current = np.where(inside, 0.0, current)
        after = t > back
        current = np.where(after, 1e-3 * level * (1 - np.exp(-(t - back) / tau)), current)
    return t, supply, current


def measure(t, supply, currents, count=len(DIPS)):
    return dip.measure(t, currents, supply, count, HOLD)


# INTERRUPTIONS

def test_interruptions_found():
    t, supply, _ = waveforms([1e-6, 1e-6])
    ramp_end, found = dip.interruptions(t, supply)
    assert ramp_end == pytest.approx(RAMP_END, abs=2 * STEP)
    for (fall, back), (want_fall, want_back) in zip(found, schedule()[0]):
        assert fall == pytest.approx(want_fall, abs=2 * STEP)
        assert back == pytest.approx(want_back, abs=2 * STEP)


def test_run_ending_in_an_interruption_raises():
    t, supply, _ = waveforms([1e-6, 1e-6])
    cut = t < schedule()[0][1][0] + 5e-6
    with pytest.raises(DataError, match="into a supply interruption"):
        dip.interruptions(t[cut], supply[cut])


# FIGURES

def test_known_restart():
    t, supply, current = waveforms([2e-6, 2e-6])
    figures = measure(t, supply, {"idd": current})
    assert figures["restart_us"] == pytest.approx(2 * LN50, abs=0.02)
    assert figures["restart1_us"] == pytest.approx(2 * LN50, abs=0.02)


@pytest.mark.parametrize("taus", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_worst_interruption_either_order(taus):
    t, supply, current = waveforms(list(taus))
    figures = measure(t, supply, {"idd": current})
    assert figures["restart_us"] == pytest.approx(3 * LN50, abs=0.02)
    assert figures["restart1_us"] == pytest.approx(taus[0] * 1e6 * LN50, abs=0.02)
    assert figures["restart2_us"] == pytest.approx(taus[1] * 1e6 * LN50, abs=0.02)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_current_either_order(slow_first):
    t, supply, fast = waveforms([0.5e-6, 0.5e-6])
    _, _, slow = waveforms([4e-6, 0.5e-6])
    currents = {"i_slow": slow, "i_fast": fast} if slow_first else {"i_fast": fast, "i_slow": slow}
    assert measure(t, supply, currents)["restart_us"] == pytest.approx(4 * LN50, abs=0.02)


def test_dead_restart_is_the_whole_window():
    t, supply, current = waveforms([1e-6, 1e-6], levels=[0.0, 1.0])
    figures = measure(t, supply, {"idd": current})
    assert figures["restart1_us"] == pytest.approx(HOLD * 1e6, abs=0.02)
    assert figures["restart_us"] == pytest.approx(HOLD * 1e6, abs=0.02)


def test_restart_to_another_level_is_a_miss():
    # settled, but 5% below the level before the interruption
    t, supply, current = waveforms([0.5e-6, 0.5e-6], levels=[1.0, 0.95])
    assert measure(t, supply, {"idd": current})["restart2_us"] == pytest.approx(HOLD * 1e6, abs=0.02)


def test_wrong_count_raises():
    t, supply, current = waveforms([1e-6, 1e-6])
    with pytest.raises(DataError, match="2 interruptions, not 3"):
        measure(t, supply, {"idd": current}, count=3)


def test_short_hold_raises():
    t, supply, current = waveforms([1e-6, 1e-6])
    cut = t < t[-1] - 10e-6
    with pytest.raises(DataError, match="stays up only"):
        measure(t[cut], supply[cut], {"idd": current[cut]})


def test_bias_that_never_starts_raises():
    t, supply, _ = waveforms([1e-6, 1e-6])
    with pytest.raises(DataError, match="no level before"):
        measure(t, supply, {"idd": np.zeros_like(t)})


# COMMAND LINE

OPTIONS = ["--dips", "2", "--hold", "40e-6", "--currents", "idd,i_cg", "--supply", "supply"]


@pytest.fixture
def dip_file(tmp_path):
    t, supply, current = waveforms([1e-6, 2e-6])
    path = tmp_path / "dip.txt"
    spicedata.write(path, {"time": t, "supply": supply, "idd": current, "i_cg": 0.4 * current})
    return path


def test_cli_prints_figures(dip_file, capsys):
    assert spicedata.run(dip.main, [str(dip_file)] + OPTIONS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["restart_us", "restart1_us", "restart2_us"]
    assert float(printed["restart_us"]) == pytest.approx(2 * LN50, abs=0.02)


@pytest.mark.parametrize("change, message", [
    (["--dips", "3"], "not 3"),
    (["--currents", "i_cg,i_ref"], "no vector i_ref"),
    (["--currents", ","], "--currents names no vector"),
    (["--supply", "v(vdd)"], "no vector v(vdd)"),
])
def test_cli_bad_request_prints_no_figure(dip_file, capsys, change, message):
    options = list(OPTIONS)
    index = options.index(change[0])
    options[index + 1] = change[1]
    assert spicedata.run(dip.main, [str(dip_file)] + options) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("kind, message", [
    ("garbled", "'1.2.3' under idd is not a number"),
    ("truncated", "into a supply interruption"),
])
def test_cli_bad_file_prints_no_figure(dip_file, capsys, kind, message):
    lines = dip_file.read_text().splitlines()
    if kind == "garbled":
        fields = lines[5000].split()
        fields[2] = "1.2.3"
        lines[5000] = " ".join(fields)
    else:
        lines = lines[:int((schedule()[0][1][0] + 5e-6) / STEP)]
    dip_file.write_text("\n".join(lines) + "\n")
    assert spicedata.run(dip.main, [str(dip_file)] + OPTIONS) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_module_entry(dip_file):
    command = [sys.executable, "-m", "balunlna.dip", str(dip_file)] + OPTIONS
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 3

    dip_file.write_text(" frequency\n 1.0e+06 x\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
