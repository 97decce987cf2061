"""spuatt_bias: vbp and vbpc from the bench's bias current."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from schematic import Schematic  # noqa: E402

MIRROR = {"w": 10, "l": 4}            # nfet_01v8 at 10 uA
CASCODE = {"w": 10, "l": 1}           # nfet_01v8_lvt
UNIT = {"w": 4, "l": 2}               # pfet_01v8, the unit current source
SHIFT = {"w": 40, "l": 1, "nf": 4}    # nfet_01v8 at 40 uA
CASCODE_BIAS = {"w": 2, "l": 4}       # pfet_01v8_lvt at 10 uA
COMPENSATION = {"w": 22, "l": 22}     # MIM, about 1 pF


def build():
    sheet = Schematic("spuatt_bias", [
        ("ibias", "in"), ("vbp", "out"), ("vbpc", "out"), ("vdd", "inout"), ("vss", "inout")],
        "spuatt_bias: vbp and vbpc from ibias")

    # input, stacked diodes
    sheet.mos("Mn1", "nfet_01v8", "nbias", "nbias", "vss", "vss", **MIRROR, note="mirror, long for matching")
    sheet.mos("Mn1c", "nfet_01v8_lvt", "ibias", "ibias", "nbias", "vss", **CASCODE,
              note="cascode diode, lvt to keep the pin voltage down")

    # reference unit
    sheet.mos("Mn2", "nfet_01v8", "nsink", "nbias", "vss", "vss", **MIRROR, note="copy of Mn1")
    sheet.mos("Mn2c", "nfet_01v8_lvt", "ref", "ibias", "nsink", "vss", **CASCODE, note="copy of Mn1c")
    sheet.mos("Mp", "pfet_01v8", "ref", "vbp", "vdd", "vdd", **UNIT, note="the unit, 10 uA at about 0.6 V drop")

    # Ms holds the unit's drain (ref) one V_gs above vbp instead of tying it to vbp. At ss, -40 C and
    # 1.62 V vbp is only 0.15 V, too low for the cascoded sink, and the unit now sees about the same
    # drop as its users (0.45 to 0.75 V).
    sheet.mos("Ms", "nfet_01v8", "vdd", "ref", "vbp", "vss", **SHIFT,
              note="level shift, weak inversion so the unit drop holds when hot")
    sheet.mos("Mn3", "nfet_01v8", "vbp", "nbias", "vss", "vss", w=4 * MIRROR["w"], l=MIRROR["l"], nf=4,
              note="40 uA for Ms, keeps the vbp pole above the loop crossing")
    sheet.mim("Cc", "ref", "vdd", **COMPENSATION, note="dominant pole of the ref and vbp loop")

    # cascode bias
    sheet.mos("Mb", "pfet_01v8_lvt", "vbpc", "vbpc", "vdd", "vdd", **CASCODE_BIAS,
              note="long, so the unit drop grows when hot as its V_dsat does")
    sheet.mos("Mn4", "nfet_01v8", "vbpc", "nbias", "vss", "vss", **MIRROR, note="10 uA into Mb")

    # wire loads
    for node, farads in (("ibias", "20f"), ("vbp", "30f"), ("vbpc", "30f"), ("ref", "10f")):
        sheet.wire_cap(f"Cw_{node}", node, farads)
    return sheet


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
