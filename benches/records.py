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
from bench_deck import ROOT  # noqa: E402
from balunlna import model  # noqa: E402
from balunlna.spicedata import DataError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LOW_TONES = (50e6, 100e6, 200e6, 400e6, 600e6, 850e6)
SPOT, SPACING = bench.TONES[0], bench.TONES[1] - bench.TONES[0]
SWEEP_DBM = tuple(range(-30, 11))
STRETCH_DBM = -10.0
CHECK_CORNERS = ("tt", "ss_cold")         # two-tone check on the transistors
CHECK_SWEEP_DBM = tuple(range(-30, 1, 2))  # compression check on the transistors, at tt
SLOTS = 3                                  # ngspice runs at a time
AHEAD = 2                                  # transistor sweep levels in flight
RECORDS = ROOT / "build" / "records"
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


# TRANSISTOR RUNS

def transistor_circuit(name):
    """The extracted lna_core and bias_gm schematic that signoff prepared for the model bench at one corner.

    cells.spice must come ahead of balun_lna.spice, whose schematic lna_core ngspice then ignores as a
    redefinition.
    """
    out = RECORDS / name
    run = out / "spec" / "model" / name
    for path in (run / "cells.spice", run / "header.spice", out / "spice" / ".spiceinit"):
        if not path.exists():
            raise SystemExit(f"the model bench left no {path.name}, see build/records/{name}.log")
    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
    return (f".include {run}/cells.spice\n.include {ROOT}/spice/balun_lna.spice\n"
            f".include {ROOT}/benches/fixtures.spice\nxlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna\n")


def transistor_levels(name, deck, setting, tones):
    """Output levels (dB) of the given tones in one transistor run, or the cause of its failure."""
    folder = RECORDS / name / "transistors"
    try:
        circuit = transistor_circuit(name)
        folder.mkdir(exist_ok=True)
        wave, = bench.transients(deck, folder, circuit, [setting])
        return [level_db(wave, freq) for freq in tones]
    except subprocess.TimeoutExpired:
        return f"{deck}: ngspice ran past 600 s; see {folder / deck}.log"
    except (SystemExit, DataError) as error:
        return str(error)


def tone_job(name, number):
    dbm = bench.TONE_DBM[number]
    setting = {"low": SPOT, "high": SPOT + SPACING, "amplitude": model.source_amplitude(dbm), "second": model.source_amplitude(dbm)}
    return transistor_levels, name, f"tones{number}", setting, (SPOT, SPOT - SPACING)


def sweep_job(number):
    setting = {"low": SPOT, "amplitude": model.source_amplitude(CHECK_SWEEP_DBM[number]), "second": 0}
    return transistor_levels, "tt", f"sweep{number}", setting, (SPOT,)


def check_iip3(name, runs):
    """Transistor IIP3 at 400 MHz from the tone runs by number, and the cause of a failed run."""
    for number, found in sorted(runs.items()):
        if isinstance(found, str):
            where = trouble(RECORDS / name / "transistors", f"tones{number}")
            cause = f"two-tone run at {bench.TONE_DBM[number]:+g} dBm{where}: {found}"
            return cause, cause
    tones = [runs[number][0] for number in range(len(bench.TONE_DBM))]
    products = [runs[number][1] for number in range(len(bench.TONE_DBM))]
    try:
        return model.intercept_dbm(bench.TONE_DBM, tones, products), None
    except DataError as error:
        return str(error), None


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


def check_compression(runs):
    """Transistor P1dB at 400 MHz with the gain change at the last level, and the cause of a failed run."""
    gain, failure, _ = swept(runs)
    if failure:
        dbm = CHECK_SWEEP_DBM[len(gain)]
        reached = f", the gain had changed {gain[-1] - gain[0]:+.2f} dB at {dbm - 2:+d} dBm" if gain else ""
        where = trouble(RECORDS / "tt" / "transistors", f"sweep{len(gain)}")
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
        return found | {"band": {low: cause for low in LOW_TONES}, "compression": (cause, None), "iip3": cause}

    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
    folder = out / "records"
    folder.mkdir(exist_ok=True)
    card = (run / "balun_lna.card").read_text().strip()
    circuit = bench.model_circuit(card)
    for key, record, given, failed in (("band", band, circuit, lambda cause: {low: cause for low in LOW_TONES}),
                                       ("compression", compression, circuit, lambda cause: (cause, None)),
                                       ("iip3", spot_iip3, card, lambda cause: cause)):
        try:
            found[key] = record(folder, given)
        except (SystemExit, DataError) as error:
            found["broken"].append(str(error))
            found[key] = failed(str(error))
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
    return "failed" if isinstance(value, str) else f"{value[1]:.3f}, {value[2]:.3f}"


def note(results, check, minutes):
    failures, band_rows, sweep_rows, spot_rows = [], [], [], []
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

        p1db, change = found["compression"]
        spot = found["iip3"]
        distance = None if isinstance(p1db, str) or isinstance(spot, str) else spot[0] - p1db
        sweep_rows.append(f"| {name} | {cell(p1db)} | {reached(change)} | {cell(distance)} |")
        refused("P1dB", p1db)

        refused("IIP3 at 400 MHz", spot)
        verdict = "failed" if isinstance(spot, str) else ("met" if spot[0] >= STRETCH_DBM else "missed")
        printed = "none" if found["printed"] is None else f"{found['printed']:.2f}"
        spot_rows.append(f"| {name} | {cell(spot)} | {slopes(spot)} | {printed} | {verdict} |")

    # TRANSISTOR CHECK
    failures += [f"extracted, {cause}." for cause in check["broken"]]
    check_rows = []
    for name, value in check["iip3"].items():
        spot = results[name]["iip3"]
        distance = None if isinstance(value, str) or isinstance(spot, str) else spot[0] - value[0]
        check_rows.append(f"| {name} | {cell(value)} | {slopes(value)} | {cell(spot)} | {cell(distance, '{:+.2f}')} |")
        if isinstance(value, str) and f"{name}, {value}" not in check["broken"]:
            failures.append(f"IIP3 at 400 MHz, {name}, extracted: {value}.")
    p1db, change = check["compression"]
    spot = check["iip3"]["tt"]
    distance = None if isinstance(p1db, str) or isinstance(spot, str) else spot[0] - p1db
    model_p1db, model_change = results["tt"]["compression"]
    check_sweep = (f"| tt | {cell(p1db)} | {reached(change)} | {cell(distance)} | {cell(model_p1db)} "
                   f"| {reached(model_change)} |")
    if isinstance(p1db, str) and f"tt, {p1db}" not in check["broken"]:
        failures.append(f"P1dB, tt, extracted: {p1db}.")

    heads = " | ".join(f"{low / 1e6:g} MHz" for low in LOW_TONES)
    return f"""# Linearity records of the model

The Verilog-A model of balun_lna (model/balun_lna.va) is fitted at each corner by the model bench,
to the extracted lna_core with the bias_gm schematic. We record its linearity here over the band and
the five corners. Every figure is from the model and is tagged model, except in the transistor check
at the end, where the figures of the transistors are tagged extracted. The records are kept out of
CI and are made with `make records` (benches/records.py), which takes the card of each corner from
`signoff sim signoff/balun_lna.toml model --corner CORNER --samples 0 --out build/records/CORNER`.
The run that wrote this note took {minutes:.1f} min with at most three ngspice runs at a time.

The model is driven as in the two-tone run of the model bench. A 50 ohm source feeds RF_IN through
a 1 uF DC block, and EN and the trim pins (code 2) are set through pin_drive. The pad and mixer
fixtures are left out, because their diodes and switches are not in the model and leave a transient
floor above the IM3 of the lower levels. Levels are available power per tone. Every transient runs
200 ns, and the tones are read over the last 100 ns. That is one period of the 10 MHz spacing, so
every tone and IM3 product has a whole number of periods in it.

## IIP3 over the band

Two tones 10 MHz apart at -35, -30 and -25 dBm each. The intercept is that of the slope-1 and
slope-3 lines through the lower tone and the lower IM3 product, and it is refused when the fitted
slopes are more than 0.1 from 1 or 0.3 from 3. The table gives IIP3 in dBm (model) by lower tone.

| Corner | {heads} |
|---|{'---|' * len(LOW_TONES)}
{chr(10).join(band_rows)}

## Input 1 dB compression at 400 MHz

One tone, swept up from -30 dBm in 1 dB steps. P1dB is interpolated between the steps where the
gain has fallen 1 dB below its value at -30 dBm. The model has no headroom limit. Its only
nonlinearity is the low-order polynomial fitted to the transfer curves of the transistors, so P1dB
here is the compression of that polynomial. A compressive cubic alone gives P1dB = IIP3 - 9.6 dB,
and the last column is there to compare with it. A cubic of the same sign as the linear term expands
instead and never compresses, and P1dB then fails. The sweep stops at the first level past 1 dB of
compression, or at +10 dBm. A compressive cubic alone loses all its gain at its IIP3, so it
compresses within the sweep whenever its IIP3 is below +10 dBm.

| Corner | P1dB (dBm, model) | Gain change at the last level (model) | IIP3 - P1dB at 400 MHz (dB) |
|---|---|---|---|
{chr(10).join(sweep_rows)}

## IIP3 at 400 and 410 MHz

This is the figure of the iip3 row in CI, from the model bench's own two-tone run on the same card.
The figure that the model bench printed in the same signoff sim is given alongside. The stretch row
of the specification asks for at least -10 dBm at 400 MHz with 10 MHz spacing.

| Corner | IIP3 (dBm, model) | Slopes | Model bench print (dBm) | Stretch row |
|---|---|---|---|---|
{chr(10).join(spot_rows)}

## Transistor check

The two-tone test is repeated on the transistors at tt and ss_cold, and the compression sweep at tt,
to show how far the polynomial of the model can be trusted. The circuit is the one the model is
fitted to, the extracted lna_core with the bias_gm schematic, as signoff prepared it for the model
bench of that corner (cells.spice and header.spice in build/records/CORNER/spec/model/CORNER). It is
placed in balun_lna and driven as the model is above, with the same options and window. The decks
are kept in build/records/CORNER/transistors. A transistor run takes close to a minute, so the check
is kept to the spot frequency.

Two tones at 400 and 410 MHz, at -35, -30 and -25 dBm each, with the slope limits given above. The
model column is the figure of the previous table.

| Corner | IIP3 (dBm, extracted) | Slopes (extracted) | IIP3 (dBm, model) | Model less extracted (dB) |
|---|---|---|---|---|
{chr(10).join(check_rows)}

One tone at 400 MHz at tt, one deck per level, swept up from -30 dBm in 2 dB steps. The sweep stops
at the first level where the gain has fallen 1 dB below its value at -30 dBm, or at 0 dBm. The model
columns are those of the 1 dB sweep above.

| Corner | P1dB (dBm, extracted) | Gain change at the last level (extracted) | IIP3 - P1dB (dB, extracted) | P1dB (dBm, model) | Gain change at the last level (model) |
|---|---|---|---|---|---|
{check_sweep}

## Failures

{chr(10).join(f"- {line}" for line in failures) if failures else "None in the run that wrote this note."}
"""


def main():
    start = time.monotonic()
    RECORDS.mkdir(parents=True, exist_ok=True)
    results, tones, sweep = {}, {name: {} for name in CHECK_CORNERS}, {}
    waiting = [("corner", name, (corner, name)) for name in CORNERS]
    pending, running = [], {}

    # SCHEDULE
    # The transistor runs of a corner wait for its signoff sim. The compression sweep goes first,
    # AHEAD levels at a time, because it is the longest chain. A level that was started above the
    # point where the sweep stops is run out and ignored.
    with ProcessPoolExecutor(SLOTS) as pool:
        while waiting or pending or running:
            while len(running) < SLOTS:
                if pending and sum(tag == "sweep" for tag, _ in running.values()) < AHEAD:
                    number = pending.pop(0)
                    running[pool.submit(*sweep_job(number))] = ("sweep", number)
                elif waiting:
                    tag, key, call = waiting.pop(0)
                    running[pool.submit(*call)] = (tag, key)
                else:
                    break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                tag, key = running.pop(future)
                if tag == "corner":
                    results[key] = future.result()
                    if key in CHECK_CORNERS:
                        waiting += [("tones", (key, number), tone_job(key, number))
                                    for number in range(len(bench.TONE_DBM))]
                    if key == "tt":
                        pending = list(range(len(CHECK_SWEEP_DBM)))
                elif tag == "tones":
                    tones[key[0]][key[1]] = future.result()
                else:
                    sweep[key] = future.result()
                    if swept(sweep)[2]:
                        pending = []

    # TRANSISTOR RECORDS
    results = {name: results[name] for name in CORNERS}
    check = {"iip3": {}, "broken": []}
    for name in CHECK_CORNERS:
        check["iip3"][name], broken = check_iip3(name, tones[name])
        check["broken"] += [f"{name}, {broken}"] if broken else []
    check["compression"], broken = check_compression(sweep)
    check["broken"] += [f"tt, {broken}"] if broken else []

    NOTE.write_text(note(results, check, (time.monotonic() - start) / 60))
    print(NOTE.read_text())
    broken = [f"{name}: {cause}" for name, found in results.items() for cause in found["broken"]]
    broken += [f"extracted, {cause}" for cause in check["broken"]]
    for line in broken:
        print(f"records: {line}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
