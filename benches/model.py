"""Verilog-A model of balun_lna from block benches at the corner, held to the transistors at 400 MHz."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from bench_deck import ROOT, body, corner_header, netlist, simulate

sys.path.insert(0, str(ROOT))
from balunlna import ac, model, noise, sp, spicedata  # noqa: E402
from balunlna.spicedata import DataError  # noqa: E402

CARD = "lna_card"
SPOT = 400e6          # agreement and noise frequency
TOP = 864e6           # path lags are fitted here
SWEEP_V = 0.02        # transfer curve, either side of the operating point
SWING_V = 0.1         # output swing of the transfer surface, either side
SWING_TERMS = {(0, 2): "GW2", (0, 3): "GW3", (1, 1): "GUW", (2, 1): "GUUW", (1, 2): "GUWW"}
TONES = (400e6, 410e6)
TONE_DBM = (-35.0, -30.0, -25.0)
WINDOW = 100e-9      # one period of the tone spacing
TONE_OPTIONS = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
FINE_OPTIONS = "reltol=1e-7 vntol=1e-10 abstol=1e-16"  # transistor two-tone at low levels
LEVELS = {"rf_in": "v(rf_in)", "d_cg": "v(xlna.x1.xcore.d_cg)", "x": "v(xlna.x1.xcore.x)",
          "out_p": "v(out_p)", "out_n": "v(out_n)", "amp": "v(xlna.amp)", "ib_cs": "v(xlna.x1.ib_cs)", "ib_cg": "v(xlna.x1.ib_cg)",
          "ib_amp": "v(xlna.x1.ib_amp)", "vcas_p": "v(xlna.x1.vcas_p)", "vcas_n": "v(xlna.x1.vcas_n)"}
PINS = ("xen vdd en pin_drive\nxtrim1 vdd trim1 pin_drive\nxtrim0 0 trim0 pin_drive",
        "xen enl en pin_drive\nxtrim1 t1l trim1 pin_drive\nxtrim0 t0l trim0 pin_drive\n"
        "venl enl 0 {vdd}\nvt1l t1l 0 {vdd}\nvt0l t0l 0 0")
AC_SWEEP = "ac dec 40 40e6 1e9"

# The CG channel noise leaves D_CG and enters RF_IN, so the sum of both pin currents holds only the
# noise that reaches the input node alone.
INPUT_SENSE = {"cg_boost": "hin nin nout vrf 1\n", "cs_bleed": "hin nin 0 vrf 1\n"}

# EXTRACTED WIRING
# The extraction names each leaf's inner nets after its instance, and the leaves' own ports after lna_core's nets.
PREFIX = {"cg_boost": "xcg_", "cs_bleed": "xcs_", "cascode_load": "xcas_"}
PORTS = {"cg_boost": {"rf_in": "RF_IN", "d_cg": "D_CG", "ib_cg": "IB_CG", "ib_amp": "IB_AMP", "vcas_n": "VCAS_N",
                      "amp": "AMP", "boost": "BOOST", "vdd": "VDD", "vss": "VSS"},
         "cs_bleed": {"rf_in": "RF_IN", "x": "X", "ib_cs": "IB_CS", "vcas_n": "VCAS_N", "vdd": "VDD", "vss": "VSS"},
         "cascode_load": {"d_cg": "D_CG", "x": "X", "vcas_p": "VCAS_P", "vcas_n": "VCAS_N", "out_p": "OUT_P",
                          "out_n": "OUT_N", "vdd": "VDD", "vss": "VSS"}}
QUIET = {"vdd", "vss", "ib_cs", "ib_cg", "ib_amp", "vcas_p", "vcas_n"}
WRITE = "set wr_singlescale\nset wr_vecnames\n"
MIXER_LOADS = "xmixp out_p vdd 0 mixer_load\nxmixn out_n vdd 0 mixer_load\n"


def printed(log, name):
    match = re.search(rf"(?m)^{name} = (\S+)", log)
    if not match:
        raise SystemExit(f"model: no value for {name}")
    return float(match[1])


def control(*lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc"])


def local(block, net):
    if net.startswith(PREFIX[block]):
        return net[len(PREFIX[block]):].upper()
    return PORTS[block].get(net)


def wiring(text):
    """The extracted capacitors of lna_core, each given to one leaf in that leaf's own net names.

    A capacitor goes to the first leaf that holds both of its signal nets. One that spans two leaves
    goes to the leaf of its inner net (else of its first net), with the other end on VSS.
    """
    core = re.search(r"(?ims)^\.subckt lna_core\b(.*?)^\.ends", text)
    if not core:
        raise SystemExit("model: no lna_core in the netlist")
    found = {block: [] for block in PORTS}
    for line in core[1].replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        ends = [word.lower() for word in words[1:3]]
        signal = [net for net in ends if net not in QUIET]
        if not signal:
            continue
        owners = [block for block in PORTS if all(local(block, net) for net in signal)]
        if owners:
            block = owners[0]
        else:
            inner = [net for net in signal if any(net.startswith(prefix) for prefix in PREFIX.values())]
            net = (inner or signal)[0]
            homes = [block for block in PORTS if local(block, net)]
            if not homes:
                raise SystemExit(f"model: extracted net {net} belongs to no leaf")
            block = homes[0]
        nodes = [local(block, net) or "VSS" for net in ends]
        found[block].append(f"cw{len(found[block])} {nodes[0]} {nodes[1]} {words[3]}")
    return found


def leaves():
    """The schematic of lna_core (the LVS netlist that make builds) with the extracted capacitors in its leaves."""
    caps = wiring(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    path = ROOT / "build" / "netlist" / "lna_core.spice"
    if not path.exists():
        raise SystemExit(f"model: {path} is missing; run make layout")
    text, cell = [], None
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            text += caps.get(cell, [])
        text.append(line)
    missing = set(caps) - set(re.findall(r"(?im)^\.subckt (\S+)", "\n".join(text)))
    if missing:
        raise SystemExit(f"model: no .subckt {', '.join(sorted(missing))} in {path}")
    return "\n".join(text) + "\n"


def spot(path, names, freq):
    """Complex vectors of an AC wrdata file at one frequency."""
    scale, *vectors = spicedata.load(path, "frequency", list(names), complex_values=True)
    return [complex(spicedata.value_at(scale, vector, freq)) for vector in vectors]


# TRANSISTORS

def transistors(folder):
    """Levels, supply currents and the differential gain at 400 MHz of the whole circuit at trim codes 2, 3 and 0."""
    deck = body("ac.sp", **{PINS[0]: PINS[1]})
    lines = ["op", *(f"let {name} = {node}" for name, node in LEVELS.items()), "let idd = -i(vdd)",
             "print " + " ".join(LEVELS) + " idd", AC_SWEEP, WRITE + "wrdata whole_ac.txt v(rf_in) v(out_p) v(out_n)"]
    high = os.environ["SIGNOFF_VDD"]
    for code, level in (("3", high), ("0", "0")):
        lines += [f"alter vt1l dc = {level}", f"alter vt0l dc = {level}", "ac lin 1 400e6 400e6",
                  f"let gain_code{code} = db(abs((v(out_p) - v(out_n)) / v(rf_in)))", f"print gain_code{code}"]
    lines += [f"alter vt1l dc = {high}", "alter vt0l dc = 0", "alter venl dc = 0", "op",
              "let idd_off = -i(vdd)", "print idd_off"]
    deck = re.sub(r"(?ms)^\.control.*?^\.endc", lambda _: control(*lines), deck)
    log = simulate("whole", corner_header() + netlist() + deck, folder)
    levels = {name: printed(log, name) for name in (*LEVELS, "idd", "idd_off", "gain_code3", "gain_code0")}
    vin, vp, vn = spot(folder / "whole_ac.txt", ("v(rf_in)", "v(out_p)", "v(out_n)"), SPOT)
    levels["gain_db"] = 20 * math.log10(abs((vp - vn) / vin))
    return levels


# BLOCK BENCHES

def hold(node, level):
    """A DC feed through 1 H and an AC short through 1 F with its current sense; alter chold to open it."""
    return (f"vfeed feed 0 {level}\nlfeed feed {node} 1\nchold {node} hold 1\nvhold hold 0 0\n"
            f"iinj 0 {node} dc 0 ac 0\n")


def input_block(folder, cell, levels):
    """Short-circuit transfer and noise, output admittance, input admittance and transfer curve of one input block."""
    node = "d_cg" if cell == "cg_boost" else "x"
    if cell == "cg_boost":
        instance = ("vib_cg ib_cg 0 {ib_cg}\nvib_amp ib_amp 0 {ib_amp}\nvcas_n vcas_n 0 {vcas_n}\n"
                    "xblock rf_in d_cg ib_cg ib_amp vcas_n amp amp vdd 0 cg_boost\n")
    else:
        instance = "vib_cs ib_cs 0 {ib_cs}\nvcas_n vcas_n 0 {vcas_n}\nxblock rf_in x ib_cs vcas_n vdd 0 cs_bleed\n"
    deck = (leaves() + "vdd vdd 0 {vdd}\n" + instance.format(**levels) + hold(node, levels[node])
            + f"vrf rf_in 0 dc {levels['rf_in']} ac 1\n"
            + "hout nout 0 vhold 1\n" + INPUT_SENSE[cell]
            + control("op", "let i_sink = -i(vfeed)", "print i_sink",
                      AC_SWEEP, "let y_in = -i(vrf)", "let sink = -i(vhold)",
                      WRITE + f"wrdata {cell}_short.txt y_in sink",
                      "alter chold = 1e-18", "alter vrf acmag = 0", "alter iinj acmag = 1", AC_SWEEP,
                      "let i_rev = -i(vrf)", f"wrdata {cell}_open.txt v({node}) i_rev",
                      "alter chold = 1", "alter vrf acmag = 1", "alter iinj acmag = 0",
                      "noise v(nout) vrf lin 1 400e6 400e6",
                      "let s_out = onoise_spectrum^2", "print s_out",
                      "noise v(nin) vrf lin 1 400e6 400e6",
                      "let s_in = onoise_spectrum^2", "print s_in"))
    log = simulate(cell, corner_header() + deck, folder)
    y_in, sink = spot(folder / f"{cell}_short.txt", ("y_in", "sink"), SPOT)
    sink_top, = spot(folder / f"{cell}_short.txt", ("sink",), TOP)
    z_open, i_rev = spot(folder / f"{cell}_open.txt", (f"v({node})", "i_rev"), SPOT)
    z_open_top, = spot(folder / f"{cell}_open.txt", (f"v({node})",), TOP)
    low, = spot(folder / f"{cell}_short.txt", ("sink",), 40e6)
    first, surface, (k2, k3, k_uw) = transfer_curve(folder, cell, levels)

    # The input terms are the CG device's own current, so they scale as its drain current does.
    scale = abs(low) / abs(first)
    return {"surface": surface, "rf_ratio": abs(low) / abs(surface[1, 0]),
            "k2": k2 * scale ** 2, "k3": k3 * scale ** 3, "k_uw": k_uw * scale,
            "i_sink": printed(log, "i_sink"), "y_in": y_in, "sink": sink, "sink_top": sink_top,
            "y_out": 1 / z_open, "y_rev": i_rev / z_open, "y_out_top": 1 / z_open_top, "s_out": printed(log, "s_out"),
            "s_in": printed(log, "s_in")}


def surface_table(path, names):
    """Columns of a wrdata file of a nested DC sweep, whose scale repeats once for each outer step."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", *names]:
        raise DataError(f"{path}: the columns are not v-sweep {' '.join(names)}")
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != len(names) + 1:
        raise DataError(f"{path}: no table of {len(names) + 1} columns")
    return list(table.T)


def transfer_curve(folder, cell, levels):
    """Held-output slope, output surface and input curvature of one input block, from DC sweeps of the input.

    At DC the coupling capacitors are open, so the swept input is added to each coupled gate's bias
    line as well: the M_CS gate line for cs_bleed, and for cg_boost the amplifier's gate line and,
    through a VCVS, the change of AMP on the M_CG gate line.

    Two copies of the block are swept in one deck. The first has its output held, and gives the
    slope that the drive is scaled by. The second drives cascode_load, whose own output is swept as
    well, and gives every curvature as the surface of the current sunk at that output. A held drain
    hides most of the third order: X swings about twice the input, and the outputs move each
    cascode's drain. For cg_boost the current at RF_IN gives the input's second- and third-order
    terms and its term in the input and the OUT_P swing.
    """
    if cell == "cg_boost":
        copy = ("vrf{tag} rf_in{tag} rf_line{tag} dc {rf_in}\nerf{tag} rf_line{tag} 0 sweep 0 1\n"
                "vib_amp{tag} ib_amp{tag} amp_line{tag} dc {ib_amp}\neamp{tag} amp_line{tag} 0 sweep 0 1\n"
                "vib_cg{tag} ib_cg{tag} cg_line{tag} dc {ib_cg}\necg{tag} cg_line{tag} 0 amp{tag} amp_level 1\n"
                "xblock{tag} rf_in{tag} d_cg{tag} ib_cg{tag} ib_amp{tag} vcas_n amp{tag} amp{tag} vdd 0 cg_boost\n")
        held, other, out = "vhold d_cg 0 {d_cg}\nvamp amp_level 0 {amp}\n", "vother x_load 0 {x}\n", "out_p"
    else:
        copy = ("vrf{tag} rf_in{tag} 0 {rf_in}\nvib_cs{tag} ib_cs{tag} cs_line{tag} dc {ib_cs}\n"
                "ecs{tag} cs_line{tag} 0 sweep 0 1\nxblock{tag} rf_in{tag} x{tag} ib_cs{tag} vcas_n vdd 0 cs_bleed\n")
        held, other, out = "vhold x 0 {x}\n", "vother d_cg_load 0 {d_cg}\n", "out_n"
    loaded = ("vcas_p vcas_p 0 {vcas_p}\nvout_p out_p 0 {out_p}\nvout_n out_n 0 {out_n}\n"
              "xload d_cg_load x_load vcas_p vcas_n out_p out_n vdd 0 cascode_load\n")
    circuit = (copy.replace("{tag}", "") + held + copy.replace("{tag}", "_load") + other + loaded
               + "vcas_n vcas_n 0 {vcas_n}\n").format(**levels)
    level = levels[out]
    deck = (leaves() + "vdd vdd 0 {vdd}\nvsweep sweep 0 0\n" + circuit
            + ".options reltol=1e-7 vntol=1e-10 abstol=1e-15\n"
            + control(f"dc vsweep {-SWEEP_V} {SWEEP_V} {SWEEP_V / 40}", "let sink = -i(vhold)",
                      WRITE + f"wrdata {cell}_dc.txt sink",
                      f"dc vsweep {-SWEEP_V} {SWEEP_V} {SWEEP_V / 20} v{out} {level - SWING_V} {level + SWING_V} "
                      f"{SWING_V / 10}", f"let path = -i(v{out})", "let source_load = -i(vrf_load)",
                      f"let swing = v({out}) - {level}", "let input = v(sweep)",
                      f"wrdata {cell}_surface.txt path source_load input swing"))
    simulate(f"{cell}_dc", corner_header() + deck, folder)
    sweep, sink = spicedata.load(folder / f"{cell}_dc.txt", "v-sweep", ["sink"], complex_values=False)
    _, path, source_load, sweep_load, swing = surface_table(folder / f"{cell}_surface.txt",
                                                            ("path", "source_load", "input", "swing"))
    first = model.taylor_coefficients(sweep, sink)[0]
    surface = model.surface_coefficients(sweep_load, swing, path)

    # The M_CS gate moves alone in the cs_bleed sweep, so only cg_boost has an input curve.
    if cell != "cg_boost":
        return first, surface, (0.0, 0.0, 0.0)
    input_surface = model.surface_coefficients(sweep_load, swing, source_load)
    return first, surface, (input_surface[2, 0], input_surface[3, 0], input_surface[1, 1])


def cascode_block(folder, levels, cg, cs):
    """Input admittances, transfer to the outputs, output impedances and output noise of cascode_load."""
    deck = (leaves() + "vdd vdd 0 {vdd}\n"
            + f"vcas_p vcas_p 0 {levels['vcas_p']}\nvcas_n vcas_n 0 {levels['vcas_n']}\n"
            + f"vfp fp 0 {levels['d_cg']}\nlfp fp d_cg 1\nvfn fn 0 {levels['x']}\nlfn fn x 1\n"
            + "idcg 0 d_cg dc 0 ac 1\nix 0 x dc 0 ac 0\niop 0 out_p dc 0 ac 0\nion 0 out_n dc 0 ac 0\n"
            + "xblock d_cg x vcas_p vcas_n out_p out_n vdd 0 cascode_load\n"
            + control(AC_SWEEP, WRITE + "wrdata cascode_dcg.txt v(d_cg) v(out_p)",
                      "alter idcg acmag = 0", "alter ix acmag = 1", AC_SWEEP, "wrdata cascode_x.txt v(x) v(out_n)",
                      "alter ix acmag = 0", "alter iop acmag = 1", AC_SWEEP, "wrdata cascode_p.txt v(out_p)",
                      "alter iop acmag = 0", "alter ion acmag = 1", AC_SWEEP, "wrdata cascode_n.txt v(out_n)",
                      "alter ion acmag = 0", "alter idcg acmag = 1", "noise v(out_p) idcg lin 1 400e6 400e6",
                      "let s_p = onoise_spectrum^2", "print s_p",
                      "alter ix acmag = 1", "noise v(out_n) ix lin 1 400e6 400e6",
                      "let s_n = onoise_spectrum^2", "print s_n"))
    log = simulate("cascode_load", corner_header() + deck, folder)
    found = {}
    for freq, tag in ((SPOT, ""), (TOP, "_top"), (40e6, "_low")):
        z_a, h_p = spot(folder / "cascode_dcg.txt", ("v(d_cg)", "v(out_p)"), freq)
        z_b, h_n = spot(folder / "cascode_x.txt", ("v(x)", "v(out_n)"), freq)
        z_p, = spot(folder / "cascode_p.txt", ("v(out_p)",), freq)
        z_n, = spot(folder / "cascode_n.txt", ("v(out_n)",), freq)
        found |= {f"y_a{tag}": 1 / z_a, f"h_p{tag}": h_p, f"y_b{tag}": 1 / z_b, f"h_n{tag}": h_n,
                  f"z_p{tag}": z_p, f"z_n{tag}": z_n}
    found["s_p"] = model.norton_density(math.sqrt(printed(log, "s_p")), found["z_p"])
    found["s_n"] = model.norton_density(math.sqrt(printed(log, "s_n")), found["z_n"])
    return found | knees(folder, levels, cg["i_sink"], cs["i_sink"])


def knees(folder, levels, i_p, i_n):
    """Output levels at which each cascode of cascode_load leaves saturation, at its branch's quiescent current."""
    deck = (leaves() + "vdd vdd 0 {vdd}\nvsweep sweep 0 0\n"
            + f"vcas_p vcas_p 0 {levels['vcas_p']}\nvcas_n vcas_n 0 {levels['vcas_n']}\n"
            + f"idcg d_cg 0 {i_p}\nix x 0 {i_n}\neop out_p 0 sweep 0 1\neon out_n 0 sweep 0 1\n"
            + "xblock d_cg x vcas_p vcas_n out_p out_n vdd 0 cascode_load\n"
            + control(f"dc vsweep 0.05 {os.environ['SIGNOFF_VDD']} 0.005",
                      WRITE + "wrdata cascode_knee.txt v(d_cg) v(x)"))
    simulate("cascode_knee", corner_header() + deck, folder)
    sweep, d_cg, x = spicedata.load(folder / "cascode_knee.txt", "v-sweep", ["v(d_cg)", "v(x)"], complex_values=False)
    return {"knee_p": model.knee_voltage(sweep, d_cg), "knee_n": model.knee_voltage(sweep, x)}


# PARAMETERS

def parameters(levels, cg, cs, cascode):
    """The model card from the block figures; each path current divides into its cascode and reaches its load."""
    def path(block, y_cascode, h, z, tag=""):
        return block["sink" + tag] * y_cascode / (y_cascode + block["y_out" + tag]) * h / z

    cg_spot, cs_spot = path(cg, cascode["y_a"], cascode["h_p"], cascode["z_p"]), \
        path(cs, cascode["y_b"], cascode["h_n"], cascode["z_n"])
    cg_top = path(cg, cascode["y_a_top"], cascode["h_p_top"], cascode["z_p_top"], "_top")
    cs_top = path(cs, cascode["y_b_top"], cascode["h_n_top"], cascode["z_n_top"], "_top")
    tau_cg, tau_cs = model.lag_seconds(-cg_top, TOP), model.lag_seconds(cs_top, TOP)
    scale_cg, scale_cs = abs(cg_spot / cg["sink"]), abs(cs_spot / cs["sink"])

    # The surface is read at the DC input that sinks as much at the output as the RF input does.
    ratio_cg, ratio_cs = cg["rf_ratio"] * scale_cg, cs["rf_ratio"] * scale_cs
    omega = 2 * math.pi * SPOT
    y_in = sum(block["y_in"] - block["y_rev"] * block["sink"] / (block["y_out"] + load)
               for block, load in ((cg, cascode["y_a"]), (cs, cascode["y_b"])))
    y_p, y_n = 1 / cascode["z_p"], 1 / cascode["z_n"]
    step1 = 10 ** ((levels["gain_db"] - levels["gain_code0"]) / 20) - 1
    step0 = (10 ** ((levels["gain_code3"] - levels["gain_db"]) / 20) - 1) * (1 + step1)
    return {
        "V_IN": levels["rf_in"], "G_M": y_in.real, "C_IN": y_in.imag / omega, "S_IN": cg["s_in"] + cs["s_in"],
        "G2_IN": cg["k2"], "G3_IN": cg["k3"],
        "G_CG": model.lagged_gain(cg_spot, tau_cg, SPOT), "G2_CG": -cg["surface"][2, 0] * ratio_cg ** 2,
        "G3_CG": -cg["surface"][3, 0] * ratio_cg ** 3, "TAU_CG": tau_cg,
        "S_CG": cg["s_out"] * scale_cg ** 2,
        "G_CS": model.lagged_gain(cs_spot, tau_cs, SPOT), "G2_CS": cs["surface"][2, 0] * ratio_cs ** 2,
        "G3_CS": cs["surface"][3, 0] * ratio_cs ** 3, "TAU_CS": tau_cs,
        "S_CS": cs["s_out"] * scale_cs ** 2,
        "R_P": 1 / (1 / cascode["z_p_low"]).real, "R_N": 1 / (1 / cascode["z_n_low"]).real,
        "C_P": y_p.imag / omega, "C_N": y_n.imag / omega, "S_P": cascode["s_p"], "S_N": cascode["s_n"],
        "I_P": cg["i_sink"], "I_N": cs["i_sink"], "V_KNEE_P": cascode["knee_p"], "V_KNEE_N": cascode["knee_n"],
        "I_DD": levels["idd"] - cg["i_sink"] - cs["i_sink"], "I_OFF": max(levels["idd_off"], 0.0),
        "TRIM_G0": step0, "TRIM_G1": step1, "TRIM_REF": 2,
    } | {f"{name}_{side}": block["surface"][term] * ratio ** term[0]
         for block, side, ratio in ((cg, "P", ratio_cg), (cs, "N", ratio_cs)) for term, name in SWING_TERMS.items()} \
      | {"GUW_IN": cg["k_uw"]}


# MODEL RUNS

def with_model(bench, card, **replace):
    return body(bench, **{f".include {ROOT}/spice/balun_lna.spice": card,
                          "xlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna":
                          f"nlna rf_in out_p out_n en trim0 trim1 vdd 0 {CARD}"}, **replace)


def model_ac(folder, card):
    deck = with_model("ac.sp", card)
    deck = re.sub(r"(?ms)^\.control.*?^\.endc", lambda _: control(
        "op", AC_SWEEP, WRITE + "wrdata model_ac.txt v(rf_in) v(out_p) v(out_n)"), deck)
    simulate("model_ac", corner_header() + deck, folder)
    freq, vin, vp, vn = ac.load(folder / "model_ac.txt")
    figures = ac.measure(freq, vin, vp, vn)
    vin, vp, vn = spot(folder / "model_ac.txt", ("v(rf_in)", "v(out_p)", "v(out_n)"), SPOT)
    return figures.gain_db, 20 * math.log10(abs((vp - vn) / vin))


def model_nf(folder, card):
    deck = with_model("noise.sp", card).replace("wrdata noise.txt", "wrdata model_noise.txt")
    simulate("model_noise", corner_header() + deck, folder)
    freq, inoise = spicedata.load(folder / "model_noise.txt", "frequency", ["inoise_spectrum"], complex_values=False)
    return noise.nf_db(freq, inoise)


def model_s11(folder, card):
    where = folder / "model_sp"
    where.mkdir(exist_ok=True)
    simulate("model_sp", corner_header() + with_model("sp.sp", card), where)
    return sp.measure(*sp.load(where))[0]


def model_circuit(card):
    return f"{card}\n.include {ROOT}/benches/fixtures.spice\nnlna rf_in out_p out_n en trim0 trim1 vdd 0 {CARD}\n"


def transients(name, folder, circuit, settings, step=5e-12, options=TONE_OPTIONS, separate=False):
    """Differential output of one two-tone transient per parameter setting, all in one deck.

    The model bench leaves the pad and mixer fixtures out of the circuit, so that the figure is the
    model's own. The records add the mixer loads where their tables say so. The DC block is 1 uF. With 1 nF its charging tail after the tones start lasts the whole record
    and leaks into the IM3 bins about 95 dB under the tones. The first setting goes on the .param
    line and later ones through alterparam and reset, so a deck of one run is not parsed twice.

    At TONE_OPTIONS the transistors' IM3 at -45 dBm per tone read 1.4 dB low at tt, where it is
    about 3e-7 V on a 1.2 V output, so their runs at such levels take FINE_OPTIONS.

    With separate, each setting runs in a deck of its own. The transistors' three levels at FINE_OPTIONS
    take up to 15 min in one deck on a loaded machine, past the time limit of one ngspice run.
    """
    if separate:
        return [wave for number, values in enumerate(settings)
                for wave in transients(f"{name}{number}_", folder, circuit, [values], step, options)]
    values = {"amplitude": 1e-3, "second": 1e-3, "low": TONES[0], "high": TONES[1]} | settings[0]
    deck = (circuit + ".param " + " ".join(f"{key}={value:.6g}" for key, value in values.items())
            + f"\nvdd vdd 0 {{vdd}}\n{PINS[0]}\n"
            "vs src mid dc 0 sin(0 {amplitude} {low})\nvs2 mid 0 dc 0 sin(0 {second} {high})\n"
            f"rs src blk 50\ncblk blk rf_in 1u\n.options {options}\n")
    lines = []
    for number, values in enumerate(settings):
        if number:
            lines += [f"alterparam {key} = {value:.6g}" for key, value in values.items()] + ["reset"]
        lines += [f"tran {step:.4g} 200n 99n {step:.4g}", WRITE + f"wrdata {name}{number}.txt v(out_p) v(out_n)"]
    simulate(name, corner_header() + deck + control(*lines), folder)
    waves = []
    for number in range(len(settings)):
        time, vp, vn = spicedata.load(folder / f"{name}{number}.txt", "time", ["v(out_p)", "v(out_n)"],
                                      complex_values=False)
        waves.append((time, vp - vn))
    return waves


def tone_intercept(name, folder, circuit, levels, three_tolerance=0.3, options=TONE_OPTIONS, separate=False):
    """IIP3 and slopes of one two-tone deck, tones of equal available power at 400 and 410 MHz and IM3 at 390 MHz."""
    settings = [{"amplitude": model.source_amplitude(dbm), "second": model.source_amplitude(dbm)} for dbm in levels]
    waves = transients(name, folder, circuit, settings, options=options, separate=separate)
    fundamental = [20 * math.log10(model.tone_amplitude(*wave, TONES[0], WINDOW)) for wave in waves]
    third = [20 * math.log10(model.tone_amplitude(*wave, 2 * TONES[0] - TONES[1], WINDOW)) for wave in waves]
    return model.intercept_dbm(levels, fundamental, third, three_tolerance=three_tolerance)


def model_iip3(folder, card):
    return tone_intercept("model_tones", folder, model_circuit(card), TONE_DBM)


def fitted_card(folder):
    """Levels of the whole circuit and the model card fitted at the corner, also written to balun_lna.card."""
    levels = transistors(folder)
    cg = input_block(folder, "cg_boost", levels)
    cs = input_block(folder, "cs_bleed", levels)
    cascode = cascode_block(folder, levels, cg, cs)
    card = model.card(CARD, parameters(levels, cg, cs, cascode))
    (folder / "balun_lna.card").write_text(card + "\n")
    return levels, card


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        levels, card = fitted_card(folder)
        for word in card.split()[3:]:
            print(f"* {word}")

        gain_db, spot_db = model_ac(folder, card)
        nf_db = model_nf(folder, card)
        s11_db = model_s11(folder, card)
    except DataError as error:
        raise SystemExit(f"model: {error}")

    # A refused two-tone fit leaves iip3 unprinted, so that its row reads not measured while
    # the agreement and small-signal rows still get their figures.
    try:
        iip3_dbm, slope_one, slope_three = model_iip3(folder, card)
    except DataError as error:
        iip3_dbm = None
        print(f"model: no IIP3: {error}", file=sys.stderr)
        print(f"* no IIP3: {error}")
    print(f"* transistors {levels['gain_db']:.3f} dB, model {spot_db:.3f} dB at 400 MHz")
    print(f"gain_err_db = {abs(spot_db - levels['gain_db']):.4f}")
    if iip3_dbm is not None:
        print(f"* two-tone slopes {slope_one:.3f} and {slope_three:.3f}")
        print(f"iip3_dbm = {iip3_dbm:.4f}")
    print(f"model_gain_db = {gain_db:.4f}")
    print(f"model_nf_db = {nf_db:.4f}")
    print(f"model_s11_db = {s11_db:.4f}")


if __name__ == "__main__":
    sys.exit(main())
