import math
import re
from collections import defaultdict
from pathlib import Path

from balunlna.spicedata import DataError

SOURCE = "rs"               # the source resistor of the noise decks
SUM_TOLERANCE_PCT = 1.0     # counted entries against the total output noise
MARK = 0.05                 # contributors above this share of F - 1 are marked
FLOOR = 0.001               # smaller shares of F - 1 are lumped into one table row

# ngspice follows a resistor or diode with its parts under these suffixes, and a MOS with its parts
# after a dot. Parts already sit in their device's total, so only totals are counted.
UNDERSCORE_PARTS = ("thermal", "1overf", "id", "rs")

LINE = re.compile(r"^(\S+) = (\S+)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PARAMETER = re.compile(r"\s\w+\s*=\s*(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")


# PRINTED NOISE LIST

def read_list(path, freq=None):
    """Output noise densities (V/sqrt(Hz)) of a one-point .noise run, from its 'print all' file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or not NUMBER.fullmatch(match[2]):
            raise DataError(f"{path}: line {number} is not 'name = number': {line.strip()[:80]!r}")
        name, value = match[1].lower(), float(match[2])
        if not math.isfinite(value) or value < 0:
            raise DataError(f"{path}: line {number}: {name} is {match[2]}, not a finite density")
        if name in values:
            raise DataError(f"{path}: line {number}: {name} appears twice")
        values[name] = value

    for name in ("frequency", "onoise_spectrum", f"onoise_{SOURCE}"):
        if name not in values:
            raise DataError(f"{path}: no {name} in the list")
    if freq is not None and not math.isclose(values["frequency"], freq, rel_tol=1e-6):
        raise DataError(f"{path}: the list is at {values['frequency']:.6g} Hz, not {freq:.6g} Hz")

    entries = {}
    for name, value in values.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        if not re.match(r"onoise[._]", name):
            raise DataError(f"{path}: {name} is not an output noise entry")
        entries[name[len("onoise") + 1:]] = value
    return values["frequency"], values["onoise_spectrum"], entries


def devices(entries):
    """Noise power of each device, its parts left out."""
    powers = {}
    for name, density in entries.items():
        head, dot, tail = name.rpartition(".")
        if dot and head in entries:
            continue
        head, bar, tail = name.rpartition("_")
        if bar and tail in UNDERSCORE_PARTS and head in entries:
            continue
        powers[name] = density ** 2
    return powers


def instance_path(device):
    """Instance path of a device entry: r.xen.rdrv is xen.rdrv, and a top-level rs is rs."""
    words = device.split(".")
    return tuple(words[1:] if len(words) > 1 else words)


# NETLISTS

def logical_lines(text):
    """Lines of a SPICE text with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits by name, as (ports, instances), and the top-level instances of a SPICE text.

    An instance is (name, nets, model), all lower case; primitive elements have no model.
    """
    lines = logical_lines(text)
    subckts, top, current, control = {}, [], None, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = subckts[words[1].lower()] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith("."):
            (current[1] if current else top).append(instance(line))
    return subckts, top


def instance(line):
    words = PARAMETER.sub(" ", " " + line).split()
    name = words[0].lower()
    positional = [word.lower() for word in words[1:]]
    if name[0] == "x":
        return name, positional[:-1], positional[-1] if positional else ""
    count = {"m": 4, "q": 3}.get(name[0], 2)
    return name, positional[:count], positional[count] if len(positional) > count else ""


def kind(name, model):
    """mos, res or diode for devices that make noise, else other."""
    if name[0] == "m" or re.search(r"(?:^|_)[np]fet", model):
        return "mos"
    if name[0] == "r" or re.search(r"(?:^|_)res", model):
        return "res"
    if name[0] == "d" or re.search(r"(?:^|_)diode", model):
        return "diode"
    return "other"


def flatten(subckts, instances, path=(), nets=None):
    """(path, kind, nets) of every leaf device below the instances, nets named in the top scope.

    An inner net takes the names of the instances above it joined by underscores (xcs_g_cs for G_CS
    inside xcs), which is how the Magic extraction names them.
    """
    nets = nets or {}
    for name, connections, model in instances:
        here = path + (name,)
        connections = [nets.get(net, net) for net in connections]
        if model in subckts:
            ports, inner = subckts[model]
            if len(ports) != len(connections):
                raise DataError(f"{'.'.join(here)}: {len(connections)} nets on {model}, which has {len(ports)} ports")
            local = dict(zip(ports, connections))
            for _, inner_nets, _ in inner:
                for net in inner_nets:
                    local.setdefault(net, "_".join(here + (net,)))
            yield from flatten(subckts, inner, here, local)
        else:
            yield here, kind(name, model), connections


def cell_devices(subckts, cell):
    """(path, kind, nets) of every leaf device of a cell, nets named in the cell's scope."""
    if cell not in subckts:
        raise DataError(f"no .subckt {cell}")
    ports, inner = subckts[cell]
    local = {port: port for port in ports}
    yield from flatten(subckts, inner, (), local)


def key(kind, nets):
    """Terminals that identify a device whatever its instance name: drain and source unordered."""
    if kind == "mos" and len(nets) >= 3:
        return kind, frozenset((nets[0], nets[2])), nets[1]
    if kind == "res" and len(nets) >= 2:
        return kind, frozenset(nets[:2])
    if kind == "diode" and len(nets) >= 2:
        return kind, nets[0], nets[1]
    return None


def shorted(kind, nets):
    if kind == "mos":
        return len(set(nets[:3])) == 1
    if kind == "res":
        return nets[0] == nets[1]
    return False


def role_name(path):
    """XMCS in cs_bleed is M_CS, and XR in the gate coupling XGCG of cg_boost is R_GCG."""
    words = [word[1:] if word.startswith("x") and len(word) > 1 else word for word in path[1:] or path]
    device = words[-1]
    return "_".join(part.upper() for part in [device[0], *words[:-1], device[1:]] if part)


def schematic_roles(subckts, cell):
    """Role of each terminal key of a cell's schematic. Devices that share a key, such as the
    parallel halves M_BLD1 and M_BLD2, share a role without their trailing digits."""
    names = defaultdict(set)
    for path, device_kind, nets in cell_devices(subckts, cell):
        found = key(device_kind, nets)
        if found:
            names[found].add(role_name(path))
    roles = {}
    for found, members in names.items():
        stems = {re.sub(r"\d+$", "", member) for member in members}
        roles[found] = members.pop() if len(members) == 1 else stems.pop() if len(stems) == 1 else "+".join(sorted(members))
    return roles


class Roles:
    """Block and role of every noisy device of a bench, by instance path."""

    def __init__(self):
        self.paths = {}

    def add_cell(self, cell, where, simulated, schematic):
        """The cell as simulated (extracted or schematic) at instance path where, its roles from its schematic."""
        roles = schematic_roles(schematic, cell)
        for path, device_kind, nets in cell_devices(simulated, cell):
            if device_kind == "other":
                continue
            if shorted(device_kind, nets):
                role = "dummy"
            else:
                role = roles.get(key(device_kind, nets))
            self.paths[tuple(where) + path] = (cell, role, f"{'.'.join(path)} on {' '.join(nets)}")

    def add_top(self, instances, subckts, skip=()):
        """Top-level devices and the fixtures around the cells, named by their instance paths."""
        kept = [item for item in instances if item[0] not in skip]
        for path, device_kind, nets in flatten(subckts, kept):
            if device_kind == "other":
                continue
            if path == (SOURCE,):
                self.paths[path] = ("source", "source", SOURCE)
            else:
                role = ".".join(word[1:] if word.startswith("x") else word for word in path)
                self.paths[path] = ("fixture", role, " ".join(path))

    def resolve(self, device):
        path = instance_path(device)
        for length in range(len(path), 0, -1):
            if path[:length] in self.paths:
                block, role, where = self.paths[path[:length]]
                if role is None:
                    raise LookupError(f"{device} ({block} device {where}) matches no schematic device")
                return block, role, path[:length]
        raise LookupError(f"{device} is in no netlist of the bench")


# BUDGET

def budget(total_density, entries, roles):
    """Rows of (block, role, devices, share of F) by role, with F and the error of the sum in percent."""
    powers = devices(entries)
    total = total_density ** 2
    source = powers.get(SOURCE, 0.0)
    if source <= 0:
        raise DataError(f"the source {SOURCE} makes no output noise")

    grouped, members, unmapped = defaultdict(float), defaultdict(set), []
    for device, power in powers.items():
        try:
            block, role, path = roles.resolve(device)
        except LookupError as error:
            unmapped.append(str(error))
            continue
        grouped[block, role] += power
        members[block, role].add(path)
    if unmapped:
        raise DataError(f"{len(unmapped)} unmapped device(s): " + "; ".join(unmapped[:8]))

    error_pct = (sum(powers.values()) / total - 1) * 100
    if abs(error_pct) > SUM_TOLERANCE_PCT:
        raise DataError(f"the entries sum to {error_pct:+.2f}% of the total output noise, "
                        f"more than {SUM_TOLERANCE_PCT}% off")
    rows = sorted(((block, role, len(members[block, role]), power / source) for (block, role), power in grouped.items()),
                  key=lambda row: -row[3])
    return rows, total / source, error_pct


def table(freq, rows, factor, error_pct, floor=FLOOR):
    """Markdown table of one spot frequency, largest share first."""
    excess = factor - 1
    lines = [f"### {freq / 1e6:g} MHz", "",
             "| Contributor | Block | Devices | Share of F | Share of F - 1 |",
             "|---|---|---:|---:|---:|"]
    rest, rest_share, rest_roles = 0, 0.0, 0
    for block, role, count, share in rows:
        if block != "source" and share < floor * excess:
            rest += count
            rest_share += share
            rest_roles += 1
            continue
        if block == "source":
            lines.append(f"| {role} | {block} | {count} | {share:.3f} | |")
        elif share > MARK * excess:
            lines.append(f"| **{role}** | {block} | {count} | **{share:.3f}** | **{100 * share / excess:.1f} %** |")
        else:
            lines.append(f"| {role} | {block} | {count} | {share:.3f} | {100 * share / excess:.1f} % |")
    if rest_roles:
        lines.append(f"| {rest_roles} smaller contributors | | {rest} | {rest_share:.3f} | "
                     f"{100 * rest_share / excess:.1f} % |")
    lines += ["", f"F = {factor:.3f}, F - 1 = {excess:.3f}, NF = {10 * math.log10(factor):.2f} dB. "
              f"Contributors above {100 * MARK:g} % of F - 1 are in bold. "
              f"The counted entries differ from the total output noise by {error_pct:+.1e} %.", ""]
    return "\n".join(lines)
