import argparse
import sys

import numpy as np

from balunlna import spicedata
from balunlna.spicedata import DataError

SETTLE_BAND = 0.02   # of |final|
FINAL_SHARE = 0.05   # end of a window that sets the final value
OFF_SHARE = 0.20     # end of the EN-low window that sets the off current


def window_mean(t, x, start, stop):
    """Time-weighted mean of x over [start, stop], linear between samples."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return float(np.trapezoid(values, times) / (stop - start))


def final_value(t, x, t0, t1):
    return window_mean(t, x, t1 - FINAL_SHARE * (t1 - t0), t1)


def check_window(t, t0, t1):
    if not t0 < t1:
        raise DataError(f"the window {t0:g} to {t1:g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise DataError(f"the window {t0:g} to {t1:g} s is not inside the run, {t[0]:g} to {t[-1]:g} s")


def settle_time(t, x, t0, t1):
    """Time after t0 from which x stays within 2% of its final value in [t0, t1), or 0 if it never leaves."""
    t, (x,) = spicedata.sweep(t, x=x)
    check_window(t, t0, t1)
    return settle_to(t, x, final_value(t, x, t0, t1), t0, t1)


def settle_to(t, x, final, t0, t1):
    """Time after t0 from which x stays within 2% of final in [t0, t1): 0 if it never leaves, t1 - t0 if it is
    still outside at t1."""
    t, (x,) = spicedata.sweep(t, x=x)
    if np.iscomplexobj(x):
        raise DataError("currents must be real")
    check_window(t, t0, t1)
    limit = SETTLE_BAND * abs(final)

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    outside = np.flatnonzero(np.abs(values - final) > limit)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        return float(t1 - t0)

    # interpolate where the last excursion re-enters the band
    before, after = values[last], values[last + 1]
    edge = final + np.sign(before - final) * limit
    fraction = (before - edge) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t0)


def measure(t, currents, supply, ramp_end, en_low, en_high):
    """Start-up figures from current waveforms in A, with currents a dict by name."""
    t, arrays = spicedata.sweep(t, supply=supply, **currents)
    supply, currents = arrays[0], dict(zip(currents, arrays[1:]))
    t_end = t[-1]
    if not t[0] <= ramp_end < en_low < en_high < t_end:
        raise DataError(f"the times must run start {t[0]:g} <= ramp end {ramp_end:g} < EN low {en_low:g} "
                        f"< EN high {en_high:g} < end {t_end:g} s")

    settle, restart = 0.0, 0.0
    for name, x in currents.items():
        settle = max(settle, settle_time(t, x, ramp_end, en_low), settle_time(t, x, en_high, t_end))
        after_ramp = final_value(t, x, ramp_end, en_low)
        after_enable = final_value(t, x, en_high, t_end)
        # A current that never rose has no value to return to, so it counts as a full miss.
        if after_ramp <= 0:
            restart = 100.0
        else:
            restart = max(restart, abs(after_enable - after_ramp) / after_ramp * 100)

    on_supply = final_value(t, supply, ramp_end, en_low)
    off_supply = window_mean(t, supply, en_high - OFF_SHARE * (en_high - en_low), en_high)
    return {"settle_us": settle * 1e6,
            "restart_err_pct": restart,
            "off_supply_ua": off_supply * 1e6,
            "on_supply_ma": on_supply * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.startup",
                                     description="Bias settling after the supply ramp and after EN rises.")
    parser.add_argument("file", help="tran wrdata file with time and the currents in A")
    parser.add_argument("--ramp-end", type=float, required=True, help="time the supply ramp ends (s)")
    parser.add_argument("--en-low", type=float, required=True, help="time EN falls (s)")
    parser.add_argument("--en-high", type=float, required=True, help="time EN rises (s)")
    parser.add_argument("--currents", required=True, help="comma-separated current vectors, e.g. i_cg,i_cs")
    parser.add_argument("--supply", required=True, help="supply current vector, e.g. idd")
    args = parser.parse_args(argv)

    t, currents, supply = load_currents(args.file, args.currents, args.supply)
    return measure(t, currents, supply, args.ramp_end, args.en_low, args.en_high)


def load_currents(path, currents, supply):
    """Time, the comma-separated current vectors as a dict by name, and the supply vector of a tran file."""
    names = [name.strip() for name in currents.split(",") if name.strip()]
    if not names:
        raise DataError("--currents names no vector")
    t, *waveforms = spicedata.load(path, "time", names + [supply], complex_values=False)
    return t, dict(zip(names, waveforms[:-1])), waveforms[-1]


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
