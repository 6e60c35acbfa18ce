import os
import sys
from pathlib import Path

import model as bench
from bench_deck import ROOT, netlist

sys.path.insert(0, str(ROOT))
from balunlna.spicedata import DataError  # noqa: E402

# Levels per tone on the transistors' 3:1 slope with the mixer loads. At ff_hot only this lowest set is clean,
# because the bleeders bend the IM3 above it (doc/records.md), so ff_hot is left out.
TONE_DBM = {corner: (-45.0, -40.0, -35.0) for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")}
SLOPE_TOLERANCE = 0.1  # both slopes, model and transistors


def transistor_circuit():
    """The extracted lna_core and bias_gm in balun_lna, with the mixer loads.

    The signoff netlist comes ahead of balun_lna.spice, so that ngspice ignores the schematic
    lna_core there as a redefinition.
    """
    return (netlist() + f".include {ROOT}/spice/balun_lna.spice\n.include {ROOT}/benches/fixtures.spice\n"
            "xlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna\n" + bench.MIXER_LOADS)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in TONE_DBM:
        raise SystemExit(f"iip3_agree: no level set on the 3:1 slope for {corner}")
    levels = TONE_DBM[corner]

    # A refused fit on either side fails the bench, so that no difference is printed.
    try:
        _, card = bench.fitted_card(folder)
    except DataError as error:
        raise SystemExit(f"iip3_agree: model card: {error}")
    found = {}
    for side, circuit in (("model", bench.model_circuit(card) + bench.MIXER_LOADS), ("transistor", transistor_circuit())):
        try:
            found[side] = bench.tone_intercept(f"{side}_tones", folder, circuit, levels, SLOPE_TOLERANCE,
                                               bench.FINE_OPTIONS, separate=side == "transistor")
        except DataError as error:
            raise SystemExit(f"iip3_agree: {side} two-tone: {error}")
    model_iip3, transistor_iip3 = found["model"], found["transistor"]

    print(f"* levels {', '.join(f'{dbm:g}' for dbm in levels)} dBm per tone, mixer loads")
    print(f"* model slopes {model_iip3[1]:.3f} and {model_iip3[2]:.3f}")
    print(f"* transistor slopes {transistor_iip3[1]:.3f} and {transistor_iip3[2]:.3f}")
    print(f"iip3_model_dbm = {model_iip3[0]:.4f}")
    print(f"iip3_transistor_dbm = {transistor_iip3[0]:.4f}")
    print(f"iip3_diff_db = {abs(model_iip3[0] - transistor_iip3[0]):.4f}")


if __name__ == "__main__":
    sys.exit(main())
