import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import loads  # noqa: E402
import node_cap  # noqa: E402

SCHEMATIC = """
.subckt cascode_load D_CG X VCAS_P VCAS_N OUT_P OUT_N VDD VSS
XMA OUT_P VCAS_P D_CG VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=8
+ ad='W/nf * 0.29'
XRLP VDD OUT_P VSS sky130_fd_pr__res_high_po W=5.73 L=7.78 mult=1 m=1
XMB OUT_N VCAS_N X VSS sky130_fd_pr__nfet_01v8_lvt L=0.25 W=36 nf=2
XRLN VDD OUT_N VSS sky130_fd_pr__res_high_po W=5.73 L=6.14 mult=1 m=1
.ends
.subckt lna_core RF_IN OUT_P OUT_N VCAS_P VCAS_N VDD VSS
xcas d_cg x VCAS_P VCAS_N OUT_P OUT_N VDD VSS cascode_load
.ends
"""

EXTRACTED = """
.subckt lna_core RF_IN OUT_P OUT_N VCAS_P VCAS_N VDD VSS
X18 OUT_P VCAS_P d_cg VSS sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=25 as=3.6 ps=25 w=12.5 l=0.15
X19 d_cg VCAS_P OUT_P VSS sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=25 as=3.6 ps=25 w=12.5 l=0.15
X20 OUT_P VSS OUT_P VSS sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=25 as=3.6 ps=25 w=12.5 l=0.15
X35 OUT_N VCAS_N x VSS sky130_fd_pr__nfet_01v8_lvt ad=5.2 pd=36 as=5.2 ps=36 w=18 l=0.25
X48 VDD OUT_N VSS sky130_fd_pr__res_high_po_5p73 l=6.14
X118 VDD OUT_P VSS sky130_fd_pr__res_high_po_5p73 l=6.14
X17 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=7.78
.ends
"""


def test_sizes_from_the_schematic_parameters():
    sizes = loads.load_sizes(node_cap.subckts(SCHEMATIC))
    assert sizes == {"R_LP": (5.73, 7.78), "R_LN": (5.73, 6.14)}


def test_sizes_from_the_extracted_width_in_the_model_name():
    sizes = loads.load_sizes(node_cap.subckts(EXTRACTED))
    assert sizes == {"R_LP": (5.73, 6.14), "R_LN": (5.73, 6.14)}


def test_a_missing_load_fails():
    text = SCHEMATIC.replace("XRLN VDD OUT_N", "XRLN VDD OUT_X")
    with pytest.raises(SystemExit, match="R_LN"):
        loads.load_sizes(node_cap.subckts(text))


def test_two_loads_on_one_output_fail():
    text = EXTRACTED.replace(".ends", "X200 OUT_P VDD VSS sky130_fd_pr__res_high_po_5p73 l=6.14\n.ends")
    with pytest.raises(SystemExit, match="2 res_high_po"):
        loads.load_sizes(node_cap.subckts(text))


def test_a_load_without_length_fails():
    text = EXTRACTED.replace("X48 VDD OUT_N VSS sky130_fd_pr__res_high_po_5p73 l=6.14",
                             "X48 VDD OUT_N VSS sky130_fd_pr__res_high_po_5p73")
    with pytest.raises(SystemExit, match="no width and length"):
        loads.load_sizes(node_cap.subckts(text))


def test_fingers_reversed_and_dummies_left_out():
    fingers = loads.cascode_fingers(node_cap.subckts(EXTRACTED))
    assert fingers["R_LP"] == [("@m.xlna.x1.xcore.x18.msky130_fd_pr__nfet_01v8_lvt[id]", 1),
                               ("@m.xlna.x1.xcore.x19.msky130_fd_pr__nfet_01v8_lvt[id]", -1)]
    assert fingers["R_LN"] == [("@m.xlna.x1.xcore.x35.msky130_fd_pr__nfet_01v8_lvt[id]", 1)]


def test_schematic_probe_follows_the_hierarchy():
    fingers = loads.cascode_fingers(node_cap.subckts(SCHEMATIC))
    assert fingers["R_LP"] == [("@m.xlna.x1.xcore.xcas.xma.msky130_fd_pr__nfet_01v8_lvt[id]", 1)]


def test_currents_sum_fingers_in_both_orders():
    fingers = loads.cascode_fingers(node_cap.subckts(EXTRACTED))
    probe = "@m.xlna.x1.xcore.x{}.msky130_fd_pr__nfet_01v8_lvt[id]"
    values = {probe.format(18): 0.3e-3, probe.format(19): -0.34e-3, probe.format(35): 1.5e-3}
    assert loads.currents(values, fingers) == pytest.approx({"R_LP": 0.64, "R_LN": 1.5})
    values = {probe.format(18): 0.75e-3, probe.format(19): -0.75e-3, probe.format(35): 0.64e-3}
    assert loads.currents(values, fingers) == pytest.approx({"R_LP": 1.5, "R_LN": 0.64})


def test_no_transistor_on_an_output_fails():
    text = SCHEMATIC.replace("XMB OUT_N VCAS_N X", "XMB OUT_X VCAS_N X")
    with pytest.raises(SystemExit, match="R_LN"):
        loads.cascode_fingers(node_cap.subckts(text))
