import argparse
import os
import sys

import numpy as np
import skrf

from balunlna import spicedata
from balunlna.spicedata import DataError

BAND = (48e6, 864e6)
STABILITY_BAND = (1e6, 10e9)
PORTS = ("v(rf_in)", "v(out_p)", "v(out_n)")


# MIXED-MODE S-PARAMETERS

def z_from_injection(v1, v2, v3):
    """3x3 impedance matrix per frequency. Run j injected 1 A into port j, and vj holds its three port voltages."""
    runs = [np.asarray(v, dtype=complex) for v in (v1, v2, v3)]
    for number, run in enumerate(runs, 1):
        if run.ndim != 2 or run.shape[0] != 3:
            raise DataError(f"run {number} must hold three port voltages, shape (3, points), not {run.shape}")
    if len({run.shape for run in runs}) != 1:
        raise DataError("the three injection runs have different lengths")
    return np.stack(runs, axis=-1).transpose(1, 0, 2)


def mixed_mode(z, z0=50.0):
    """Mixed-mode S, ordered RF_IN single-ended (z0), OUT_P - OUT_N differential (2 z0) and common mode (z0 / 2)."""
    z = np.asarray(z, dtype=complex)
    if z.ndim != 3 or z.shape[1:] != (3, 3):
        raise DataError(f"z must have shape (points, 3, 3), not {z.shape}")

    # se2gmm pairs the first two ports and keeps the last single-ended
    order = [1, 2, 0]
    z = z[:, order][:, :, order]

    # the transform needs a frequency axis but does not depend on it
    frequency = skrf.Frequency.from_f(np.arange(1, len(z) + 1), unit="Hz")
    network = skrf.Network(frequency=frequency, s=skrf.network.z2s(z, z0), z0=z0)
    network.se2gmm(p=1, z0_mm=np.array([2 * z0, z0 / 2]))

    back = [2, 0, 1]
    return network.s[:, back][:, :, back]


def two_port(smm):
    """[[S11, S1d], [Sd1, Sdd]] of a mixed-mode matrix from mixed_mode."""
    return np.asarray(smm)[:, :2, :2]


def rollet(s2):
    """Rollet K and |delta| of a two-port. K is infinite where S12 S21 is zero."""
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


# FIGURES

def measure(freq, z, z0=50.0, band=BAND, stability_band=STABILITY_BAND):
    """Largest |S11| in band (dB), least K and largest |delta| over the stability band."""
    freq, (z,) = spicedata.sweep(freq, z=z)
    spicedata.check_cover(freq, band)
    spicedata.check_cover(freq, stability_band)
    smm = mixed_mode(z, z0)

    _, in_band = spicedata.over_band(freq, band, smm)
    with np.errstate(divide="ignore"):
        s11_db = 20 * np.log10(np.abs(in_band[:, 0, 0]).max())

    _, wide = spicedata.over_band(freq, stability_band, smm)
    k, delta = rollet(two_port(wide))
    return float(s11_db), float(k.min()), float(delta.max())


def load(folder):
    runs, freq = [], None
    for number in (1, 2, 3):
        path = os.path.join(folder, f"sp{number}.txt")
        scale, *voltages = spicedata.load(path, "frequency", PORTS, complex_values=True)
        if freq is None:
            freq = scale
        elif scale.shape != freq.shape or not np.allclose(scale, freq, rtol=1e-9, atol=0):
            raise DataError(f"{path}: its frequencies differ from those of sp1.txt")
        runs.append(np.array(voltages))
    return freq, z_from_injection(*runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.sp",
                                     description="S11, Rollet K and |delta| from three current-injection AC runs.")
    parser.add_argument("folder", help="folder with sp1.txt, sp2.txt and sp3.txt (1 A into RF_IN, OUT_P, OUT_N)")
    args = parser.parse_args(argv)

    s11_db, k_min, delta_max = measure(*load(args.folder))
    return {"s11_db": s11_db, "k_min": k_min, "delta_max": delta_max}


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
