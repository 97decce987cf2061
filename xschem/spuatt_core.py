"""spuatt_core: the slave and master dividers."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from schematic import Schematic  # noqa: E402

UNIT = {"w": 5.73, "l": 1.0}  # the one res_high_po cell of arms and string, about 129 ohm
ARM_UNITS = 16                # 2.07 kohm, and sigma about 0.3 % an arm with heads counted
TRIODE = {"w": 10, "l": 2, "nf": 2}


def arm(sheet, name, start, end):
    nets = [start] + [f"{name}_{index}" for index in range(1, ARM_UNITS)] + [end]
    for index in range(ARM_UNITS):
        note = f"arm, {ARM_UNITS} units in series" if index == 0 else ""
        sheet.res(f"R{name}{index}", nets[index], nets[index + 1], "vss", **UNIT, note=note)


def build():
    sheet = Schematic("spuatt_core", [
        ("inp", "in"), ("inn", "in"), ("dp", "out"), ("dn", "out"), ("refp", "in"), ("refn", "in"),
        ("mp", "out"), ("mn", "out"), ("vg", "in"), ("vss", "inout")], "spuatt_core: slave and master dividers")

    # slave
    arm(sheet, "sp", "inp", "dp")
    arm(sheet, "sn", "inn", "dn")
    sheet.mos("Ms", "nfet_01v8_lvt", "dp", "vg", "dn", "vss", **TRIODE,
              note="triode, W.L 20 um2 for 0.10 dB sigma against Mm at code 0")

    # master
    arm(sheet, "mp", "refp", "mp")
    arm(sheet, "mn", "refn", "mn")
    sheet.mos("Mm", "nfet_01v8_lvt", "mp", "vg", "mn", "vss", **TRIODE, note="replica of Ms")

    # wire loads
    for node, farads in (("dp", "15f"), ("dn", "15f"), ("mp", "15f"), ("mn", "15f"), ("vg", "30f")):
        sheet.wire_cap(f"Cw_{node}", node, farads)
    return sheet


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
