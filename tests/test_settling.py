import numpy as np
import pytest
import rawfile
from waveforms import FINE, VDD, code_pins

from meas import raw, settling

# the bench's order: coarse codes up, the top coarse step with the fine bits high, coarse codes down
CODES = [4 * k for k in range(8)] + [31, 27, 31, 28] + [4 * k for k in range(6, -1, -1)]
SEGMENT = 3e-6


def target(code):
    return 10 ** (-(4 + code / 4) / 20)


def worst_into(codes, error_of):
    """The largest error_of(previous, code) of the steps into each of settling.CODES."""
    worst = {}
    for previous, code in zip(codes, codes[1:]):
        worst[code] = max(worst.get(code, 0.0), error_of(previous, code))
    return [worst[code] for code in settling.CODES]


def deck(folder, stop="57u"):
    """The run.sp beside a raw file, for its transient's stop time."""
    (folder / "run.sp").write_text(f"* settling\n.control\ntran 5n {stop} 0 10n\n.endc\n.end\n")


def settling_plot(tau_up, tau_down, codes=CODES):
    time = np.r_[np.arange(0, SEGMENT * len(codes), 5e-9), SEGMENT * len(codes)]
    edges = [index * SEGMENT for index in range(len(codes))]
    gain = np.full(len(time), target(codes[0]))
    for index in range(1, len(codes)):
        start, before, after = edges[index], target(codes[index - 1]), target(codes[index])
        tau = tau_up if codes[index] > codes[index - 1] else tau_down
        inside = time >= start
        gain[inside] = after + (before - after) * np.exp(-(time[inside] - start) / tau)
    vectors = {"v(outp)": 0.6 + 0.05 * gain, "v(outn)": 0.6 - 0.05 * gain,
               "v(inp)": np.full(len(time), 0.35), "v(inn)": np.full(len(time), 0.25),
               **code_pins(codes, edges, time, FINE), "v(vdd)": np.full(len(time), VDD)}
    return ("Transient Analysis", "time", time, vectors)


def expected(code, previous, tau):
    return abs(20 * np.log10(1 + (target(previous) / target(code) - 1) * np.exp(-1e-6 / tau)))


@pytest.mark.parametrize("tau_up, tau_down", [(0.3e-6, 0.15e-6), (0.15e-6, 0.3e-6)])
def test_known_exponential_both_directions(cases, tau_up, tau_down):
    path = rawfile.write(cases / "settling.raw", [settling_plot(tau_up, tau_down)])
    deck(cases)
    found = settling.measure(path)
    wanted = worst_into(CODES, lambda previous, code: expected(code, previous, tau_up if code > previous else tau_down))
    assert found == pytest.approx(wanted, rel=0.02)


def test_worst_of_unequal_steps_either_order():
    first = [(0, 4, 0.05), (8, 4, 0.2)] + [(code - 4, code, 0.01) for code in settling.CODES if code != 4]
    assert settling.worst_by_code(first)[1] == 0.2
    assert settling.worst_by_code(list(reversed(first)))[1] == 0.2


def test_code_never_reached_fails(cases):
    coarse_only = [4 * k for k in range(8)] + [4 * k for k in range(6, -1, -1)]
    path = rawfile.write(cases / "settling.raw", [settling_plot(0.2e-6, 0.2e-6, codes=coarse_only)])
    deck(cases, "45u")
    with pytest.raises(raw.RawError, match="no step into code 27, 31"):
        settling.measure(path)


def test_truncated_file_fails(cases, capsys):
    path = rawfile.write(cases / "settling.raw", [settling_plot(0.2e-6, 0.2e-6)])
    deck(cases)
    path.write_bytes(path.read_bytes()[:-8])
    assert settling.main(["settling", str(path)]) == 1
    assert "error_db" not in capsys.readouterr().out


# tails that a reading at 1 us alone, against the value at 3 us, took for settled
def tail_plot(error, codes=CODES):
    """Each step's gain is final * (1 + (before / final - 1) * error(t)), t from the step.

    The point at each edge keeps the tail before it, so that a segment's last point is not its
    final value."""
    time = np.r_[np.arange(0, SEGMENT * len(codes), 2e-9), SEGMENT * len(codes)]
    edges = [index * SEGMENT for index in range(len(codes))]
    gain = np.full(len(time), target(codes[0]))
    for index in range(1, len(codes)):
        start, before, after = edges[index], target(codes[index - 1]), target(codes[index])
        inside = time > start + 1e-12
        gain[inside] = after * (1 + (before / after - 1) * error(time[inside] - start))
    vectors = {"v(outp)": 0.6 + 0.05 * gain, "v(outn)": 0.6 - 0.05 * gain,
               "v(inp)": np.full(len(time), 0.35), "v(inn)": np.full(len(time), 0.25),
               **code_pins(codes, edges, time, FINE), "v(vdd)": np.full(len(time), VDD)}
    return ("Transient Analysis", "time", time, vectors)


def ringing(t):
    return np.exp(-t / 0.5e-6) * np.cos(2 * np.pi * 2.25e6 * t)


def worst_after(error, previous, code, final=None):
    """|gain / final| in dB, largest from 1 us to the end of the segment, on a fine grid, against
    the segment's last value or, with final=1, against the true final gain."""
    t = np.linspace(1e-6, SEGMENT, 200001)
    ratio = 1 + (target(previous) / target(code) - 1) * error(t)
    return np.max(np.abs(20 * np.log10(ratio / (ratio[-1] if final is None else final))))


def test_ringing_tail_read_at_its_worst(cases):
    # 2.25 MHz puts a zero of the ringing exactly 1 us after the step, so one reading there sees little
    deck(cases)
    found = settling.measure(rawfile.write(cases / "settling.raw", [tail_plot(ringing)]))
    wanted = worst_into(CODES, lambda previous, code: worst_after(ringing, previous, code))
    assert found == pytest.approx(wanted, rel=0.02)
    assert found[1] == pytest.approx(0.117, abs=0.003)


def test_slow_tail_still_moving_fails(cases, capsys):
    def slow(t):
        return 0.85 * np.exp(-t / 0.1e-6) + 0.15 * np.exp(-t / 10e-6)

    path = rawfile.write(cases / "settling.raw", [tail_plot(slow)])
    deck(cases)
    with pytest.raises(raw.RawError, match="still moving"):
        settling.measure(path)
    assert settling.main(["settling", str(path)]) == 1
    assert "error_db" not in capsys.readouterr().out


# a ring still alive at the end of each segment
def late_ring(t):
    # 0.0113 of the step at 3 us, on a crest there and at 1 us; 4 MHz makes two whole periods in the last 0.5 us
    return 0.227 * np.exp(-t / 1e-6) * np.cos(2 * np.pi * 4e6 * t)


def test_ring_at_the_end_judged_against_its_mean(cases):
    # the last point sits on a crest, 0.012 dB above the final gain for a 1 dB step
    deck(cases)
    found = settling.measure(rawfile.write(cases / "settling.raw", [tail_plot(late_ring)]))
    wanted = worst_into(CODES, lambda previous, code: worst_after(late_ring, previous, code, final=1))
    assert found == pytest.approx(wanted, abs=0.0005)
    assert found[1] == pytest.approx(0.088, abs=0.0005)


# the transient must end where its deck says
def test_transient_cut_short_fails(cases, capsys):
    path = rawfile.write(cases / "settling.raw", [settling_plot(0.2e-6, 0.2e-6)])
    deck(cases, "60u")
    with pytest.raises(raw.RawError, match="stop"):
        settling.measure(path)
    assert settling.main(["settling", str(path)]) == 1
    assert "error_db" not in capsys.readouterr().out


def test_no_deck_beside_the_raw_file_fails(cases):
    path = rawfile.write(cases / "settling.raw", [settling_plot(0.2e-6, 0.2e-6)])
    with pytest.raises(raw.RawError, match="run.sp"):
        settling.measure(path)
