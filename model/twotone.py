"""Two-tone bench: IM3 against level on the model fitted at the corner and on the transistors."""

import csv
import math
import sys

import numpy as np

from meas.raw import RawError, read
from model.fit import OSDI, ROOT, SPICEINIT, FitError, fit, model_card, prepare, simulate

# tones 0.4 MHz apart, so that a 2.5 us record holds whole periods of both and of the products
TONES_HZ = (4.8e6, 5.2e6)
RECORD_S = 2.5e-6
SETTLE_S = 0.5e-6
STEP_S = 0.25e-9

# total differential peak-to-peak of the two tones together
LEVELS_MVPP = (20, 40, 70, 100, 140, 200)
CODES = (0, 7)


def deck(title, preamble, instance, level_mvpp, code, load=""):
    amplitude = level_mvpp / 1000 / 4
    f1, f2 = TONES_HZ
    stop = SETTLE_S + RECORD_S
    return f"""* {title}
{preamble}
.include {ROOT}/bench/pins.spice
.include {ROOT}/bench/code.spice
Vdd vdd 0 {{vdd}}
Vip1 sp mp1 SIN(0 {amplitude / 2} {f1})
Vip2 mp1 0 SIN(0.3 {amplitude / 2} {f2})
Vin1 sn mn1 SIN(0 {-amplitude / 2} {f1})
Vin2 mn1 0 SIN(0.3 {-amplitude / 2} {f2})
{instance}
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
{load}
alterparam code={code}
reset
save v(outp) v(outn)
tran {STEP_S} {stop} 0 {STEP_S}
write twotone.raw v(outp) v(outn)
.endc
.end
"""


def im3_dbc(path):
    """IM3 relative to one tone, from a record of whole periods after the settling time."""
    plots = read(path)
    if len(plots) != 1:
        raise RawError(f"{path}: expected one plot, found {len(plots)}")
    plot = plots[0]
    time = plot.scale.real
    if time[-1] < SETTLE_S + RECORD_S * 0.999:
        raise RawError(f"{path}: the record ends at {time[-1] * 1e6:.3f} us")
    points = int(round(RECORD_S / STEP_S))
    grid = SETTLE_S + np.arange(points) * STEP_S
    signal = np.interp(grid, time, plot.pair("out").real)
    spectrum = np.abs(np.fft.rfft(signal - signal.mean())) * 2 / points
    bin_hz = 1 / RECORD_S

    def amplitude(frequency):
        return spectrum[int(round(frequency / bin_hz))]

    f1, f2 = TONES_HZ
    tone = (amplitude(f1) + amplitude(f2)) / 2
    product = (amplitude(2 * f1 - f2) + amplitude(2 * f2 - f1)) / 2
    return 20 * math.log10(max(product, 1e-30) / tone)


def model_point(folder, params, vdd, temp, level, code):
    name = f"model_{level}mv_code{code}"
    preamble = f".param vdd={vdd}\n.temp {temp}\n{model_card(params)}"
    text = deck("two-tone on the Verilog-A model", preamble,
                "Ndut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt_fit", level, code,
                f"pre_osdi {OSDI}")
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    simulate("run", text, run_folder)
    return im3_dbc(run_folder / "twotone.raw")


def transistor_point(folder, header, netlist, level, code):
    preamble = f".include {header}\n.include {netlist}\n.include {ROOT}/netlist/spuatt.spice"
    text = deck("two-tone on the transistors", preamble,
                "Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt", level, code)
    run_folder = folder / f"transistor_{level}mv_code{code}"
    run_folder.mkdir(exist_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    simulate("run", text, run_folder)
    return im3_dbc(run_folder / "twotone.raw")


def main():
    try:
        folder, header, netlist, vdd, temp = prepare()
        params, _ = fit(folder, header, netlist, vdd)

        rows = []
        for code in CODES:
            for level in LEVELS_MVPP:
                im3 = model_point(folder, params, vdd, temp, level, code)
                rows.append({"code": code, "level_mvpp": level, "netlist": "model", "im3_dbc": f"{im3:.2f}"})
                print(f"model_im3_dbc = {im3:.2f}")
                im3 = transistor_point(folder, header, netlist, level, code)
                rows.append({"code": code, "level_mvpp": level, "netlist": "transistors", "im3_dbc": f"{im3:.2f}"})
                print(f"transistor_im3_dbc = {im3:.2f}")
    except (FitError, RawError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    with open(folder / "twotone.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["code", "level_mvpp", "netlist", "im3_dbc"])
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
