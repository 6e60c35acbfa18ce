import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from balunlna import spicedata
from balunlna.spicedata import DataError

CASES = Path(__file__).parent / "cases"


def simulate(deck, folder, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?im)^\s*error", log), log
    for name in outputs:
        assert (folder / name).is_file(), log


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    simulate("rc.cir", folder, ["rc_ac.txt", "rc_tran.txt", "rc_noise.txt", "rc_dc.txt"])
    return folder


# NGSPICE FILES

def test_ac_vectors_are_complex(rc_run):
    data = spicedata.read(rc_run / "rc_ac.txt")
    assert list(data) == ["frequency", "v(in)", "v(out)"]
    freq = data["frequency"]
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-7)
    np.testing.assert_allclose(data["v(in)"], 1.0)


def test_tran_vectors_are_real(rc_run):
    data = spicedata.read(rc_run / "rc_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert not any(np.iscomplexobj(values) for values in data.values())
    np.testing.assert_allclose(data["v(in)"], np.sin(2 * np.pi * 1e6 * data["time"]), atol=1e-6)


def test_dc_sweep_vectors(rc_run):
    data = spicedata.read(rc_run / "rc_dc.txt")
    assert list(data) == ["v-sweep", "v(out)"]
    np.testing.assert_allclose(data["v(out)"], data["v-sweep"], atol=1e-9)
    np.testing.assert_allclose(data["v-sweep"], [-1, -0.5, 0, 0.5, 1])


def test_noise_plot_vectors(rc_run):
    data = spicedata.read(rc_run / "rc_noise.txt")
    assert list(data) == ["frequency", "onoise_spectrum", "inoise_spectrum"]
    thermal = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    np.testing.assert_allclose(data["inoise_spectrum"], thermal, rtol=1e-6)


def test_write_follows_ngspice_layout(rc_run, tmp_path):
    original = spicedata.read(rc_run / "rc_ac.txt")
    copy = tmp_path / "copy.txt"
    spicedata.write(copy, original)
    ngspice_lines = (rc_run / "rc_ac.txt").read_text().splitlines()
    written_lines = copy.read_text().splitlines()
    assert written_lines[0].split() == ngspice_lines[0].split()
    assert [line.split() for line in written_lines[1:]] == [line.split() for line in ngspice_lines[1:]]


# BAD FILES

HEADER = " frequency v(a) v(a)\n"
GOOD_ROW = " 1.0e+06 1.0e+00 0.0e+00\n"

BAD_FILES = [
    ("", "empty file"),
    (HEADER, "no data rows"),
    (" 1.0e+06 1.0e+00 0.0e+00\n" + GOOD_ROW, "not frequency or time"),
    (" frequency v(a) v(a) frequency v(b) v(b)\n", "wr_singlescale"),
    (" frequency v(a) v(b) v(a)\n" + " 1 2 3 4\n", "appears twice"),
    (HEADER + GOOD_ROW + " 2.0e+06 1.0e+00\n", "line 3: 2 values under 3 names"),
    (HEADER + GOOD_ROW + " 2.0e+06 1.0e+00 x.5\n", "'x.5' under v(a) is not a number"),
    (HEADER + GOOD_ROW + " 2.0e+06 nan 0.0e+00\n", "'nan' under v(a) is not finite"),
    (HEADER + GOOD_ROW + " 2.0e+06 -inf 0.0e+00\n", "is not finite"),
    (HEADER + GOOD_ROW + " 2.0e+06 1e999 0.0e+00\n", "line 3: a value overflows"),
    (HEADER + GOOD_ROW + " 1.0e+06 1.0e+00 0.0e+00\n", "line 3: the frequency scale does not increase"),
    (HEADER + GOOD_ROW + " 1_0e+06 1.0e+00 0.0e+00\n", "not a number"),
]


@pytest.mark.parametrize("text, message", BAD_FILES)
def test_bad_file_is_refused(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=re.escape(message)):
        spicedata.read(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        spicedata.read(tmp_path / "absent.txt")


def test_load_checks_scale_names_and_kind(tmp_path):
    path = tmp_path / "ac.txt"
    spicedata.write(path, {"frequency": [1.0, 2.0], "v(a)": [1 + 1j, 2 + 0j], "mag": [1.0, 2.0]})
    freq, a = spicedata.load(path, "frequency", ["V(A)"], complex_values=True)
    np.testing.assert_array_equal(a, [1 + 1j, 2 + 0j])
    with pytest.raises(DataError, match="the scale is frequency, not time"):
        spicedata.load(path, "time", ["v(a)"], complex_values=True)
    with pytest.raises(DataError, match=r"no vector v\(b\)"):
        spicedata.load(path, "frequency", ["v(b)"], complex_values=True)
    with pytest.raises(DataError, match="mag is not a complex AC vector"):
        spicedata.load(path, "frequency", ["mag"], complex_values=True)
    with pytest.raises(DataError, match=r"v\(a\) is not a real vector"):
        spicedata.load(path, "frequency", ["v(a)"], complex_values=False)


# SWEEP HELPERS

def test_band_edges_are_interpolated_in_log_frequency():
    freq = np.array([10.0, 100.0, 1000.0])
    curve = np.log10(freq) + 1j * np.log10(freq)
    points, values = spicedata.over_band(freq, (20.0, 500.0), curve)
    np.testing.assert_allclose(points, [20.0, 100.0, 500.0])
    np.testing.assert_allclose(values, np.log10(points) * (1 + 1j))


def test_cover_tolerance():
    spicedata.check_cover(np.array([48.04e6, 864e6]), (48e6, 864e6))
    with pytest.raises(DataError, match="does not cover"):
        spicedata.check_cover(np.array([48.1e6, 864e6]), (48e6, 864e6))
    with pytest.raises(DataError, match="does not cover"):
        spicedata.check_cover(np.array([48e6, 863e6]), (48e6, 864e6))
