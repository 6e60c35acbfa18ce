import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import node_cap  # noqa: E402

NETLIST = """
.subckt couple IN G BIAS VSS CMF=11
XC IN G sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=CMF m=CMF
XR G BIAS VSS sky130_fd_pr__res_high_po W=0.35 L=60 mult=1 m=1
.ends
.subckt stage RF_IN X IB VSS
XCC RF_IN G_CS IB VSS couple CMF=7
XMCS X G_CS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.22 W=550 nf=80
+ ad='W/nf * 0.29'
.ends
.subckt lna_core RF_IN X IB VSS
xcs RF_IN x IB VSS stage
cw1 x VSS 12f
.ends
"""


def test_flatten_names_inner_nets_like_the_extraction():
    cells = node_cap.subckts(NETLIST)
    flat = {"_".join(path): (nets, model, params) for path, nets, model, params in node_cap.flatten(cells, "lna_core")}
    assert flat["xcs_xmcs"][0] == ["x", "xcs_g_cs", "vss", "vss"]
    assert flat["xcs_xcc_xc"][0] == ["rf_in", "xcs_g_cs"]
    assert flat["cw1"][0] == ["x", "vss"]


def test_flatten_passes_the_instance_parameter():
    cells = node_cap.subckts(NETLIST)
    params = {"_".join(path): params for path, _, _, params in node_cap.flatten(cells, "lna_core")}
    assert "m=7" in params["xcs_xcc_xc"] and "MF=7" in params["xcs_xcc_xc"]


def test_parts_by_terminals():
    cells = node_cap.subckts(NETLIST)
    parts = {"_".join(path): node_cap.part(path, nets, model) for path, nets, model, _ in node_cap.flatten(cells, "lna_core")}
    assert parts["xcs_xmcs"] == "M_CS"
    assert parts["xcs_xcc_xc"] == "C_C"
    assert parts["xcs_xcc_xr"] == "R_G of M_CS"
    assert parts["cw1"] == "wiring"


@pytest.mark.parametrize("text, value", [("12f", 12e-15), ("6p", 6e-12), ("2.2274e-13", 2.2274e-13), ("1meg", 1e6)])
def test_spice_numbers(text, value):
    assert node_cap.number(text) == pytest.approx(value)
