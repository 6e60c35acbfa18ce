"""Change of the in-band imbalance and phase error when one device is shifted by one sigma of mismatch."""
import os
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from bench_deck import CORE, PATH, ROOT, body, corner_header, netlist, simulate

sys.path.insert(0, str(ROOT))
from balunlna import ac, sensitivity  # noqa: E402
from balunlna.spicedata import DataError  # noqa: E402

BIAS = "bias_gm"
SUPPLIES = ("vdd", "vss")  # positive, then ground
MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+")
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_PARTS = ("rhead", "rbody")  # elements of the kit's res_high_po subcircuit
LIMITS = ROOT / "signoff" / "balun_lna.limits.toml"
DRAWS = 400      # copies of each size in the sigma run, about 3.5% on sigma
SIGMA_SEED = 1


class Device(NamedTuple):
    path: str
    model: str
    nodes: tuple
    params: str      # the instance's own parameter text
    size: dict       # w, l, nf, mult


# NETLIST

def subcircuits(text):
    """Instance lines of every subcircuit, by lower-case name; a repeated definition is ignored, as ngspice does."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\b(.*?)^\.ends", text):
        header, *lines = match[1].replace("\n+", " ").splitlines()
        words = header.split()
        if not words:
            raise SystemExit("sensitivity: a .subckt line has no name")
        name = words[0].lower()
        if name not in found:
            ports = [word.lower() for word in words[1:] if "=" not in word]
            found[name] = (ports, [line for line in lines if line.strip() and not line.lstrip().startswith("*")])
    return found


def instance(line):
    """Name, nodes, subcircuit and parameter text of an X line."""
    plain = re.sub(r"'[^']*'|\{[^}]*\}", "''", line)
    words = plain.split()
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise SystemExit(f"sensitivity: cannot read the instance line '{line.strip()}'")
    params = line.split(None, first)[-1] if first < len(words) else ""
    return words[0].lower(), tuple(word.lower() for word in words[1:first - 1]), words[first - 1].lower(), params


def size_of(name, plain_params):
    values = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)(?=\s|$)", plain_params))
    values = {key.lower(): value for key, value in values.items()}
    try:
        return {key: float(values.get(key, "1")) for key in ("w", "l", "nf", "mult")}
    except ValueError:
        raise SystemExit(f"sensitivity: cannot read the size of {name}") from None


def devices_below(cells, cell, path):
    """Every MOSFET and res_high_po in a cell and in the subcircuits it holds."""
    if cell not in cells:
        raise SystemExit(f"sensitivity: cell {cell} is not in the netlist")
    found = []
    for line in cells[cell][1]:
        if line.lstrip()[0] not in "xX":
            continue
        name, nodes, model, params = instance(line)
        if model in cells:
            found += devices_below(cells, model, f"{path}.{name}")
        elif MOSFET.fullmatch(model) or model == RESISTOR:
            plain = re.sub(r"'[^']*'|\{[^}]*\}", "''", params)
            found.append(Device(f"{path}.{name}", model, nodes, params, size_of(name, plain)))
    return found


def bias_devices(cells):
    """MOSFETs of the reference that drive a bias line, with their mirror diodes, and no enable or trim switch."""
    if BIAS not in cells:
        raise SystemExit(f"sensitivity: cell {BIAS} is not in the netlist")

    # Bias lines are matched to the core's ports by name, as the top level wires them.
    ports, _ = cells[BIAS]
    core_ports = {port for cell in CORE for port in cells[cell][0]}
    lines = {port for port in ports if port in core_ports and port not in SUPPLIES}
    if not lines:
        raise SystemExit(f"sensitivity: {BIAS} shares no bias line with the core cells")
    controls = {port for port in ports if port not in lines and port not in SUPPLIES}

    mosfets = [device for device in devices_below(cells, BIAS, PATH[BIAS]) if device.model != RESISTOR]
    rails = {"n": SUPPLIES[1], "p": SUPPLIES[0]}
    pulls = {}
    for device in mosfets:
        polarity = MOSFET.fullmatch(device.model)[1]
        if device.nodes[2] == rails[polarity]:
            pulls.setdefault(device.nodes[:2], set()).add(polarity)
    logic = {drain for (drain, gate), kinds in pulls.items() if kinds == {"n", "p"}}
    switches = controls | logic

    drivers = [device for device in mosfets if device.nodes[1] not in switches
               and (device.nodes[0] in lines or device.nodes[2] in lines)]
    gates = {device.nodes[1] for device in drivers}
    mirrors = [device for device in mosfets if device not in drivers and device.nodes[0] == device.nodes[1]
               and device.nodes[0] in gates]
    return drivers + mirrors


def label(device):
    size = f"{device.size['w']:g}/{device.size['l']:g}"
    if device.model != RESISTOR:
        size += f" nf={device.size['nf']:g}"
    if device.size["mult"] != 1:
        size += f" m={device.size['mult']:g}"
    return size


# ONE SIGMA
# One sigma is the spread that the kit itself draws, with its mismatch switched on and a fixed seed, over
# DRAWS copies of each size: of delvto for a MOSFET (the kit puts all of its MOSFET mismatch there), and of
# the current under 1 V, relative, for a resistor. Each size is a run of its own, because the time ngspice
# takes to expand the kit's subcircuits grows with the square of their number.

def sigma_header():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", header)
    if not switched:
        raise SystemExit("sensitivity: the corner header sets no MC_MM_SWITCH")
    return re.sub(r"(?im)^\.option\s+seed\s*=.*$", "", header) + f"\n.option seed={SIGMA_SEED}\n"


def sigma_of(group, model, params, header, folder):
    lines, probes = [], []
    for draw in range(DRAWS):
        if model == RESISTOR:
            lines += [f"v{draw} n{draw} 0 1", f"x{draw} n{draw} 0 0 {model} {params}"]
            probes.append(f"i(v{draw})")
        else:
            lines.append(f"x{draw} 0 0 0 0 {model} {params}")
            probes.append(f"@m.x{draw}.m{model}[delvto]")
    control = [".control", "set num_threads=1", "op", *(f"print {probe}" for probe in probes), ".endc"]
    log = simulate(f"sigma{group:02d}", header + "\n".join(lines + control), folder)

    values = dict(re.findall(r"(?m)^(\S+) = (\S+)", log.lower()))
    missing = [probe for probe in probes if probe.lower() not in values]
    if missing:
        raise SystemExit(f"sensitivity: sigma{group:02d}: no value for {missing[0]}")
    try:
        return sensitivity.one_sigma([float(values[probe.lower()]) for probe in probes], relative=model == RESISTOR)
    except (DataError, ValueError) as error:
        raise SystemExit(f"sensitivity: sigma{group:02d}: {error}") from None


def sigmas(devices, folder):
    header = sigma_header()
    groups = {}
    for device in devices:
        groups.setdefault((device.model, device.params), []).append(device)
    found = {}
    for group, ((model, params), members) in enumerate(groups.items()):
        sigma = sigma_of(group, model, params, header, folder)
        for device in members:
            found[device.path] = sigma
    return found


# CASES

def shift(device, sigma):
    """Control lines that shift one device before the operating point, and print what they did."""
    # A positive delvto raises an NMOS threshold and lowers the magnitude of a PMOS one.
    if device.model == RESISTOR:
        lines = []
        for part in RESISTOR_PARTS:
            probe = f"@r.{device.path}.{part}[resistance]"
            lines += [f"let nominal_{part} = {probe}", f"alter {probe} = nominal_{part} * {1 + sigma!r}",
                      f"let scale_{part} = {probe} / nominal_{part}", f"print scale_{part}"]
        return lines, {f"scale_{part}": 1 + sigma for part in RESISTOR_PARTS}
    probe = f"@m.{device.path}.m{device.model}[delvto]"
    return ([f"let nominal_vth = {probe}", f"alter {probe} = nominal_vth + {sigma!r}",
             f"let shifted_vth = {probe} - nominal_vth", "print shifted_vth"], {"shifted_vth": sigma})


def run_case(name, lines, expected, folder):
    deck = body("ac.sp", **{"set num_threads=1": "\n".join(["set num_threads=1", *lines]),
                            "wrdata ac.txt": f"wrdata {name}.txt"})
    log = simulate(name, corner_header() + netlist() + deck, folder)
    for vector, value in expected.items():
        match = re.search(rf"(?m)^{vector} = (\S+)", log)
        if not match or abs(float(match[1]) - value) > 1e-5 * abs(value):
            raise SystemExit(f"sensitivity: {name}: the shift did not take ({vector} is "
                             f"{match[1] if match else 'missing'}, {value:.6g} wanted)")
    figures = ac.measure(*ac.load(folder / f"{name}.txt"))
    return figures.imbalance_db, figures.phase_err_deg


def limits():
    rows = {row.get("name"): row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return float(rows["imbalance"]["max"]), float(rows["phase"]["max"])
    except (KeyError, TypeError, ValueError):
        raise SystemExit(f"sensitivity: no imbalance and phase limits in {LIMITS.name}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    devices = [device for cell in CORE for device in devices_below(cells, cell, PATH[cell])]
    if not any(device.model != RESISTOR for device in devices):
        raise SystemExit("sensitivity: no MOSFETs found in the core cells")
    devices += bias_devices(cells)
    sigma = sigmas(devices, folder)

    try:
        cases = [sensitivity.Case(sensitivity.NOMINAL, "", 0.0, "", *run_case("nominal", [], {}, folder))]
        for number, device in enumerate(devices):
            lines, expected = shift(device, sigma[device.path])
            imbalance, phase = run_case(f"case{number:02d}", lines, expected, folder)
            resistor = device.model == RESISTOR
            cases.append(sensitivity.Case(device.path, label(device),
                                          sigma[device.path] * (100 if resistor else 1000),
                                          "%" if resistor else "mV", imbalance, phase))
        sensitivity.write_cases(folder / "cases.csv", cases)
        rows = sensitivity.table(cases, *limits())
        sensitivity.write_table(folder / "sensitivity.csv", rows)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(sensitivity.format_table(rows))
    print(f"shifted_devices = {len(rows)}")
    print(f"largest_effect_pct = {rows[0].effect_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
