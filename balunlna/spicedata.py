import re
import sys

import numpy as np

SCALES = ("frequency", "time", "v-sweep")  # ngspice names the scale of a DC sweep v-sweep
COVER_TOLERANCE = 1e-3  # a sweep may stop this fraction short of a band edge

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DataError(ValueError):
    """Simulation data that is missing, garbled or does not fit the measurement."""


# READING AND WRITING

def read(path):
    """Vectors of an ngspice wrdata file, by lower-case name, complex where a name is repeated."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise DataError(f"{path}: empty file")
    (_, header), rows = numbered[0], numbered[1:]
    columns = header_columns(path, header)
    if not rows:
        raise DataError(f"{path}: no data rows under the header")

    table = np.empty((len(rows), len(header)))
    for row, (number, tokens) in enumerate(rows):
        if len(tokens) != len(header):
            raise DataError(f"{path}: line {number}: {len(tokens)} values under {len(header)} names")
        for name, token in zip(header, tokens):
            if not NUMBER.fullmatch(token):
                kind = "not finite" if token.lower().lstrip("+-") in ("nan", "inf", "infinity") else "not a number"
                raise DataError(f"{path}: line {number}: {token!r} under {name} is {kind}")
        table[row] = [float(token) for token in tokens]
    if not np.all(np.isfinite(table)):
        number = rows[int(np.argwhere(~np.isfinite(table))[0, 0])][0]
        raise DataError(f"{path}: line {number}: a value overflows")

    scale = table[:, 0]
    falling = np.flatnonzero(np.diff(scale) <= 0)
    if falling.size:
        number = rows[falling[0] + 1][0]
        raise DataError(f"{path}: line {number}: the {header[0].lower()} scale does not increase")

    data = {}
    for name, indices in columns.items():
        values = table[:, indices]
        data[name] = values[:, 0] + 1j * values[:, 1] if len(indices) == 2 else values[:, 0]
    return data


def header_columns(path, header):
    names = [name.lower() for name in header]
    if names[0] not in SCALES:
        raise DataError(f"{path}: the header starts with {header[0]!r}, not frequency or time "
                        "(write with set wr_vecnames)")
    columns = {names[0]: [0]}
    index = 1
    while index < len(names):
        name = names[index]
        if name in SCALES:
            raise DataError(f"{path}: the scale {name} appears again in the header (write with set wr_singlescale)")
        if name in columns:
            raise DataError(f"{path}: vector {name} appears twice in the header")
        paired = names[0] == "frequency" and index + 1 < len(names) and names[index + 1] == name
        width = 2 if paired else 1
        columns[name] = list(range(index, index + width))
        index += width
    return columns


def write(path, vectors):
    """Write vectors in the wrdata layout, the first one being the scale."""
    names = list(vectors)
    if not names or names[0] not in SCALES:
        raise DataError("the first vector must be the scale, frequency or time")
    header, columns = [], []
    for name in names:
        values = np.asarray(vectors[name])
        if np.iscomplexobj(values):
            if names[0] != "frequency":
                raise DataError(f"{name} is complex in a {names[0]} file")
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


def load(path, scale, names, complex_values):
    """Scale and named vectors of one file, which must be complex AC vectors if complex_values is true, else real."""
    data = read(path)
    first = next(iter(data))
    if first != scale:
        raise DataError(f"{path}: the scale is {first}, not {scale}")
    found = [data[scale]]
    for name in names:
        key = name.lower()
        if key not in data:
            raise DataError(f"{path}: no vector {name} (the file holds {', '.join(data)})")
        if np.iscomplexobj(data[key]) != complex_values:
            wanted = "a complex AC vector" if complex_values else "a real vector"
            raise DataError(f"{path}: {name} is not {wanted}")
        found.append(data[key])
    return found


# SWEEPS

def sweep(scale, **curves):
    """Check a scale and the curves on it, and return them as arrays."""
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.size < 2:
        raise DataError("a sweep needs a one-dimensional scale of at least two points")
    if not np.all(np.isfinite(scale)) or np.any(np.diff(scale) <= 0):
        raise DataError("the scale must be finite and strictly increasing")
    arrays = []
    for name, curve in curves.items():
        curve = np.asarray(curve)
        if curve.shape[:1] != scale.shape:
            raise DataError(f"{name} has {curve.shape[0] if curve.ndim else 0} points on a scale of {scale.size}")
        if not np.issubdtype(curve.dtype, np.number) or not np.all(np.isfinite(curve)):
            raise DataError(f"{name} holds NaN, infinite or non-numeric values")
        arrays.append(curve)
    return scale, arrays


def check_cover(freq, band, what="sweep"):
    low, high = band
    if freq[0] <= 0:
        raise DataError(f"the {what} starts at {freq[0]:g} Hz, and interpolation in log frequency "
                        "needs positive frequencies")
    if freq[0] > low * (1 + COVER_TOLERANCE) or freq[-1] < high * (1 - COVER_TOLERANCE):
        raise DataError(f"the {what} runs from {freq[0]:.6g} to {freq[-1]:.6g} Hz "
                        f"and does not cover {low:.6g} to {high:.6g} Hz")


def over_band(freq, band, *curves):
    """Frequencies inside the band with both edges added, and each curve on them (first axis)."""
    low, high = band
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    result = [points]
    for curve in curves:
        curve = np.asarray(curve)
        edges = [value_at(freq, curve, edge)[np.newaxis] for edge in band]
        result.append(np.concatenate((edges[0], curve[inside], edges[1])))
    return result


def value_at(freq, curve, target):
    """Curve at one frequency, linear in log frequency, held at the ends of the sweep."""
    index = int(np.clip(np.searchsorted(freq, target), 1, len(freq) - 1))
    lower, upper = freq[index - 1], freq[index]
    weight = np.clip(np.log(target / lower) / np.log(upper / lower), 0.0, 1.0)
    return curve[index - 1] * (1 - weight) + curve[index] * weight


# COMMAND LINE

def run(main, argv=None):
    """Print a module's figures as 'name = value', or one error and exit status 1."""
    try:
        figures = main(argv)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise DataError(f"{name} came out as {value}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
