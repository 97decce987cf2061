import numpy as np
import pytest
import rawfile
from waveforms import VDD, code_pins

from meas import function, raw

DEVIATION_DB = [0.12, -0.30, 0.05, -0.61, 0.27, -0.08, 0.44, -0.19]


def function_plot(codes=range(8), deviation=DEVIATION_DB):
    codes = list(codes)
    edges = [0.0] + [6e-6 + 2.5e-6 * (index - 1) for index in range(1, len(codes))]
    time = np.arange(0, edges[-1] + 2.5e-6, 0.5e-9)
    into = 0.05 * np.sin(2 * np.pi * 5e6 * time)
    gain = np.zeros(len(time))
    for code, edge in zip(codes, edges):
        gain[time >= edge] = 10 ** ((-(4 + code) + deviation[code]) / 20)
    supply = np.minimum(time / 1e-6, 1) * VDD
    vectors = {"v(outp)": 1.1 + gain * into / 2, "v(outn)": 1.1 - gain * into / 2,
               "v(inp)": 0.3 + into / 2, "v(inn)": 0.3 - into / 2, **code_pins(codes, edges, time), "v(vdd)": supply}
    return ("Transient Analysis", "time", time, vectors)


def test_known_gain_errors(cases):
    path = rawfile.write(cases / "function.raw", [function_plot()])
    found = function.measure(path)
    assert [code for code, _, _ in found] == list(range(8))
    assert [error for _, _, error in found] == pytest.approx(np.abs(DEVIATION_DB), abs=1e-3)
    assert found[3][1] == pytest.approx(-7 - 0.61, abs=1e-3)


def test_missing_code_fails(cases, capsys):
    path = rawfile.write(cases / "function.raw", [function_plot(codes=[0, 1, 2, 3, 4, 5, 7])])
    assert function.main(["function", str(path)]) == 1
    assert "gain_error_db" not in capsys.readouterr().out


def test_garbled_file_fails(cases):
    path = rawfile.write(cases / "function.raw", [function_plot()])
    blob = bytearray(path.read_bytes())
    blob[20:40] = b"\x00" * 20
    path.write_bytes(bytes(blob))
    with pytest.raises(raw.RawError):
        function.measure(path)
