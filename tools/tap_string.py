"""Tap string of spuatt_taps: prints the string length, each code's span and rounding error, and the
segment lengths from refp down to refn. The numbers go into xschem/spuatt_taps.sch by hand."""

import math

# Follower gain from bench sf_ac at tt, 27 C. The level correction centres each code's gain error
# between its highest and lowest over bench gain (schematic, no mismatch) at tt, ss, ff and fs, each
# at -40 and 125 C, run with the previous string, less that string's rounding.
FOLLOWER_GAIN = 0.9756
LEVEL_CORRECTION = [1.0548, 1.0455, 1.0371, 1.0286, 1.0215, 1.0148, 1.0100, 1.0056]

UNIT_OHMS = 129  # res_high_po 5.73/1, the arms' unit

# near 14 kohm, so the tap impedance and the reference current stay as bench taps_dc has them
MIN_UNITS, MAX_UNITS = 100, 120


def targets():
    return [10 ** (-(4 + code) / 20) / (FOLLOWER_GAIN * LEVEL_CORRECTION[code]) for code in range(8)]


def best_spans(half_total):
    """Closest span to each target, in half units. A pair is centred, so every span has the parity
    of the total."""
    spans = []
    for target in targets():
        candidates = range(2 - half_total % 2, half_total + 1, 2)
        spans.append(min(candidates, key=lambda span: abs(math.log(span / (half_total * target)))))
    return spans


def rounding_db(half_total, spans):
    return [20 * math.log10(span / (half_total * target)) for span, target in zip(spans, targets())]


def choose_string():
    """Total and spans in half units, with the smallest worst rounding error.

    A centred pair moves in steps of two units, so whole units in series stop near 0.08 dB. Half
    units are two unit cells in parallel, which keeps every ratio one of identical cells."""
    best = None
    for half_total in range(2 * MIN_UNITS, 2 * MAX_UNITS + 1):
        spans = best_spans(half_total)
        worst = max(abs(error) for error in rounding_db(half_total, spans))
        if best is None or worst < best[0] - 1e-9:
            best = (worst, half_total, spans)
    return best[1], best[2]


def segments(half_total, spans):
    """Half-unit lengths from refp through the upper taps 0 to 7 and the lower taps 7 to 0 to refn."""
    upper = [(half_total - span) // 2 for span in spans]
    depths = upper + [half_total - depth for depth in reversed(upper)]
    lengths = [later - earlier for earlier, later in zip([0] + depths, depths + [half_total])]
    if min(lengths) <= 0:
        raise SystemExit("two codes share a tap; the targets are too close for this string")
    return lengths


def main():
    half_total, spans = choose_string()
    lengths = segments(half_total, spans)
    cells = sum(length // 2 + 2 * (length % 2) for length in lengths)
    print(f"N = {half_total / 2:g} units ({cells} cells), {half_total / 2 * UNIT_OHMS / 1000:.2f} kohm")
    print("code  target    n_k    ratio     error dB")
    for code, (span, target, error) in enumerate(zip(spans, targets(), rounding_db(half_total, spans))):
        print(f"{code:>4}  {target:.5f}  {span / 2:>5g}  {span / half_total:.5f}  {error:+.4f}")
    names = [f"upper{code}" for code in range(8)] + [f"lower{code}" for code in reversed(range(8))] + ["refn"]
    print("segments from refp, in units (a half unit is two cells in parallel)")
    print("  ".join(f"{name} {length / 2:g}" for name, length in zip(names, lengths)))


if __name__ == "__main__":
    main()
