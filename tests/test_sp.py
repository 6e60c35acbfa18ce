import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from balunlna import sp, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = ["sp1.txt", "sp2.txt", "sp3.txt"]


def simulate(deck, folder, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?im)^\s*error", log), log
    for name in outputs:
        assert (folder / name).is_file(), log


def stability_sweep():
    return np.unique(np.concatenate((np.geomspace(1e6, 10e9, 81), [48e6, 864e6])))


def constant_z(freq, matrix):
    return np.broadcast_to(np.asarray(matrix, dtype=complex), (len(freq), 3, 3)).copy()


# MIXED-MODE TRANSFORM

def explicit_mixed_mode(z):
    to_mixed_voltage = np.array([[1, 0, 0], [0, 1, -1], [0, 0.5, 0.5]])
    to_mixed_current = np.array([[1, 0, 0], [0, 0.5, -0.5], [0, 1, 1]])
    z_mixed = to_mixed_voltage @ z @ np.linalg.inv(to_mixed_current)
    return skrf.network.z2s(z_mixed, np.array([50.0, 100.0, 25.0]))


def test_se2gmm_agrees_with_explicit_transform():
    rng = np.random.default_rng(7)
    z = rng.uniform(5, 200, (9, 3, 3)) + 1j * rng.uniform(-100, 100, (9, 3, 3))
    z += np.eye(3) * 150
    np.testing.assert_allclose(sp.mixed_mode(z), explicit_mixed_mode(z), atol=1e-12)


def test_z_from_injection_places_runs_in_columns():
    runs = [np.arange(6).reshape(3, 2) + 10 * j for j in range(3)]
    z = sp.z_from_injection(*runs)
    assert z.shape == (2, 3, 3)
    assert z[1, 2, 0] == runs[0][2, 1]
    assert z[0, 0, 2] == runs[2][0, 0]


def test_ideal_transimpedance_stage():
    # outputs +-50 ohm x I1 behind 50 ohm each: matched everywhere, Sd1 = 2 Z21 sqrt(50 * 100) / (100 * 200)
    freq = np.geomspace(1e6, 1e10, 5)
    smm = sp.mixed_mode(constant_z(freq, [[50, 0, 0], [50, 50, 0], [-50, 0, 50]]))
    expected = np.zeros((3, 3), dtype=complex)
    expected[1, 0] = 1 / np.sqrt(2)
    np.testing.assert_allclose(smm, np.broadcast_to(expected, smm.shape), atol=1e-12)


def test_plain_resistor_in_place_of_lna():
    freq = stability_sweep()
    smm = sp.mixed_mode(constant_z(freq, np.diag([50, 100, 100])))
    with np.errstate(divide="ignore"):
        assert np.all(20 * np.log10(np.abs(smm[:, 0, 0])) < -40)
    np.testing.assert_allclose(smm[:, 1, 1], 1 / 3, atol=1e-12)
    np.testing.assert_allclose(smm[:, 2, 2], 1 / 3, atol=1e-12)


def test_plain_resistor_deck(tmp_path):
    simulate("sp_resistor.cir", tmp_path, RUNS)
    freq, z = sp.load(tmp_path)
    smm = sp.mixed_mode(z)
    with np.errstate(divide="ignore"):
        assert np.all(20 * np.log10(np.abs(smm[:, 0, 0])) < -40)
    np.testing.assert_allclose(z[:, 0, 0], 50.0, rtol=1e-8)
    np.testing.assert_allclose(smm[:, 1, 1], 1 / 3, atol=1e-8)


def test_coupled_resistor_deck_matches_nodal_analysis(tmp_path, capsys):
    simulate("sp_coupled.cir", tmp_path, RUNS)
    conductance = {(0, None): 1 / 50, (1, None): 1 / 100, (2, None): 1 / 150,
                   (0, 1): 1 / 30, (0, 2): 1 / 3e3, (1, 2): 1 / 10e3}
    y = np.zeros((3, 3))
    for (a, b), g in conductance.items():
        y[a, a] += g
        if b is not None:
            y[b, b] += g
            y[a, b] -= g
            y[b, a] -= g
    freq = spicedata.read(tmp_path / "sp1.txt")["frequency"]
    s11_db, k_min, delta_max = sp.measure(freq, constant_z(freq, np.linalg.inv(y)))

    assert spicedata.run(sp.main, [str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["s11_db", "k_min", "delta_max"]
    assert float(printed["s11_db"]) == pytest.approx(s11_db, abs=1e-4)
    assert float(printed["k_min"]) == pytest.approx(k_min, abs=1e-4)
    assert float(printed["delta_max"]) == pytest.approx(delta_max, abs=1e-4)
    assert 1 < k_min < 10 and delta_max > 0.05


# ROLLET K AND DELTA

def test_rollet_matched_attenuator():
    a = 0.5
    k, delta = sp.rollet(np.array([[[0, a], [a, 0]]], dtype=complex))
    assert k[0] == pytest.approx((1 + a ** 4) / (2 * a ** 2), abs=1e-12)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollet_with_reflections():
    # delta = (0.5)(-0.4) - (0.1)(2) = -0.4, so K = (1 - 0.25 - 0.16 + 0.16) / 0.4
    k, delta = sp.rollet(np.array([[[0.5, 0.1], [2.0, -0.4]]], dtype=complex))
    assert delta[0] == pytest.approx(0.4)
    assert k[0] == pytest.approx(1.875)


def test_rollet_unilateral_is_infinite():
    k, delta = sp.rollet(np.array([[[0.2, 0], [3.0, 0.1]]], dtype=complex))
    assert np.isinf(k[0])
    assert delta[0] == pytest.approx(0.02)


# WORST VALUES

def mixed_from_two_port(s11, s21):
    """A mixed-mode matrix with the given S11 and a matched, reciprocal S1d = Sd1."""
    smm = np.zeros((len(s11), 3, 3), dtype=complex)
    smm[:, 0, 0] = s11
    smm[:, 0, 1] = smm[:, 1, 0] = s21
    return smm


def figures_of(freq, smm):
    # undo the mixed-mode transform so that measure() sees an impedance matrix
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"),
                           s=smm[:, [1, 2, 0]][:, :, [1, 2, 0]], z0=[100.0, 25.0, 50.0])
    network.port_modes[:] = ["D", "C", "S"]
    network.gmm2se(p=1, z0_se=50.0)
    single_ended = network.s[:, [2, 0, 1]][:, :, [2, 0, 1]]
    return sp.measure(freq, skrf.network.s2z(single_ended, 50.0))


def test_round_trip_to_impedance():
    freq = stability_sweep()
    smm = mixed_from_two_port(np.full(len(freq), 0.1), np.full(len(freq), 0.5))
    s11_db, k_min, delta_max = figures_of(freq, smm)
    assert s11_db == pytest.approx(-20.0, abs=1e-9)
    assert k_min == pytest.approx((1 - 0.1 ** 2 + 0.25 ** 2) / (2 * 0.5 ** 2), abs=1e-9)
    assert delta_max == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.8, 0.7), (0.7, 0.8)])
def test_k_and_delta_worst_at_either_end(low, high):
    freq = stability_sweep()
    s21 = np.full(len(freq), 0.5)
    s21[[0, -1]] = [low, high]
    _, k_min, delta_max = figures_of(freq, mixed_from_two_port(np.zeros(len(freq)), s21))
    assert k_min == pytest.approx((1 + 0.8 ** 4) / (2 * 0.8 ** 2), abs=1e-9)
    assert delta_max == pytest.approx(0.64, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.3, 0.2), (0.2, 0.3)])
def test_s11_worst_at_either_band_edge(low, high):
    freq = stability_sweep()
    s11 = np.full(len(freq), 0.1)
    s11[np.isclose(freq, 48e6)] = low
    s11[np.isclose(freq, 864e6)] = high
    s11[np.isclose(freq, 10e6)] = 0.9
    s11_db, _, _ = figures_of(freq, mixed_from_two_port(s11, np.full(len(freq), 0.5)))
    assert s11_db == pytest.approx(20 * np.log10(0.3), abs=1e-9)


# SWEEP AND FILES

@pytest.mark.parametrize("start, stop", [(1e6, 5e9), (2e6, 10e9)])
def test_truncated_sweep_raises(start, stop):
    freq = np.geomspace(start, stop, 41)
    with pytest.raises(DataError, match="does not cover"):
        sp.measure(freq, constant_z(freq, np.diag([50, 100, 100])))


@pytest.fixture
def resistor_runs(tmp_path):
    simulate("sp_coupled.cir", tmp_path, RUNS)
    return tmp_path


@pytest.mark.parametrize("kind, message", [
    ("missing run", r"sp3\.txt: cannot read"),
    ("other frequencies", r"sp2\.txt: its frequencies differ"),
    ("truncated", "does not cover"),
    ("missing vector", r"no vector v\(out_n\)"),
])
def test_cli_bad_runs_print_no_figure(resistor_runs, capsys, kind, message):
    if kind == "missing run":
        (resistor_runs / "sp3.txt").unlink()
    elif kind == "other frequencies":
        data = spicedata.read(resistor_runs / "sp2.txt")
        data["frequency"] = data["frequency"] * 1.01
        spicedata.write(resistor_runs / "sp2.txt", data)
    elif kind == "truncated":
        for name in RUNS:
            path = resistor_runs / name
            path.write_text("\n".join(path.read_text().splitlines()[:60]) + "\n")
    elif kind == "missing vector":
        data = spicedata.read(resistor_runs / "sp1.txt")
        del data["v(out_n)"]
        spicedata.write(resistor_runs / "sp1.txt", data)
    assert spicedata.run(sp.main, [str(resistor_runs)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_module_entry(resistor_runs):
    command = [sys.executable, "-m", "balunlna.sp", str(resistor_runs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 3

    (resistor_runs / "sp1.txt").write_text(" frequency\n 1.0e+06 x\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
