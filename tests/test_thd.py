import numpy as np
import pytest
import rawfile

from meas import raw, spectrum, thd


def distorted(time, amplitudes, phase=0.3):
    return sum(amplitude * np.sin(2 * np.pi * 5e6 * order * time + phase * order)
               for order, amplitude in enumerate(amplitudes, start=1))


def uneven_time(end=1e-6):
    steps = np.random.default_rng(7).uniform(0.05e-9, 0.15e-9, int(end / 0.1e-9) + 2000)
    time = np.r_[0, np.cumsum(steps)]
    return np.r_[time[time < end], end]


def deck(folder, stop="1u"):
    """The run.sp beside a raw file, for its transient's stop time."""
    (folder / "run.sp").write_text(f"* thd\n.control\nforeach k 0 1\n  tran 0.1n {stop} 0 0.1n\nend\n.endc\n.end\n")


def test_known_distortion():
    time = uneven_time()
    signal = 0.3 + distorted(time, [0.1, 1e-3, 5e-4])
    expected = 10 * np.log10((1e-3**2 + 5e-4**2) / 0.1**2)
    assert spectrum.thd_dbc(time, signal, 5e6, 4, time[-1]) == pytest.approx(expected, abs=0.05)


def test_harmonic_twice_as_large_moves_six_db():
    time = uneven_time()
    small = spectrum.thd_dbc(time, distorted(time, [0.1, 1e-3]), 5e6, 4, time[-1])
    large = spectrum.thd_dbc(time, distorted(time, [0.1, 2e-3]), 5e6, 4, time[-1])
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_window_outside_waveform_fails():
    time = np.linspace(0, 0.5e-6, 5001)
    with pytest.raises(raw.RawError, match="outside"):
        spectrum.thd_dbc(time, distorted(time, [0.1]), 5e6, 4, time[-1])


def thd_plot(level, end=1e-6):
    time = uneven_time(end)
    out = distorted(time, [0.05, 0.05 * 10 ** (level / 20)])
    return ("Transient Analysis", "time", time, {"v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2})


def test_each_code_in_order(cases):
    levels = [-55, -62, -48, -70, -51, -66, -44, -58]
    path = rawfile.write(cases / "thd.raw", [thd_plot(level) for level in levels])
    deck(cases)
    assert thd.measure(path) == pytest.approx(levels, abs=0.05)


def test_truncated_file_fails(cases, capsys):
    path = rawfile.write(cases / "thd.raw", [thd_plot(-50)] * 8)
    deck(cases)
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) // 2])
    assert thd.main(["thd", str(path)]) == 1
    assert "thd_dbc" not in capsys.readouterr().out


def test_missing_code_fails(cases):
    path = rawfile.write(cases / "thd.raw", [thd_plot(-50)] * 7)
    deck(cases)
    with pytest.raises(raw.RawError, match="expected 8"):
        thd.measure(path)


# the window ends at the deck's stop time, which the transient must reach
def test_transient_longer_than_its_deck_fails(cases, capsys):
    path = rawfile.write(cases / "thd.raw", [thd_plot(-50, end=1.2e-6)] * 8)
    deck(cases)
    with pytest.raises(raw.RawError, match="stop"):
        thd.measure(path)
    assert thd.main(["thd", str(path)]) == 1
    assert "thd_dbc" not in capsys.readouterr().out


def test_one_code_cut_short_fails(cases):
    plots = [thd_plot(-50)] * 8
    plots[5] = thd_plot(-50, end=0.9e-6)
    path = rawfile.write(cases / "thd.raw", plots)
    deck(cases)
    with pytest.raises(raw.RawError, match="stop"):
        thd.measure(path)


@pytest.mark.parametrize("text", [None, "* thd\n.control\nop\n.endc\n", "* thd\ntran 0.1n {tstop}\n", "tran 0.1n 1u\ntran 0.1n 2u\n"])
def test_stop_time_unknown_fails(cases, text):
    path = rawfile.write(cases / "thd.raw", [thd_plot(-50)] * 8)
    if text is not None:
        (cases / "run.sp").write_text(text)
    with pytest.raises(raw.RawError, match="run.sp"):
        thd.measure(path)
