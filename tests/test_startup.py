import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import spicedata, startup
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent

RAMP_END, EN_LOW, EN_HIGH, END = 10e-6, 40e-6, 60e-6, 100e-6
TIME = np.linspace(0, END, 20001)
LN35, LN50 = np.log(35.0), np.log(50.0)


def current(level, tau_ramp=1e-6, tau_enable=1e-6, restart=1.0, off=0.0, t=TIME):
    """Ramp-up to 30% of level, then exponential settling, a fast fall with EN low, and a restart."""
    def since(start):
        return np.maximum(t - start, 0.0)

    x = np.where(t < RAMP_END, 0.3 * level * t / RAMP_END,
                 level * (1 - 0.7 * np.exp(-since(RAMP_END) / tau_ramp)))
    at_low = level * (1 - 0.7 * np.exp(-(EN_LOW - RAMP_END) / tau_ramp))
    x = np.where(t >= EN_LOW, off + (at_low - off) * np.exp(-since(EN_LOW) / 50e-9), x)
    at_high = off + (at_low - off) * np.exp(-(EN_HIGH - EN_LOW) / 50e-9)
    final = restart * level
    return np.where(t >= EN_HIGH, final + (at_high - final) * np.exp(-since(EN_HIGH) / tau_enable), x)


def measure(currents, supply):
    return startup.measure(TIME, currents, supply, RAMP_END, EN_LOW, EN_HIGH)


# SETTLE TIME

def test_rising_exponential():
    tau = 1e-6
    x = 2e-3 * (1 - np.exp(-TIME / tau))
    assert startup.settle_time(TIME, x, 0.0, 30e-6) == pytest.approx(tau * LN50, rel=1e-3)


def test_overshoot_from_above():
    tau = 2e-6
    x = 1e-3 * (1 + 0.5 * np.exp(-(TIME - 5e-6) / tau))
    assert startup.settle_time(TIME, x, 5e-6, 60e-6) == pytest.approx(tau * np.log(25.0), rel=1e-3)


def test_never_leaves_band():
    x = 1e-3 * (1 + 0.01 * np.sin(2 * np.pi * TIME / 1e-6))
    assert startup.settle_time(TIME, x, 0.0, 50e-6) == 0.0


def test_still_moving_at_window_end():
    x = 1e-3 * (1 + 0.1 * np.sin(2 * np.pi * TIME / 7e-6))
    assert startup.settle_time(TIME, x, 0.0, 50e-6) == pytest.approx(50e-6)


def test_window_outside_run_raises():
    with pytest.raises(DataError, match="not inside the run"):
        startup.settle_time(TIME, np.ones_like(TIME), 50e-6, 120e-6)


# FIGURES

def test_known_figures():
    currents = {"i_cg": current(1.2e-3, tau_ramp=1e-6, tau_enable=0.5e-6),
                "i_cs": current(3.5e-3, tau_ramp=0.8e-6, tau_enable=3e-6, restart=1.01)}
    supply = current(5.2e-3, off=2e-6)
    figures = measure(currents, supply)
    assert figures["settle_us"] == pytest.approx(3 * LN50, abs=0.02)
    assert figures["restart_err_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["off_supply_ua"] == pytest.approx(2.0, abs=1e-3)
    assert figures["on_supply_ma"] == pytest.approx(5.2, abs=1e-3)


@pytest.mark.parametrize("tau_ramp, tau_enable, expected", [
    (3e-6, 1e-6, 3 * LN35),
    (1e-6, 3e-6, 3 * LN50),
])
@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_worst_window_and_current(tau_ramp, tau_enable, expected, slow_first):
    slow = current(1e-3, tau_ramp=tau_ramp, tau_enable=tau_enable)
    fast = current(2e-3, tau_ramp=0.3e-6, tau_enable=0.3e-6)
    currents = {"i_slow": slow, "i_fast": fast} if slow_first else {"i_fast": fast, "i_slow": slow}
    figures = measure(currents, current(4e-3))
    assert figures["settle_us"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("restarts", [(0.95, 1.01), (1.01, 0.95)])
def test_restart_error_worst_current(restarts):
    currents = {"i_cg": current(1e-3, restart=restarts[0]), "i_cs": current(3e-3, restart=restarts[1])}
    assert measure(currents, current(4e-3))["restart_err_pct"] == pytest.approx(5.0, abs=1e-3)


def test_dead_restart_and_live_supply():
    currents = {name: current(level, restart=0.0) for name, level in (("i_cg", 1e-3), ("i_cs", 3e-3))}
    supply = np.where(TIME < RAMP_END, 5e-3 * TIME / RAMP_END, 5e-3)
    figures = measure(currents, supply)
    assert figures["restart_err_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["off_supply_ua"] == pytest.approx(5000.0, abs=1e-6)


def test_bias_that_never_starts():
    figures = measure({"i_cg": np.zeros_like(TIME), "i_cs": current(3e-3)}, np.zeros_like(TIME))
    assert figures["restart_err_pct"] == pytest.approx(100.0)
    assert figures["on_supply_ma"] == pytest.approx(0.0, abs=1e-9)


def test_times_out_of_order_raise():
    with pytest.raises(DataError, match="the times must run"):
        startup.measure(TIME, {"i_cg": current(1e-3)}, current(1e-3), RAMP_END, EN_HIGH, EN_LOW)


# COMMAND LINE

OPTIONS = ["--ramp-end", "10e-6", "--en-low", "40e-6", "--en-high", "60e-6", "--currents", "i_cg,i_cs",
           "--supply", "idd"]


@pytest.fixture
def startup_file(tmp_path):
    path = tmp_path / "startup.txt"
    spicedata.write(path, {"time": TIME,
                           "i_cg": current(1.2e-3, tau_ramp=2e-6),
                           "i_cs": current(3.5e-3, restart=1.02),
                           "idd": current(5.2e-3, off=3e-6)})
    return path


def test_cli_prints_figures(startup_file, capsys):
    assert spicedata.run(startup.main, [str(startup_file)] + OPTIONS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["settle_us", "restart_err_pct", "off_supply_ua", "on_supply_ma"]
    assert float(printed["settle_us"]) == pytest.approx(2 * LN35, abs=0.02)
    assert float(printed["restart_err_pct"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["off_supply_ua"]) == pytest.approx(3.0, abs=1e-3)
    assert float(printed["on_supply_ma"]) == pytest.approx(5.2, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    (["--en-high", "120e-6"], "the times must run"),
    (["--currents", "i_cg,i_ref"], "no vector i_ref"),
    (["--currents", ","], "--currents names no vector"),
    (["--supply", "i(vdd)"], "no vector i(vdd)"),
])
def test_cli_bad_request_prints_no_figure(startup_file, capsys, change, message):
    options = list(OPTIONS)
    index = options.index(change[0])
    options[index + 1] = change[1]
    assert spicedata.run(startup.main, [str(startup_file)] + options) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("kind, message", [
    ("garbled", "line 5001: '1.2.3' under i_cs is not a number"),
    ("truncated", "the times must run"),
])
def test_cli_bad_file_prints_no_figure(startup_file, capsys, kind, message):
    lines = startup_file.read_text().splitlines()
    if kind == "garbled":
        fields = lines[5000].split()
        fields[2] = "1.2.3"
        lines[5000] = " ".join(fields)
    else:
        lines = lines[:12001]
    startup_file.write_text("\n".join(lines) + "\n")
    assert spicedata.run(startup.main, [str(startup_file)] + OPTIONS) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_module_entry(startup_file):
    command = [sys.executable, "-m", "balunlna.startup", str(startup_file)] + OPTIONS
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 4

    startup_file.write_text(" frequency\n 1.0e+06 x\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
