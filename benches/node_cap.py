"""Capacitance at RF_IN and at X part by part, at the spot frequencies of the noise budget.

lna_core is flattened (the schematic leaves, or the extracted core as it is), and every element
that touches RF_IN or the far plate of an input coupling (G_CS behind C_C, G_AMP behind C_IN) gets
a 0 V sense source in series. The ac bench circuit runs one operating point and one AC point at
each spot frequency.

RF_IN: a part's capacitance is Im(I / V(RF_IN)) / omega, with I the current into the part. A
coupling capacitor is not a part of its own: the current through it (with any extracted capacitor
in parallel) is shared among the elements behind it in proportion to the currents they draw, so the
M_CS gate, the bottom plate of C_C and the gate resistor each carry their share to the input. The
M_CS gate is split into its gate-drain (Miller) part, which is the kit's gate-drain overlap and
intrinsic capacitance of every finger times 1 - V(X) / V(G_CS), and the rest. M_CG is split into
its capacitance (the operating-point capacitances of its source with the AC voltages of its gate
and drain) and the phase of the boosted transconductance, which is the rest of its current.

X: each part's own capacitance to AC ground from the operating point (the intrinsic capacitance of
the terminal on X, its gate overlap and its junction), and the extracted or estimated wiring on X.
"""
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from bench_deck import ROOT, body, corner_header, simulate

sys.path.insert(0, str(ROOT))
from balunlna import spicedata  # noqa: E402
from balunlna.budget import PARAMETER, logical_lines  # noqa: E402

SPOTS = (400e6, 864e6)
CORE = "xlna.x1.xcore"                   # instance path of lna_core in the bench
BEHIND = {"xcs_g_cs": "C_C", "xcg_g_amp": "C_IN"}   # far plates of the input couplings, flat names
SENSED = ("rf_in", *BEHIND)
# Operating-point capacitances of a MOS terminal. The kit's intrinsic ones (self, terminal to gate,
# gate to terminal) follow the physical drain and source, which an extracted finger may have in
# either order; the gate overlap and the junction follow the netlist's drain and source.
INTRINSIC = {"drain": ("cdd", "cdg", "cgd"), "source": ("css", "csg", "cgs")}
NETLIST = {0: ("cgdo", "capbd"), 2: ("cgso", "capbs")}


# NETLIST

def subckts(text):
    """name -> (ports, default parameters, body lines), names lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = found[words[1].lower()] = (ports, params, [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(line)
    return found


def split(line):
    """(name, nets, model or value, parameter text) of an element line."""
    params = "".join(PARAMETER.findall(" " + line))
    words = PARAMETER.sub(" ", " " + line).split()
    name = words[0].lower()
    if name[0] == "x":
        return name, [word.lower() for word in words[1:-1]], words[-1].lower(), params
    return name, [word.lower() for word in words[1:3]], " ".join(words[3:]), params


def flatten(cells, cell, path=(), nets=None, values=None):
    """(path, nets, model, parameter text) of every leaf element of a cell, nets in the cell's scope.

    An inner net takes its instance path joined by underscores (xcs_g_cs), as in the extraction.
    """
    ports, defaults, lines = cells[cell]
    nets = nets if nets is not None else {port: port for port in ports}
    values = {**defaults, **(values or {})}
    for line in lines:
        name, connections, model, params = split(line)
        here = path + (name,)
        mapped = [nets.get(net, "_".join(path + (net,)) if path else net) for net in connections]
        if name[0] == "x" and model in cells:
            passed = dict(word.strip().lower().split("=", 1) for word in PARAMETER.findall(" " + line))
            passed = {key: values.get(value, value) for key, value in passed.items()}
            yield from flatten(cells, model, here, dict(zip(cells[model][0], mapped)), passed)
        else:
            for key, value in values.items():
                params = re.sub(rf"(?<=[=\s*/(+-]){re.escape(key)}\b", value, params, flags=re.I)
            yield here, mapped, model, params


def is_mos(model):
    return bool(re.match(r"sky130_fd_pr__[np]fet", model))


def part(path, nets, model):
    """Part name of a flat element of lna_core, from its terminals."""
    if is_mos(model):
        drain, gate, source = nets[:3]
        if drain == source:
            return "dummy"
        if gate == "xcs_g_cs":
            return "M_CS"
        if gate == "xcg_g_cg":
            return "M_CG"
        if gate == "xcg_g_amp":
            return "M_AMP"
        if "x" in (drain, source):
            return "M_B" if "out_n" in (drain, source) else "M_BLD"
        return "other MOS"
    pair = set(nets[:2])
    if "cap_mim" in model:
        for plate, name in BEHIND.items():
            if pair == {"rf_in", plate}:
                return name
        return "other MIM"
    if "res" in model:
        if pair == {"rf_in", "vss"}:
            return "R_K"
        for plate, name in (("xcs_g_cs", "R_G of M_CS"), ("xcg_g_amp", "R_G of M_AMP")):
            if plate in pair:
                return name
        return "other resistor"
    if path[-1].startswith("cw"):
        return "wiring"
    return "other"


def flat_core(cells):
    """Flat lna_core with sense sources, the sense list (name, sensed net, part, other nets) and the MOS list."""
    lines, senses, mos = [], [], []
    for path, nets, model, params in flatten(cells, "lna_core"):
        name = "x" + "_".join(path) if path[-1][0] == "x" else "_".join(path)
        kind = part(path, nets, model)
        if is_mos(model):
            mos.append((f"@m.{CORE}.{name}.m{model}", kind, list(nets)))
        connected = list(nets)
        for slot, net in enumerate(nets):
            if net in SENSED:
                sense = f"vns{len(senses)}"
                senses.append((sense, net, kind, [other for other in nets[:2 if not is_mos(model) else 4] if other != net]))
                connected[slot] = f"{net}__{sense}"
                lines.append(f"{sense} {net} {net}__{sense} 0")
        lines.append(f"{name} {' '.join(connected)} {model}{params}")
    ports = cells["lna_core"][0]
    return f".subckt lna_core {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n", senses, mos


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.lower())
    if not match:
        raise SystemExit(f"node_cap: {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def wires(cells):
    """(net, other net, farads) of the plain capacitors of lna_core, extracted or estimated."""
    found = []
    for path, nets, value, _ in flatten(cells, "lna_core"):
        if path[-1][0] == "c":
            found.append((nets[0], nets[1], number(value.split()[0])))
    return found


def top_wire(name):
    """The RF_IN capacitor of balun_lna's estimated top wiring, in farads."""
    text = (ROOT / "spice" / "balun_lna_wires.spice").read_text()
    match = re.search(rf"(?im)^{name}\s+rf_in\s+vss\s+(\S+)", text)
    return number(match[1]) if match else 0.0


# REPORT

def table(title, rows, note):
    lines = [f"#### {title}", "", "| Part | C (fF) |", "|---|---:|"]
    lines += [f"| {name} | {value * 1e15:.0f} |" for name, value in rows]
    lines += [f"| **total** | **{sum(value for _, value in rows) * 1e15:.0f}** |", "", note, ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = subckts(netlist)
    if "lna_core" not in cells:
        raise SystemExit("node_cap: no lna_core in the netlist")
    extracted = not any(split(line)[0][0] == "x" and split(line)[2] in cells for line in cells["lna_core"][2])
    flat, senses, mos = flat_core(cells)
    renamed = re.sub(r"(?im)^\.subckt lna_core\b", ".subckt lna_core_leaves", netlist)
    (folder / "core_flat.spice").write_text(renamed + "\n" + flat)

    params = ("cdd", "css", "cdg", "csg", "csd", "cgdo", "cgso", "capbd", "capbs", "cgd", "cgs")
    probes = [f"{device}[{name}]" for device, kind, _ in mos if kind in ("M_CS", "M_CG", "M_B", "M_BLD") for name in params]
    deck = body("ac.sp", **{"xpad rf_in vdd 0 pad_esd": "vnspad rf_in rf_in__pad 0\nxpad rf_in__pad vdd 0 pad_esd"})
    nodes = {"rf_in": "v(rf_in)", "xcs_g_cs": f"v({CORE}.xcs_g_cs)", "xcg_g_amp": f"v({CORE}.xcg_g_amp)",
             "x": f"v({CORE}.x)", "xcg_g_cg": f"v({CORE}.xcg_g_cg)", "d_cg": f"v({CORE}.d_cg)"}
    vectors = [f"i(v.{CORE}.{sense})" for sense, *_ in senses] + ["i(vnspad)"] + list(nodes.values())
    control = [".control", "set num_threads=1", "op", *(f"print {probe}" for probe in probes)]
    for freq in SPOTS:
        control += [f"ac lin 1 {freq:g} {freq:g}", "set wr_singlescale", "set wr_vecnames",
                    f"wrdata node_cap_{freq / 1e6:g}.txt " + " ".join(vectors)]
    control.append(".endc")
    deck = re.sub(r"(?ms)^\.control.*?^\.endc", "\n".join(control), deck)
    log = simulate("node_cap", corner_header() + f".include {folder / 'core_flat.spice'}\n" + deck, folder)
    op = {}
    for probe in probes:
        match = re.search(rf"(?m)^{re.escape(probe.lower())} = (\S+)", log.lower())
        if not match:
            raise SystemExit(f"node_cap: no {probe} in the log")
        op[probe.lower()] = float(match[1])

    def value(device, name):
        return op[f"{device}[{name}]".lower()]

    wiring = wires(cells)
    report = [f"### {corner}", "",
              f"`signoff sim signoff/balun_lna.toml node_cap --corner {corner} --samples 0"
              f"{'' if extracted else ' --schematic'}`, lna_core {'extracted' if extracted else 'schematic'}"
              f"{'' if extracted else ' (no core wiring: a drawn block drops its estimated wire loads)'}.", ""]
    for freq in SPOTS:
        data = spicedata.read(folder / f"node_cap_{freq / 1e6:g}.txt")
        omega = 2 * math.pi * freq
        volt = {net: complex(data[name.lower()][0]) for net, name in nodes.items()}
        current = {sense: complex(data[f"i(v.{CORE}.{sense})"][0]) for sense, *_ in senses}

        def farads(amps, net="rf_in"):
            return (amps / volt[net]).imag / omega

        rows = defaultdict(float)
        # parts on RF_IN itself; the couplings and their parallel wiring are resolved behind
        for sense, net, kind, others in senses:
            if net == "rf_in" and not (set(others) & set(BEHIND)):
                rows["wiring on RF_IN (to VSS, D_CG, G_CG and the rest)" if kind == "wiring" else kind] += farads(current[sense])
        # behind each coupling: the current through the coupling, shared by what it feeds
        for plate, coupling in BEHIND.items():
            loads = defaultdict(complex)
            for sense, net, kind, others in senses:
                if net == plate and "rf_in" not in others:
                    label = f"{kind} (behind {coupling})"
                    if kind == "wiring":
                        other = others[0] if others else ""
                        label = (f"bottom plate of {coupling}, far-plate wiring to VSS" if other == "vss" else
                                 f"far-plate wiring of {coupling} to X (with the X swing)" if other == "x" else
                                 f"far-plate wiring of {coupling} to other nets")
                    loads[label] += current[sense]
            for label, amps in loads.items():
                rows[label] += farads(amps)
        # M_CS: Miller part
        gain = volt["x"] / volt["xcs_g_cs"]
        cgd_cs = 0.0
        for device, kind, nets in mos:
            if kind == "M_CS":
                overlap, _ = NETLIST[0 if nets[0] == "x" else 2]
                cgd_cs += value(device, overlap) - value(device, INTRINSIC["drain"][2])
        miller = cgd_cs * ((1 - gain) * volt["xcs_g_cs"] / volt["rf_in"]).real
        rows["M_CS gate-drain, Miller (behind C_C)"] = miller
        rows["M_CS (behind C_C)"] -= miller
        rows["M_CS gate-source and bulk (behind C_C)"] = rows.pop("M_CS (behind C_C)")
        # M_CG: capacitance from the operating point, the rest is the phase of G_M
        measured = rows.pop("M_CG")
        c_cg = 0j
        for device, kind, nets in mos:
            if kind == "M_CG":
                self_c, to_gate, _ = INTRINSIC["source"]
                overlap, junction = NETLIST[0 if nets[0] == "rf_in" else 2]
                c_cg += (value(device, self_c) + value(device, overlap) + value(device, junction)) * volt["rf_in"]
                c_cg += (value(device, to_gate) - value(device, overlap)) * volt["xcg_g_cg"]
                c_cg += value(device, "csd") * volt["d_cg"]
        c_cg = (c_cg / volt["rf_in"]).real
        rows["M_CG source, with the boosted gate swing"] = c_cg
        rows["phase of the boosted G_M (M_CG current, not a capacitance)"] = measured - c_cg
        rows["pad and ESD (bench fixture)"] = farads(complex(data["i(vnspad)"][0]))
        rows["RF_IN top wiring of balun_lna (estimate)"] = top_wire("cw_rf")
        a = abs(volt["xcs_g_cs"] / volt["rf_in"])
        ordered = sorted(rows.items(), key=lambda item: -item[1])
        capacitive = sum(value for name, value in rows.items() if not name.startswith("phase"))
        report.append(table(f"RF_IN, {freq / 1e6:g} MHz", ordered,
                            f"The parts other than the phase row add to {capacitive * 1e15:.0f} fF. "
                            f"a = |V(G_CS) / V(RF_IN)| = {a:.3f}; gain from the M_CS gate to X {abs(gain):.2f}; "
                            f"M_CS gate-drain capacitance {cgd_cs * 1e15:.0f} fF."))
        print(f"c_rf_in_{freq / 1e6:g}_ff = {sum(rows.values()) * 1e15:.1f}")

    # X from the operating point, frequency independent
    xrows = defaultdict(float)
    for device, kind, nets in mos:
        if "x" in (nets[0], nets[2]) and kind in ("M_CS", "M_B", "M_BLD"):
            self_c = INTRINSIC["drain" if kind == "M_CS" else "source"][0]
            overlap, junction = NETLIST[0 if nets[0] == "x" else 2]
            if kind == "M_CS":
                xrows["M_CS drain junction and intrinsic"] += value(device, self_c) + value(device, junction)
                xrows["M_CS gate-drain overlap"] += value(device, overlap)
            else:
                xrows[f"{kind} source (gate-source, junction)"] += value(device, self_c) + value(device, overlap) + value(device, junction)
    for one, two, farad in wiring:
        if "x" in (one, two):
            other = two if one == "x" else one
            label = "wiring X to the M_CS gate" if other == "xcs_g_cs" else "wiring X to VSS" if other == "vss" else "wiring X to other nets"
            xrows[label] += farad
    ordered = sorted(xrows.items(), key=lambda item: -item[1])
    report.append(table("X", ordered, "Operating-point capacitances to AC ground of each terminal on X, and the "
                        "capacitors of the wiring; the gate-drain overlap of M_CS also loads X through the gate swing."))
    print(f"c_x_ff = {sum(xrows.values()) * 1e15:.1f}")
    (folder / "node_cap.md").write_text("\n".join(report))
    print(f"* table in {folder / 'node_cap.md'}")


if __name__ == "__main__":
    sys.exit(main())
