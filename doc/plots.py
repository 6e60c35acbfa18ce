"""Plots for the README from a signoff run's typical-corner benches: python doc/plots.py [RUN_FOLDER]."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from balunlna import ac, noise, spicedata  # noqa: E402


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/balun_lna/spec")
    ac_data = spicedata.read(run / "ac/tt/ac.txt")
    spectrum = spicedata.read(run / "noise/tt/noise.txt")
    freq = ac_data["frequency"] / 1e6
    vin = ac_data["v(rf_in)"]
    gain_p = 20 * np.log10(np.abs(ac_data["v(out_p)"] / vin))
    gain_n = 20 * np.log10(np.abs(ac_data["v(out_n)"] / vin))
    gain = ac.gain_curve_db(vin, ac_data["v(out_p)"], ac_data["v(out_n)"])
    nf = 10 * np.log10(spectrum["inoise_spectrum"].real ** 2 / (4 * noise.BOLTZMANN * 290 * 50))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.semilogx(freq, gain, label="differential")
    top.semilogx(freq, gain_p, "--", label="OUT_P")
    top.semilogx(freq, gain_n, ":", label="OUT_N")
    top.axhline(13, color="grey", linewidth=0.8)
    top.set_ylabel("gain from RF_IN (dB)")
    top.legend(loc="center left", fontsize=8)
    bottom.semilogx(spectrum["frequency"] / 1e6, nf)
    bottom.axhline(5.5, color="grey", linewidth=0.8)
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlabel("frequency (MHz)")
    for axes in (top, bottom):
        axes.axvspan(48, 864, color="0.93")
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle("balun_lna at tt, schematic (signoff run, ac and noise benches)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / "tt_gain_nf.png", dpi=80)


if __name__ == "__main__":
    main()
