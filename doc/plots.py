"""Generates the datasheet PNGs in doc/ from `signoff run signoff/balun_lna.toml`: python doc/plots.py [RUN_FOLDER]."""
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from balunlna import ac, noise, sp, spicedata  # noqa: E402
from balunlna.spicedata import DataError  # noqa: E402

RUN = ROOT / "build" / "signoff" / "balun_lna" / "spec"
LIMITS = ROOT / "signoff" / "balun_lna.limits.toml"
SOURCE = "extracted core, signoff run of balun_lna"
SPAN_MHZ = (40, 1000)   # the sweep of the ac and noise benches
DPI = 80


# CORNERS AND LIMITS

class Signoff(NamedTuple):
    corners: list    # corner names, in the order of the limits file
    samples: int     # mismatch samples per corner
    limits: dict     # spec name to its min or max


def read_signoff(path=LIMITS):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = {row["name"]: row for row in config["spec"]}
    limits = {name: rows[name].get("min", rows[name].get("max"))
              for name in ("gain", "nf", "s11", "imbalance", "phase")}
    return Signoff(corners=[corner["name"] for corner in config["corner"]],
                   samples=rows["imbalance"]["samples"],
                   limits=limits)


# RUN FOLDER

def bench_folder(run, bench, corner, files):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder}: missing, so the {bench} bench has no {corner} result in this run "
                        "(rerun signoff run signoff/balun_lna.toml)")
    for name in files:
        if not (folder / name).is_file():
            raise DataError(f"{folder / name}: missing from the {bench} bench at {corner}")
    return folder


def corner_curves(run, corner):
    """Gain, NF and S11 curves of one corner with the worst in-band figures of the bench modules."""
    folder = bench_folder(run, "ac", corner, ["ac.txt"])
    freq, vin, vp, vn = ac.load(folder / "ac.txt")
    gain = (freq, ac.gain_curve_db(vin, vp, vn))
    gain_db = ac.measure(freq, vin, vp, vn).gain_db

    folder = bench_folder(run, "noise", corner, ["noise.txt"])
    freq, inoise = spicedata.load(folder / "noise.txt", "frequency", ["inoise_spectrum"], complex_values=False)
    nf = (freq, noise.nf_curve_db(inoise))
    nf_db = noise.nf_db(freq, inoise)

    folder = bench_folder(run, "sp", corner, ["sp1.txt", "sp2.txt", "sp3.txt"])
    freq, z = sp.load(folder)
    s11 = (freq, 20 * np.log10(np.abs(sp.mixed_mode(z)[:, 0, 0])))
    s11_db = sp.measure(freq, z)[0]

    return {"gain": gain, "nf": nf, "s11": s11,
            "worst": {"gain_db": gain_db, "nf_db": nf_db, "s11_db": s11_db}}


def balance(run, corner, samples):
    """Imbalance (dB) and phase error (deg), largest in band, of every mismatch sample of one corner."""
    figures = []
    for number in range(1, samples + 1):
        folder = bench_folder(run, "ac", f"{corner}_sample_{number}", ["ac.txt"])
        figures.append(ac.measure(*ac.load(folder / "ac.txt")))
    return (np.array([figure.imbalance_db for figure in figures]),
            np.array([figure.phase_err_deg for figure in figures]))


# FIGURES

def plot_gain_nf_s11(run, png, signoff):
    curves = {corner: corner_curves(run, corner) for corner in signoff.corners}

    figure, panels = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    rows = (("gain", "differential gain (dB)"), ("nf", "NF (dB)"), ("s11", "S11 (dB)"))
    for axes, (name, label) in zip(panels, rows):
        for corner, curve in curves.items():
            freq, values = curve[name]
            axes.semilogx(freq / 1e6, values, linewidth=1, label=corner)
        axes.axhline(signoff.limits[name], color="grey", linewidth=0.8)
        axes.axvspan(*(edge / 1e6 for edge in ac.BAND), color="0.93")
        axes.grid(True, which="both", linewidth=0.3)
        axes.set_ylabel(label)
    panels[0].legend(fontsize=7, ncol=len(curves), loc="lower center")
    panels[-1].set_xlim(*SPAN_MHZ)
    panels[-1].set_xlabel("frequency (MHz)")
    figure.suptitle(f"balun_lna at {len(curves)} corners, {SOURCE}, ac, noise and sp benches", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return {corner: curve["worst"] for corner, curve in curves.items()}


def plot_balance_hist(run, png, signoff):
    spreads = {corner: balance(run, corner, signoff.samples) for corner in signoff.corners}

    figure, panels = plt.subplots(1, 2, figsize=(7, 3.4))
    columns = (("imbalance", "imbalance, largest in band (dB)"),
               ("phase", "phase error, largest in band (deg)"))
    for index, (axes, (name, label)) in enumerate(zip(panels, columns)):
        values = [spread[index] for spread in spreads.values()]
        top = max(signoff.limits[name], max(value.max() for value in values)) * 1.05
        axes.hist(values, bins=np.linspace(0, top, 21), stacked=True, label=list(spreads))
        axes.axvline(signoff.limits[name], color="grey", linewidth=0.8)
        axes.set_xlabel(label)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("samples")
    panels[1].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"balun_lna, {signoff.samples} mismatch samples per corner, {SOURCE}, ac bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return {corner: (float(spread[0].max()), float(spread[1].max())) for corner, spread in spreads.items()}


def main(argv):
    run = Path(argv[0]) if argv else RUN
    signoff = read_signoff()
    try:
        worst = plot_gain_nf_s11(run, ROOT / "doc" / "gain_nf_s11.png", signoff)
        spreads = plot_balance_hist(run, ROOT / "doc" / "balance_hist.png", signoff)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<8} {'gain_db':>8} {'nf_db':>8} {'s11_db':>8} {'imbalance_db':>13} {'phase_err_deg':>14}")
    for corner in signoff.corners:
        figures = worst[corner]
        imbalance, phase = spreads[corner]
        print(f"{corner:<8} {figures['gain_db']:8.3f} {figures['nf_db']:8.3f} {figures['s11_db']:8.3f} "
              f"{imbalance:13.3f} {phase:14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
