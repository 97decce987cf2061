import numpy as np
import pytest
import rawfile

from meas import bandwidth, raw

FREQUENCY = np.logspace(6, 10, 81)


def one_pole_plot(f3db, gain=0.5):
    response = gain / (1 + 1j * FREQUENCY / f3db)
    return ("AC Analysis", "frequency", FREQUENCY.astype(complex),
            {"v(outp)": response / 2, "v(outn)": -response / 2, "v(inp)": np.full(81, 0.5 + 0j), "v(inn)": np.full(81, -0.5 + 0j)})


def test_one_pole_each_code_in_order(cases):
    poles = [150e6, 420e6, 90e6, 600e6, 130e6, 2.2e9, 300e6, 110e6]
    path = rawfile.write(cases / "bandwidth.raw", [one_pole_plot(pole) for pole in poles])
    found = bandwidth.measure(path)
    # the 1 MHz reference sits a little below DC, so allow 0.5 %
    assert found == pytest.approx(poles, rel=5e-3)


def test_rising_response_has_no_corner(cases):
    rising = ("AC Analysis", "frequency", FREQUENCY.astype(complex),
              {"v(outp)": 1 + 1j * FREQUENCY / 1e8, "v(outn)": np.zeros(81, complex),
               "v(inp)": np.ones(81, complex), "v(inn)": np.zeros(81, complex)})
    path = rawfile.write(cases / "rising.raw", [rising] * 8)
    with pytest.raises(raw.RawError, match="never falls"):
        bandwidth.measure(path)


def test_missing_code_fails(cases, capsys):
    path = rawfile.write(cases / "seven.raw", [one_pole_plot(2e8)] * 7)
    assert bandwidth.main(["bandwidth", str(path)]) == 1
    assert "f3db_mhz" not in capsys.readouterr().out


def test_truncated_file_fails(cases, capsys):
    path = rawfile.write(cases / "whole.raw", [one_pole_plot(2e8)] * 8)
    path.write_bytes(path.read_bytes()[:-100])
    assert bandwidth.main(["bandwidth", str(path)]) == 1
    assert "f3db_mhz" not in capsys.readouterr().out
