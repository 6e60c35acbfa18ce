import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import noise, sp, spicedata
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CORNERS = ["tt", "ss_hot"]
SAMPLES = 2
NF_FACTOR = 2.0   # 3.01 dB
Z_IN = 100.0      # S11 of 1/3 against 50 ohm


def write_run(run):
    """Two corners with flat curves: gain 20 log10(6), the NF factor above and S11 from Z_IN."""
    freq = np.geomspace(40e6, 1e9, 41)
    ones = np.ones(len(freq), dtype=complex)
    wide = np.geomspace(1e6, 10e9, 81)
    inoise = np.sqrt(NF_FACTOR * 4 * noise.BOLTZMANN * 290 * 50) * np.ones(len(freq))
    voltages = np.array([Z_IN, 200.0, 200.0])

    for corner in CORNERS:
        folders = [f"{corner}_sample_{number}" for number in range(1, SAMPLES + 1)]
        for folder in [corner] + folders:
            (run / "ac" / folder).mkdir(parents=True)
            spicedata.write(run / "ac" / folder / "ac.txt",
                            {"frequency": freq, "v(rf_in)": ones, "v(out_p)": 3 * ones, "v(out_n)": -3 * ones})

        (run / "noise" / corner).mkdir(parents=True)
        spicedata.write(run / "noise" / corner / "noise.txt", {"frequency": freq, "inoise_spectrum": inoise})

        (run / "sp" / corner).mkdir(parents=True)
        for port in range(3):
            vectors = {"frequency": wide}
            for name, voltage in zip(sp.PORTS, np.eye(3)[port] * voltages):
                vectors[name] = voltage * np.ones(len(wide), dtype=complex)
            spicedata.write(run / "sp" / corner / f"sp{port + 1}.txt", vectors)


@pytest.fixture
def signoff():
    return plots.read_signoff()._replace(corners=CORNERS, samples=SAMPLES)


def test_figures_of_synthetic_run(tmp_path, signoff):
    write_run(tmp_path / "run")
    worst = plots.plot_gain_nf_s11(tmp_path / "run", tmp_path / "gain.png", signoff)
    spreads = plots.plot_balance_hist(tmp_path / "run", tmp_path / "balance.png", signoff)

    for corner in CORNERS:
        assert worst[corner]["gain_db"] == pytest.approx(20 * np.log10(6), abs=1e-6)
        assert worst[corner]["nf_db"] == pytest.approx(10 * np.log10(NF_FACTOR), abs=1e-6)
        assert worst[corner]["s11_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)
        assert spreads[corner] == pytest.approx((0, 0), abs=1e-9)
    assert (tmp_path / "gain.png").stat().st_size > 1000
    assert (tmp_path / "balance.png").stat().st_size > 1000


@pytest.mark.parametrize("missing, function", [("noise/ss_hot", "plot_gain_nf_s11"),
                                               ("ac/ss_hot_sample_2", "plot_balance_hist")])
def test_missing_corner_fails(tmp_path, signoff, missing, function):
    write_run(tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / missing)
    with pytest.raises(DataError, match=missing.split("/")[1]):
        getattr(plots, function)(tmp_path / "run", tmp_path / "out.png", signoff)
