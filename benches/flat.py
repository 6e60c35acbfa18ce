"""Largest in-band distance of the gain at this corner from the typical gain, both simulated here."""
import os
import sys
from pathlib import Path

import numpy as np

from bench_deck import ROOT, body, corner_header, netlist, simulate, typical_header

sys.path.insert(0, str(ROOT))
from balunlna import flat, spicedata  # noqa: E402

BAND = (48e6, 864e6)


def gain(path):
    data = spicedata.read(path)
    return data["frequency"], 20 * np.log10(np.abs((data["v(out_p)"] - data["v(out_n)"]) / data["v(rf_in)"]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulate("corner", corner_header() + netlist() + body("ac.sp", **{"wrdata ac.txt": "wrdata corner.txt"}), folder)
    simulate("typical", typical_header() + netlist() + body("ac.sp", **{"wrdata ac.txt": "wrdata typical.txt"}), folder)
    freq, corner = gain(folder / "corner.txt")
    ref_freq, typical = gain(folder / "typical.txt")
    print(f"gain_dev_db = {flat.gain_deviation(freq, corner, ref_freq, typical, BAND):.4f}")


if __name__ == "__main__":
    main()
