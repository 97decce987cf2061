import json
import math
from pathlib import Path

import numpy as np
import pytest

import rawfile
from meas.raw import RawError
from model import fit, twotone
from tools import model_results

UT = 0.025865
ROOT_DIR = Path(__file__).resolve().parents[1]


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
    programmed = [-4.0 - code / 4 for code in range(32)]
    for corner in model_results.CORNERS:
        for temp in (-40, 125):
            model = list(programmed)
            transistors = list(programmed)
            if (corner, temp) == ("ss", -40):
                model[13] -= 0.9
                transistors[5] += 0.3
            if (corner, temp) != ("fs", 125):
                gain_run(tmp_path / corner / "spec" / "model" / f"{corner}_temp_{float(temp)}", model, transistors)
    points = model_results.gainmap_points(tmp_path, [-40, 125])
    assert [point["corner"] for point in points if "failure" in point] == ["fs"]
    status = model_results.write_gainmap(points, [-40, 125], tmp_path / "out")
    assert status == 1
    text = (tmp_path / "out" / "gainmap.md").read_text()
    assert "Points over it: 1. Runs that gave no gain: 1." in text
    assert "missed: ss, -40 °C, code 13: -0.900 dB" in text
    assert "| -40 | 0.900 | 13 | 0.900 | 13 |" in text
    rows = (tmp_path / "out" / "gainmap.csv").read_text().splitlines()
    assert "ss,-40,13,-8.1500,-0.9000,-7.2500,0.9000,missed" in rows


def test_gainmap_of_a_run_with_eight_codes_fails(tmp_path):
    folder = tmp_path / "tt" / "spec" / "model" / "tt_temp_27.0"
    gain_run(folder, [-4.0 - k for k in range(8)], [-4.0 - k for k in range(8)])
    points = model_results.gainmap_points(tmp_path, [27])
    assert "8 model values of 32" in next(point for point in points if point["corner"] == "tt")["failure"]


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert model_results.worst([0.1, -0.3, 0.2]) == (pytest.approx(0.3), 1)
    assert model_results.worst([0.2, 0.3, -0.1]) == (pytest.approx(0.3), 1)


def two_tone_run(tmp_path, rows):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* spuatt_core, extracted by Magic\n")
    (run / "twotone.csv").write_text("code,level_mvpp,netlist,im3_dbc\n" + "".join(f"{row}\n" for row in rows))
    return run


def test_twotone_record_gives_model_against_transistors_at_every_level(tmp_path):
    run = two_tone_run(tmp_path, ["0,20,model,-72.00", "0,20,transistors,-66.10", "0,200,model,-49.50",
                                  "0,200,transistors,-43.10"])
    model_results.write_twotone(run, tmp_path / "out")
    text = (tmp_path / "out" / "twotone.md").read_text()
    assert "| 20 | -72.00 | -66.10 | -5.90 |" in text
    assert "| 200 | -49.50 | -43.10 | -6.40 |" in text
    assert "22.5 dB on the model and 23.0 dB on the transistors at code 0" in text
    assert "The largest difference is 6.40 dB, at code 0 and 200 mVpp." in text


def test_twotone_record_without_its_transistor_point_fails(tmp_path):
    run = two_tone_run(tmp_path, ["0,20,model,-72.00", "0,20,transistors,-66.10", "0,200,model,-49.50"])
    with pytest.raises(model_results.RecordError):
        model_results.write_twotone(run, tmp_path / "out")


def test_twotone_record_with_a_garbled_row_fails(tmp_path):
    run = two_tone_run(tmp_path, ["0,20,model,-72.00", "0,20,transistors,n/a"])
    with pytest.raises(model_results.RecordError):
        model_results.write_twotone(run, tmp_path / "out")


# the model as the AGC's plant

def test_code_bits_put_b2_and_f1_first():
    assert fit.code_bits(6, 1) == [("b2", 1), ("b1", 1), ("b0", 0), ("f1", 0), ("f0", 1)]
    assert fit.code_bits(1, 2) == [("b2", 0), ("b1", 0), ("b0", 1), ("f1", 1), ("f0", 0)]
    assert fit.bit_alters(1.8, [("b2", 1), ("f0", 0)]) == "alter Vb2 dc = 1.8\nalter Vf0 dc = 0.0\n"


def test_coarse_ratios_take_a8_from_three_quarters():
    taps = [0.61, 0.55, 0.49, 0.44, 0.40, 0.36, 0.32, 0.287, 0.287 + 0.75 * (0.257 - 0.287)]
    ratios = fit.coarse_ratios(taps)
    assert ratios[:8] == taps[:8]
    assert ratios[8] == pytest.approx(0.257, abs=1e-12)


def test_coarse_ratios_refuse_a_missing_or_impossible_tap():
    with pytest.raises(fit.FitError):
        fit.coarse_ratios([0.6] * 8)
    with pytest.raises(fit.FitError):
        fit.coarse_ratios([0.6, 0.55, 0.5, 0.45, 0.4, 0.35, 0.3, 0.28, 0.5])


def test_spice_numbers_and_wire_loads(tmp_path):
    assert fit.spice_number("20f") == pytest.approx(20e-15)
    assert fit.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert fit.spice_number("2k") == pytest.approx(2e3)
    with pytest.raises(fit.FitError):
        fit.spice_number("f20")
    loads = fit.wire_loads()
    assert loads["cw_dp"] == pytest.approx(20e-15)
    assert loads["cw_outp"] == pytest.approx(10e-15)
    top = tmp_path / "top.spice"
    top.write_text("Cw_dp dp vss 20f\nCw_outp outp vss 10f\n")
    with pytest.raises(fit.FitError):
        fit.wire_loads(top)


def test_quadratic_law_through_three_temperatures():
    def truth(temp):
        dt = temp - fit.T_REF
        return 2e3 * (1 + 5e-4 * dt + 2e-6 * dt * dt)

    base, tc1, tc2 = fit.quadratic_law({temp: truth(temp) for temp in fit.FIT_TEMPS}, relative=True)
    assert base == pytest.approx(2e3)
    assert tc1 == pytest.approx(5e-4, rel=1e-6)
    assert tc2 == pytest.approx(2e-6, rel=1e-6)
    base, tc1, tc2 = fit.quadratic_law({-40: 0.45, 27: 0.40, 125: 0.33}, relative=False)
    assert base == 0.40
    assert tc1 < 0


def test_quadratic_law_needs_the_reference_and_three_points():
    with pytest.raises(fit.FitError):
        fit.quadratic_law({-40: 1.0, 125: 2.0, 60: 1.5}, relative=True)
    with pytest.raises(fit.FitError):
        fit.quadratic_law({27: 1.0, 125: 2.0}, relative=True)


def test_power_law_exponent_and_sign():
    kelvin = {temp: temp + fit.KELVIN for temp in fit.FIT_TEMPS}
    reference = fit.T_REF + fit.KELVIN
    falling = {temp: 5e6 * (kelvin[temp] / reference) ** -1.5 for temp in fit.FIT_TEMPS}
    rising = {temp: 5e6 * (kelvin[temp] / reference) ** 0.7 for temp in fit.FIT_TEMPS}
    assert fit.power_law(falling) == pytest.approx(1.5, rel=1e-9)
    assert fit.power_law(rising) == pytest.approx(-0.7, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.power_law({27: 1.0})


def test_triode_law_recovers_kn_and_threshold_over_temperature():
    truth = [math.log(2.1e-3), 1.6, 0.44, -6e-4, 1.21, 0.0, 0.05, 0.0, 3e-3]
    by_temp = {}
    for temp in fit.FIT_TEMPS:
        params = fit.law_parameters(truth, temp)
        ut = fit.thermal_voltage(temp)
        vg = np.arange(0.6, 1.7001, 0.01)
        sweeps = {vd: (vg, fit.triode_current(params, vg, fit.CM + vd / 2, fit.CM - vd / 2, ut)) for vd in fit.DRIVES}
        by_temp[temp] = (sweeps, (0.84, 1.15))
    law, rms = fit.fit_triode_law(by_temp)
    assert rms < 1e-3
    assert math.exp(law[0]) == pytest.approx(2.1e-3, rel=0.01)
    assert law[1] == pytest.approx(1.6, abs=0.05)
    assert law[3] == pytest.approx(-6e-4, abs=5e-5)
    assert law[6] == pytest.approx(0.05, rel=0.05)
    assert law[8] == pytest.approx(3e-3, rel=0.1)


def test_chord_rise_of_a_linear_and_a_stiffening_conductance():
    assert fit.chord_rise(np.array(2e-4 * 0.01), 0.01, (0.001, np.array(2e-7))) == pytest.approx(0)
    rise = fit.chord_rise(np.array(2.2e-4 * 0.01), 0.01, (0.001, np.array(2e-7)))
    assert rise == pytest.approx(0.1)
    assert fit.chord_rise(np.array(1.8e-4 * 0.01), 0.01, (0.001, np.array(2e-7))) == pytest.approx(-0.1)


def test_tap_resistance_of_coarse_pairs_and_sub_string():
    coarse = [8800, 9160, 9250, 9140, 8900, 8560, 8150, 7700]
    pair8 = 2 * coarse[7] - coarse[6]
    fine = 0.25 * coarse[7] + 0.75 * pair8 + 0.1875 * 9.0e4
    pairs, sub = fit.tap_resistance(coarse + [fine])
    assert pairs[:8] == coarse
    assert pairs[8] == pytest.approx(7250)
    assert sub == pytest.approx(9.0e4)
    with pytest.raises(fit.FitError):
        fit.tap_resistance(coarse)
    with pytest.raises(fit.FitError):
        fit.tap_resistance(coarse + [100.0])


def response(freq, poles, gain=1.0):
    s = 1j * freq
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def test_crossing_and_f3db_of_a_single_pole():
    freq = np.logspace(6, 10, 161)
    single = response(freq, [300e6], 0.5)
    assert fit.f3db(freq, single) == pytest.approx(300e6, rel=0.01)
    assert fit.f3db(freq, response(freq, [150e6], 0.5)) == pytest.approx(150e6, rel=0.01)
    assert fit.crossing(freq, single, 0.05) == pytest.approx(300e6 * math.sqrt(99), rel=0.01)


def test_crossing_that_never_happens_fails():
    freq = np.logspace(6, 8, 41)
    with pytest.raises(fit.FitError):
        fit.f3db(freq, response(freq, [1e9]))
    with pytest.raises(fit.FitError):
        fit.crossing(freq, response(freq, [1e9]), 2.0)


def test_amplifier_poles_recover_a_two_pole_amplifier():
    freq = np.logspace(0, 9, 181)
    a0, first, second, beta = 6e5, 15.0, 5.5e6, 0.15
    amplifier = -response(freq, [first, second], a0)
    loop = -beta * amplifier
    fitted = fit.amplifier_poles(freq, amplifier, loop)
    assert fitted[0] == pytest.approx(a0, rel=1e-3)
    assert fitted[1] == pytest.approx(a0 * first, rel=0.01)
    assert fitted[2] == pytest.approx(second, rel=0.02)
    crossing = fitted[3]
    assert abs(beta * amplifier[0]) / math.sqrt(1 + (crossing / first) ** 2) / math.sqrt(
        1 + (crossing / second) ** 2) == pytest.approx(1, rel=0.01)
    assert fitted[4] == pytest.approx(180 - 90 - math.degrees(math.atan(crossing / second)), abs=0.5)


def test_amplifier_poles_swap_with_a_faster_second_pole():
    freq = np.logspace(0, 9, 181)
    slow = fit.amplifier_poles(freq, response(freq, [15.0, 3e6], 6e5), -0.15 * response(freq, [15.0, 3e6], 6e5))
    fast = fit.amplifier_poles(freq, response(freq, [15.0, 9e6], 6e5), -0.15 * response(freq, [15.0, 9e6], 6e5))
    assert slow[2] == pytest.approx(3e6, rel=0.02)
    assert fast[2] == pytest.approx(9e6, rel=0.02)
    assert fast[4] > slow[4]


def test_amplifier_without_gain_at_the_crossing_fails():
    freq = np.logspace(0, 9, 181)
    with pytest.raises(fit.FitError):
        fit.amplifier_poles(freq, response(freq, [15.0, 5e6], 0.5), response(freq, [15.0, 5e6], 0.5))


def test_master_capacitance_from_the_lag_of_the_loop_factor():
    freq = np.logspace(0, 9, 181)
    r_arm, ratio, capacitance = 2000.0, 0.3, 3.5e-12
    pole = 1 / (2 * math.pi * r_arm * ratio * capacitance)
    beta = -response(freq, [pole], 0.15)
    assert fit.master_capacitance(freq, beta, ratio, r_arm) == pytest.approx(capacitance, rel=0.01)
    assert fit.master_capacitance(freq, beta, 2 * ratio, r_arm) == pytest.approx(capacitance / 2, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.master_capacitance(freq, -np.conj(beta), ratio, r_arm)


def test_follower_capacitance_round_trip():
    freq = np.logspace(5, 10, 251)
    s = 2j * math.pi * freq
    gm, go, load, c_gs, c_out, c_in = 2.7e-3, 6.7e-5, 0.5e-12, 0.69e-12, 0.2e-12, 22e-15
    transfer = (gm + s * c_gs) / (gm + go + s * (c_gs + load + c_out))
    admittance = s * c_in + s * c_gs * (1 - transfer)
    fitted = fit.follower_capacitance(freq, transfer, admittance, gm, go, load)
    assert fitted == pytest.approx((c_gs, c_out, c_in), rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.follower_capacitance(freq, transfer, admittance, gm, go, load, band=(1e11, 1e12))


def test_node_capacitance_splits_into_fixed_and_channel():
    triode = (math.log(2e-3), 0.44, 1.2, 0.05)
    gates = np.array(fit.CAP_GATES)
    share = fit.channel_share(gates, triode, UT)
    assert share[0] < 0.01 < 0.9 < share[-1]
    fixed, channel = fit.fit_capacitance(gates, 80e-15 + 27e-15 * share, triode, UT)
    assert fixed == pytest.approx(80e-15, rel=1e-6)
    assert channel == pytest.approx(27e-15, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_capacitance(gates[:2], [1e-13, 1e-13], triode, UT)


def step_record(initial_db, tau, start=0.3e-6, stop=2.8e-6):
    time = np.arange(0, stop, 2e-9)
    error = np.where(time < start, initial_db, initial_db * np.exp(-(time - start) / tau))
    return time, 0.28 * 10 ** (error / 20)


def test_step_errors_of_an_exponential():
    time, gain = step_record(1.0, 100e-9)
    errors = fit.step_errors(time, gain, 0.3e-6)
    assert errors == pytest.approx([math.exp(-1), math.exp(-3), math.exp(-10)], abs=2e-4)
    falling = fit.step_errors(*step_record(-1.0, 100e-9), 0.3e-6)
    assert falling == pytest.approx(errors, abs=2e-4)


def test_step_errors_of_a_short_record_fail():
    time, gain = step_record(1.0, 100e-9, stop=1.2e-6)
    with pytest.raises(fit.FitError):
        fit.step_errors(time, gain, 0.3e-6)


def test_complex_tables_read_pairs(tmp_path):
    (tmp_path / "t").write_text("1e6 0.5 -0.1 1e6 2 0\n2e6 0.4 -0.2 2e6 1 1\n")
    freq, data = fit.table(tmp_path, "t", 2, complex_values=True)
    assert data[1, 0] == 0.4 - 0.2j
    assert data[1, 1] == 1 + 1j
    with pytest.raises(fit.FitError):
        fit.table(tmp_path, "t", 3, complex_values=True)
    with pytest.raises(fit.FitError):
        fit.table(tmp_path, "missing", 1)


def test_agreement_picks_the_worst_code_in_either_order():
    model = [-4.0 - n / 4 for n in range(32)]
    transistors = list(model)
    transistors[3] += 0.15
    transistors[30] -= 0.25
    differences, worst = fit.agreement(model, transistors)
    assert worst == pytest.approx(0.25)
    assert differences[3] == pytest.approx(0.15)
    assert fit.agreement(transistors, model)[1] == pytest.approx(0.25)
    with pytest.raises(fit.FitError):
        fit.agreement(model[:8], transistors[:8])


# runs of the compiled model on a card fitted by bench model at tt

RECORD = ROOT_DIR / "tests" / "cases" / "model_tt.json"


def model_run(folder, params, deck):
    if not fit.OSDI.exists():
        pytest.fail(f"{fit.OSDI} is missing; run make model")
    (folder / ".spiceinit").write_text(fit.SPICEINIT)
    preamble, instance, load = fit.preambles(params, "", "", 1.8, 27)["model"]
    return deck(preamble, instance, load, folder)


def model_gains(folder, params):
    return model_run(folder, params, lambda preamble, instance, load, where: fit.values(
        fit.simulate("gain", fit.gain_deck("test: model gain", preamble, instance, load), where), "gain_db", 32))


def test_fitted_card_agrees_and_a_stale_tap_fit_does_not(tmp_path):
    record = json.loads(RECORD.read_text())
    good = model_gains(tmp_path, record["params"])
    assert fit.agreement(good, record["transistor_gain_db"])[1] <= 0.2

    # tap ratios a quarter of a coarse step off, as a taps fit from another string would be
    stale = dict(record["params"])
    for index in range(8):
        stale[f"a{index}"] = record["params"][f"a{index}"] + (record["params"][f"a{index + 1}"] - record["params"][f"a{index}"]) / 4
    wrong = model_gains(tmp_path, stale)
    assert fit.agreement(wrong, record["transistor_gain_db"])[1] > 0.2


def test_divider_pole_follows_its_equation(tmp_path):
    # 1 pF on each divider node and no other capacitance there: the pole is 1 / (2 pi R_th C), with
    # R_th the arm and the 100 ohm source times the slave's ratio, within 10 % for the follower's own
    # pole. OpenVAF once built this model with the node capacitance scaled by the code (169 MHz
    # instead of 116 at code 0, 454 instead of 245 at code 7).
    params = dict(json.loads(RECORD.read_text())["params"])
    for name in ("c_gate", "cgs_f", "cout_f", "c_wire_out", "cin_f", "c_wire_div"):
        params[name] = 0
    params["c_div"] = 1e-12

    def run(preamble, instance, load, where):
        fit.simulate("bandwidth", fit.bandwidth_deck("test: model response", preamble, instance, load, codes=(0, 7)), where)
        found = []
        for k in (0, 7):
            freq, response = fit.table(where, f"bandwidth_{k}", 1, complex_values=True)
            found.append(fit.f3db(freq, response[:, 0]))
        return found

    found = model_run(tmp_path, params, run)
    for k, f3db in zip((0, 7), found):
        arm = params["r_arm"]
        device = 2 * arm * params[f"a{k}"] / (1 - params[f"a{k}"])
        thevenin = (arm + 100) * device / (device + 2 * (arm + 100))
        assert f3db == pytest.approx(1 / (2 * math.pi * thevenin * 1e-12), rel=0.1)


def test_bench_parameters_follow_the_run():
    lines = fit.bench_parameters({"SIGNOFF_VICM": "0.35", "SIGNOFF_IBIAS_DC": "8u", "SIGNOFF_TEMP": "27"})
    assert lines == ".param vicm = 0.35\n.param ibias_dc = 8e-06\n"
    assert fit.bench_parameters({}) == ""
    with pytest.raises(fit.FitError):
        fit.bench_parameters({"SIGNOFF_VICM": "high"})


def test_amplifier_offset_moves_the_gain_as_the_master_ratio(tmp_path):
    # an input offset v_os leaves mp - mn at 0.2 a - v_os, and the slave follows the master's device
    params = json.loads(RECORD.read_text())["params"]
    shifted = dict(params, ea_offset=2e-3)
    base, moved = model_gains(tmp_path, params), model_gains(tmp_path, shifted)
    arm = params["r_arm"]
    for k in (0, 7):
        a = params[f"a{k}"]

        def slave(ratio):
            device = 2 * arm * ratio / (1 - ratio)
            return device / (device + 2 * (arm + 100))

        expected = 20 * math.log10(slave(a - 2e-3 / 0.2) / slave(a))
        assert moved[4 * k] - base[4 * k] == pytest.approx(expected, rel=0.15)


def test_follower_current_follows_the_bias_current(tmp_path):
    params = json.loads(RECORD.read_text())["params"]

    def supply(preamble, instance, load, where):
        found = []
        for current in ("8u", "10u", "12u"):
            deck = f"""* test: model supply current
{preamble}
.include {fit.ROOT}/bench/pins.spice
.param ibias_dc = {current}
.include {fit.ROOT}/bench/code.spice
Vdd vdd 0 1.8
Vip sp 0 0.3
Vin sn 0 0.3
{instance}
.control
{load}
op
let supply_a = -i(Vdd)
print supply_a
.endc
.end
"""
            found.append(fit.values(fit.simulate("supply", deck, where), "supply_a", 1)[0])
        return found

    low, nominal, high = model_run(tmp_path, params, supply)
    assert low / nominal == pytest.approx(0.8 ** params["ib_f_iexp"], rel=0.02)
    assert high / nominal == pytest.approx(1.2 ** params["ib_f_iexp"], rel=0.02)


def test_time_constant_of_an_exponential_either_way():
    time = np.arange(0, 2e-6, 1e-9)
    for sign in (1, -1):
        value = 0.3 + sign * 0.03 * np.where(time < 1e-6, 0, 1 - np.exp(-(time - 1e-6) / 55e-9))
        assert fit.time_constant(time, value, 1e-6, 1.9e-6) == pytest.approx(55e-9, rel=0.02)
    slow = 0.3 + 0.03 * np.where(time < 1e-6, 0, 1 - np.exp(-(time - 1e-6) / 110e-9))
    assert fit.time_constant(time, slow, 1e-6, 1.9e-6) == pytest.approx(110e-9, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.time_constant(time, np.full_like(time, 0.3), 1e-6, 1.9e-6)
