"""spuatt_taps: logarithmic tap string and the two tap multiplexers."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from schematic import Schematic  # noqa: E402

# Follower gain from bench sf_ac at tt, 27 C. The level correction centres each code's gain error
# between its highest and lowest over bench gain (schematic, no mismatch) at tt 27/-40/125 C,
# ss -40/125 C and ff -40/125 C, run with 0.97 and 1.0 here, less that string's rounding.
FOLLOWER_GAIN = 0.978
LEVEL_CORRECTION = [1.0394, 1.0293, 1.0205, 1.0134, 1.0078, 1.0037, 1.0008, 0.9988]

UNIT = {"w": 5.73, "l": 1.0}  # same res_high_po cell as the core arms, about 129 ohm
UNIT_OHMS = 129
MIN_UNITS, MAX_UNITS = 80, 160
SWITCH_N = {"w": 16, "l": 0.15, "nf": 4}
SWITCH_P = {"w": 1, "l": 0.15}
INVERTER_N = {"w": 1, "l": 0.15}
INVERTER_P = {"w": 2, "l": 0.15}
DECAP = {"w": 20, "l": 20}   # about 0.8 pF a plate
DECAP_PLATES = 14            # on each of tapp and tapn


def targets():
    return [10 ** (-(4 + code) / 20) / (FOLLOWER_GAIN * LEVEL_CORRECTION[code]) for code in range(8)]


def best_spans(half_total):
    """Closest span to each target, in half units. A pair must be centred, so every span has the
    parity of the total."""
    spans = []
    for target in targets():
        candidates = range(2 - half_total % 2, half_total + 1, 2)
        spans.append(min(candidates, key=lambda span: abs(math.log(span / (half_total * target)))))
    return spans


def rounding_db(half_total, spans):
    return [20 * math.log10(span / (half_total * target)) for span, target in zip(spans, targets())]


def choose_string():
    """Total and spans in half units, with the smallest worst rounding error.

    A centred pair moves in steps of two units, so whole units in series stop near 0.08 dB. We allow
    half units instead, built as two cells in parallel, which keeps every ratio a ratio of identical
    cells with their heads."""
    best = None
    for half_total in range(2 * MIN_UNITS, 2 * MAX_UNITS + 1):
        spans = best_spans(half_total)
        worst = max(abs(error) for error in rounding_db(half_total, spans))
        if best is None or worst < best[0] - 1e-9:
            best = (worst, half_total, spans)
    return best[1], best[2]


def segments(half_total, spans):
    """Half-unit lengths from refp down to refn, between refp, the upper taps 0 to 7, the lower
    taps 7 to 0 and refn."""
    upper = [(half_total - span) // 2 for span in spans]
    depths = upper + [half_total - depth for depth in reversed(upper)]
    lengths = [later - earlier for earlier, later in zip([0] + depths, depths + [half_total])]
    if min(lengths) <= 0:
        raise SystemExit("two codes share a tap; the targets are too close for this string")
    return lengths


def string(sheet, half_total, spans):
    taps = [f"upper{code}" for code in range(8)] + [f"lower{code}" for code in reversed(range(8))]
    notes = {"unit": "string unit", "pair": "half unit, two in parallel"}
    start, count, node = "refp", 0, 0
    for length, end in zip(segments(half_total, spans), taps + ["refn"]):
        series, pair = divmod(length, 2)
        links = series + pair
        for link in range(links):
            node += 1
            stop = end if link == links - 1 else f"string{node}"
            copies = 2 if pair and link == links - 1 else 1
            for _ in range(copies):
                note = notes.pop("pair" if copies == 2 else "unit", "")
                sheet.res(f"R{count}", start, stop, "vss", **UNIT, note=note)
                count += 1
            start = stop


def gate(sheet, name, a, b, bit, when_high):
    on, off = (bit, f"{bit}b") if when_high else (f"{bit}b", bit)
    first = name == "Mtgu0"
    sheet.mos(f"{name}n", "nfet_01v8", a, on, b, "vss", **SWITCH_N,
              note="NMOS alone conducts here, about 110 ohm at ss, 1.62 V, 125 C" if first else "")
    sheet.mos(f"{name}p", "pfet_01v8", a, off, b, "vdd", **SWITCH_P,
              note="off at 0.2 to 0.4 V, kept small" if first else "")


def tree(sheet, prefix, inputs, output):
    """Binary tree with b0 at the inputs and b2 at the output."""
    level, count = inputs, 0
    for bit in ("b0", "b1", "b2"):
        merged = []
        for index in range(len(level) // 2):
            node = output if len(level) == 2 else f"{prefix}_{bit}_{index}"
            gate(sheet, f"Mtg{prefix[0]}{count}", level[2 * index], node, bit, when_high=False)
            gate(sheet, f"Mtg{prefix[0]}{count + 1}", level[2 * index + 1], node, bit, when_high=True)
            count += 2
            merged.append(node)
        level = merged


def build():
    sheet = Schematic("spuatt_taps", [
        ("refp", "in"), ("refn", "in"), ("b2", "in"), ("b1", "in"), ("b0", "in"),
        ("tapp", "out"), ("tapn", "out"), ("vdd", "inout"), ("vss", "inout")],
        "spuatt_taps: logarithmic tap string and tap multiplexers")

    # string
    half_total, spans = choose_string()
    string(sheet, half_total, spans)

    # code inverters
    for bit in ("b2", "b1", "b0"):
        sheet.mos(f"Minv{bit}n", "nfet_01v8", f"{bit}b", bit, "vss", "vss", **INVERTER_N,
                  note="minimum, edges need only be well under the 300 ns settling" if bit == "b2" else "")
        sheet.mos(f"Minv{bit}p", "pfet_01v8", f"{bit}b", bit, "vdd", "vdd", **INVERTER_P,
                  note="twice the NMOS for a balanced edge" if bit == "b2" else "")

    # multiplexers
    tree(sheet, "upper", [f"upper{code}" for code in range(8)], "tapp")
    tree(sheet, "lower", [f"lower{code}" for code in range(8)], "tapn")

    # tap decoupling
    for side in ("tapp", "tapn"):
        for plate in range(DECAP_PLATES):
            sheet.mim(f"C{side}{plate}", side, "vss", **DECAP,
                      note=f"{DECAP_PLATES} plates, swamp the EA tail coupling yet settle in 300 ns"
                      if plate == 0 else "")

    # wire loads
    for node, farads in (("tapp", "20f"), ("tapn", "20f"), ("b2", "10f"), ("b1", "10f"), ("b0", "10f"),
                         ("b2b", "10f"), ("b1b", "10f"), ("b0b", "10f")):
        sheet.wire_cap(f"Cw_{node}", node, farads)
    return sheet


def table():
    half_total, spans = choose_string()
    lengths = segments(half_total, spans)
    cells = sum(length // 2 + 2 * (length % 2) for length in lengths)
    print(f"N = {half_total / 2:g} units ({cells} cells), {half_total / 2 * UNIT_OHMS / 1000:.2f} kohm")
    print("code  target    n_k    ratio     error dB")
    for code, (span, target, error) in enumerate(zip(spans, targets(), rounding_db(half_total, spans))):
        print(f"{code:>4}  {target:.5f}  {span / 2:>5g}  {span / half_total:.5f}  {error:+.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=Path(__file__).parent)
    parser.add_argument("--table", action="store_true", help="print N, n_k and the rounding error")
    arguments = parser.parse_args()
    if arguments.table:
        table()
    else:
        build().write(arguments.folder)
