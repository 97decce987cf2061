"""spuatt_sf: the two output source followers."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from schematic import Schematic  # noqa: E402

UNITS = 25  # unit sources of 4/2 at vbp, so 0.25 mA a side
FOLLOWER = {"w": 300, "l": 0.8, "nf": 60}
CASCODE = {"w": 100, "l": 0.5, "nf": 20}


def side(sheet, name, gate, out):
    middle = f"x{name}"
    sheet.mos(f"Mu{name}", "pfet_01v8", middle, "vbp", "vdd", "vdd", w=4 * UNITS, l=2, nf=UNITS,
              note=f"{UNITS} unit fingers of 4/2 at vbp")
    sheet.mos(f"Mc{name}", "pfet_01v8_lvt", out, "vbpc", middle, "vdd", **CASCODE,
              note="cascode, wide for a small V_dsat at ss cold")
    sheet.mos(f"Mf{name}", "pfet_01v8_lvt", "vss", gate, out, out, **FOLLOWER,
              note="lvt for headroom, L 0.8 for G_f over corners")


def build():
    sheet = Schematic("spuatt_sf", [
        ("dp", "in"), ("dn", "in"), ("outp", "out"), ("outn", "out"),
        ("vbp", "in"), ("vbpc", "in"), ("vdd", "inout"), ("vss", "inout")], "spuatt_sf: output source followers")

    side(sheet, "p", "dp", "outp")
    side(sheet, "n", "dn", "outn")

    # wire loads
    for node, farads in (("dp", "10f"), ("dn", "10f"), ("vbp", "20f"), ("vbpc", "20f")):
        sheet.wire_cap(f"Cw_{node}", node, farads)
    for node in ("outp", "outn"):
        sheet.wire_cap(f"Cw_{node}", node, "90f", note="wiring and the follower n-well to substrate")
    return sheet


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
