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
