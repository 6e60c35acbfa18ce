import re
import shutil
import subprocess
from pathlib import Path

import pytest

from balunlna import budget
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(deck, folder, output, copies=None):
    shutil.copy(CASES / deck, folder / deck)
    for target, source in (copies or {}).items():
        shutil.copy(CASES / source, folder / target)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?im)^\s*error", log), log
    assert (folder / output).is_file(), log
    return folder / output


def top_roles(deck, skip=()):
    roles = budget.Roles()
    subckts, top = budget.parse((CASES / deck).read_text())
    roles.add_top(top, subckts, skip)
    return roles


def core_budget(tmp_path, netlist):
    listing = simulate("budget_core.cir", tmp_path, "budget_core.txt",
                       {"budget_devices.spice": "budget_devices.spice", "core.spice": netlist})
    roles = top_roles("budget_core.cir", skip=("xcore",))
    simulated, _ = budget.parse((CASES / netlist).read_text())
    schematic, _ = budget.parse((CASES / "budget_core_schematic.spice").read_text())
    roles.add_cell("core", ("xcore",), simulated, schematic)
    _, total, entries = budget.read_list(listing, 100e6)
    rows, factor, error_pct = budget.budget(total, entries, roles)
    return {role: (count, share) for _, role, count, share in rows}, factor


# KNOWN SHARES

def test_divider_shares_are_analytic(tmp_path):
    listing = simulate("budget_divider.cir", tmp_path, "budget_divider.txt")
    freq, total, entries = budget.read_list(listing, 100e6)
    rows, factor, error_pct = budget.budget(total, entries, top_roles("budget_divider.cir"))
    shares = {role: share for _, role, _, share in rows}

    # ra/rs = 2 and (rs + ra)^2/(rs rb) = 1.5; counting each resistor's thermal part again would double them
    assert shares["ra"] == pytest.approx(2.0, rel=1e-4)
    assert shares["rb"] == pytest.approx(1.5, rel=1e-4)
    assert shares["source"] == pytest.approx(1.0)
    assert factor == pytest.approx(4.5, rel=1e-4)
    assert abs(error_pct) < 1e-3
    assert [role for _, role, _, _ in rows] == ["ra", "rb", "source"]


def test_fingers_sum_to_their_whole(tmp_path):
    whole, whole_factor = core_budget(tmp_path, "budget_core_schematic.spice")
    fingers, fingers_factor = core_budget(tmp_path, "budget_core_extracted.spice")

    # R_B is one 300 ohm device in the schematic and two 600 ohm fingers in the extraction, and R_C
    # is two 80 ohm halves in the schematic and one 40 ohm device in the extraction
    assert whole["R_B"] == (1, pytest.approx(1.5, rel=1e-4))
    assert fingers["R_B"] == (2, pytest.approx(1.5, rel=1e-4))
    assert whole["R_C"] == (2, pytest.approx(0.8, rel=1e-4))
    assert fingers["R_C"] == (1, pytest.approx(0.8, rel=1e-4))
    assert whole["R_A"][1] == fingers["R_A"][1] == pytest.approx(1.2, rel=1e-4)
    assert fingers["dummy"] == (1, 0.0)
    assert whole_factor == pytest.approx(fingers_factor, rel=1e-6)
    assert whole_factor == pytest.approx(4.5, rel=1e-4)


def test_role_names_follow_the_schematic():
    assert budget.role_name(("xcs", "xmcs")) == "M_CS"
    assert budget.role_name(("xcg", "xgcg", "xr")) == "R_GCG"
    assert budget.role_name(("xmp1",)) == "M_P1"
    assert budget.key("mos", ["d", "g", "s", "b"]) == budget.key("mos", ["s", "g", "d", "b"])
    assert budget.key("mos", ["d", "g", "s", "b"]) != budget.key("mos", ["g", "d", "s", "b"])


# FAILURES

def test_unmapped_device_fails(tmp_path):
    with pytest.raises(DataError, match=r"unmapped.*xcore\.x5\.rbody.*x5 on in vss vss"):
        core_budget(tmp_path, "budget_core_unmapped.spice")


def test_device_in_no_netlist_fails(tmp_path):
    listing = simulate("budget_divider.cir", tmp_path, "budget_divider.txt")
    _, total, entries = budget.read_list(listing)
    roles = top_roles("budget_divider.cir")
    del roles.paths[("rb",)]
    with pytest.raises(DataError, match="rb is in no netlist"):
        budget.budget(total, entries, roles)


def test_missing_or_garbled_list_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        budget.read_list(tmp_path / "absent.txt")
    with pytest.raises(DataError, match="line 6 is not"):
        budget.read_list(CASES / "budget_garbled.txt")

    good = simulate("budget_divider.cir", tmp_path, "budget_divider.txt").read_text()
    for cut, message in (("onoise_rs =", "no onoise_rs"), ("onoise_spectrum =", "no onoise_spectrum")):
        broken = tmp_path / "broken.txt"
        broken.write_text("".join(line for line in good.splitlines(True) if not line.startswith(cut)))
        with pytest.raises(DataError, match=message):
            budget.read_list(broken)
    (tmp_path / "nan.txt").write_text(good.replace("onoise_ra = ", "onoise_ra = nan\n#"))
    with pytest.raises(DataError):
        budget.read_list(tmp_path / "nan.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(DataError, match="no frequency"):
        budget.read_list(tmp_path / "empty.txt")
    with pytest.raises(DataError, match="not 2e"):
        budget.read_list(tmp_path / "budget_divider.txt", 2e8)


def test_entries_short_of_the_total_fail(tmp_path):
    listing = simulate("budget_divider.cir", tmp_path, "budget_divider.txt")
    _, total, entries = budget.read_list(listing)
    roles = top_roles("budget_divider.cir")
    # rb is 1.5 of F = 4.5
    entries = {name: value for name, value in entries.items() if not name.startswith("rb")}
    with pytest.raises(DataError, match=r"sum to -33\.33%"):
        budget.budget(total, entries, roles)
