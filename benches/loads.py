"""DC current of each output load and the drawn size of R_LP and R_LN, after a settled transient."""
import os
import re
import sys
from pathlib import Path

import node_cap
from bench_deck import PATH, settled

OUTPUTS = {"out_p": "R_LP", "out_n": "R_LN"}


def size(model, params):
    """(W, L) in um of a res_high_po, the width from the parameters or the kit's fixed-width name."""
    found = dict(re.findall(r"(?i)\b([wl])\s*=\s*([\d.eE+-]+)", params))
    found = {key.lower(): float(value) for key, value in found.items()}
    fixed = re.search(r"res_high_po_(\d+)p(\d+)$", model)
    if "w" not in found and fixed:
        found["w"] = float(f"{fixed[1]}.{fixed[2]}")
    if set(found) != {"w", "l"}:
        raise SystemExit(f"loads: no width and length on {model}{params}")
    return found["w"], found["l"]


def load_sizes(cells):
    """(W, L) of the one res_high_po between VDD and each output of lna_core."""
    sizes = {name: [] for name in OUTPUTS.values()}
    for path, nets, model, params in node_cap.flatten(cells, "lna_core"):
        if "res_high_po" not in model:
            continue
        for output, name in OUTPUTS.items():
            if set(nets[:2]) == {"vdd", output}:
                sizes[name].append(size(model, params))
    for name, found in sizes.items():
        if len(found) != 1:
            raise SystemExit(f"loads: {len(found)} res_high_po between VDD and the output of {name}, not one")
    return {name: found[0] for name, found in sizes.items()}


def cascode_fingers(cells):
    """(probe, sign) of every MOS finger with drain or source on each output, by load name.

    A finger whose source sits on the output counts with its current reversed. Dummies, with drain
    and source on one net, are left out.
    """
    fingers = {name: [] for name in OUTPUTS.values()}
    for path, nets, model, _ in node_cap.flatten(cells, "lna_core"):
        if not node_cap.is_mos(model) or nets[0] == nets[2]:
            continue
        for output, name in OUTPUTS.items():
            if output in (nets[0], nets[2]):
                probe = f"@m.{PATH['lna_core']}.{'.'.join(path)}.m{model}[id]"
                fingers[name].append((probe, 1 if nets[0] == output else -1))
    for name, found in fingers.items():
        if not found:
            raise SystemExit(f"loads: no transistor drives the output of {name}")
    return fingers


def currents(values, fingers):
    """Current into each load in mA from the probes' values in A."""
    return {name: 1e3 * sum(sign * values[probe] for probe, sign in found) for name, found in fingers.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = node_cap.subckts(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    sizes = load_sizes(cells)
    fingers = cascode_fingers(cells)
    probes = [probe for found in fingers.values() for probe, _ in found]

    amps = currents(dict(zip(probes, settled("loads", probes, folder))), fingers)

    if min(amps.values()) <= 0:
        raise SystemExit(f"loads: no current in a load ({amps})")
    (width_p, length_p), (width_n, length_n) = sizes["R_LP"], sizes["R_LN"]
    print(f"i_lp_ma = {amps['R_LP']:.4f}")
    print(f"i_ln_ma = {amps['R_LN']:.4f}")
    print(f"current_ratio = {amps['R_LN'] / amps['R_LP']:.4f}")
    print(f"r_lp_w_um = {width_p:g}")
    print(f"r_lp_l_um = {length_p:g}")
    print(f"r_ln_w_um = {width_n:g}")
    print(f"r_ln_l_um = {length_n:g}")
    print(f"size_diff_pct = {100 * max(abs(width_p / width_n - 1), abs(length_p / length_n - 1)):.4f}")


if __name__ == "__main__":
    sys.exit(main())
