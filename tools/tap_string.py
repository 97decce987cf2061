"""Tap string of spuatt_taps: prints the string, the tap positions for xschem/spuatt_taps.sch and the
rounding at every code and every fine step. The numbers go into the schematic by hand."""

import math

# Follower gain from bench sf_ac at tt, 27 C. The level correction centres each code's gain error
# between its highest and lowest over bench gain (schematic, no mismatch) at tt, ss, ff and fs, each
# at -40 and 125 C, run with the previous string, less that string's rounding.
FOLLOWER_GAIN = 0.9756
LEVEL_CORRECTION = [1.0548, 1.0455, 1.0371, 1.0286, 1.0215, 1.0148, 1.0100, 1.0056]

# The ninth tap pair (-12 dB) is only the far end of code 7's sub-strings. Its correction carries
# the last step on, shrunk as the steps shrink from code 5 on.
LEVEL_CORRECTION_END = LEVEL_CORRECTION[7] - 0.0040

UNIT_OHMS = 128  # res_high_po 5.73/1 at tt, 27 C, the arms' unit

# A sub-string of four res_high_po 1.41/48 sits across each neighbouring pair of taps on each side.
# Its piece is 86.6 units at tt, 27 C (82.3 at -40 C), and the design holds for 15 % either way.
PIECE_UNITS = 86.6
PIECE_SPREAD = 0.15

COARSE = 9
CODES = 32
STEP_DB = 0.25

# whole units, around twice the 8-code string, so that rounding stays near 0.03 dB at code 31
MIN_UNITS, MAX_UNITS = 230, 300


def correction(position):
    """Level correction at a coarse position k + f/4, linear between the coarse codes."""
    table = LEVEL_CORRECTION + [LEVEL_CORRECTION_END]
    coarse = min(int(position), COARSE - 2)
    return table[coarse] + (position - coarse) * (table[coarse + 1] - table[coarse])


def target(code):
    position = code / 4
    return 10 ** (-(4 + position) / 20) / (FOLLOWER_GAIN * correction(position))


def ratios(total, upper, lower, piece):
    """Tap-pair ratio at every code, with each sub-string loading the segment that it spans.

    upper and lower are the coarse taps' depths in units from refp and from refn."""
    depths = [0] + upper + [total - depth for depth in reversed(lower)] + [total]
    lengths = [later - earlier for earlier, later in zip(depths, depths[1:])]
    if min(lengths) <= 0:
        return None

    # segments 1 to 8 and 10 to 17 carry a sub-string of four pieces
    spanned = set(range(1, COARSE)) | set(range(COARSE + 1, 2 * COARSE))
    loaded = [length * 4 * piece / (length + 4 * piece) if index in spanned else length
              for index, length in enumerate(lengths)]
    drop = [0.0]
    for resistance in loaded:
        drop.append(drop[-1] + resistance)
    volts = [1 - part / drop[-1] for part in drop]
    upper_taps = volts[1:COARSE + 1]
    lower_taps = list(reversed(volts[COARSE + 1:2 * COARSE + 1]))

    result = []
    for code in range(CODES):
        coarse, fine = divmod(code, 4)
        high = upper_taps[coarse] + fine / 4 * (upper_taps[coarse + 1] - upper_taps[coarse])
        low = lower_taps[coarse] + fine / 4 * (lower_taps[coarse + 1] - lower_taps[coarse])
        result.append(high - low)
    return result


def errors_db(result):
    return [20 * math.log10(ratio / target(code)) for code, ratio in enumerate(result)]


def step_errors_db(result):
    return [20 * math.log10(result[code + 1] / result[code]) + STEP_DB for code in range(CODES - 1)]


def worst(total, upper, lower):
    """Largest code error, or half the largest step error, over the piece's spread."""
    if any(abs(high - low) > 1 for high, low in zip(upper, lower)):
        return math.inf
    figure = 0.0
    for piece in (PIECE_UNITS * (1 - PIECE_SPREAD), PIECE_UNITS, PIECE_UNITS * (1 + PIECE_SPREAD)):
        result = ratios(total, upper, lower, piece)
        if result is None:
            return math.inf
        figure = max(figure, max(map(abs, errors_db(result))), max(map(abs, step_errors_db(result))) / 2)
    return figure


def place(total):
    """Coarse taps for one string length: start from the unloaded spans, split each pair as evenly
    as whole units allow, then move single taps while the worst figure falls."""
    upper, lower = [], []
    for coarse in range(COARSE):
        outside = round(total * (1 - target(4 * coarse)))
        upper.append(outside // 2)
        lower.append(outside - outside // 2)

    best = worst(total, upper, lower)
    moves = [(1, 0), (-1, 0), (0, 1), (0, -1), (1, -1), (-1, 1), (1, 1), (-1, -1)]
    improved = True
    while improved:
        improved = False
        for coarse in range(COARSE):
            for high, low in moves:
                upper[coarse] += high
                lower[coarse] += low
                figure = worst(total, upper, lower)
                if figure < best - 1e-9:
                    best, improved = figure, True
                else:
                    upper[coarse] -= high
                    lower[coarse] -= low
    return best, upper, lower


def main():
    candidates = [(place(total), total) for total in range(MIN_UNITS, MAX_UNITS + 1)]
    (figure, upper, lower), total = min(candidates)
    result = ratios(total, upper, lower, PIECE_UNITS)
    errors = errors_db(result)
    steps = step_errors_db(result)

    print(f"N = {total} units, {total * UNIT_OHMS / 1000:.1f} kohm; sub-string pieces {PIECE_UNITS} units")
    print("code  k.f   target    ratio    error dB  step to next dB")
    for code in range(CODES):
        step = f"{steps[code]:+.4f}" if code < CODES - 1 else ""
        print(f"{code:>4}  {code // 4}.{code % 4}  {target(code):.5f}  {result[code]:.5f}  {errors[code]:+.4f}   {step}")
    print(f"worst code {max(map(abs, errors)):.4f} dB, worst step {max(map(abs, steps)):.4f} dB")
    for scale in (1 - PIECE_SPREAD, 1 + PIECE_SPREAD):
        spread = ratios(total, upper, lower, PIECE_UNITS * scale)
        print(f"pieces at {scale:.2f} times: worst code {max(map(abs, errors_db(spread))):.4f} dB, "
              f"worst step {max(map(abs, step_errors_db(spread))):.4f} dB")

    print("string nodes s[0] (refp) to s[N] (refn); coarse taps")
    print("upper  " + "  ".join(f"{coarse}:s[{depth}]" for coarse, depth in enumerate(upper)))
    print("lower  " + "  ".join(f"{coarse}:s[{total - depth}]" for coarse, depth in enumerate(lower)))


if __name__ == "__main__":
    main()
