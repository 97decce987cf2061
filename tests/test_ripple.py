import numpy as np
import pytest
import rawfile

from meas import raw, ripple


@pytest.fixture(autouse=True)
def no_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FRIPPLE", raising=False)


def uneven_time(end=3e-6):
    steps = np.random.default_rng(11).uniform(0.05e-9, 0.15e-9, int(end / 0.1e-9) + 2000)
    time = np.r_[0, np.cumsum(steps)]
    return np.r_[time[time < end], end]


def output(time, fripple, levels, tone=0.05):
    """Differential output: the tone, then spurs at f_ripple, 5 MHz - f_ripple and 5 MHz + f_ripple
    with the given levels in dBc, and a burst that dies out before the last 1 us."""
    spurs = [fripple, abs(5e6 - fripple), 5e6 + fripple]
    signal = tone * np.sin(2 * np.pi * 5e6 * time + 0.4)
    for frequency, level, phase in zip(spurs, levels, (0.1, 1.3, 2.2)):
        signal += tone * 10 ** (level / 20) * np.cos(2 * np.pi * frequency * time + phase)
    signal += 0.02 * np.exp(-time / 0.1e-6) * np.sin(2 * np.pi * 20e6 * time)
    return signal


def ripple_plot(fripple, levels, end=3e-6):
    time = uneven_time(end)
    out = output(time, fripple, levels)
    return ("Transient Analysis", "time", time, {"v(outp)": 0.8 + out / 2, "v(outn)": 0.8 - out / 2})


# one spur level per code, the largest at f_ripple, below or above the tone in turn
LEVELS = [(-62, -70, -75), (-75, -55, -70), (-80, -72, -48), (-66, -66.5, -90),
          (-90, -85, -64), (-58, -90, -90), (-70, -51, -80), (-77, -79, -68)]


@pytest.mark.parametrize("fripple", [1e6, 12e6, 47e6])
@pytest.mark.parametrize("order", [1, -1])
def test_known_spurs_each_code(cases, fripple, order):
    levels = LEVELS[::order]
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(fripple, level) for level in levels])
    found = ripple.measure(path, {"SIGNOFF_FRIPPLE": str(fripple)})
    assert found == pytest.approx([max(level) for level in levels], abs=0.05)


def test_spur_twice_as_large_moves_six_db():
    time = uneven_time()
    small = ripple.spur_dbc(time, output(time, 12e6, (-80, -66, -90)), 12e6)
    large = ripple.spur_dbc(time, output(time, 12e6, (-80, -66 + 6.0206, -90)), 12e6)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_no_ripple_prints_a_floor(cases, capsys, monkeypatch):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(12e6, (-400, -400, -400))] * 8)
    monkeypatch.setenv("SIGNOFF_FRIPPLE", "12000000.0")
    assert ripple.main(["ripple", str(path)]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("spur_dbc = ")]
    assert len(values) == 8
    assert max(values) < -120


# where fripple comes from
def test_fripple_from_the_run_deck(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(47e6, LEVELS[0])] * 8)
    (cases / "run.sp").write_text("* ripple\n.param fripple = 1meg\n.param vripple = 0\n.param vdd=1.62\n"
                                  ".param fripple=47meg\n.param vripple=0.01\n.end\n")
    assert ripple.measure(path, {}) == pytest.approx([-62] * 8, abs=0.05)


def test_fripple_in_the_environment_wins(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(1e6, LEVELS[2])] * 8)
    (cases / "run.sp").write_text(".param fripple=47meg\n")
    assert ripple.measure(path, {"SIGNOFF_FRIPPLE": "1e6"}) == pytest.approx([-48] * 8, abs=0.05)


@pytest.mark.parametrize("deck", [None, "* no fripple\n.param vripple=0.01\n", ".param fripple={2*fclock}\n"])
def test_fripple_unknown_fails(cases, capsys, deck):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(12e6, LEVELS[0])] * 8)
    if deck is not None:
        (cases / "run.sp").write_text(deck)
    assert ripple.main(["ripple", str(path)]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def test_fripple_garbled_in_the_environment_fails(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(12e6, LEVELS[0])] * 8)
    with pytest.raises(raw.RawError, match="SIGNOFF_FRIPPLE"):
        ripple.measure(path, {"SIGNOFF_FRIPPLE": "twelve"})


@pytest.mark.parametrize("text, value", [("12000000.0", 12e6), ("12meg", 12e6), ("47MEG", 47e6), ("1e6", 1e6), ("0.5k", 500.0)])
def test_spice_numbers(text, value):
    assert ripple.spice_number(text) == pytest.approx(value)


# damaged files and windows
def test_truncated_file_fails(cases, capsys, monkeypatch):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(12e6, LEVELS[0])] * 8)
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) * 2 // 3])
    monkeypatch.setenv("SIGNOFF_FRIPPLE", "12e6")
    assert ripple.main(["ripple", str(path)]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def test_missing_code_fails(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(12e6, LEVELS[0])] * 7)
    with pytest.raises(raw.RawError, match="expected 8"):
        ripple.measure(path, {"SIGNOFF_FRIPPLE": "12e6"})


def test_transient_shorter_than_the_window_fails(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(12e6, LEVELS[0], end=0.8e-6)] * 8)
    with pytest.raises(raw.RawError, match="outside"):
        ripple.measure(path, {"SIGNOFF_FRIPPLE": "12e6"})


@pytest.mark.parametrize("fripple", [12.5e6, 1.3e6])
def test_no_whole_periods_fails(cases, fripple):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(fripple, LEVELS[0])] * 8)
    with pytest.raises(raw.RawError, match="whole number of periods"):
        ripple.measure(path, {"SIGNOFF_FRIPPLE": str(fripple)})


@pytest.mark.parametrize("fripple", [5e6, 10e6, 15e6])
def test_spur_on_the_tone_or_a_harmonic_fails(fripple):
    time = uneven_time()
    with pytest.raises(raw.RawError, match="harmonics"):
        ripple.spur_dbc(time, output(time, 12e6, (-70, -70, -70)), fripple)
