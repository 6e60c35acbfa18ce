import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as bench  # noqa: E402
import bench_deck  # noqa: E402
from bench_deck import ROOT  # noqa: E402
from balunlna import model, spicedata  # noqa: E402
from balunlna.spicedata import DataError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LOW_TONES = (50e6, 100e6, 200e6, 400e6, 600e6, 850e6)
SPOT, SPACING = bench.TONES[0], bench.TONES[1] - bench.TONES[0]
SWEEP_DBM = tuple(range(-30, 11))
STRETCH_DBM = -10.0
CHECK_SWEEP_DBM = (-30,) + tuple(range(-20, 1, 2))  # transistor compression, reference first
LEVEL_SETS = tuple((top - 10, top - 5, top) for top in (-25.0, -30.0, -35.0, -40.0, -45.0))
STEPS = (5e-12, 2.5e-12)                   # transistor two-tone, then once halved
SLOPE_TOLERANCE = 0.1                      # transistor two-tone, both slopes
STEP_CHANGE_DB = 0.2                       # largest change of the transistor IIP3 when the step is halved
MIXER_LOADS = bench.MIXER_LOADS
SLOTS = 3                                  # ngspice runs at a time
RECORDS = ROOT / "build" / "records"
EARLIER = Path(os.environ["RECORDS_EARLIER"]) if os.environ.get("RECORDS_EARLIER") else None
NOTE = ROOT / "doc" / "records.md"

# WHOLE PERIODS
for low in LOW_TONES:
    for freq in (low, low + SPACING, low - SPACING, low + 2 * SPACING):
        if abs(freq * bench.WINDOW - round(freq * bench.WINDOW)) > 1e-6:
            raise SystemExit(f"records: {freq / 1e6:g} MHz has no whole number of periods in the window")


# MODEL RUNS

def level_db(wave, freq):
    return 20 * math.log10(model.tone_amplitude(*wave, freq, bench.WINDOW))


def trouble(folder, deck):
    log = folder / f"{deck}.log"
    node = re.search(r'trouble with node "([^"]+)"', log.read_text()) if log.exists() else None
    return f" at node {node[1]}" if node else ""


def band(folder, circuit):
    settings = [{"low": low, "high": low + SPACING, "amplitude": model.source_amplitude(dbm), "second": model.source_amplitude(dbm)}
                for low in LOW_TONES for dbm in bench.TONE_DBM]
    waves = iter(bench.transients("band", folder, circuit, settings))
    found = {}
    for low in LOW_TONES:
        runs = [next(waves) for _ in bench.TONE_DBM]
        try:
            found[low] = model.intercept_dbm(bench.TONE_DBM, [level_db(wave, low) for wave in runs],
                                             [level_db(wave, low - SPACING) for wave in runs])
        except DataError as error:
            found[low] = str(error)
    return found


def compression(folder, circuit):
    """P1dB at 400 MHz and the gain change at the last level swept.

    One deck per level, so that the sweep stops where the gain has fallen 1 dB and no level above it
    can fail the run.
    """
    gain = []
    for number, dbm in enumerate(SWEEP_DBM):
        try:
            wave, = bench.transients(f"sweep{number}", folder, circuit,
                               [{"low": SPOT, "amplitude": model.source_amplitude(dbm), "second": 0}])
        except SystemExit as error:
            reached = f", the gain had changed {gain[-1] - gain[0]:+.2f} dB at {dbm - 1:+d} dBm" if gain else ""
            raise SystemExit(f"P1dB sweep at {dbm:+d} dBm{trouble(folder, f'sweep{number}')}{reached}: {error}")
        gain.append(level_db(wave, SPOT) - dbm)
        if gain[0] - gain[-1] >= 1:
            break
    levels = SWEEP_DBM[:len(gain)]
    change = (gain[-1] - gain[0], levels[-1])
    try:
        return model.compression_dbm(levels, gain), change
    except DataError as error:
        try:
            rise = f", a 1 dB rise at {model.compression_dbm(levels, [-value for value in gain]):.2f} dBm"
        except DataError:
            rise = ""
        return f"{error} (change {change[0]:+.2f} dB{rise})", change


def spot_iip3(folder, card):
    try:
        return bench.model_iip3(folder, card)
    except DataError as error:
        return str(error)


def loaded_iip3(folder, circuit):
    """The two-tone of the model bench with the mixer loads on the outputs."""
    settings = [{"amplitude": model.source_amplitude(dbm), "second": model.source_amplitude(dbm)} for dbm in bench.TONE_DBM]
    waves = bench.transients("loaded_tones", folder, circuit, settings)
    try:
        return model.intercept_dbm(bench.TONE_DBM, [level_db(wave, SPOT) for wave in waves],
                                   [level_db(wave, SPOT - SPACING) for wave in waves])
    except DataError as error:
        return str(error)


def model_sets(name, folder, circuit):
    """The model's two-tone fit of every level set of the transistor two-tone, on one load.

    It runs at the transistors' tolerances and slope limit, as in the iip3_agree bench, so that a set
    taken for the comparison is clean for both.
    """
    levels = sorted({dbm for levels in LEVEL_SETS for dbm in levels})
    settings = [{"amplitude": model.source_amplitude(dbm), "second": model.source_amplitude(dbm)} for dbm in levels]
    waves = bench.transients(name, folder, circuit, settings, options=bench.FINE_OPTIONS)
    runs = {(dbm, STEPS[0]): [level_db(wave, SPOT), level_db(wave, SPOT - SPACING)] for dbm, wave in zip(levels, waves)}
    return {chosen: intercept(chosen, runs, STEPS[0]) for chosen in LEVEL_SETS}


# TRANSISTOR RUNS

def transistor_circuit(name, loaded=True):
    """The extracted lna_core and bias_gm that signoff prepared for the model bench at one corner.

    cells.spice must come ahead of balun_lna.spice, whose schematic lna_core ngspice then ignores as a
    redefinition. Loaded, each output carries the mixer load of the product's benches.
    """
    out = RECORDS / name
    run = out / "spec" / "model" / name
    for path in (run / "cells.spice", run / "header.spice", out / "spice" / ".spiceinit"):
        if not path.exists():
            raise SystemExit(f"the model bench left no {path.name}, see build/records/{name}.log")
    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
    return (f".include {run}/cells.spice\n.include {ROOT}/spice/balun_lna.spice\n"
            f".include {ROOT}/benches/fixtures.spice\nxlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna\n"
            + (MIXER_LOADS if loaded else ""))


def same_circuit(first, second):
    """Whether two extracted netlists are equal up to the names of nets that the layout leaves unlabelled."""
    def plain(path):
        # Labels reorder the extractor's lines, renumber its capacitors and swap their ends, so the
        # lines are compared as a set, without their element names and with a capacitor's ends sorted.
        text = re.sub(r"(?i)\b(net_[0-9_]+|scp[1-7]|nr[1-3])\b", "n", path.read_text())
        lines = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "cC" and len(words) >= 4:
                words[1:3] = sorted(words[1:3])
            lines.append(" ".join(words[1:]))
        return sorted(lines)
    return first.exists() and second.exists() and plain(first) == plain(second)


def earlier_wave(name, deck):
    """The wave of one transistor deck from the records run in RECORDS_EARLIER, or None.

    A deck's name fixes its drive, and the transistor decks do not hold the model, so a deck of the
    same name on the same extracted circuit and corner stands when only the model has changed.
    """
    if not EARLIER:
        return None
    before, now = EARLIER / name, RECORDS / name
    model_run = Path("spec") / "model" / name
    if not same_circuit(before / model_run / "cells.spice", now / model_run / "cells.spice"):
        return None
    if (before / model_run / "header.spice").read_text() != (now / model_run / "header.spice").read_text():
        return None
    data, log = before / "transistors" / f"{deck}0.txt", before / "transistors" / f"{deck}.log"
    if not data.exists() or not log.exists() or bench_deck.ERROR.search(log.read_text()):
        return None
    scale, vp, vn = spicedata.load(data, "time", ["v(out_p)", "v(out_n)"], complex_values=False)
    return scale, vp - vn


def transistor_levels(name, deck, setting, tones, step=STEPS[0], loaded=True):
    """Output levels (dB) of the given tones in one transistor run, or the cause of its failure."""
    folder = RECORDS / name / "transistors"
    try:
        circuit = transistor_circuit(name, loaded)
        folder.mkdir(exist_ok=True)
        found = earlier_wave(name, deck)
        if found:
            (folder / f"{deck}.earlier").write_text(str(EARLIER / name / "transistors" / f"{deck}0.txt") + "\n")
            return [level_db(found, freq) for freq in tones]
        wave, = bench.transients(deck, folder, circuit, [setting], step, bench.FINE_OPTIONS)
        return [level_db(wave, freq) for freq in tones]
    except subprocess.TimeoutExpired:
        return f"{deck}: ngspice ran past 600 s; see {folder / deck}.log"
    except (SystemExit, DataError) as error:
        return str(error)


def tone_deck(loaded, dbm, step):
    return f"{'mixer' if loaded else 'open'}{-dbm:g}_{step * 1e12:g}ps".replace(".", "p")


def tone_job(name, loaded, dbm, step):
    setting = {"low": SPOT, "high": SPOT + SPACING, "amplitude": model.source_amplitude(dbm), "second": model.source_amplitude(dbm)}
    return transistor_levels, name, tone_deck(loaded, dbm, step), setting, (SPOT, SPOT - SPACING), step, loaded


def sweep_job(name, number):
    setting = {"low": SPOT, "amplitude": model.source_amplitude(CHECK_SWEEP_DBM[number]), "second": 0}
    return transistor_levels, name, f"sweep{number}", setting, (SPOT,)


def fitted(name, loaded, levels, runs, step):
    """IIP3 of one level set at one step, or the cause of a failed run or a refused fit."""
    for dbm in levels:
        if isinstance(runs[dbm, step], str):
            where = trouble(RECORDS / name / "transistors", tone_deck(loaded, dbm, step))
            return f"two-tone run at {dbm:+g} dBm{where}: {runs[dbm, step]}"
    return intercept(levels, runs, step)


def intercept(levels, runs, step):
    """IIP3 and slopes of one level set from tone and IM3 levels by (level, step), at the records' slope limit."""
    try:
        return model.intercept_dbm(levels, [runs[dbm, step][0] for dbm in levels], [runs[dbm, step][1] for dbm in levels],
                                   SLOPE_TOLERANCE, SLOPE_TOLERANCE)
    except DataError as error:
        return str(error)


def two_tone(name, loaded, runs, sets=None):
    """Where the transistor two-tone of one corner stands: the runs it still needs, or its record.

    A level set is fitted at the first step and then at the halved step. A set whose slopes miss at
    either step is refused and the next, lower set is tried. With sets, the model's fits by level
    set, a set where the model's fit is refused is passed over first, so that the transistors and
    the model are compared on levels clean for both.
    """
    record = {"refused": [], "levels": None, "iip3": None, "halved": None}
    for levels in LEVEL_SETS:
        if sets is not None and isinstance(sets[levels], str):
            record["refused"].append((levels, f"the model's fit there, {sets[levels]}"))
            continue
        missing = [(dbm, STEPS[0]) for dbm in levels if (dbm, STEPS[0]) not in runs]
        if missing:
            return missing, record
        found = fitted(name, loaded, levels, runs, STEPS[0])
        if isinstance(found, str) and found.startswith("intercept:"):
            record["refused"].append((levels, found))
            continue
        record["levels"], record["iip3"] = levels, found
        if isinstance(found, str):
            return [], record
        missing = [(dbm, STEPS[1]) for dbm in levels if (dbm, STEPS[1]) not in runs]
        if missing:
            return missing, record
        halved = fitted(name, loaded, levels, runs, STEPS[1])
        if isinstance(halved, str) and halved.startswith("intercept:"):
            record["refused"].append((levels, f"at {STEPS[1] * 1e12:g} ps, {halved}"))
            record["levels"], record["iip3"] = None, None
            continue
        record["halved"] = halved
        return [], record
    record["iip3"] = "every level set was refused"
    return [], record


def swept(runs):
    """Gains of the transistor sweep up to where it stops, the failure it stopped on, and whether it has stopped."""
    gain = []
    for number, dbm in enumerate(CHECK_SWEEP_DBM):
        if number not in runs:
            return gain, None, False
        if isinstance(runs[number], str):
            return gain, runs[number], True
        gain.append(runs[number][0] - dbm)
        if gain[0] - gain[-1] >= 1:
            break
    return gain, None, True


def check_compression(name, runs):
    """Transistor P1dB at 400 MHz with the gain change at the last level, and the cause of a failed run."""
    gain, failure, _ = swept(runs)
    if failure:
        dbm = CHECK_SWEEP_DBM[len(gain)]
        reached = f", the gain had changed {gain[-1] - gain[0]:+.2f} dB at {CHECK_SWEEP_DBM[len(gain) - 1]:+d} dBm" if gain else ""
        where = trouble(RECORDS / name / "transistors", f"sweep{len(gain)}")
        cause = f"P1dB sweep at {dbm:+d} dBm{where}{reached}: {failure}"
        return (cause, None), cause
    levels = CHECK_SWEEP_DBM[:len(gain)]
    change = (gain[-1] - gain[0], levels[-1])
    try:
        return (model.compression_dbm(levels, gain), change), None
    except DataError as error:
        return (f"{error} (change {change[0]:+.2f} dB)", change), None


# CORNERS

def corner(name):
    """Every record at one corner. A failed point holds its cause in place of its value."""
    out = RECORDS / name
    clean = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_HEADER", "SPICE_USERINIT_DIR")}
    done = subprocess.run(["signoff", "sim", "signoff/balun_lna.toml", "model", "--corner", name, "--samples", "0",
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT, env=clean, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RECORDS / f"{name}.log").write_text(log)
    printed = re.search(rf"(?m)^model {name}: .*?\biip3_dbm=([-+.\deE]+)", log)
    found = {"printed": float(printed[1]) if printed else None, "broken": []}
    run = out / "spec" / "model" / name

    # signoff sim also exits non-zero when a row is missed, which leaves the bench's figures printed.
    if done.returncode and not printed:
        first = log.strip().splitlines()[0] if log.strip() else "no output"
        found["broken"].append(f"the model bench failed ({first})")

    # The card is written before the model bench runs the model, so a later failure there still leaves it.
    if not (run / "balun_lna.card").exists() or not (out / "spice" / ".spiceinit").exists():
        cause = f"the model bench left no card or .spiceinit, see build/records/{name}.log"
        found["broken"].append(cause)
        return found | {"band": {low: cause for low in LOW_TONES}, "compression": (cause, None), "iip3": cause,
                        "loaded": cause, "sets": {loaded: {levels: cause for levels in LEVEL_SETS} for loaded in (True, False)}}

    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
    folder = out / "records"
    folder.mkdir(exist_ok=True)
    card = (run / "balun_lna.card").read_text().strip()
    circuit = bench.model_circuit(card)
    for key, record, given, failed in (("band", band, circuit, lambda cause: {low: cause for low in LOW_TONES}),
                                       ("compression", compression, circuit + MIXER_LOADS, lambda cause: (cause, None)),
                                       ("iip3", spot_iip3, card, lambda cause: cause),
                                       ("loaded", loaded_iip3, circuit + MIXER_LOADS, lambda cause: cause)):
        try:
            found[key] = record(folder, given)
        except (SystemExit, DataError) as error:
            found["broken"].append(str(error))
            found[key] = failed(str(error))
    found["sets"] = {}
    for loaded in (True, False):
        try:
            found["sets"][loaded] = model_sets(f"matched_{'mixer' if loaded else 'open'}", folder,
                                               circuit + (MIXER_LOADS if loaded else ""))
        except (SystemExit, DataError) as error:
            found["broken"].append(str(error))
            found["sets"][loaded] = {levels: str(error) for levels in LEVEL_SETS}
    return found


# NOTE

def cell(value, form="{:.2f}"):
    if isinstance(value, str) or value is None:
        return "failed"
    return form.format(value[0] if isinstance(value, tuple) else value)


def relative(value):
    if isinstance(value, str):
        return value.replace(f"{ROOT}/", "")
    if isinstance(value, (list, tuple)):
        return type(value)(relative(item) for item in value)
    if isinstance(value, dict):
        return {key: relative(item) for key, item in value.items()}
    return value


def reached(change):
    return "failed" if change is None else f"{change[0]:+.2f} dB at {change[1]:+d} dBm"


def slopes(value):
    return "failed" if isinstance(value, str) or value is None else f"{value[1]:.3f}, {value[2]:.3f}"


def less(first, second, form="{:+.2f}"):
    if isinstance(first, str) or isinstance(second, str) or first is None or second is None:
        return "failed"
    return form.format((first[0] if isinstance(first, tuple) else first) - (second[0] if isinstance(second, tuple) else second))


def level_set(levels):
    return "failed" if levels is None else " / ".join(f"{dbm:g}" for dbm in levels)


def earlier():
    """What the note owes to an earlier run whose transistor decks it took."""
    taken = sorted(RECORDS.glob("*/transistors/*.earlier"))
    if not taken:
        return ""
    source = EARLIER / "commit"
    commit = source.read_text().strip() if source.exists() else "unknown (no commit file in the earlier run)"
    return (f"\n{len(taken)} of the transistor decks were taken from an earlier run of `make records` on the netlists"
            f" of commit {commit} (RECORDS_EARLIER={EARLIER.relative_to(ROOT) if EARLIER.is_relative_to(ROOT) else EARLIER}),"
            " whose extracted circuit at that corner differs from this one in the names of unlabelled nets only."
            " Every model run and the card of each corner are of this run.")


def design():
    """The commit the netlists were built from, marked when the tree differs from it.

    The records note itself is left out of the comparison, because records.py writes it before
    im3_swap.py asks.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                             f":(exclude){NOTE.relative_to(ROOT)}"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or status.returncode or not head.stdout.strip():
        return "unknown (git failed)"
    return head.stdout.strip() + (", with uncommitted changes" if status.stdout.strip() else "")


def transistor_rows(name, loaded, record, failures):
    """Table row of one transistor two-tone, with its failures and refused level sets added to failures."""
    tag = "mixer loads" if loaded else "open outputs"
    for levels, cause in record["refused"]:
        failures.append(f"{name}, extracted, {tag}: level set {level_set(levels)} dBm refused ({cause}), moved down.")
    iip3, halved = record["iip3"], record["halved"]
    if iip3 is None or (halved is None and not isinstance(iip3, str)):
        failures.append(f"IIP3 at 400 MHz, {name}, extracted, {tag}: the runs did not all finish.")
    elif isinstance(iip3, str):
        failures.append(f"IIP3 at 400 MHz, {name}, extracted, {tag}: {iip3}.")
    elif isinstance(halved, str):
        failures.append(f"IIP3 at 400 MHz, {name}, extracted, {tag}, halved step: {halved}.")
    elif halved is not None and abs(halved[0] - iip3[0]) > STEP_CHANGE_DB:
        failures.append(f"IIP3 at 400 MHz, {name}, extracted, {tag}: halving the step moved it by "
                        f"{halved[0] - iip3[0]:+.2f} dB, more than {STEP_CHANGE_DB:g} dB.")
    return (f"{level_set(record['levels'])} | {cell(iip3)} | {slopes(iip3)} | {cell(halved)} | "
            f"{less(halved, iip3)}")


def note(results, check, minutes):
    failures, band_rows, sweep_rows, spot_rows, tone_rows, compression_rows = [], [], [], [], [], []
    results = {name: {key: relative(value) for key, value in found.items()} for name, found in results.items()}
    check = relative(check)
    for name, found in results.items():
        failures += [f"{name}: {cause}." for cause in found["broken"]]

        def refused(record, value):
            if isinstance(value, str) and value not in found["broken"]:
                failures.append(f"{record}, {name}: {value}.")

        band_rows.append(f"| {name} | " + " | ".join(cell(found["band"][low]) for low in LOW_TONES) + " |")
        for low, value in found["band"].items():
            refused(f"IIP3 at {low / 1e6:g} MHz", value)

        refused("P1dB", found["compression"][0])
        refused("IIP3 at 400 MHz", found["iip3"])
        refused("IIP3 at 400 MHz with the mixer loads", found["loaded"])
        spot = found["iip3"]
        verdict = "failed" if isinstance(spot, str) else ("met" if spot[0] >= STRETCH_DBM else "missed")
        printed = "none" if found["printed"] is None else f"{found['printed']:.2f}"
        spot_rows.append(f"| {name} | {cell(spot)} | {slopes(spot)} | {printed} | {verdict} |")

    # TRANSISTOR CHECK
    for name, found in check.items():
        failures += [f"{name}, extracted: {cause}." for cause in found["broken"]]
        model_found = results[name]
        for loaded, key in ((True, "loaded"), (False, "iip3")):
            record = found["two_tone"][loaded]
            row = transistor_rows(name, loaded, record, failures)
            same = found["matched"][loaded]
            tone_rows.append(f"| {name} | {'mixer loads' if loaded else 'open'} | {row} | {cell(model_found[key])} "
                             f"| {cell(same)} | {slopes(same)} | {less(same, record['iip3'])} |")
        p1db, change = found["compression"]
        model_p1db, model_change = model_found["compression"]
        if isinstance(p1db, str) and p1db not in found["broken"]:
            failures.append(f"P1dB, {name}, extracted: {p1db}.")
        iip3 = found["two_tone"][True]["iip3"]
        compression_rows.append(f"| {name} | {cell(p1db)} | {reached(change)} | {less(iip3, p1db)} | {cell(model_p1db)} "
                                f"| {reached(model_change)} | {less(model_p1db, p1db)} |")
    sweep_rows = compression_rows

    heads = " | ".join(f"{low / 1e6:g} MHz" for low in LOW_TONES)
    return f"""# Linearity records of the model

The Verilog-A model of balun_lna (model/balun_lna.va) is fitted at each corner by the model bench,
to the extracted lna_core and bias_gm. We record its linearity here over the band and
the five corners, and check it against the transistors at 400 MHz. Figures of the model are tagged
model, and those of the transistors extracted (extracted lna_core and bias_gm).

The records are kept out of CI and are made with `make records` (benches/records.py), which takes the
card of each corner from `signoff sim signoff/balun_lna.toml model --corner CORNER --samples 0 --out
build/records/CORNER`. The run of `make records` that wrote this note took {minutes:.1f} min with at
most three ngspice runs at a time, on the netlists built from commit {design()}. The
transistors were run at 400 MHz only, and the model's band records with open outputs only.{earlier()}

## Drive

A 50 ohm source feeds RF_IN through a 1 uF DC block, and EN and the trim pins (code 2) are set
through pin_drive, as in the two-tone run of the model bench. Levels are available power per tone.
Every transient runs 200 ns with a 5 ps step, and the tones are read over the last 100 ns. That is
one period of the 10 MHz spacing, so every tone and IM3 product has a whole number of periods in it.
The pad fixture is never placed. The mixer load of the product's benches (mixer_load, one switch on)
is placed on each output where a table says so.

## Model IIP3 over the band

Two tones 10 MHz apart at -35, -30 and -25 dBm each, open outputs. The intercept is that of the
slope-1 and slope-3 lines through the lower tone and the lower IM3 product. It is refused when the
fitted slopes are more than 0.1 from 1 or 0.3 from 3. The table gives IIP3 in dBm (model) by lower
tone.

| Corner | {heads} |
|---|{'---|' * len(LOW_TONES)}
{chr(10).join(band_rows)}

## Model IIP3 at 400 and 410 MHz

This is the figure of the iip3 row in CI, from the model bench's own two-tone run on the same card
with open outputs. The figure that the model bench printed in the same signoff sim is given
alongside. The stretch row of the specification asks for at least -10 dBm at 400 MHz with 10 MHz
spacing.

| Corner | IIP3 (dBm, model) | Slopes | Model bench print (dBm) | Stretch row |
|---|---|---|---|---|
{chr(10).join(spot_rows)}

## Transistor two-tone at 400 and 410 MHz

The transistors are the circuit that the model is fitted to, as signoff prepared it for the model
bench of that corner (cells.spice and header.spice in build/records/CORNER/spec/model/CORNER),
placed in balun_lna and driven as above. The decks are kept in build/records/CORNER/transistors.
Each corner is run with the mixer loads, which is the product's figure, and with open outputs, which
is how the model bench runs the model.

A level set is fitted first at -35, -30 and -25 dBm, with a 5 ps step and again with the step
halved to 2.5 ps. It is refused when either fitted slope at either step is more than
{SLOPE_TOLERANCE:g} from 1 or 3, and the levels are then moved down 5 dB, to -55, -50 and -45 dBm
at the lowest. A set is passed over as well, before the transistors run it, where the model's
two-tone on the same load, at the transistors' tolerances and slope limit, is refused there, so
that the two are compared on levels where both are clean. The change of IIP3 when the step is halved must stay within {STEP_CHANGE_DB:g} dB.
Every transistor deck runs at {bench.FINE_OPTIONS.replace("=", " ")}, ten times tighter than the
model's decks, because at the default tolerances the IM3 of the lower levels was off by up to 1.4 dB.
The first model column is the model's two-tone on the same load at -35, -30 and -25 dBm, at the
model's own tolerances (the CI figure for open outputs). The next is the model on the same load at the
levels of the transistors' fit, at their tolerances and slope limit, as in the iip3_agree bench, and
the difference is taken from that one. The model's decks of these are matched_mixer.sp and
matched_open.sp in build/records/CORNER/records, each with every level of the sets.

| Corner | Outputs | Levels (dBm) | IIP3 (dBm, extracted) | Slopes (extracted) | IIP3 at 2.5 ps (dBm, extracted) | Change (dB) | IIP3 at -35 / -30 / -25 dBm (dBm, model) | IIP3 at the same levels (dBm, model) | Slopes (model) | Model less extracted (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
{chr(10).join(tone_rows)}

## Input 1 dB compression at 400 MHz

One tone with the mixer loads. The transistors are run one deck per level at -30 dBm and then from
{CHECK_SWEEP_DBM[1]} dBm up in 2 dB steps, and the model at every 1 dB from -30 dBm. The sweep
stops at the first level where the gain has fallen 1 dB below its value at -30 dBm, or at the last
level (0 dBm for the transistors, +10 dBm for the model). P1dB is interpolated between the last
two levels. The IIP3 - P1dB column uses the transistor IIP3 with the mixer loads. A compressive
cubic alone would give 9.6 dB.

The model compresses through its branch limits. Each branch current stays between zero and the
current that pulls its output down to the knee of its cascode (V_KNEE_P, V_KNEE_N, fitted from a DC
sweep of cascode_load), and each polynomial is held at its turning point, where its device has cut
off.

| Corner | P1dB (dBm, extracted) | Gain change at the last level (extracted) | IIP3 - P1dB (dB, extracted) | P1dB (dBm, model) | Gain change at the last level (model) | Model less extracted (dB) |
|---|---|---|---|---|---|---|
{chr(10).join(sweep_rows)}

## Failures

Refused level sets are listed here as well, with the fit that refused them.

{chr(10).join(f"- {line}" for line in failures) if failures else "None in the run that wrote this note."}
"""


def main():
    start = time.monotonic()
    RECORDS.mkdir(parents=True, exist_ok=True)
    results, ready = {}, []
    tones = {name: {loaded: {} for loaded in (True, False)} for name in CORNERS}
    sweeps = {name: {} for name in CORNERS}
    waiting = list(CORNERS)
    running = {}

    # SCHEDULE
    # The transistor runs of a corner wait for its signoff sim. Each corner keeps one sweep level in
    # flight, because the sweep stops at P1dB, and the two-tone runs fill the other slots.
    def next_jobs():
        jobs = [(("corner", name), (corner, name)) for name in waiting]
        flying = set(running.values())
        for name in ready:
            gain, _, stopped = swept(sweeps[name])
            number = len(sweeps[name])
            if not stopped and not any(key[:2] == ("sweep", name) for key in flying):
                jobs.append((("sweep", name, number), sweep_job(name, number)))
        for name in ready:
            for loaded in (True, False):
                missing, _ = two_tone(name, loaded, tones[name][loaded], results[name]["sets"][loaded])
                jobs += [(("tones", name, loaded, *run), tone_job(name, loaded, *run)) for run in missing]
        return [(key, call) for key, call in jobs if key not in flying]

    with ProcessPoolExecutor(SLOTS) as pool:
        while True:
            for key, call in next_jobs()[:SLOTS - len(running)]:
                running[pool.submit(*call)] = key
                if key[0] == "corner":
                    waiting.remove(key[1])
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                key = running.pop(future)
                if key[0] == "corner":
                    results[key[1]] = future.result()
                    ready.append(key[1])
                elif key[0] == "sweep":
                    sweeps[key[1]][key[2]] = future.result()
                else:
                    tones[key[1]][key[2]][key[3], key[4]] = future.result()

    # TRANSISTOR RECORDS
    results = {name: results[name] for name in CORNERS}
    check = {}
    for name in CORNERS:
        found = {"two_tone": {loaded: two_tone(name, loaded, tones[name][loaded], results[name]["sets"][loaded])[1]
                              for loaded in (True, False)}, "broken": []}
        found["compression"], broken = check_compression(name, sweeps[name])
        found["broken"] += [broken] if broken else []
        found["matched"] = {loaded: results[name]["sets"][loaded][record["levels"]] if record["levels"] else
                            "no level set was taken" for loaded, record in found["two_tone"].items()}
        check[name] = found
    (RECORDS / "commit").write_text(design() + "\n")

    NOTE.write_text(note(results, check, (time.monotonic() - start) / 60))
    print(NOTE.read_text())
    broken = [f"{name}: {cause}" for name, found in results.items() for cause in found["broken"]]
    broken += [f"{name}, extracted: {cause}" for name, found in check.items() for cause in found["broken"]]
    for line in broken:
        print(f"records: {line}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
