import math
import os
import re
import sys
from pathlib import Path

from bench_deck import PATH, ROOT, body, corner_header, netlist, simulate

sys.path.insert(0, str(ROOT))
from balunlna import budget  # noqa: E402
from balunlna.spicedata import DataError  # noqa: E402

SCHEMATICS = {"lna_core": ROOT / "build/netlist/lna_core.spice", "bias_gm": ROOT / "build/layout/bias_gm.spice"}
SPOT = re.compile(r"(?m)^noise v\(out_p,out_n\) vs lin 1 (\S+) \S+ 1\nprint all > (\S+)$")


def form(subckts, cell):
    """extracted when every device of the cell is a numbered Magic instance, else schematic."""
    paths = [path for path, kind, _ in budget.cell_devices(subckts, cell) if kind != "other"]
    return "extracted" if paths and all(re.fullmatch(r"x\d+", path[0]) for path in paths) else "schematic"


def roles(deck, simulated):
    found = budget.Roles()
    for cell, schematic in SCHEMATICS.items():
        if not schematic.is_file():
            raise DataError(f"no schematic netlist {schematic.relative_to(ROOT)} (make netlist layout)")
        found.add_cell(cell, PATH[cell].split("."), simulated, budget.parse(schematic.read_text())[0])
    fixtures, _ = budget.parse((ROOT / "benches" / "fixtures.spice").read_text())
    _, top = budget.parse(deck)
    found.add_top(top, fixtures, skip=("xlna",))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    deck = body("noise_budget.sp")
    spots = [(float(freq), name) for freq, name in SPOT.findall(deck)]
    if not spots:
        raise SystemExit("noise_budget: no spot frequency in benches/noise_budget.sp")
    for _, name in spots:
        (folder / name).unlink(missing_ok=True)
    simulate("noise_budget", corner_header() + netlist() + deck, folder)

    simulated, _ = budget.parse(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    try:
        bench_roles = roles(deck, simulated)
        results = []
        for freq, name in spots:
            spot, total, entries = budget.read_list(folder / name, freq)
            results.append((spot, *budget.budget(total, entries, bench_roles)))
    except DataError as error:
        raise SystemExit(f"noise_budget: {error}")

    # REPORT
    forms = {cell: form(simulated, cell) for cell in SCHEMATICS}
    flag = " --schematic" if forms["lna_core"] == "schematic" else ""
    text = [f"## Noise budget at {corner}", "",
            f"`signoff sim signoff/balun_lna.toml noise_budget --corner {corner} --samples 0{flag}`, "
            + ", ".join(f"{cell} {kind}" for cell, kind in forms.items()) + ".", ""]
    for spot, rows, factor, error_pct in results:
        text.append(budget.table(spot, rows, factor, error_pct))
    (folder / "noise_budget.md").write_text("\n".join(text))

    for spot, rows, factor, error_pct in results:
        tag = f"{spot / 1e6:g}"
        marked = [role for block, role, _, share in rows if block != "source" and share > budget.MARK * (factor - 1)]
        print(f"budget_nf{tag}_db = {10 * math.log10(factor):.4f}")
        print(f"budget_f1_{tag} = {factor - 1:.4f}")
        print(f"* above {100 * budget.MARK:g}% of F - 1 at {tag} MHz: {', '.join(marked)}")
    print(f"budget_sum_err_pct = {max(abs(result[3]) for result in results):.4f}")
    print(f"* table in {folder / 'noise_budget.md'}")


if __name__ == "__main__":
    sys.exit(main())
