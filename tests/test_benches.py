import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_deck  # noqa: E402
import margins  # noqa: E402


def test_loop_probe_reads_a_known_loop(tmp_path):
    """The loop bench's probe and signs, on a loop of gain 2: least abs(1 + T) is 3."""
    deck = (ROOT / "tests/cases/loop_known.cir").read_text()
    (tmp_path / "loop.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout
    bench = (ROOT / "benches/loop.sp").read_text()
    for line in ("let ti_x = 1 + i(vinj)", "let ti_y = i(vinj)", "let tv_x = v(boost)", "let tv_y = v(amp)"):
        assert line in bench and line in deck
    shown = subprocess.run([sys.executable, "-m", "balunlna.loop", str(tmp_path / "loop.txt")],
                           cwd=ROOT, capture_output=True, text=True)
    assert shown.returncode == 0, shown.stderr
    assert float(shown.stdout.split("=")[1]) == pytest.approx(3.0, rel=1e-6)


NETLIST = """
.subckt cg_boost RF_IN D_CG VG_CG VG_AMP AMP BOOST VDD VSS
XMCG D_CG G_CG RF_IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11 nf=2
XRK RF_IN VSS VSS sky130_fd_pr__res_high_po W=2.85 L=1.65 mult=1 m=1
XMAMP AMP G_AMP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=6
.ends
.subckt cs_bleed RF_IN X IB_CS VCAS_N VDD VSS
XMREP IB_CS IB_CS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.25 W=40 nf=4
XMCS X G_CS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.25 W=600 nf=60
+ ad=1 as=1
.ends
.subckt cascode_load D_CG X VCAS_P VCAS_N OUT_P OUT_N VDD VSS
XMA OUT_P VCAS_P D_CG VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=2
.ends
.subckt bias_gm EN TRIM0 TRIM1 IB_CS IB_CG IB_AMP VCAS_P VCAS_N VDD VSS
XMPD VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
XMOCP VCAS_P VBT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 mult=2 m=2
XMRCP VCAS_P VCAS_P SCP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.7 nf=1
XMDCP VCAS_P ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMSB VBT ENP LB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""


def test_margins_takes_core_transistors_and_bias_legs_but_not_diodes_or_switches():
    found = margins.transistors(NETLIST)
    assert found == [("xlna.x1.xcore.xcg.xmcg", "sky130_fd_pr__nfet_01v8_lvt"),
                     ("xlna.x1.xcore.xcg.xmamp", "sky130_fd_pr__nfet_01v8_lvt"),
                     ("xlna.x1.xcore.xcs.xmcs", "sky130_fd_pr__nfet_01v8_lvt"),
                     ("xlna.x1.xcore.xcas.xma", "sky130_fd_pr__nfet_01v8_lvt"),
                     ("xlna.x1.xbias.xmocp", "sky130_fd_pr__pfet_01v8")]


EXTRACTED = """
.subckt lna_core RF_IN OUT_P OUT_N IB_CS IB_CG IB_AMP VCAS_P VCAS_N AMP BOOST VDD VSS
X0 OUT_N VCAS_N x VSS sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.25
X1 x xcs_g_cs VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X3 x VCAS_N x VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X4 IB_CS IB_CS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
C0 x VSS 1f
.ends
"""


def test_margins_takes_every_finger_of_an_extracted_core_but_not_dummies():
    bias = NETLIST[NETLIST.index(".subckt bias_gm"):]
    found = margins.transistors(EXTRACTED + bias)
    assert found == [("xlna.x1.xcore.x0", "sky130_fd_pr__nfet_01v8_lvt"),
                     ("xlna.x1.xcore.x1", "sky130_fd_pr__nfet_01v8_lvt"),
                     ("xlna.x1.xbias.xmocp", "sky130_fd_pr__pfet_01v8")]


def test_margins_fails_without_the_bias_block():
    with pytest.raises(SystemExit, match="bias_gm"):
        margins.transistors(NETLIST.split(".subckt bias_gm")[0])


def test_margins_fails_without_a_core_cell():
    with pytest.raises(SystemExit, match="cascode_load"):
        margins.transistors(NETLIST.split(".subckt cascode_load")[0])


def test_settled_values_in_order_and_a_missing_one_fails():
    log = "q0[length(q0)-1] = 6.4e-04\nq1[length(q1)-1] = 1.5e-03\n"
    assert bench_deck.last_values(log, 2, "loads") == [6.4e-4, 1.5e-3]
    with pytest.raises(SystemExit, match="loads: no value for q2"):
        bench_deck.last_values(log, 3, "loads")
