import argparse
import sys

import numpy as np

from balunlna import ac, spicedata
from balunlna.spicedata import DataError

POINTS_PER_PERIOD = 64


def tone_amplitude(grid, values, f0):
    """Amplitude of the f0 component from a least-squares fit of sin, cos and an offset."""
    phase = 2 * np.pi * f0 * grid
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(grid)))
    (a, b, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return np.hypot(a, b)


def tone_gain_db(t, vin, vdiff, f0, cycles):
    """Gain at f0 from vin to vdiff over the last whole periods of the run."""
    t, (vin, vdiff) = spicedata.sweep(t, vin=vin, vdiff=vdiff)
    if np.iscomplexobj(vin) or np.iscomplexobj(vdiff):
        raise DataError("transient waveforms must be real")
    if not (f0 > 0) or int(cycles) != cycles or cycles < 1:
        raise DataError("f0 must be positive and cycles a positive whole number")
    period = 1.0 / f0
    start = t[-1] - cycles * period
    if t[0] > start + 1e-6 * period:
        held = (t[-1] - t[0]) / period
        raise DataError(f"the run holds {held:.2f} periods of {f0:g} Hz, fewer than the {cycles} asked for")

    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    largest_step = np.diff(t[first:]).max()
    if largest_step > period / 4:
        raise DataError(f"the time step reaches {largest_step:.3g} s, too coarse for a {f0:g} Hz tone")

    count = int(cycles) * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples_in = np.interp(grid, t, vin)
    amplitude_in = tone_amplitude(grid - start, samples_in, f0)
    amplitude_out = tone_amplitude(grid - start, np.interp(grid, t, vdiff), f0)
    if amplitude_in <= 1e-9 * np.abs(samples_in).max():
        raise DataError(f"the input holds no tone at {f0:g} Hz")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(amplitude_out / amplitude_in))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.tran",
                                     description="Transient gain of a tone from a tran wrdata file.")
    parser.add_argument("file", help="wrdata file with time and the three vectors")
    parser.add_argument("--f0", type=float, default=400e6, help="tone frequency in Hz (default 400e6)")
    parser.add_argument("--cycles", type=int, default=20, help="whole periods fitted at the end (default 20)")
    ac.add_vector_options(parser)
    args = parser.parse_args(argv)

    t, vin, vp, vn = spicedata.load(args.file, "time", [args.vin, args.vp, args.vn], complex_values=False)
    return {"gain_db": tone_gain_db(t, vin, vp - vn, args.f0, args.cycles)}


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
