"""Deck assembly for the command benches, which simulate through $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ("cg_boost", "cs_bleed", "cascode_load")  # the leaves that lna_core holds
PATH = {"cg_boost": "xlna.x1.xcore.xcg", "cs_bleed": "xlna.x1.xcore.xcs", "cascode_load": "xlna.x1.xcore.xcas",
        "lna_core": "xlna.x1.xcore", "bias_gm": "xlna.x1.xbias"}  # instance paths in the bench decks
TIMEOUT = 600  # seconds for one ngspice run; the scripts outside CI may set a longer one
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open",
                   re.I | re.M)


def body(bench, **replace):
    """A bench deck without its title and .end, with project includes made absolute."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    text = re.sub(r"(?m)^\.include (spice|benches)/", lambda match: f".include {ROOT}/{match[1]}/", text)
    for old, new in replace.items():
        if old not in text:
            raise SystemExit(f"{bench}: '{old}' not found")
        text = text.replace(old, new)
    return text


def typical_header():
    """tt models with nominal passives, 1.8 V and 27 C."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {kit} tt\n.temp 27\n.param vdd=1.8\n"


def corner_header():
    return f".include {os.environ['SIGNOFF_HEADER']}\n"


def netlist():
    return f".include {os.environ['SIGNOFF_NETLIST']}\n"


def simulate(name, text, folder):
    """Run one deck in folder and return its log; any ngspice error ends the bench with a failure."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SystemExit(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {deck.with_suffix('.log')}")
    return log


def last_values(log, count, name):
    """Last value of each vector q0 .. q(count - 1) that a deck printed."""
    values = []
    for n in range(count):
        match = re.search(rf"(?m)^q{n}\[length\(q{n}\)-1\] = (\S+)", log)
        if not match:
            raise SystemExit(f"{name}: no value for q{n}")
        values.append(float(match[1]))
    return values


def settled(name, expressions, folder):
    """Value of each expression at the end of an 8 us transient of the ac bench's circuit, so the
    bias has settled; only the nodes and device probes that the expressions name are saved."""
    saved = sorted({word for expression in expressions for word in re.findall(r"v\([^)]*\)|@\S+?\[\w+\]", expression)})
    control = "\n".join([".control", "set num_threads=1", "save " + " ".join(saved), "tran 20n 8u",
                         *(f"let q{n} = {expression}" for n, expression in enumerate(expressions)),
                         *(f"print q{n}[length(q{n})-1]" for n in range(len(expressions))), ".endc"])
    deck = re.sub(r"(?ms)^\.control.*?^\.endc", control, body("ac.sp"))
    log = simulate(name, corner_header() + netlist() + deck, folder)
    return last_values(log, len(expressions), name)
