import argparse
import csv
import sys
from typing import NamedTuple

import numpy as np

from balunlna.spicedata import DataError

NOMINAL = "nominal"
CASE_FIELDS = ("device", "size", "sigma", "unit", "imbalance_db", "phase_err_deg")
TABLE_FIELDS = ("device", "size", "sigma", "unit", "delta_imbalance_db", "delta_phase_deg", "effect_pct")
LEAST_DRAWS = 10


class Case(NamedTuple):
    device: str            # instance path, or NOMINAL for the run with nothing shifted
    size: str              # W/L with nf and mult
    sigma: float           # shift applied, in unit
    unit: str              # mV of threshold, or % of resistance
    imbalance_db: float    # largest in band
    phase_err_deg: float   # largest in band


class Row(NamedTuple):
    device: str
    size: str
    sigma: float
    unit: str
    delta_imbalance_db: float
    delta_phase_deg: float
    effect_pct: float      # larger delta as a share of its row limit


# ONE SIGMA

def one_sigma(draws, relative=False):
    """Sample deviation of fixed-seed mismatch draws, or the deviation over the mean where relative."""
    values = np.asarray(draws, dtype=float)
    if values.ndim != 1 or values.size < LEAST_DRAWS:
        raise DataError(f"one sigma needs at least {LEAST_DRAWS} draws, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise DataError("a mismatch draw is not finite")
    spread = float(values.std(ddof=1))
    if spread <= 0:
        raise DataError("the draws do not vary, so the kit's mismatch is off")
    if not relative:
        return spread
    mean = float(values.mean())
    if mean == 0:
        raise DataError("the draws average to zero, so no relative sigma")
    return spread / abs(mean)


# TABLE

def effect(delta_imbalance_db, delta_phase_deg, imbalance_limit_db, phase_limit_deg):
    return 100 * max(abs(delta_imbalance_db) / imbalance_limit_db, abs(delta_phase_deg) / phase_limit_deg)


def table(cases, imbalance_limit_db, phase_limit_deg):
    """Every shifted case against the nominal one, largest effect first."""
    if not imbalance_limit_db > 0 or not phase_limit_deg > 0:
        raise DataError("the imbalance and phase limits must be positive")
    nominal = [case for case in cases if case.device == NOMINAL]
    shifted = [case for case in cases if case.device != NOMINAL]
    if len(nominal) != 1:
        raise DataError(f"{len(nominal)} nominal cases, exactly one is needed")
    if not shifted:
        raise DataError("no shifted cases")
    devices = [case.device for case in shifted]
    repeated = sorted({device for device in devices if devices.count(device) > 1})
    if repeated:
        raise DataError(f"devices shifted twice: {', '.join(repeated)}")
    for case in cases:
        numbers = (case.imbalance_db, case.phase_err_deg) + ((case.sigma,) if case.device != NOMINAL else ())
        if not all(np.isfinite(numbers)):
            raise DataError(f"{case.device}: a figure is not finite")

    base = nominal[0]
    rows = []
    for case in shifted:
        delta_imbalance = case.imbalance_db - base.imbalance_db
        delta_phase = case.phase_err_deg - base.phase_err_deg
        rows.append(Row(case.device, case.size, case.sigma, case.unit, delta_imbalance, delta_phase,
                        effect(delta_imbalance, delta_phase, imbalance_limit_db, phase_limit_deg)))
    return sorted(rows, key=lambda row: (-row.effect_pct, row.device))


def format_table(rows):
    header = f"{'device':<34} {'W/L':<24} {'sigma':>10} {'d imbalance dB':>15} {'d phase deg':>12} {'effect %':>9}"
    lines = [header, "-" * len(header)]
    for row in rows:
        sigma = f"{row.sigma:.3g} {row.unit}"
        lines.append(f"{row.device:<34} {row.size:<24} {sigma:>10} {row.delta_imbalance_db:>+15.4f} "
                     f"{row.delta_phase_deg:>+12.4f} {row.effect_pct:>9.2f}")
    return "\n".join(lines)


# FILES

def write_cases(path, cases):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CASE_FIELDS)
        for case in cases:
            writer.writerow([case.device, case.size, repr(case.sigma), case.unit,
                             repr(case.imbalance_db), repr(case.phase_err_deg)])


def read_cases(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from None
    if not lines or tuple(lines[0]) != CASE_FIELDS:
        raise DataError(f"{path}: the header is not {','.join(CASE_FIELDS)}")
    cases = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(CASE_FIELDS):
            raise DataError(f"{path}: line {number}: {len(fields)} fields under {len(CASE_FIELDS)} names")
        device, size, sigma, unit, imbalance, phase = fields
        if not device:
            raise DataError(f"{path}: line {number}: no device")
        try:
            values = [float(text) for text in (sigma, imbalance, phase)]
        except ValueError:
            raise DataError(f"{path}: line {number}: a figure is not a number") from None
        cases.append(Case(device, size, values[0], unit, values[1], values[2]))
    if not cases:
        raise DataError(f"{path}: no cases under the header")
    return cases


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_FIELDS)
        for row in rows:
            writer.writerow([row.device, row.size, f"{row.sigma:.6g}", row.unit, f"{row.delta_imbalance_db:.6f}",
                             f"{row.delta_phase_deg:.6f}", f"{row.effect_pct:.4f}"])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.sensitivity",
                                     description="Rank one-sigma mismatch cases by their effect on the balance.")
    parser.add_argument("file", help="cases CSV with one nominal row")
    parser.add_argument("--imbalance-limit", type=float, required=True, help="imbalance row limit, dB")
    parser.add_argument("--phase-limit", type=float, required=True, help="phase error row limit, deg")
    parser.add_argument("--csv", help="also write the table here")
    args = parser.parse_args(argv)
    try:
        rows = table(read_cases(args.file), args.imbalance_limit, args.phase_limit)
        if args.csv:
            write_table(args.csv, rows)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(format_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
