"""Estimate of the extracted core from the schematic: the lna_core schematic with the drawn core's wiring.

    python benches/wired.py CONFIG BENCH CORNER OUT

The bench runs once on the schematic (signoff sim --schematic), then again with lna_core flattened
and every capacitor of the current extraction of lna_core added on the same nets, and with the
junction areas of the drawn fingers on the nets where the extraction has more than the schematic.
It prints the schematic figures and the wired figures. Neither run is a sign-off figure: the wired
run is the estimate of a layout that follows the schematic with the same routing.

The junction factors are those of the drawn core (extracted fingers of the layout against the
schematic's ad, as, pd and ps): OUT_P has twice the schematic's drain area and perimeter, D_CG 1.3
times, OUT_N twice; X, RF_IN and the bleed node match.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import node_cap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
JUNCTIONS = {"xxcas_xma": {"ad": 2.0, "pd": 2.0, "as": 1.3, "ps": 1.3},   # drain on OUT_P, source on D_CG
             "xxcg_xmcg": {"ad": 1.3, "pd": 1.3},                          # drain on D_CG
             "xxcas_xmb": {"ad": 2.0, "pd": 2.0}}                          # drain on OUT_N


def signoff(config, bench, corner, out, schematic=True):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    done = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}:")]
    if not lines:
        raise SystemExit(f"wired: {' '.join(command)} gave no figures:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return lines[0]


def extracted_wiring(out):
    """The capacitors of the current extraction of lna_core, from an extracted run of the noise bench."""
    signoff("signoff/balun_lna.toml", "noise", "tt", out, schematic=False)
    cells = node_cap.subckts((out / "spec/noise/tt/cells.spice").read_text())
    return [f"{path[-1]} {' '.join(nets)} {value}" for path, nets, value, _ in node_cap.flatten(cells, "lna_core")
            if path[-1][0] == "c"]


def scaled(line, factors):
    for name, factor in factors.items():
        match = re.search(rf"(?i)\b{name}=('[^']*'|\S+)", line)
        if not match:
            raise SystemExit(f"wired: no {name} in {line}")
        value = match[1]
        new = f"'({value[1:-1]})*{factor}'" if value.startswith("'") else f"{float(value) * factor:g}"
        line = line[:match.start(1)] + new + line[match.end(1):]
    return line


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    config, bench, corner, out = sys.argv[1], sys.argv[2], sys.argv[3], Path(sys.argv[4]).resolve()
    wiring = extracted_wiring(out / "extracted")
    print("schematic", signoff(config, bench, corner, out / "schematic"))

    folder = out / "schematic" / "spec" / bench / corner
    netlist = folder / "cells.spice"
    text = netlist.read_text()
    cells = node_cap.subckts(text)
    lines = []
    for path, nets, model, params in node_cap.flatten(cells, "lna_core"):
        name = ("x" if path[-1][0] == "x" else "") + "_".join(path)
        line = f"{name} {' '.join(nets)} {model}{params}"
        lines.append(scaled(line, JUNCTIONS.get(name, {})))
    flat = f".subckt lna_core {' '.join(cells['lna_core'][0])}\n" + "\n".join(lines + wiring) + "\n.ends\n"
    netlist.write_text(re.sub(r"(?im)^\.subckt lna_core\b", ".subckt lna_core_leaves", text) + "\n" + flat)

    env = dict(os.environ, SPICE_USERINIT_DIR=str(out / "schematic" / "spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_CORNER=corner,
               OPENBLAS_NUM_THREADS="1")
    printed = []
    if (folder / "run.sp").exists():
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
        (folder / "wired_run.log").write_text(done.stdout + done.stderr)
        printed = [f"{name}={float(value):.4g}" for name, value in re.findall(r"(?m)^(power_mw|idd_ma) = (\S+)", done.stdout)]
        command = (folder / "post.log.cmd").read_text().split("-c ", 1)[1].strip().strip("'")
    else:
        command = (folder / "command.log.cmd").read_text().split("-c ", 1)[1].strip().strip("'")
    done = subprocess.run(["bash", "-c", command], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "wired.log").write_text(done.stdout + done.stderr)
    printed += [line.replace(" ", "") for line in done.stdout.splitlines() if "=" in line and not line.startswith("*")]
    if done.returncode != 0 or not printed:
        raise SystemExit(f"wired: the wired {bench} run failed; see {folder / 'wired.log'}")
    print(f"wired {bench} {corner}: " + ", ".join(printed))


if __name__ == "__main__":
    sys.exit(main())
