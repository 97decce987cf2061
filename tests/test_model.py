import math

import numpy as np
import pytest

import rawfile
from meas.raw import RawError
from model import fit, twotone
from tools import model_results

UT = 0.025865


def sweeps_of(params):
    vg = np.arange(0.6, 1.7001, 0.01)
    return {vd: (vg, fit.triode_current(params, vg, fit.CM + vd / 2, fit.CM - vd / 2, UT)) for vd in fit.DRIVES}


def test_triode_law_is_odd_in_its_drive():
    params = [math.log(2e-3), 0.44, 1.2, 0.05]
    forward = fit.triode_current(params, 1.0, 0.35, 0.25, UT)
    backward = fit.triode_current(params, 1.0, 0.25, 0.35, UT)
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-9)


def test_triode_law_in_strong_inversion_is_kn_vov_v():
    # sigma = 0: the antiphase drive leaves I = kn (vg - vt0 - n cm) v exactly, far above threshold
    kn, vt0, slope = 2e-3, 0.44, 1.2
    current = fit.triode_current([math.log(kn), vt0, slope, 0.0], 1.6, 0.31, 0.29, UT)
    assert current == pytest.approx(kn * (1.6 - vt0 - slope * 0.3) * 0.02, rel=2e-3)


def test_triode_drive_term_raises_the_chord_conductance_linearly():
    params = [math.log(2e-3), 0.44, 1.2, 0.05]
    small = fit.triode_current(params, 1.2, 0.301, 0.299, UT) / 0.002
    chords = [fit.triode_current(params, 1.2, 0.3 + v / 2, 0.3 - v / 2, UT) / v / small - 1 for v in (0.02, 0.04)]
    assert chords[0] > 0
    assert chords[1] / chords[0] == pytest.approx(2, rel=0.1)


def test_fit_recovers_a_known_device():
    truth = [math.log(2.1e-3), 0.44, 1.21, 0.052]
    params, rms = fit.fit_triode(sweeps_of(truth), UT, (0.84, 1.13))
    assert rms < 1e-4
    assert math.exp(params[0]) == pytest.approx(2.1e-3, rel=0.01)
    assert params[1] == pytest.approx(0.44, abs=0.005)
    assert params[2] == pytest.approx(1.21, rel=0.01)
    assert params[3] == pytest.approx(0.052, rel=0.05)


def test_fit_sees_a_device_twice_as_strong():
    weak = fit.fit_triode(sweeps_of([math.log(1e-3), 0.44, 1.2, 0.05]), UT, (0.84, 1.13))[0]
    strong = fit.fit_triode(sweeps_of([math.log(2e-3), 0.44, 1.2, 0.05]), UT, (0.84, 1.13))[0]
    assert math.exp(strong[0]) / math.exp(weak[0]) == pytest.approx(2, rel=0.02)


def test_fit_fails_with_no_points_in_range():
    with pytest.raises(fit.FitError):
        fit.fit_triode(sweeps_of([math.log(2e-3), 0.44, 1.2, 0.05]), UT, (2.0, 2.5))


def test_follower_inversion_level_round_trip():
    # a follower at x = 4 (moderate inversion): I and gm from the charge law, then back
    x, scale, gain = 4.0, 1e-4, 0.97
    charge = float(fit.charge(np.array(x)))
    current = scale * charge**2
    gm = scale * 2 * charge / (1 + math.exp(-x / 2)) / 2 / (fit.FOLLOWER_SLOPE * UT)
    gm_fit, go_fit, scale_fit, x_fit = fit.follower_parameters(current, gain, gm / gain, UT)
    assert x_fit == pytest.approx(x, abs=1e-3)
    assert scale_fit == pytest.approx(scale, rel=1e-3)
    assert go_fit == pytest.approx(gm / gain - gm, rel=1e-6)


def test_follower_with_impossible_gm_fails():
    with pytest.raises(fit.FitError):
        fit.follower_parameters(1e-4, 1.0, 1.0, UT)


def test_values_counts_lines():
    log = "gain_db = -4.01\ngain_db = -5.02\n"
    assert fit.values(log, "gain_db", 2) == [-4.01, -5.02]
    with pytest.raises(fit.FitError):
        fit.values(log, "gain_db", 8)


def two_tone_raw(path, product_dbc, stop=None):
    f1, f2 = twotone.TONES_HZ
    stop = stop if stop is not None else twotone.SETTLE_S + twotone.RECORD_S
    time = np.arange(0, stop + 1e-12, twotone.STEP_S)
    tone = 0.02
    product = tone * 10 ** (product_dbc / 20)
    out = (tone * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
           + product * (np.sin(2 * np.pi * (2 * f1 - f2) * time) + np.sin(2 * np.pi * (2 * f2 - f1) * time)))
    return rawfile.write(path, [("Transient Analysis", "time", time, {"v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2})])


def test_im3_of_known_products(cases):
    assert twotone.im3_dbc(two_tone_raw(cases / "a.raw", -40.0)) == pytest.approx(-40.0, abs=0.05)
    assert twotone.im3_dbc(two_tone_raw(cases / "b.raw", -62.0)) == pytest.approx(-62.0, abs=0.05)


def test_im3_of_a_short_record_fails(cases):
    with pytest.raises(RawError):
        twotone.im3_dbc(two_tone_raw(cases / "short.raw", -40.0, stop=1.0e-6))


def test_im3_of_a_garbled_file_fails(cases):
    path = two_tone_raw(cases / "whole.raw", -40.0)
    blob = path.read_bytes()
    (cases / "cut.raw").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(RawError):
        twotone.im3_dbc(cases / "cut.raw")


def gain_run(folder, model, transistors, extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    header = "* spuatt_core, extracted by Magic\n" if extracted else "* spuatt_core\n"
    (folder / "cells.spice").write_text(header)
    lines = []
    for m, t in zip(model, transistors):
        lines += [f"model_gain_db = {m}", f"transistor_gain_db = {t}", f"agree_db = {abs(m - t)}"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_gainmap_records_misses_and_failed_runs(tmp_path):
    programmed = [-4.0 - code for code in range(8)]
    for corner in model_results.CORNERS:
        for temp in (-40, 125):
            model = list(programmed)
            if (corner, temp) == ("ss", -40):
                model[3] -= 0.9
            if (corner, temp) != ("fs", 125):
                gain_run(tmp_path / corner / "spec" / "model" / f"{corner}_temp_{float(temp)}", model, programmed)
    points = model_results.gainmap_points(tmp_path, [-40, 125])
    assert [point["corner"] for point in points if "failure" in point] == ["fs"]
    status = model_results.write_gainmap(points, [-40, 125], tmp_path / "out")
    assert status == 1
    text = (tmp_path / "out" / "gainmap.md").read_text()
    assert "Points over it: 1. Runs that gave no gain: 1." in text
    assert "missed: ss, -40 °C, code 3: -0.900 dB" in text


def test_twotone_record_gives_model_minus_transistors(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* spuatt_core, extracted by Magic\n")
    (run / "twotone.csv").write_text("code,level_mvpp,netlist,im3_dbc\n0,20,model,-72.00\n0,200,model,-49.50\n"
                                     "0,200,transistors,-47.90\n")
    model_results.write_twotone(run, tmp_path / "out")
    text = (tmp_path / "out" / "twotone.md").read_text()
    assert "the model is -1.60 dB from the transistors there" in text
    assert "IM3 rises 22.5 dB at code 0" in text


def test_twotone_record_without_transistor_point_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* spuatt_core, extracted by Magic\n")
    (run / "twotone.csv").write_text("code,level_mvpp,netlist,im3_dbc\n0,200,model,-49.50\n")
    with pytest.raises(model_results.RecordError):
        model_results.write_twotone(run, tmp_path / "out")
