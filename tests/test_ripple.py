import numpy as np
import pytest
import rawfile

from meas import deck as run_deck, raw, ripple

RIPPLE_NAMES = ("fripple", "fripple2", "fripple3", "fripple4")
DECK_DEFAULTS = {"fripple": "1meg", "fripple2": "0", "fripple3": "0", "fripple4": "0", "vripple": "0"}


@pytest.fixture(autouse=True)
def no_sign_off(monkeypatch):
    for name in (*RIPPLE_NAMES, "vripple"):
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)


def uneven_time(end=3e-6):
    steps = np.random.default_rng(11).uniform(0.05e-9, 0.15e-9, int(end / 0.1e-9) + 2000)
    time = np.r_[0, np.cumsum(steps)]
    return np.r_[time[time < end], end]


def deck(folder, stop="3u", **settings):
    """The run.sp beside a raw file: the deck's own parameters, then the run's, as the sign-off
    appends them, and the transient of each code."""
    lines = ["* ripple"]
    lines += [f".param {name} = {value}" for name, value in DECK_DEFAULTS.items()]
    lines += [".control", "foreach point 0 4 31", f"  tran 0.1n {stop} 0 0.1n", "end", ".endc"]
    lines += [".param vdd=1.62"] + [f".param {name}={value}" for name, value in settings.items()] + [".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def environment(frequencies, vripple=0.01):
    """The sign-off's environment for a run at these ripple frequencies (0 for none)."""
    found = {f"SIGNOFF_{name.upper()}": repr(float(value)) for name, value in zip(RIPPLE_NAMES, frequencies)}
    return {**found, "SIGNOFF_VRIPPLE": repr(float(vripple))}


def output(time, frequencies, levels, tone=0.05):
    """Differential output: the tone, then spurs at f_ripple, 5 MHz - f_ripple and 5 MHz + f_ripple
    of each ripple frequency with the given levels in dBc (three a frequency), and a burst that
    dies out before the last 1 us."""
    signal = tone * np.sin(2 * np.pi * 5e6 * time + 0.4)
    phases = iter(np.linspace(0.1, 2.9, 3 * len(frequencies)))
    for index, fripple in enumerate(frequencies):
        spurs = [fripple, abs(5e6 - fripple), 5e6 + fripple]
        for frequency, level in zip(spurs, levels[3 * index : 3 * index + 3]):
            signal += tone * 10 ** (level / 20) * np.cos(2 * np.pi * frequency * time + next(phases))
    signal += 0.02 * np.exp(-time / 0.1e-6) * np.sin(2 * np.pi * 20e6 * time)
    return signal


def ripple_plot(frequencies, levels, supply=None, vripple=0.01, end=3e-6):
    """One code's plot; the sines on vdd are at supply (the ripple frequencies unless given)."""
    time = uneven_time(end)
    out = output(time, frequencies, levels)
    vdd = 1.62 + sum(vripple * np.sin(2 * np.pi * frequency * time) for frequency in (frequencies if supply is None else supply))
    return ("Transient Analysis", "time", time, {"v(outp)": 0.8 + out / 2, "v(outn)": 0.8 - out / 2, "v(vdd)": vdd})


# one spur level per code, the largest at f_ripple, below or above the tone in turn
LEVELS = [(-62, -70, -75), (-75, -55, -70), (-80, -72, -48), (-66, -66.5, -90),
          (-90, -85, -64), (-58, -90, -90), (-70, -51, -80), (-77, -79, -68), (-61, -82, -73)]


@pytest.mark.parametrize("fripple", [1e6, 12e6, 47e6, 148e6])
@pytest.mark.parametrize("order", [1, -1])
def test_known_spurs_each_code(cases, fripple, order):
    levels = LEVELS[::order][: ripple.CODES]
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([fripple], level) for level in levels])
    deck(cases)
    found = ripple.measure(path, environment([fripple, 0, 0, 0]))
    assert found == pytest.approx([max(level) for level in levels], abs=0.05)


def test_four_frequencies_at_once(cases):
    # twelve spurs a code: the largest moves from one frequency to another from code to code
    frequencies = [1e6, 12e6, 47e6, 148e6]
    rng = np.random.default_rng(5)
    levels = [rng.uniform(-95, -70, 12) for _ in range(ripple.CODES)]
    for code, level in enumerate(levels):
        level[(5 * code) % 12] = -55 - code
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(frequencies, level) for level in levels])
    deck(cases, fripple="1000000.0", fripple2="12000000.0", fripple3="47000000.0", fripple4="148000000.0", vripple="0.01")
    found = ripple.measure(path, {})
    assert found == pytest.approx([-55 - code for code in range(ripple.CODES)], abs=0.05)


def test_spur_twice_as_large_moves_six_db():
    time = uneven_time()
    small = ripple.spur_dbc(time, output(time, [12e6], (-80, -66, -90)), [12e6])
    large = ripple.spur_dbc(time, output(time, [12e6], (-80, -66 + 6.0206, -90)), [12e6])
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_no_ripple_prints_a_floor(cases, capsys, monkeypatch):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], (-400, -400, -400), vripple=0)] * ripple.CODES)
    deck(cases)
    for name, value in environment([12e6, 0, 0, 0], vripple=0).items():
        monkeypatch.setenv(name, value)
    assert ripple.main(["ripple", str(path)]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("spur_dbc = ")]
    assert len(values) == ripple.CODES
    assert max(values) < -120


# where the ripple's settings come from
def test_fripple_from_the_run_deck(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([47e6], LEVELS[0])] * ripple.CODES)
    deck(cases, fripple="47meg", vripple="0.01")
    assert ripple.measure(path, {}) == pytest.approx([-62] * ripple.CODES, abs=0.05)


def test_fripple_in_the_environment_wins(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([1e6], LEVELS[2])] * ripple.CODES)
    deck(cases, fripple="47meg", vripple="0.01")
    assert ripple.measure(path, {"SIGNOFF_FRIPPLE": "1e6"}) == pytest.approx([-48] * ripple.CODES, abs=0.05)


@pytest.mark.parametrize("text", [None, "* no fripple\n.param vripple=0.01\ntran 0.1n 3u\n",
                                  ".param fripple={2*fclock}\ntran 0.1n 3u\n"])
def test_fripple_unknown_fails(cases, capsys, text):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0])] * ripple.CODES)
    if text is not None:
        (cases / "run.sp").write_text(text)
    assert ripple.main(["ripple", str(path)]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def test_fripple_garbled_in_the_environment_fails(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0])] * ripple.CODES)
    deck(cases)
    with pytest.raises(raw.RawError, match="SIGNOFF_FRIPPLE"):
        ripple.measure(path, {**environment([12e6, 0, 0, 0]), "SIGNOFF_FRIPPLE": "twelve"})


@pytest.mark.parametrize("text, value", [("12000000.0", 12e6), ("12meg", 12e6), ("47MEG", 47e6), ("1e6", 1e6), ("0.5k", 500.0)])
def test_spice_numbers(text, value):
    assert run_deck.spice_number(text) == pytest.approx(value)


# the ripple on vdd must be the one the settings ask for
def test_no_ripple_on_vdd_fails(cases, capsys, monkeypatch):
    # vdd stays flat while the settings ask for 10 mV: the spurs read a floor and looked met
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], (-400, -400, -400), vripple=0)] * ripple.CODES)
    deck(cases)
    with pytest.raises(raw.RawError, match="vdd"):
        ripple.measure(path, environment([12e6, 0, 0, 0]))
    for name, value in environment([12e6, 0, 0, 0]).items():
        monkeypatch.setenv(name, value)
    assert ripple.main(["ripple", str(path)]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def test_ripple_at_another_frequency_fails(cases):
    # the sine on vdd is at 12 MHz while fripple reads 47 MHz, so the spurs searched for are not there
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[1], supply=[47e6])] * ripple.CODES)
    deck(cases)
    with pytest.raises(raw.RawError, match="vdd"):
        ripple.measure(path, environment([12e6, 0, 0, 0]))


def test_one_of_four_sines_missing_fails(cases):
    frequencies = [1e6, 12e6, 47e6, 148e6]
    path = rawfile.write(cases / "ripple.raw", [ripple_plot(frequencies, [-80] * 12, supply=frequencies[:3])] * ripple.CODES)
    deck(cases)
    with pytest.raises(raw.RawError, match="148"):
        ripple.measure(path, environment(frequencies))


@pytest.mark.parametrize("vripple, found", [(0.01, 0.012), (0.01, 0.0085), (0, 0.01)])
def test_ripple_of_another_size_fails(cases, vripple, found):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0], vripple=found)] * ripple.CODES)
    deck(cases)
    with pytest.raises(raw.RawError, match="vdd"):
        ripple.measure(path, environment([12e6, 0, 0, 0], vripple=vripple))


def test_ripple_within_ten_percent_passes(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0], vripple=0.0095)] * ripple.CODES)
    deck(cases)
    assert ripple.measure(path, environment([12e6, 0, 0, 0])) == pytest.approx([-62] * ripple.CODES, abs=0.05)


# damaged files, windows and stop times
def test_truncated_file_fails(cases, capsys, monkeypatch):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0])] * ripple.CODES)
    deck(cases)
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) * 2 // 3])
    for name, value in environment([12e6, 0, 0, 0]).items():
        monkeypatch.setenv(name, value)
    assert ripple.main(["ripple", str(path)]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def test_missing_code_fails(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0])] * (ripple.CODES - 1))
    deck(cases)
    with pytest.raises(raw.RawError, match=f"expected {ripple.CODES}"):
        ripple.measure(path, environment([12e6, 0, 0, 0]))


def test_transient_shorter_than_the_window_fails(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0], end=0.8e-6)] * ripple.CODES)
    deck(cases, stop="0.8u")
    with pytest.raises(raw.RawError, match="outside"):
        ripple.measure(path, environment([12e6, 0, 0, 0]))


def test_transient_longer_than_its_deck_fails(cases):
    # run by hand on a raw file of a longer run, the window would have ended at 3.2 us
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0], end=3.2e-6)] * ripple.CODES)
    deck(cases)
    with pytest.raises(raw.RawError, match="stop"):
        ripple.measure(path, environment([12e6, 0, 0, 0]))


def test_no_transient_in_the_deck_fails(cases):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([12e6], LEVELS[0])] * ripple.CODES)
    (cases / "run.sp").write_text("* ripple\n.param fripple=12meg\n.param vripple=0.01\n.end\n")
    with pytest.raises(raw.RawError, match="run.sp"):
        ripple.measure(path, environment([12e6, 0, 0, 0]))


@pytest.mark.parametrize("fripple", [12.5e6, 1.3e6])
def test_no_whole_periods_fails(cases, fripple):
    path = rawfile.write(cases / "ripple.raw", [ripple_plot([fripple], LEVELS[0])] * ripple.CODES)
    deck(cases)
    with pytest.raises(raw.RawError, match="whole number of periods"):
        ripple.measure(path, environment([fripple, 0, 0, 0]))


@pytest.mark.parametrize("fripple", [5e6, 10e6, 15e6, 150e6])
def test_spur_on_the_tone_or_a_harmonic_fails(fripple):
    time = uneven_time()
    with pytest.raises(raw.RawError, match="harmonics"):
        ripple.spur_dbc(time, output(time, [12e6], (-70, -70, -70)), [fripple])
