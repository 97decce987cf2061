"""spuatt_ea: two-stage Miller error amplifier with a differential difference input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from schematic import Schematic  # noqa: E402

UNIT = {"w": 4, "l": 2}  # the PMOS that sources 10 uA at vbp
INPUT = {"w": 84, "l": 4, "nf": 6}
MIRROR = {"w": 256, "l": 1, "nf": 16}
CASCODE = {"w": 32, "l": 1, "nf": 2}


def build():
    sheet = Schematic("spuatt_ea", [
        ("mp", "in"), ("mn", "in"), ("tapp", "in"), ("tapn", "in"), ("vg", "out"), ("vbp", "in"),
        ("vdd", "inout"), ("vss", "inout")], "spuatt_ea: error amplifier of the master loop")

    # input pairs
    # The wells go to vdd, not to the tails. The body effect then lifts V_sg most at fast and hot,
    # where the mirror would otherwise push the input drains out of saturation.
    for index, (on_y, on_diode) in enumerate((("mp", "tapp"), ("tapn", "mn")), 1):
        tail = f"tail{index}"
        sheet.mos(f"Mtail{index}", "pfet_01v8", tail, "vbp", "vdd", "vdd", w=2 * UNIT["w"], l=UNIT["l"], nf=2,
                  note="two units, 20 uA a pair")
        sheet.mos(f"Min_{on_y}", "pfet_01v8_lvt", "y", on_y, tail, "vdd", **INPUT,
                  note="336 um2 for offset, L=4 for first-stage gain")
        sheet.mos(f"Min_{on_diode}", "pfet_01v8_lvt", "diode", on_diode, tail, "vdd", **INPUT,
                  note="matched to its pair")

    # cascoded mirror
    sheet.mos("Mmirror_diode", "nfet_01v8", "diode_low", "diode", "vss", "vss", **MIRROR,
              note="256 um2 keeps its offset below the inputs, L=1 keeps its pole high")
    sheet.mos("Mmirror_y", "nfet_01v8", "y_low", "diode", "vss", "vss", **MIRROR, note="matched to the diode side")
    sheet.mos("Mcascode_diode", "nfet_01v8", "diode", "cascode_bias", "diode_low", "vss", **CASCODE,
              note="low-voltage cascode for first-stage gain")
    sheet.mos("Mcascode_y", "nfet_01v8", "y", "cascode_bias", "y_low", "vss", **CASCODE,
              note="matched to the diode side")
    sheet.mos("Mcascode_source", "pfet_01v8", "cascode_bias", "vbp", "vdd", "vdd", **UNIT, note="one unit, 10 uA")
    sheet.mos("Mcascode_bias", "nfet_01v8", "cascode_bias", "cascode_bias", "vss", "vss", w=2, l=2,
              note="holds the mirror drains about 0.18 V up")

    # output stage
    sheet.mos("Mstage2", "nfet_01v8", "vg", "y", "vss", "vss", w=448, l=1, nf=28,
              note="7/8 of twice the mirror width, which sets y on the diode voltage")
    sheet.mos("Mload", "pfet_01v8", "vg", "vbp", "vdd", "vdd", w=4 * UNIT["w"], l=UNIT["l"], nf=4,
              note="four units, 40 uA")

    # compensation
    sheet.res("Rzero", "y", "miller", "vss", w=1.41, l=24, note="about 5.8 kohm, zero in the left half plane")
    sheet.mim("Cmiller", "miller", "vg", w=22, l=22, note="about 1 pF, bottom plate on vg")

    # wire loads
    for node, farads in (("y", "10f"), ("diode", "10f"), ("tail1", "5f"), ("tail2", "5f"), ("vg", "10f")):
        sheet.wire_cap(f"Cw_{node}", node, farads)
    return sheet


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
