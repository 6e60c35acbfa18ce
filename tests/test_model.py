import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import model, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402


# FITTING

def test_taylor_coefficients_of_known_polynomial():
    v = np.linspace(-0.05, 0.05, 201)
    i = 1e-3 + 0.02 * v + 0.4 * v ** 2 - 0.1 * v ** 3 + 5 * v ** 5
    first, second, third = model.taylor_coefficients(v, i)
    assert first == pytest.approx(0.02, rel=1e-6)
    assert second == pytest.approx(0.4, rel=1e-6)
    assert third == pytest.approx(-0.1, rel=1e-4)


def test_taylor_coefficients_refuse_short_or_flat_input():
    with pytest.raises(DataError):
        model.taylor_coefficients([0.0, 0.1, 0.2], [0.0, 1.0, 2.0])
    with pytest.raises(DataError):
        model.taylor_coefficients(np.zeros(40), np.arange(40.0))


def test_surface_coefficients_of_known_polynomial():
    u, w = (grid.ravel() for grid in np.meshgrid(np.linspace(-0.02, 0.02, 41), np.linspace(-0.1, 0.1, 21)))
    i = 2e-3 + 0.02 * u + 3e-3 * w + 0.1 * u ** 2 - 0.3 * u ** 3 + 2e-4 * w ** 3 + 5e-3 * u * w - 0.02 * u ** 2 * w
    found = model.surface_coefficients(u, w, i)
    assert found[1, 0] == pytest.approx(0.02, rel=1e-6)
    assert found[3, 0] == pytest.approx(-0.3, rel=1e-4)
    assert found[0, 3] == pytest.approx(2e-4, rel=1e-4)
    assert found[1, 1] == pytest.approx(5e-3, rel=1e-6)
    assert found[2, 1] == pytest.approx(-0.02, rel=1e-4)
    assert abs(found[1, 2]) < 1e-9


def test_surface_coefficients_refuse_a_line():
    with pytest.raises(DataError):
        model.surface_coefficients(np.linspace(-0.02, 0.02, 100), np.zeros(100), np.arange(100.0))


def test_lag_of_one_pole_and_its_gain():
    freq, tau = 864e6, 40e-12
    transfer = 0.02 / (1 + 2j * math.pi * freq * tau)
    assert model.lag_seconds(transfer, freq) == pytest.approx(tau, rel=1e-9)
    assert model.lagged_gain(transfer, tau, freq) == pytest.approx(0.02, rel=1e-9)


def test_lag_of_a_lead_is_zero_and_an_inverted_path_fails():
    assert model.lag_seconds(1 + 0.1j, 1e9) == 0
    with pytest.raises(DataError):
        model.lag_seconds(-1 + 0.1j, 1e9)


def test_norton_density():
    assert model.norton_density(2e-9, 500 + 0j) == pytest.approx(1.6e-23)
    with pytest.raises(DataError):
        model.norton_density(1e-9, 0)


# TWO-TONE TEST

def two_tone(start=99e-9, stop=200e-9, step=5e-12):
    time = np.arange(start, stop + step / 2, step)
    time += 0.3 * step * np.sin(time * 7e8)
    wave = 0.3 * np.sin(2 * np.pi * 400e6 * time + 0.3) + 0.25 * np.cos(2 * np.pi * 410e6 * time)
    wave += 1e-3 * np.sin(2 * np.pi * 390e6 * time) + 0.7
    return time, wave


def test_tone_amplitudes_of_a_known_record():
    time, wave = two_tone()
    assert model.tone_amplitude(time, wave, 400e6, 100e-9) == pytest.approx(0.3, rel=1e-4)
    assert model.tone_amplitude(time, wave, 410e6, 100e-9) == pytest.approx(0.25, rel=1e-4)
    assert model.tone_amplitude(time, wave, 390e6, 100e-9) == pytest.approx(1e-3, rel=1e-2)
    assert model.tone_amplitude(time, wave, 420e6, 100e-9) < 1e-5


def test_tone_amplitude_refuses_bad_windows():
    time, wave = two_tone()
    with pytest.raises(DataError):
        model.tone_amplitude(time, wave, 400e6, 150e-9)
    with pytest.raises(DataError):
        model.tone_amplitude(time, wave, 405e6, 100e-9 + 1e-12)
    with pytest.raises(DataError):
        model.tone_amplitude(time[::-1], wave, 400e6, 100e-9)


def test_intercept_of_ideal_lines():
    levels = np.array([-35.0, -30.0, -25.0])
    gain, intercept = 20.0, 5.0
    fundamental = levels + gain
    third = 3 * levels + gain - 2 * intercept
    found, slope_one, slope_three = model.intercept_dbm(levels, fundamental, third)
    assert found == pytest.approx(intercept)
    assert (slope_one, slope_three) == pytest.approx((1.0, 3.0))


def test_intercept_refuses_a_floor():
    levels = np.array([-35.0, -30.0, -25.0])
    with pytest.raises(DataError):
        model.intercept_dbm(levels, levels + 20, levels - 60)
    with pytest.raises(DataError):
        model.intercept_dbm(levels[:1], levels[:1], levels[:1])


def test_available_power_and_its_inverse():
    assert model.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)
    assert model.available_dbm(model.source_amplitude(-27.0)) == pytest.approx(-27.0)


def test_card_line():
    assert model.card("lna", {"G_M": 0.02, "R_P": 450.0}) == ".model lna balun_lna G_M=0.02 R_P=450"


# COMPRESSION

def test_compression_of_a_known_cubic():
    # A compressive cubic loses 1 dB where 1 - k P = 10^(-1/20); here at -7.6 dBm.
    levels = np.arange(-30.0, 1.0)
    k = (1 - 10 ** -0.05) / 10 ** (-7.6 / 10)
    gain = 20 + 20 * np.log10(1 - k * 10 ** (levels / 10))
    assert model.compression_dbm(levels, gain) == pytest.approx(-7.6, abs=0.02)


def test_compression_refuses_an_expanding_curve():
    levels = np.arange(-30.0, 11.0)
    with pytest.raises(DataError):
        model.compression_dbm(levels, 20 + 20 * np.log10(1 + 0.1 * 10 ** (levels / 10)))


# COMPILED MODEL

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if not (shutil.which("openvaf") and shutil.which("ngspice")):
        pytest.fail("openvaf and ngspice are needed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model" / "balun_lna.va"), "-o", str(folder / "balun_lna.osdi")],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"osdi {folder / 'balun_lna.osdi'}\n")
    return folder


def run_case(folder, case, defaults, params):
    """Run a test deck with its .param line replaced, and return the figures it prints."""
    deck = (CASES / case).read_text()
    line = ".param " + " ".join(f"{name}={value}" for name, value in (defaults | params).items())
    (folder / case).write_text(re.sub(r"(?m)^\.param .*$", line, deck))
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/usr/local/bin:/bin", "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def run_card(folder, **params):
    return run_case(folder, "model_ideal.cir", {"gcs": "20m", "scg": "1e-21", "en": "1.8"}, params)


def test_model_gain_follows_its_equations(compiled):
    # Matched input: half the source at RF_IN, then (G_CG + G_CS) R_L across the outputs.
    found = run_card(compiled)
    assert found["gain"] == pytest.approx(0.5 * 0.04 * 500, rel=1e-3)
    assert found["idd"] == pytest.approx(3e-3 + 1e-3 + 1e-3, rel=1e-3)
    assert found["out_p_dc"] == pytest.approx(1.8 - 500 * 1e-3, abs=1e-3)


def test_model_cancels_cg_noise_only_at_balance(compiled):
    # With G_CS = 1 / R_S and G_CG = G_M the CG noise leaves both outputs in phase.
    balanced = run_card(compiled, gcs="20m")["density"]
    unbalanced = run_card(compiled, gcs="10m")["density"]
    expected = math.sqrt(1e-21) * 500 * 0.5
    assert balanced < 1e-3 * expected
    assert unbalanced == pytest.approx(expected * 0.5, rel=1e-3)


def test_model_enable_low(compiled):
    found = run_card(compiled, en="0")
    assert found["idd"] == pytest.approx(2e-6, rel=1e-2)
    assert found["gain"] < 1e-6


# BRANCH LIMITS

def run_clip(folder, **params):
    found = run_case(folder, "model_clip.cir", {"g2cg": "0", "g3cs": "0", "amp": "10m"}, params)
    time, out_p, out_n = spicedata.load(folder / "tone.txt", "time", ["v(out_p)", "v(out_n)"], complex_values=False)
    found["tone"] = model.tone_amplitude(time, out_p - out_n, 10e6, 100e-9)
    return found


def test_model_branches_stop_at_cut_off_and_knee(compiled):
    # 0.2 V drives 4 mA against a 1 mA branch: the cut-off branch sits at 1.8 V, the other at its 0.8 V knee.
    found = run_clip(compiled)
    assert found["p_high"] == pytest.approx(1.8, abs=1e-3)
    assert found["p_low"] == pytest.approx(0.8, abs=1e-3)
    assert found["n_high"] == pytest.approx(0.8, abs=1e-3)
    assert found["n_low"] == pytest.approx(1.8, abs=1e-3)


def test_model_polynomials_hold_at_their_turning_points(compiled):
    # 20m v - 0.2 v^2 turns at 50 mV with 0.5 mA, and 20m v - 2 v^3 at 57.7 mV with 0.770 mA.
    found = run_clip(compiled, g2cg="-0.2", g3cs="-2")
    assert found["p_high"] == pytest.approx(1.8 - 500 * 0.5e-3, abs=1e-3)
    assert found["n_high"] == pytest.approx(1.8 - 500 * (1e-3 + 0.7698e-3), abs=1e-3)
    assert found["n_low"] == pytest.approx(1.8 - 500 * (1e-3 - 0.7698e-3), abs=1e-3)


def test_model_gain_falls_with_level(compiled):
    # Small signal: 40 mS into 500 ohm. At 100 mV each branch is clipped at half its swing, which keeps
    # 2 / pi * (asin(0.5) + 0.5 * sqrt(0.75)) = 0.609 of the fundamental.
    small = run_clip(compiled, amp="10m")["tone"] / 10e-3
    large = run_clip(compiled, amp="100m")["tone"] / 100e-3
    kept = 2 / math.pi * (math.asin(0.5) + 0.5 * math.sqrt(0.75))
    assert small == pytest.approx(20.0, rel=1e-3)
    assert large == pytest.approx(20.0 * kept, rel=1e-2)


# OUTPUT KNEE

def knee_sweep(corner=0.6):
    out = np.linspace(0.05, 1.8, 351)
    return out, np.where(out > corner, 0.5 + 0.02 * (out - corner), out - corner + 0.5)


def test_knee_of_a_known_cascode():
    out, inner = knee_sweep(0.6)
    assert model.knee_voltage(out, inner) == pytest.approx(0.6, abs=3e-3)
    out, inner = knee_sweep(0.35)
    assert model.knee_voltage(out, inner) == pytest.approx(0.35, abs=3e-3)


def test_knee_refuses_bad_sweeps():
    out, inner = knee_sweep(0.6)
    with pytest.raises(DataError):
        model.knee_voltage(out, out)                      # never saturated
    with pytest.raises(DataError):
        model.knee_voltage(out, np.full_like(out, 0.5))   # never leaves saturation
    with pytest.raises(DataError):
        model.knee_voltage(out[::-1], inner[::-1])        # falling sweep
    garbled = inner.copy()
    garbled[100] = np.nan
    with pytest.raises(DataError):
        model.knee_voltage(out, garbled)


def test_intercept_tolerance_of_the_third_order_slope():
    # An IM3 slope of 2.8 passes the default 0.3 and is refused at 0.1; 3.08 passes both.
    levels = np.array([-35.0, -30.0, -25.0])
    for slope, tight in ((2.8, False), (3.08, True)):
        third = slope * levels - 40
        assert model.intercept_dbm(levels, levels + 20, third)[2] == pytest.approx(slope)
        if tight:
            assert model.intercept_dbm(levels, levels + 20, third, three_tolerance=0.1)[2] == pytest.approx(slope)
        else:
            with pytest.raises(DataError):
                model.intercept_dbm(levels, levels + 20, third, three_tolerance=0.1)


# TRANSISTOR TWO-TONE RECORD

def tone_runs(sets, third_slope, step):
    # Gain 20 dB and IIP3 +5 dBm on the 3:1 slope; third_slope bends the IM3 line above -30 dBm.
    runs = {}
    for dbm in {level for levels in sets for level in levels}:
        third = 3 * dbm + 20 - 10 + (third_slope - 3) * max(dbm + 30, 0)
        runs[dbm, step] = [dbm + 20, third]
    return runs


def test_two_tone_record_moves_down_and_halves_the_step():
    first, second = records.LEVEL_SETS[:2]
    runs = tone_runs([first, second], 2.5, records.STEPS[0])
    missing, record = records.two_tone("tt", True, {key: runs[key] for key in runs if key[0] in first})
    assert set(missing) == {(dbm, records.STEPS[0]) for dbm in second if dbm not in first}
    missing, record = records.two_tone("tt", True, runs)
    assert record["levels"] == second and len(record["refused"]) == 1
    assert record["iip3"][0] == pytest.approx(5.0) and record["halved"] is None
    assert set(missing) == {(dbm, records.STEPS[1]) for dbm in second}
    runs |= tone_runs([second], 3.0, records.STEPS[1])
    runs[second[0], records.STEPS[1]] = [second[0] + 20, 3 * second[0] + 10.3]  # IM3 0.3 dB up at one level
    missing, record = records.two_tone("tt", True, runs)
    assert missing == [] and record["halved"][0] == pytest.approx(4.95)


def test_two_tone_record_keeps_a_failed_run():
    first = records.LEVEL_SETS[0]
    runs = tone_runs([first], 3.0, records.STEPS[0])
    runs[first[1], records.STEPS[0]] = "tones: ngspice failed (timestep too small)"
    missing, record = records.two_tone("tt", False, runs)
    assert missing == [] and "timestep too small" in record["iip3"] and record["halved"] is None
    failures = []
    records.transistor_rows("tt", False, record, failures)
    assert len(failures) == 1 and "timestep too small" in failures[0]


def test_two_tone_record_refuses_a_set_that_misses_at_the_halved_step():
    first, second = records.LEVEL_SETS[:2]
    runs = tone_runs([first, second], 3.0, records.STEPS[0]) | tone_runs([first, second], 3.0, records.STEPS[1])
    runs[first[2], records.STEPS[1]][1] += 3.0  # IM3 slope 3.6 at the halved step
    missing, record = records.two_tone("tt", True, runs)
    assert missing == [] and record["levels"] == second
    assert len(record["refused"]) == 1 and record["refused"][0][1].startswith("at 2.5 ps")
    assert record["iip3"][0] == pytest.approx(5.0) and record["halved"][0] == pytest.approx(5.0)


def test_two_tone_record_passes_over_a_set_the_model_refuses():
    first, second = records.LEVEL_SETS[:2]
    runs = tone_runs([first], 3.0, records.STEPS[0])  # the transistors are clean at the first set
    sets = {levels: (5.0, 1.0, 3.0) for levels in records.LEVEL_SETS}
    sets[first] = "intercept: slopes 1.00 and 3.29, not 1 and 3"
    missing, record = records.two_tone("tt", True, runs, sets)
    assert set(missing) == {(dbm, records.STEPS[0]) for dbm in second if dbm not in first}
    assert record["refused"] == [(first, "the model's fit there, intercept: slopes 1.00 and 3.29, not 1 and 3")]
