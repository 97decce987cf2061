import numpy as np
import pytest
import rawfile

from meas import raw, spectrum, thd


def distorted(time, amplitudes, phase=0.3):
    return sum(amplitude * np.sin(2 * np.pi * 5e6 * order * time + phase * order)
               for order, amplitude in enumerate(amplitudes, start=1))


def uneven_time():
    steps = np.random.default_rng(7).uniform(0.05e-9, 0.15e-9, 12000)
    time = np.r_[0, np.cumsum(steps)]
    return time[time <= 1e-6]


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


def thd_plot(level):
    time = uneven_time()
    out = distorted(time, [0.05, 0.05 * 10 ** (level / 20)])
    return ("Transient Analysis", "time", time, {"v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2})


def test_each_code_in_order(cases):
    levels = [-55, -62, -48, -70, -51, -66, -44, -58]
    path = rawfile.write(cases / "thd.raw", [thd_plot(level) for level in levels])
    assert thd.measure(path) == pytest.approx(levels, abs=0.05)


def test_truncated_file_fails(cases, capsys):
    path = rawfile.write(cases / "thd.raw", [thd_plot(-50)] * 8)
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) // 2])
    assert thd.main(["thd", str(path)]) == 1
    assert "thd_dbc" not in capsys.readouterr().out


def test_missing_code_fails(cases):
    path = rawfile.write(cases / "thd.raw", [thd_plot(-50)] * 7)
    with pytest.raises(raw.RawError, match="expected 8"):
        thd.measure(path)
