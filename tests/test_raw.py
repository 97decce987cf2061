import shutil
import subprocess

import numpy as np
import pytest
import rawfile

from meas import raw

RC_DECK = """rc one-pole case
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1n
.control
set filetype={kind}
ac dec 10 1e3 1e8
write {path} v(out)
.endc
.end
"""


def ngspice_case(folder, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = folder / f"rc_{kind}.raw"
    deck = folder / f"rc_{kind}.sp"
    deck.write_text(RC_DECK.format(kind=kind, path=path))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=folder)
    return path


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_one_pole(cases, kind):
    plot = raw.read(ngspice_case(cases, kind))[0]
    frequency = plot.scale.real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert plot.complex
    assert np.allclose(plot["v(out)"], expected, rtol=1e-6)


def test_appended_plots_keep_their_order(cases):
    time = np.linspace(0, 1, 11)
    path = rawfile.write(cases / "two.raw", [("Transient Analysis", "time", time, {"v(a)": time}),
                                             ("Transient Analysis", "time", time, {"v(a)": 2 * time})])
    first, second = raw.read(path)
    assert second["v(a)"][-1] == pytest.approx(2.0)
    assert first["v(a)"][-1] == pytest.approx(1.0)


def test_truncated_binary_fails(cases):
    time = np.linspace(0, 1, 101)
    path = rawfile.write(cases / "whole.raw", [("Transient Analysis", "time", time, {"v(a)": time})])
    cut = cases / "cut.raw"
    cut.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut)


def test_garbled_header_fails(cases):
    path = cases / "garbled.raw"
    path.write_bytes(b"Title: x\nPlotname: AC Analysis\nFlags complex\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_ascii_value_fails(cases):
    path = ngspice_case(cases, "ascii")
    text = path.read_text().replace("e+03,", "x+03,", 1)
    path.write_text(text)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file_fails(cases):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(cases / "absent.raw")


def test_one_code_short_fails(cases):
    time = np.linspace(0, 1, 11)
    plots = [("Transient Analysis", "time", time, {"v(a)": time})] * 7
    with pytest.raises(raw.RawError, match="expected 8"):
        raw.expect(raw.read(rawfile.write(cases / "seven.raw", plots)), 8, "transient")


# abscissa and node voltages
def flip(path, value, occurrence, byte, mask):
    """Flips bits of one byte of the occurrence-th stored copy of value, as a damaged disk would."""
    blob = bytearray(path.read_bytes())
    pattern = np.float64(value).astype("<f8").tobytes()
    at = -1
    for _ in range(occurrence + 1):
        at = blob.index(pattern, at + 1)
    blob[at + byte] ^= mask
    path.write_bytes(bytes(blob))
    return float(np.frombuffer(bytes(blob[at : at + 8]), dtype="<f8")[0])


def test_flipped_byte_in_time_fails(cases, capsys):
    from test_thd import thd_plot

    from meas import thd

    path = rawfile.write(cases / "thd.raw", [thd_plot(-45)] * 8)
    time = raw.read(path)[2].scale.real
    # this flip, 33 ns back, moved THD to -44.65 dBc with exit 0 before the reader checked time
    damaged = flip(path, time[-35], 2, 5, 0x10)
    assert not time[-36] < damaged < time[-34]
    with pytest.raises(raw.RawError, match="increas"):
        raw.read(path)
    assert thd.main(["thd", str(path)]) == 1
    assert "thd_dbc" not in capsys.readouterr().out


def test_frequency_not_increasing_fails(cases):
    frequency = np.logspace(3, 9, 61)
    frequency[30], frequency[31] = frequency[31], frequency[30]
    path = rawfile.write(cases / "ac.raw", [("AC Analysis", "frequency", frequency, {"v(out)": 1 / (1 + 1j * frequency / 1e6)})])
    with pytest.raises(raw.RawError, match="increas"):
        raw.read(path)


def test_repeated_time_point_fails(cases):
    time = np.r_[np.linspace(0, 1e-6, 11), 1e-6]
    path = rawfile.write(cases / "tran.raw", [("Transient Analysis", "time", time, {"v(a)": np.ones(12)})])
    with pytest.raises(raw.RawError, match="increas"):
        raw.read(path)


def test_each_plot_its_own_time(cases):
    # appended transients each start again at 0
    time = np.linspace(0, 1e-6, 11)
    plots = [("Transient Analysis", "time", time, {"v(a)": np.full(11, 0.5)})] * 3
    assert len(raw.read(rawfile.write(cases / "three.raw", plots))) == 3


@pytest.mark.parametrize("level", [10.5, -10.5, 1e154])
def test_node_voltage_out_of_bounds_fails(cases, level):
    time = np.linspace(0, 1e-6, 11)
    values = np.full(11, 0.9)
    values[7] = level
    path = rawfile.write(cases / "tran.raw", [("Transient Analysis", "time", time, {"v(b)": np.full(11, 1.8), "v(a)": values})])
    with pytest.raises(raw.RawError, match=r"v\(a\)"):
        raw.read(path)


def test_currents_and_small_signal_unbounded(cases):
    # a branch current is not a node voltage, and AC responses to a 1 A injection are ohms
    time = np.linspace(0, 1e-6, 11)
    frequency = np.logspace(3, 9, 11)
    path = rawfile.write(cases / "mixed.raw", [("Transient Analysis", "time", time, {"v(a)": np.full(11, 1.98), "i(vdd)": np.full(11, 50.0)}),
                                               ("AC Analysis", "frequency", frequency, {"v(gate)": np.full(11, 48.0 + 0j)})])
    first, second = raw.read(path)
    assert first["i(vdd)"][0] == 50.0
    assert abs(second["v(gate)"][0]) == 48.0
