import argparse
import sys

import numpy as np

from balunlna import spicedata
from balunlna.spicedata import DataError
from balunlna.startup import final_value, load_currents, settle_to

FULL_SHARE = 0.999   # of the full supply, above which the supply counts as up


def interruptions(t, supply):
    """(end of the first ramp, [(fall, return), ...]) from the supply voltage; fall is the last time at full
    supply before a dip and return the first time at full supply after it."""
    t, (supply,) = spicedata.sweep(t, supply=supply)
    full = float(np.max(supply))
    if full <= 0:
        raise DataError("the supply never rises above 0 V")
    up = supply >= FULL_SHARE * full
    ramp_end = t[np.argmax(up)]
    falls = np.flatnonzero(up[:-1] & ~up[1:])
    backs = np.flatnonzero(~up[:-1] & up[1:]) + 1
    backs = backs[t[backs] > ramp_end]
    if len(backs) < len(falls):
        raise DataError(f"the run ends {t[-1] - t[falls[-1]]:g} s into a supply interruption")
    return ramp_end, [(t[fall], t[back]) for fall, back in zip(falls, backs)]


def measure(t, currents, supply, count, hold):
    """Restart figures from current waveforms and the supply voltage, with currents a dict by name.

    Each current must come back within 2% of its level before the first interruption; the time that
    takes after the supply returns is the restart time of that interruption.
    """
    t, arrays = spicedata.sweep(t, supply=supply, **currents)
    supply, currents = arrays[0], dict(zip(currents, arrays[1:]))
    ramp_end, dips = interruptions(t, supply)
    if len(dips) != count:
        raise DataError(f"the supply has {len(dips)} interruptions, not {count}")
    if not dips[0][0] > ramp_end:
        raise DataError("the supply has no settled stretch before the first interruption")

    ends = [fall for fall, _ in dips[1:]] + [t[-1]]
    for (fall, back), end in zip(dips, ends):
        if end - back < hold * (1 - 1e-6):
            raise DataError(f"the supply stays up only {end - back:g} s after the interruption at {fall:g} s, "
                            f"less than {hold:g} s")

    before = {}
    for name, x in currents.items():
        before[name] = final_value(t, x, ramp_end, dips[0][0])
        if before[name] <= 0:
            raise DataError(f"{name} has no level before the first interruption")

    figures = {}
    for number, ((_, back), end) in enumerate(zip(dips, ends), 1):
        restart = max(settle_to(t, x, before[name], back, end) for name, x in currents.items())
        figures[f"restart{number}_us"] = restart * 1e6
    return {"restart_us": max(figures.values()), **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.dip",
                                     description="Bias restart after interruptions of the supply.")
    parser.add_argument("file", help="tran wrdata file with time, the currents in A and the supply in V")
    parser.add_argument("--dips", type=int, required=True, help="number of supply interruptions in the run")
    parser.add_argument("--hold", type=float, required=True, help="least time the supply stays up after each (s)")
    parser.add_argument("--currents", required=True, help="comma-separated current vectors, e.g. idd,i_cg")
    parser.add_argument("--supply", required=True, help="supply voltage vector, e.g. vdd")
    args = parser.parse_args(argv)

    t, currents, supply = load_currents(args.file, args.currents, args.supply)
    return measure(t, currents, supply, args.dips, args.hold)


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
