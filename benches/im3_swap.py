"""Transistor two-tone of the extracted core with device groups swapped for their linear equivalents."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as bench  # noqa: E402
import records  # noqa: E402
import bench_deck  # noqa: E402
from bench_deck import simulate  # noqa: E402
from balunlna import model  # noqa: E402
from balunlna.spicedata import DataError  # noqa: E402

LEVELS = (-45.0, -40.0, -35.0, -30.0, -25.0, -20.0)
SLOTS = 2
bench_deck.TIMEOUT = 3600            # the swapped decks run slower than the bench decks
TOLERANCE = 0.1                            # both fitted slopes, as in the records
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
GROUPS = {  # drain, gate and source in the extracted lna_core
    "MA": ("out_p", "vcas_p", "d_cg"),
    "MB": ("out_n", "vcas_n", "x"),
    "MBLD": ("xcs_bld", "vcas_n", "x"),
    "MCS": ("x", "xcs_g_cs", "vss"),
    "MCG": ("d_cg", "xcg_g_cg", "rf_in"),
    "MAMP": ("xcg_da", "xcg_g_amp", "xcg_sa"),
    "MAC": ("amp", "vcas_n", "xcg_da"),
}
POINT = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vbs", "cgg", "cgd", "cgs", "cdg", "cdd", "cds",
         "csg", "csd", "css", "capbd", "capbs", "cgso", "cgdo", "cgbo")


# EXTRACTED FINGERS

def oriented(line):
    """Group of one finger and its line with the group's drain first, or None and the line unchanged."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5] != DEVICE:
        return None, line
    drain, gate, source = (word.lower() for word in words[1:4])
    for group, ends in GROUPS.items():
        if gate != ends[1]:
            continue
        if (drain, source) == (ends[0], ends[2]):
            return group, line
        if (drain, source) == (ends[2], ends[0]):
            # The source and drain diffusions go with the swap.
            words[1], words[3] = words[3], words[1]
            swapped = " ".join(words)
            swapped = re.sub(r"\b(a|p)([ds])=", lambda match: f"{match[1]}{'s' if match[2] == 'd' else 'd'}=", swapped)
            return group, swapped
    return None, line


def fingers(name):
    """Lines of the extracted cells with every grouped finger oriented, and (instance, group) of each finger."""
    run = records.RECORDS / name / "spec" / "model" / name
    lines, found, inside = [], [], False
    for line in (run / "cells.spice").read_text().splitlines():
        start = line.lower().split()[:2]
        if start[:1] == [".subckt"]:
            inside = start[1] == "lna_core"
        group, line = oriented(line) if inside else (None, line)
        if group:
            found.append((line.split()[0].lower(), group))
        lines.append(line)
    return lines, found


def equivalent(subckt, point):
    """Linear equivalent of one finger at its operating point: the drain current linearised and the
    capacitance matrix held, with the body on VSS."""
    unit = 1e-15
    lines = [f".subckt {subckt} d g s b",
             f"bid d s i = {point['id']:.9g} + {point['gm']:.9g}*(v(g,s)-{point['vgs']:.9g})"
             f" + {point['gds']:.9g}*(v(d,s)-{point['vds']:.9g}) + {point['gmbs']:.9g}*(v(b,s)-{point['vbs']:.9g})"]

    # The transcapacitances are not reciprocal, so each terminal voltage is copied onto a sensed unit capacitor
    # and its current fed to every terminal with the matrix entry as gain.
    for node in "gds":
        lines += [f"e{node} copy_{node} 0 {node} b 1", f"v{node} copy_{node} cap_{node} 0", f"c{node} cap_{node} 0 {unit}"]
    for row in "gds":
        for column in "gds":
            lines.append(f"f{row}{column} {row} b v{column} {point[f'c{row}{column}'] / unit:.9g}")
    lines += [f"cgdo g d {point['cgdo']:.6g}", f"cgso g s {point['cgso']:.6g}", f"cgbo g b {max(point['cgbo'], 0):.6g}",
              f"cbd d b {point['capbd']:.6g}", f"cbs s b {point['capbs']:.6g}", f".ends {subckt}"]
    return "\n".join(lines)


# RUNS

def drive():
    return ("vdd vdd 0 {vdd}\n" + bench.PINS[0] + "\nvs src mid dc 0 sin(0 {amplitude} 400e6)\n"
            "vs2 mid 0 dc 0 sin(0 {amplitude} 410e6)\nrs src blk 50\ncblk blk rf_in 1u\n.param amplitude=0\n")


def loaded_circuit(name):
    """The records' loaded circuit without its cells line, which each run puts back in its own form."""
    (records.RECORDS / name / "swaps").mkdir(exist_ok=True)
    base = records.transistor_circuit(name)
    cells = f".include {records.RECORDS / name / 'spec' / 'model' / name}/cells.spice\n"
    if not base.startswith(cells):
        raise SystemExit("im3_swap: records.transistor_circuit no longer starts with cells.spice")
    return base[len(cells):]


def operating_points(name):
    """BSIM4 operating point of every grouped finger, with the mixer loads on (they carry no DC)."""
    lines, found = fingers(name)
    folder = records.RECORDS / name / "swaps"
    rest = loaded_circuit(name)
    (folder / "oriented.spice").write_text("\n".join(lines) + "\n")
    probes = [f"print @m.xlna.x1.xcore.{instance}.m{DEVICE}[{key}]" for instance, _ in found for key in POINT]
    log = simulate("points", bench.corner_header() + f".include {folder}/oriented.spice\n" + rest + drive()
                   + bench.control("op", *probes), folder)
    points = {}
    for instance, group in found:
        point = {"group": group}
        for key in POINT:
            match = re.search(rf"(?m)^@m\.xlna\.x1\.xcore\.{instance}\.m{DEVICE}\[{key}\] = (\S+)", log)
            if not match:
                raise SystemExit(f"im3_swap: no {key} for {instance} in {folder}/points.log")
            point[key] = float(match[1])
        points[instance] = point
    return lines, points


def swapped_cells(name, lines, points, groups):
    """Path of the cells with the given groups swapped."""
    folder = records.RECORDS / name / "swaps"
    text, subckts = [], []
    for line in lines:
        instance = line.split()[0].lower() if line.strip() else ""
        if instance in points and points[instance]["group"] in groups:
            words = line.split()
            subckt = f"linear_{instance}"
            subckts.append(equivalent(subckt, points[instance]))
            line = f"{words[0]}_linear {words[1]} {words[2]} {words[3]} {words[4]} {subckt}"
        text.append(line)
    path = folder / f"cells_{'_'.join(groups) or 'base'}.spice"
    path.write_text("\n".join(text + subckts) + "\n")
    return path


def tones(name, path, tag, dbm):
    rest = loaded_circuit(name)
    setting = {"low": records.SPOT, "high": records.SPOT + records.SPACING,
               "amplitude": model.source_amplitude(dbm), "second": model.source_amplitude(dbm)}
    wave, = bench.transients(f"{tag}{-dbm:g}", records.RECORDS / name / "swaps", f".include {path}\n" + rest,
                             [setting], records.STEPS[0])
    return records.level_db(wave, records.SPOT), records.level_db(wave, records.SPOT - records.SPACING)


NAMES = {"MA": "the CG cascode MA", "MB": "the CS cascode MB", "MBLD": "the bleeders MBLD1 and MBLD2",
         "MCS": "M_CS", "MCG": "M_CG", "MAMP": "the boost amplifier M_AMP", "MAC": "its cascode MAC"}


def fits(found):
    rows = []
    for start in range(len(LEVELS) - 2):
        chosen = LEVELS[start:start + 3]
        try:
            iip3, one, three = model.intercept_dbm(chosen, [found[dbm][0] for dbm in chosen],
                                                   [found[dbm][1] for dbm in chosen], TOLERANCE, TOLERANCE)
            rows.append((f"{chosen[0]:g} / {chosen[1]:g} / {chosen[2]:g} dBm: {iip3:.2f} dBm, slopes {one:.3f} and {three:.3f}", True))
        except DataError as error:
            rows.append((f"{chosen[0]:g} / {chosen[1]:g} / {chosen[2]:g} dBm: {error}", False))
    return rows


def section(name, variants, found):
    """The records section of one corner: IM3 per level and variant, and each variant's three-level fits."""
    heads = " | ".join(" + ".join(groups) + " linear" if groups else "as drawn" for groups in variants)
    lines = [f"## IM3 at {name} with the mixer loads", "",
             f"Transistor two-tone of the extracted circuit at {name} with the mixer loads, as in the table "
             "above, with each group of fingers of the extracted core in turn replaced by its linear equivalent "
             f"at the operating point (`benches/im3_swap.py {name} {' '.join(','.join(groups) for groups in variants[1:])}`, "
             f"netlists of commit {records.design()}). IM3 at 390 MHz in dBc of the 400 MHz tone:", "",
             f"| Level (dBm) | {heads} |", "|---|" + "---|" * len(variants)]
    for dbm in LEVELS:
        lines.append(f"| {dbm:g} | " + " | ".join(f"{found[groups, dbm][1] - found[groups, dbm][0]:.2f}"
                                                  for groups in variants) + " |")
    lines += ["", "Fits over three levels, refused where a slope is more than 0.1 from 1 or 3:", ""]
    counts = {}
    for groups in variants:
        rows = fits({dbm: found[groups, dbm] for dbm in LEVELS})
        counts[groups] = sum(ok for _, ok in rows)
        lines.append(f"- {' + '.join(groups) + ' linear' if groups else 'As drawn'}:")
        lines += [f"  - {row}" for row, _ in rows]
    sets = len(LEVELS) - 2
    lines += ["", f"As drawn, {counts[()]} of the {sets} level sets are accepted. "
              + " ".join(f"With {' and '.join(NAMES[group] for group in groups)} made linear, {counts[groups]} are."
                         for groups in variants[1:])]
    return "\n".join(lines) + "\n"


def main():
    arguments = sys.argv[1:]
    note = None
    if "--note" in arguments:
        at = arguments.index("--note")
        note = Path(arguments[at + 1])
        del arguments[at:at + 2]
    if not arguments:
        raise SystemExit("usage: im3_swap.py CORNER [GROUP[,GROUP...] ...] [--note RECORDS]")
    name, variants = arguments[0], [tuple(word.split(",")) for word in arguments[1:]]
    for groups in variants:
        if set(groups) - set(GROUPS):
            raise SystemExit(f"im3_swap: groups are {', '.join(GROUPS)}")
    lines, points = operating_points(name)
    variants = [()] + variants
    paths = {groups: swapped_cells(name, lines, points, groups) for groups in variants}
    jobs = [(groups, dbm) for groups in variants for dbm in LEVELS]
    with ThreadPoolExecutor(SLOTS) as pool:
        results = list(pool.map(lambda job: tones(name, paths[job[0]], "_".join(job[0]) or "base", job[1]), jobs))
    found = {job: result for job, result in zip(jobs, results)}
    text = section(name, variants, found)
    print(text)

    if note:
        insert(note, name, text)


def insert(note, name, text):
    """Put a corner's section into the records note, in place of its earlier self or ahead of Failures."""
    body = note.read_text()
    heading = f"## IM3 at {name} with the mixer loads"
    if heading in body:
        begin = body.index(heading)
        end = body.find("\n## ", begin + len(heading))
        body = body[:begin] + text + ("\n" + body[end + 1:] if end >= 0 else "")
    elif "\n## Failures" in body:
        begin = body.index("\n## Failures")
        body = body[:begin + 1] + text + "\n" + body[begin + 1:]
    else:
        body = body.rstrip("\n") + "\n\n" + text
    note.write_text(body)


if __name__ == "__main__":
    main()
