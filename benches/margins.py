"""Least drain-source margin over saturation of the core's transistors, after a settled transient."""
import os
import re
import sys
from pathlib import Path

from bench_deck import CORE, PATH, settled

LEVELS = {"rf_in_v": "v(rf_in)", "d_cg_v": "v(xlna.x1.xcore.d_cg)", "x_v": "v(xlna.x1.xcore.x)",
          "su_drop_v": "v(vdd) - v(xlna.x1.xbias.su)"}
BIAS_LINES = {"ib_cs", "ib_cg", "ib_amp", "vcas_p", "vcas_n"}


def mosfets(block):
    """(name, drain, gate, source, model) of every MOSFET line in a .subckt body."""
    found = []
    for line in block.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()))
    return found


def transistors(text):
    """(instance path, model) of the core's transistors and of the bias_gm legs that source a bias line.

    Diode-connected replicas are left out, and so are the power-down switches on the bias lines,
    which are off while the LNA runs.
    """
    found = []
    # An extracted lna_core is flat, one device a finger, so its own MOSFETs are taken in place of
    # the leaves'. Shorted dummies at the array ends have drain and source on one net.
    core = re.search(r"(?ims)^\.subckt lna_core\b(.*?)^\.ends", text)
    extracted = bool(core and mosfets(core[1]))
    for cell in (("lna_core",) if extracted else CORE) + ("bias_gm",):
        block = re.search(rf"(?ims)^\.subckt {cell}\b(.*?)^\.ends", text)
        if not block:
            raise SystemExit(f"margins: cell {cell} is not in the netlist")
        for name, drain, gate, source, model in mosfets(block[1]):
            if drain in (gate, source):
                continue
            if cell == "bias_gm" and (drain not in BIAS_LINES or "pfet" not in model):
                continue
            found.append((f"{PATH[cell]}.{name}", model))
    if not found:
        raise SystemExit("margins: no transistors found in the core cells")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices = transistors(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    probes = [f"@m.{path}.m{model}[{what}]" for path, model in devices for what in ("vds", "vdsat")]
    found = settled("margins", probes + list(LEVELS.values()), folder)
    values = dict(zip(probes, found))
    levels = dict(zip(LEVELS, found[len(probes):]))
    margins = []
    for path, model in devices:
        vds = abs(values[f"@m.{path}.m{model}[vds]"])
        vdsat = abs(values[f"@m.{path}.m{model}[vdsat]"])
        margins.append((vds - vdsat, path))
    for name, level in levels.items():
        print(f"{name} = {level:.4f}")
    least, where = min(margins)
    for margin, path in sorted(margins):
        print(f"* {path}: {margin:.3f} V")
    print(f"sat_margin_v = {least:.4f}")
    print(f"* least at {where}")


if __name__ == "__main__":
    sys.exit(main())
