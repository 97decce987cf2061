import numpy as np
import pytest
import rawfile

from meas import loop, raw

# the loop benches' sweep: 1 Hz to 1 GHz, 20 points a decade
FREQUENCY = np.logspace(0, 9, 181)


def probe_plots(forward, source=50.0, load=2e3, where=loop.BREAKS["loop"][0]):
    """The two AC plots that a loop bench writes, for a loop whose driver gain is forward(s)."""
    s = 2j * np.pi * FREQUENCY
    h = forward(s) * (load + source) / load
    gate = 1 / (1 + h + source / load)
    voltage_run = {where.left: gate - 1, where.right: gate, where.probe: -gate / load}
    node = load / (1 + load * (1 + h) / source)
    current_run = {where.left: node, where.right: node, where.probe: node * (1 + h) / source}
    scale = FREQUENCY.astype(complex)
    return [("AC Analysis", "frequency", scale, voltage_run), ("AC Analysis", "frequency", scale, current_run)]


def integrator_and_pole(unity, pole, gain=1e5):
    """Unity-gain frequency and second pole; a DC gain of 1e5 puts the first pole 1e5 under unity."""
    return lambda s: gain / (1 + s * gain / (2 * np.pi * unity)) / (1 + s / (2 * np.pi * pole))


def test_integrator_with_pole_at_half_its_unity_gain(cases):
    # true margin 38.7 degrees, which a single-path break would have shown as 90
    path = rawfile.write(cases / "loop.raw", probe_plots(integrator_and_pole(2e6, 1e6)) * loop.POINTS["loop"])
    for pm, crossing in loop.measure(path):
        assert pm == pytest.approx(38.67, abs=0.3)
        assert crossing == pytest.approx(1.2496e6, rel=0.01)


def test_each_code_in_order(cases):
    poles = [4e6, 1e6, 20e6, 2.5e6, 8e6, 1.5e6, 40e6, 3e6, 5e6]
    plots = [plot for pole in poles for plot in probe_plots(integrator_and_pole(2e6, pole))]
    found = [pm for pm, _ in loop.measure(rawfile.write(cases / "loop.raw", plots))]
    expected = []
    for pole in poles:
        x = np.sqrt((-1 + np.sqrt(1 + 4 * (2e6 / pole) ** 2)) / 2)
        expected.append(90 - np.degrees(np.arctan(x)))
    assert found == pytest.approx(expected, abs=0.3)


def test_loop_under_unity_fails(cases):
    path = rawfile.write(cases / "loop.raw", probe_plots(lambda s: 0.5 / (1 + s / 1e6)) * loop.POINTS["loop"])
    with pytest.raises(raw.RawError, match="under 1"):
        loop.measure(path)


def test_missing_code_fails(cases, capsys):
    path = rawfile.write(cases / "loop.raw", probe_plots(integrator_and_pole(2e6, 4e6)) * (loop.POINTS["loop"] - 1))
    assert loop.main(["loop", str(path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


# bias loop, broken between ref and refg
def test_bias_loop_known_answer(cases):
    # unity gain at the pole: 51.83 degrees at 0.786 of the pole; T twice as large would read 38.7
    plots = probe_plots(integrator_and_pole(5e6, 5e6), where=loop.BREAKS["bias_loop"][0]) * 8
    for pm, crossing in loop.measure(rawfile.write(cases / "bias_loop.raw", plots), "bias_loop"):
        assert pm == pytest.approx(51.83, abs=0.3)
        assert crossing == pytest.approx(3.930e6, rel=0.01)


def test_bias_loop_reads_its_own_vectors(cases, capsys):
    path = rawfile.write(cases / "bias_loop.raw", probe_plots(integrator_and_pole(5e6, 5e6)) * 8)
    assert loop.main(["loop", "--bench", "bias_loop", str(path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_bias_loop_cut_short_fails(cases, capsys):
    path = rawfile.write(cases / "bias_loop.raw", probe_plots(integrator_and_pole(5e6, 5e6), where=loop.BREAKS["bias_loop"][0]) * 8)
    path.write_bytes(path.read_bytes()[:-1000])
    assert loop.main(["loop", "--bench", "bias_loop", str(path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


# a loop of the wrong sign: T = -800/((1 + s/10 kHz)(1 + s/p2)) read 214 to 269 degrees before
def wrong_sign(pole):
    return lambda s: -800 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * pole)))


@pytest.mark.parametrize("pole", [4e6, 1e9])
def test_wrong_sign_fails(cases, capsys, pole):
    path = rawfile.write(cases / "loop.raw", probe_plots(wrong_sign(pole)) * loop.POINTS["loop"])
    with pytest.raises(raw.RawError, match="negative feedback"):
        loop.measure(path)
    assert loop.main(["loop", str(path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("pole", [4e6, 1e9])
def test_right_sign_of_the_same_loop(cases, pole):
    path = rawfile.write(cases / "loop.raw", probe_plots(lambda s: -wrong_sign(pole)(s)) * loop.POINTS["loop"])
    frequency = np.logspace(6, 8, 200001)
    magnitude = 800 / np.abs((1 + 1j * frequency / 10e3) * (1 + 1j * frequency / pole))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 10e3) + np.arctan(crossing / pole))
    for pm, found in loop.measure(path):
        assert pm == pytest.approx(expected, abs=0.3)
        assert found == pytest.approx(crossing, rel=0.01)


def test_phase_past_a_whole_turn_fails():
    # five poles: the phase is at -440 degrees where |T| crosses 1, and wrapping alone would read 100
    s = 2j * np.pi * FREQUENCY
    gain = 1e8 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 20e3)) ** 4)
    with pytest.raises(raw.RawError, match="whole turn"):
        loop.margin(FREQUENCY, gain)


# spuatt_ref's two drivers, rp's loop then rn's at each code
def ref_loop_plots(rp_pole, rn_pole):
    rp, rn = loop.BREAKS["ref_loop"]
    return (probe_plots(integrator_and_pole(2e6, rp_pole), where=rp)
            + probe_plots(integrator_and_pole(2e6, rn_pole), where=rn))


def test_ref_loop_reads_both_drivers_in_order(cases):
    # 38.67 degrees with the pole at half the unity gain, 51.83 with it at the unity gain
    plots = [plot for _ in range(8) for plot in ref_loop_plots(1e6, 2e6)]
    found = [pm for pm, _ in loop.measure(rawfile.write(cases / "ref_loop.raw", plots), "ref_loop")]
    assert len(found) == 16
    assert found[0::2] == pytest.approx([38.67] * 8, abs=0.3)
    assert found[1::2] == pytest.approx([51.83] * 8, abs=0.3)


def test_ref_loop_drivers_swapped(cases):
    plots = [plot for _ in range(8) for plot in ref_loop_plots(2e6, 1e6)]
    found = [pm for pm, _ in loop.measure(rawfile.write(cases / "ref_loop.raw", plots), "ref_loop")]
    assert found[0::2] == pytest.approx([51.83] * 8, abs=0.3)
    assert found[1::2] == pytest.approx([38.67] * 8, abs=0.3)


def test_ref_loop_one_driver_missing_fails(cases, capsys):
    rp, _ = loop.BREAKS["ref_loop"]
    plots = [plot for _ in range(8) for plot in probe_plots(integrator_and_pole(2e6, 2e6), where=rp)]
    assert loop.main(["loop", "--bench", "ref_loop", str(rawfile.write(cases / "ref_loop.raw", plots))]) == 1
    assert "pm_deg" not in capsys.readouterr().out


# a resonance that lifts |T| over 1 again after its first fall
def resonant(s, quality=40, centre=20e6):
    w0 = 2 * np.pi * centre
    return 1e5 / (1 + s / (2 * np.pi * 10)) * w0**2 / (s**2 + s * w0 / quality + w0**2)


def test_second_crossing_sets_the_margin():
    # a fine grid, so that the resonance's 0.5 MHz width is well sampled
    frequency = np.logspace(0, 9, 9 * 2000 + 1)
    pm, crossing = loop.margin(frequency, resonant(2j * np.pi * frequency))

    # every crossing on a finer grid still: |T| rises through 1 near 19.5 MHz and falls near 20.4 MHz
    around = np.linspace(15e6, 25e6, 2000001)
    gain = resonant(2j * np.pi * around)
    found = np.flatnonzero(np.diff(np.sign(np.abs(gain) - 1)))
    margins = [180 - (-np.degrees(np.angle(gain[index]))) % 360 for index in found]
    assert len(found) == 2
    assert min(margins) == pytest.approx(-58.6, abs=0.1)
    assert pm == pytest.approx(min(margins), abs=0.3)
    assert crossing == pytest.approx(1.0e6, rel=0.01)


def test_second_crossing_on_the_bench_sweep(cases, capsys):
    path = rawfile.write(cases / "loop.raw", probe_plots(resonant) * loop.POINTS["loop"])
    assert loop.main(["loop", str(path)]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("pm_deg")]
    assert len(values) == loop.POINTS["loop"]
    assert max(values) < 0


# a sweep that starts above the loop's lowest poles cannot tell the loop's sign
def test_wrong_sign_past_three_poles_at_the_first_point_fails():
    # three poles at 300 Hz take -1e4 from 180 to -40 degrees at 1 kHz, and the loop read 98 degrees
    frequency = np.logspace(3, 9, 121)
    gain = -1e4 / (1 + 1j * frequency / 300) ** 3
    with pytest.raises(raw.RawError, match="lowest pole"):
        loop.margin(frequency, gain)


def test_wrong_sign_past_three_poles_from_one_hertz_fails():
    gain = -1e4 / (1 + 1j * FREQUENCY / 300) ** 3
    with pytest.raises(raw.RawError, match="negative feedback"):
        loop.margin(FREQUENCY, gain)


def test_wrong_sign_past_two_poles_at_the_first_point_fails():
    # two poles at 30 Hz leave 3.4 degrees at 1 kHz, which the phase alone takes for negative feedback
    frequency = np.logspace(3, 9, 121)
    gain = -1e5 / (1 + 1j * frequency / 30) ** 2
    with pytest.raises(raw.RawError, match="lowest pole"):
        loop.margin(frequency, gain)
