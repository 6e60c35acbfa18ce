"""Largest in-band distance of the gain at this corner from the typical gain, both simulated here."""
import os
import sys
from pathlib import Path

from bench_deck import ROOT, body, corner_header, netlist, simulate, typical_header

sys.path.insert(0, str(ROOT))
from balunlna import flat, spicedata  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulate("corner", corner_header() + netlist() + body("ac.sp", **{"wrdata ac.txt": "wrdata corner.txt"}), folder)
    simulate("typical", typical_header() + netlist() + body("ac.sp", **{"wrdata ac.txt": "wrdata typical.txt"}), folder)
    return spicedata.run(flat.main, [str(folder / "corner.txt"), str(folder / "typical.txt")])


if __name__ == "__main__":
    sys.exit(main())
