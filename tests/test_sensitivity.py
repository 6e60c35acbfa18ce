import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balunlna import sensitivity
from balunlna.sensitivity import NOMINAL, Case
from balunlna.spicedata import DataError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import sensitivity as bench  # noqa: E402


def nominal(imbalance=0.1, phase=1.5):
    return Case(NOMINAL, "", 0.0, "", imbalance, phase)


# KNOWN ANSWER

def test_known_table():
    rows = sensitivity.table(sensitivity.read_cases(CASES / "sensitivity_known.csv"), 1.0, 5.0)
    assert [row.device for row in rows] == ["xa", "xb", "xc"]
    assert [row.delta_imbalance_db for row in rows] == pytest.approx([0.2, -0.05, 0.0], abs=1e-12)
    assert [row.delta_phase_deg for row in rows] == pytest.approx([0.0, 0.5, -0.1], abs=1e-12)
    assert [row.effect_pct for row in rows] == pytest.approx([20.0, 10.0, 2.0])


def test_one_sigma_known_draws():
    draws = np.tile([-1.0, 1.0], 10)
    assert sensitivity.one_sigma(draws) == pytest.approx(np.sqrt(20 / 19))
    assert sensitivity.one_sigma(100 + draws, relative=True) == pytest.approx(np.sqrt(20 / 19) / 100)


def test_command_line_prints_the_table(tmp_path):
    done = subprocess.run([sys.executable, "-m", "balunlna.sensitivity", str(CASES / "sensitivity_known.csv"),
                           "--imbalance-limit", "1", "--phase-limit", "5", "--csv", str(tmp_path / "table.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[2].split()[0] == "xa"
    assert (tmp_path / "table.csv").read_text().splitlines()[1].startswith("xa,")


# LARGEST FIRST

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_imbalance_first(order):
    shifted = [Case("big", "1/1", 1.0, "mV", 0.4, 1.5), Case("small", "1/1", 1.0, "mV", 0.2, 1.5)]
    rows = sensitivity.table([nominal()] + [shifted[n] for n in order], 1.0, 5.0)
    assert [row.device for row in rows] == ["big", "small"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_phase_against_imbalance_by_share_of_limit(order):
    shifted = [Case("phase", "1/1", 1.0, "mV", 0.1, 2.5), Case("imbalance", "1/1", 1.0, "mV", -0.05, 1.5)]
    rows = sensitivity.table([nominal()] + [shifted[n] for n in order], 1.0, 5.0)
    assert [row.device for row in rows] == ["phase", "imbalance"]


# BAD INPUT

@pytest.mark.parametrize("name, message", [("sensitivity_garbled.csv", "line 3: a figure is not a number"),
                                           ("sensitivity_absent.csv", "cannot read")])
def test_bad_file_raises(name, message):
    with pytest.raises(DataError, match=message):
        sensitivity.read_cases(CASES / name)


def test_garbled_file_fails_on_the_command_line():
    done = subprocess.run([sys.executable, "-m", "balunlna.sensitivity", str(CASES / "sensitivity_garbled.csv"),
                           "--imbalance-limit", "1", "--phase-limit", "5"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "not a number" in done.stderr


@pytest.mark.parametrize("cases, message", [
    ([Case("xa", "1/1", 1.0, "mV", 0.2, 1.5)], "0 nominal cases"),
    ([nominal()], "no shifted cases"),
    ([nominal(), Case("xa", "1/1", 1.0, "mV", float("nan"), 1.5)], "not finite"),
    ([nominal(), Case("xa", "1/1", 1.0, "mV", 0.2, 1.5), Case("xa", "1/1", 1.0, "mV", 0.3, 1.5)], "shifted twice"),
])
def test_incomplete_cases_raise(cases, message):
    with pytest.raises(DataError, match=message):
        sensitivity.table(cases, 1.0, 5.0)


@pytest.mark.parametrize("draws", [np.zeros(20), np.ones(5), np.append(np.ones(19), np.nan)])
def test_unusable_draws_raise(draws):
    with pytest.raises(DataError):
        sensitivity.one_sigma(draws)


# NETLIST

NETLIST = """
.subckt couple IN G BIAS VSS
XC IN G sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XR G BIAS VSS sky130_fd_pr__res_high_po W=0.35 L=60 mult=1 m=1
.ends
.subckt cg_boost RF_IN D_CG VG_CG VG_AMP AMP BOOST VDD VSS
XGCG BOOST G_CG VG_CG VSS couple
XMCG D_CG G_CG RF_IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
.ends
.subckt cs_bleed RF_IN X IB_CS VCAS_N VDD VSS
XMREP IB_CS IB_CS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.25 W=40 nf=4
.ends
.subckt cascode_load D_CG X VCAS_P VCAS_N OUT_P OUT_N VDD VSS
XRLP VDD OUT_P VSS sky130_fd_pr__res_high_po W=5.73 L=3.48
.ends
.subckt bias_gm EN IB_CS VCAS_P VCAS_N VG_CG VG_AMP VDD VSS
XINP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XINN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMPD VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10
XMUP VBT ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMOCS IB_CS VBT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 mult=44 m=44
XMDCS IB_CS ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
.ends
"""


def test_devices_found_in_the_netlist():
    cells = bench.subcircuits(NETLIST)
    core = [device for cell in bench.CORE for device in bench.devices_below(cells, cell, bench.PATH[cell])]
    assert [device.path for device in core] == ["xlna.x1.xcore.xcg.xgcg.xr", "xlna.x1.xcore.xcg.xmcg",
                                                "xlna.x1.xcore.xcs.xmrep", "xlna.x1.xcore.xcas.xrlp"]
    assert core[1].size == {"w": 11, "l": 0.15, "nf": 2, "mult": 1}
    assert [device.path for device in bench.bias_devices(cells)] == ["xlna.x1.xbias.xmocs", "xlna.x1.xbias.xmpd"]
    assert bench.label(bench.bias_devices(cells)[0]) == "10/1 nf=1 m=44"


def test_missing_core_cell_fails():
    with pytest.raises(SystemExit, match="cs_bleed"):
        bench.devices_below(bench.subcircuits(NETLIST.replace("cs_bleed", "cs_other")), "cs_bleed", "x")
