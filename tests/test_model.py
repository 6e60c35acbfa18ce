import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from balunlna import model
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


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


def run_card(folder, **params):
    deck = (CASES / "model_ideal.cir").read_text()
    line = ".param " + " ".join(f"{name}={value}" for name, value in
                                ({"gcs": "20m", "scg": "1e-21", "en": "1.8"} | params).items())
    (folder / "model.cir").write_text(re.sub(r"(?m)^\.param .*$", line, deck))
    done = subprocess.run(["ngspice", "-b", "model.cir"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/usr/local/bin:/bin", "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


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
