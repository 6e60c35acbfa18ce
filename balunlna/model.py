import math

import numpy as np

from balunlna import tran
from balunlna.spicedata import DataError

SOURCE_OHM = 50.0


# TRANSFER CURVE

def taylor_coefficients(v, i, order=5):
    """First-, second- and third-order coefficients of i(v) about v = 0, from a least-squares polynomial.

    The fit goes to fifth order so that the higher terms of a wide sweep do not leak into the lower.
    """
    v, i = np.asarray(v, float), np.asarray(i, float)
    if v.shape != i.shape or v.size < 4 * order:
        raise DataError("transfer curve: too few points or unequal vectors")
    span = np.ptp(v)
    if not span > 0 or not np.all(np.isfinite(i)):
        raise DataError("transfer curve: no sweep or non-finite current")
    coefficients = np.polynomial.polynomial.polyfit(v, i, order)
    return float(coefficients[1]), float(coefficients[2]), float(coefficients[3])


def surface_coefficients(u, w, i, order=5):
    """Coefficients c[j, k] of u^j w^k in a least-squares polynomial i(u, w) about u = w = 0, up to total order order."""
    u, w, i = (np.asarray(vector, float) for vector in (u, w, i))
    terms = [(j, k) for j in range(order + 1) for k in range(order + 1 - j)]
    if not u.shape == w.shape == i.shape or u.size < 4 * len(terms):
        raise DataError("transfer surface: too few points or unequal vectors")
    if not (np.ptp(u) > 0 and np.ptp(w) > 0) or not np.all(np.isfinite(i)):
        raise DataError("transfer surface: no sweep in one direction or non-finite current")
    basis = np.stack([u ** j * w ** k for j, k in terms], axis=1)
    coefficients = np.linalg.lstsq(basis, i, rcond=None)[0]
    return {term: float(value) for term, value in zip(terms, coefficients)}


# OUTPUT KNEE

def knee_voltage(out, inner, slope=0.5):
    """Output level at which the cascode leaves saturation, from a DC sweep of its drain at a fixed current.

    Swept down from the top, the cascode's source (inner) stays put while it is saturated and follows
    the drain once it is not. The knee is where d(inner)/d(out) first reaches slope, linear between points.
    """
    out, inner = np.asarray(out, float), np.asarray(inner, float)
    if out.shape != inner.shape or out.size < 8 or np.any(np.diff(out) <= 0) or not np.all(np.isfinite(inner)):
        raise DataError("knee: need a rising sweep with one finite level each")
    follow = np.diff(inner) / np.diff(out)
    middle = 0.5 * (out[1:] + out[:-1])
    if follow[-1] >= slope:
        raise DataError(f"knee: the cascode is not saturated at the top of the sweep ({out[-1]:.3g} V)")
    below = np.flatnonzero(follow >= slope)
    if not below.size:
        raise DataError(f"knee: the cascode stays saturated down to {out[0]:.3g} V")
    step = below[-1]
    share = (slope - follow[step]) / (follow[step + 1] - follow[step])
    return float(middle[step] + share * (middle[step + 1] - middle[step]))


# PATH LAG

def lag_seconds(transfer, freq):
    """Time constant of the single pole that gives a complex transfer its phase at freq."""
    phase = math.atan2(-transfer.imag, transfer.real)
    if not -math.pi / 2 < phase < math.pi / 2:
        raise DataError(f"path phase {math.degrees(phase):.1f} deg at {freq:.3g} Hz is beyond one pole")
    return max(math.tan(phase), 0.0) / (2 * math.pi * freq)


def lagged_gain(transfer, tau, freq):
    """Low-frequency transconductance that, behind the lag tau, meets |transfer| at freq."""
    return abs(transfer) * math.hypot(1.0, 2 * math.pi * freq * tau)


# NORTON NOISE

def norton_density(voltage_density, impedance):
    """Current noise density (A^2/Hz) behind an output impedance, from its open-circuit voltage density (V/sqrt(Hz))."""
    if not (voltage_density >= 0 and abs(impedance) > 0):
        raise DataError("noise: negative density or zero impedance")
    return float(voltage_density ** 2 / abs(impedance) ** 2)


# TWO-TONE TEST

def tone_amplitude(time, wave, freq, window):
    """Amplitude of one tone over the last window seconds of a transient.

    The window must hold a whole number of periods of every tone present, or the others leak in.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 16 or np.any(np.diff(time) <= 0):
        raise DataError("tone: time must rise and match the wave")
    if time[-1] - time[0] < window * (1 - 1e-6):
        raise DataError(f"tone: the record is shorter than the {window:.4g} s window")
    periods = round(window * freq)
    if periods < 1 or abs(window * freq - periods) > 1e-6:
        raise DataError(f"tone: {freq:.4g} Hz has no whole number of periods in {window:.4g} s")
    grid = np.linspace(time[-1] - window, time[-1], tran.POINTS_PER_PERIOD * periods, endpoint=False)
    return float(tran.tone_amplitude(grid, np.interp(grid, time, wave), freq))


def available_dbm(amplitude, source_ohm=SOURCE_OHM):
    """Available power of a tone whose open-circuit amplitude is given, behind source_ohm."""
    return 10 * math.log10(amplitude ** 2 / (8 * source_ohm) / 1e-3)


def source_amplitude(dbm, source_ohm=SOURCE_OHM):
    """Open-circuit amplitude of a tone of the given available power behind source_ohm."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def intercept_dbm(input_dbm, fundamental_db, third_db, one_tolerance=0.1, three_tolerance=0.3):
    """Input intercept of the slope-1 and slope-3 lines through the tone and IM3 levels.

    The levels may be in any common reference. The measured slopes must be within the tolerances of
    1 and 3, or the levels are not in the small-signal range and the intercept is refused.
    """
    x = np.asarray(input_dbm, float)
    fundamental, third = np.asarray(fundamental_db, float), np.asarray(third_db, float)
    if x.size < 2 or not (x.shape == fundamental.shape == third.shape) or np.ptp(x) <= 0:
        raise DataError("intercept: need two or more input levels with one tone and IM3 level each")
    slope_one = np.polyfit(x, fundamental, 1)[0]
    slope_three = np.polyfit(x, third, 1)[0]
    if abs(slope_one - 1) > one_tolerance or abs(slope_three - 3) > three_tolerance:
        raise DataError(f"intercept: slopes {slope_one:.2f} and {slope_three:.2f}, not 1 and 3")
    line_one = np.mean(fundamental - x)
    line_three = np.mean(third - 3 * x)
    return float((line_one - line_three) / 2), float(slope_one), float(slope_three)


# COMPRESSION

def compression_dbm(input_dbm, gain_db, drop_db=1.0):
    """Input level at which the gain first falls drop_db below its value at the lowest level, linear between levels."""
    x, gain = np.asarray(input_dbm, float), np.asarray(gain_db, float)
    if x.size < 2 or x.shape != gain.shape or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(gain)):
        raise DataError("compression: need rising input levels with one finite gain each")
    fall = gain[0] - gain
    beyond = np.flatnonzero(fall >= drop_db)
    if not beyond.size:
        raise DataError(f"compression: the gain has not fallen {drop_db:g} dB by {x[-1]:g} dBm")
    step = beyond[0]
    share = (drop_db - fall[step - 1]) / (fall[step] - fall[step - 1])
    return float(x[step - 1] + share * (x[step] - x[step - 1]))


# MODEL CARD

def card(name, parameters):
    """An ngspice .model line of the balun_lna module."""
    words = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} balun_lna {words}"
