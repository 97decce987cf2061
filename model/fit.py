"""Model bench: fits the Verilog-A model to the blocks at one corner and compares its gain with the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "spuatt.osdi"
CODES = range(8)
CM = 0.3

# differential drives of the triode sweeps; the master carries 0.2 V times the ratio, 0.124 V at most
DRIVES = (0.002, 0.04, 0.08, 0.12, 0.16)

# rounding of |v_ds| in the threshold's drive term, as in spuatt.va
DRIVE_EPS = 1e-6

# slope factor of the followers' PMOS; it only shapes their residual distortion
FOLLOWER_SLOPE = 1.3

# the ibias pin as a Thevenin load that sits at the measured pin voltage at the bench's 10 uA
BIAS_CURRENT = 10e-6
IBIAS_OHMS = 1e4

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FitError(RuntimeError):
    pass


def simulate(name, deck, folder):
    """Runs one deck in folder and returns its log; any ngspice error fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M):
        raise FitError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def values(log, name, count=None):
    found = [float(text) for text in re.findall(rf"^{name}\s*=\s*{NUMBER}", log, re.M)]
    if count is not None and len(found) != count:
        raise FitError(f"expected {count} values of {name}, found {len(found)}")
    return found


def table(folder, name, columns):
    """A wrdata file: pairs of scale and value columns."""
    path = folder / name
    if not path.exists():
        raise FitError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise FitError(f"{name} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]


# block benches

def core_deck(header, netlist):
    sweeps = "".join(f"""alter Vip dc = {CM + vd / 2:.6g}
alter Vdp dc = {CM + vd / 2:.6g}
alter Vin dc = {CM - vd / 2:.6g}
alter Vdn dc = {CM - vd / 2:.6g}
dc Vg 0.6 1.7 0.01
let ids = -i(Vdp)
wrdata triode_{index} ids
""" for index, vd in enumerate(DRIVES))
    return f"""* model fit: arms, triode device and node capacitance of spuatt_core
.include {header}
.include {netlist}
Vss vss 0 0
Vg vg 0 0
Vip inp 0 {CM}
Vin inn 0 {CM}
Vdp dp 0 DC {CM} AC 0.5
Vdn dn 0 DC {CM} AC -0.5
Vrp refp 0 {CM}
Vrn refn 0 {CM}
Vmp mp 0 {CM}
Vmn mn 0 {CM}
Xcore inp inn dp dn refp refn mp mn vg vss spuatt_core

.control
* arms, gate off
alter Vip dc = {CM + 0.01}
alter Vin dc = {CM - 0.01}
alter Vrp dc = {CM + 0.01}
alter Vrn dc = {CM - 0.01}
op
let r_sp = 0.01 / abs(i(Vip))
let r_sn = 0.01 / abs(i(Vin))
let r_mp = 0.01 / abs(i(Vrp))
let r_mn = 0.01 / abs(i(Vrn))
print r_sp r_sn r_mp r_mn

* Ms with its ends in antiphase about the common mode, arms carrying nothing
{sweeps}
* capacitance of each divider node, ends in antiphase, gate at 1 V
alter Vip dc = {CM}
alter Vin dc = {CM}
alter Vdp dc = {CM}
alter Vdn dc = {CM}
alter Vg dc = 1.0
ac lin 1 1e7 1e7
let c_div = imag(-i(Vdp)) / 0.5 / (2 * pi * 1e7)
print c_div
.endc
.end
"""


def follower_deck(header, netlist):
    return f"""* model fit: spuatt_sf driven from ideal sources, 0.5 pF loads
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vsupply vdd vddf 0
Iib 0 ibias 10u
Rib ibias 0 10meg
Xbias ibias vbp ibfb ref ref vdd vss spuatt_bias
Vibf ibf ibfb 0
Xsf dp dn outp outn ibf vddf vss spuatt_sf
Vdp dp 0 dc {CM} ac 0.5
Vdn dn 0 dc {CM} ac -0.5
Cp outp 0 0.5p
Cn outn 0 0.5p
Iout 0 outp dc 0 ac 0

.control
op
let ib_f = (i(Vsupply) - i(Vibf)) / 2
let vout = (v(outp) + v(outn)) / 2
let vsd_f = v(vdd) - vout
let pin_v = v(ibias)
print ib_f vout vsd_f pin_v

ac dec 50 1e5 1e10
let gain = abs((v(outp) - v(outn)) / (v(dp) - v(dn)))
meas ac gf find gain at=1e6
let droop = gain / gf
meas ac fp when droop = 0.70710678 fall=1
let yin = -i(Vdp) / v(dp)
let cin = imag(yin) / (2 * pi * frequency)
meas ac cin_f find cin at=1e7

alter Vdp ac = 0
alter Vdn ac = 0
alter Iout ac = 1
ac lin 1 1e6 1e6
let gout = 1 / mag(v(outp))
print gout
.endc
.end
"""


def charge(x):
    return np.where(x > 60, x / 2, np.log1p(np.exp(np.minimum(x, 60) / 2)))


def triode_current(params, vg, v_high, v_low, ut):
    """The model's triode law, as in spuatt.va: current from the high end to the low end."""
    log_kn, vt0, slope, sigma = params
    drive = np.sqrt((v_high - v_low) ** 2 + DRIVE_EPS**2)
    vp = (vg - vt0 + sigma * drive) / slope
    q_high = charge((vp - v_high) / ut)
    q_low = charge((vp - v_low) / ut)
    return 2 * slope * math.exp(log_kn) * ut**2 * (q_low**2 - q_high**2)


def fit_triode(sweeps, ut, vg_range):
    """Least squares on log current over the gate range that the codes use, Levenberg-Marquardt."""
    points = []
    for vd, (vg, ids) in sweeps.items():
        keep = (vg >= vg_range[0]) & (vg <= vg_range[1]) & (ids > 0)
        points += [(g, vd, i) for g, i in zip(vg[keep], ids[keep])]
    if len(points) < 20:
        raise FitError(f"only {len(points)} triode points in the gate range {vg_range}")
    vg, vd, ids = (np.array(column) for column in zip(*points))

    def residual(params):
        model = triode_current(params, vg, CM + vd / 2, CM - vd / 2, ut)
        return np.log(np.maximum(model, 1e-30)) - np.log(ids)

    # start from the linear region: g = kn (vg - vth) at the smallest drive
    small = min(sweeps)
    g_vg, g_ids = sweeps[small]
    conductance = g_ids / small
    upper = (g_vg > (vg_range[0] + vg_range[1]) / 2) & (g_vg <= vg_range[1])
    kn0, offset = np.polyfit(g_vg[upper], conductance[upper], 1)
    vth0 = -offset / kn0
    params = np.array([math.log(kn0), vth0 - 1.3 * CM, 1.3, 0.05])

    damping = 1e-2
    cost = np.sum(residual(params) ** 2)
    for _ in range(200):
        base = residual(params)
        jacobian = np.empty((base.size, params.size))
        for column in range(params.size):
            step = np.zeros_like(params)
            step[column] = 1e-6 * max(1.0, abs(params[column]))
            jacobian[:, column] = (residual(params + step) - base) / step[column]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = params + delta
            trial[2] = max(trial[2], 1.0)
            trial[3] = max(trial[3], 0.0)
            trial_cost = np.sum(residual(trial) ** 2)
            if trial_cost < cost:
                params, cost, damping = trial, trial_cost, damping / 3
                break
            damping *= 4
            if damping > 1e8:
                break
        if damping > 1e8 or np.max(np.abs(delta)) < 1e-9:
            break

    rms = math.sqrt(cost / vg.size)
    return params, rms


def follower_parameters(ib_f, gain, gout, ut):
    """Inversion level from g_m/I, then the charge law's scale and threshold, as in spuatt.va."""
    gm = gain * gout
    target = gm * FOLLOWER_SLOPE * ut / ib_f  # F'(x)/F(x) = sigmoid(x/2)/q(x), from 1 (weak) down

    def ratio(x):
        q = float(charge(np.array(x)))
        return (1 / (1 + math.exp(-x / 2))) / q

    if not 0 < target < 1:
        raise FitError(f"follower g_m/I of {gm / ib_f:.2f} 1/V has no inversion level")
    low, high = -40.0, 200.0
    for _ in range(200):
        middle = (low + high) / 2
        if ratio(middle) > target:
            low = middle
        else:
            high = middle
    x = (low + high) / 2
    is_f = ib_f / float(charge(np.array(x))) ** 2
    return gm, gout - gm, is_f, x


def fit(folder, header, netlist, temp):
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19

    log = simulate("core", core_deck(header, netlist), folder)
    arms = [values(log, name, 1)[0] for name in ("r_sp", "r_sn", "r_mp", "r_mn")]
    c_div = values(log, "c_div", 1)[0]
    sweeps = {}
    for index, vd in enumerate(DRIVES):
        vg, ids = table(folder, f"triode_{index}", 1)
        sweeps[vd] = (vg, ids[:, 0])

    log = simulate("follower", follower_deck(header, netlist), folder)
    ib_f, vout, vsd_f, pin_v = (values(log, name, 1)[0] for name in ("ib_f", "vout", "vsd_f", "pin_v"))
    gain, fp, cin_f, gout = (values(log, name, 1)[0] for name in ("gf", "fp", "cin_f", "gout"))

    # gate range of the codes: from a little under the smallest overdrive to above the largest
    vg, ids = sweeps[DRIVES[0]]
    conductance = ids / DRIVES[0]
    r_arm = sum(arms) / 4
    r_needed = [2 * r_arm * a / (1 - a) for a in (0.3, 0.66)]
    on = [float(np.interp(1 / r, conductance, vg)) for r in r_needed]
    vg_range = (min(on) - 0.03, max(on) + 0.05)
    triode, rms = fit_triode(sweeps, ut, vg_range)

    gm_f, go_f, is_f, inversion = follower_parameters(ib_f, gain, gout, ut)
    vt_f = (vout - CM) - FOLLOWER_SLOPE * ut * inversion
    cout_f = gout / (2 * math.pi * fp) - 0.5e-12
    if cout_f < 0:
        raise FitError(f"follower pole of {fp / 1e6:.0f} MHz is above what 0.5 pF allows")

    return {
        "r_arm": r_arm,
        "c_div": c_div,
        "kn": math.exp(triode[0]),
        "vt0": triode[1],
        "n_slope": triode[2],
        "sigma": triode[3],
        "is_f": is_f,
        "vt_f": vt_f,
        "n_f": FOLLOWER_SLOPE,
        "ib_f": ib_f,
        "vsd_f": vsd_f,
        "go_f": go_f,
        "cin_f": cin_f,
        "cout_f": cout_f,
        "v_ibias": pin_v - BIAS_CURRENT * IBIAS_OHMS,
        "r_ibias": IBIAS_OHMS,
    }, {
        "arms_ohm": arms,
        "triode_rms_log": rms,
        "triode_gate_range_v": vg_range,
        "follower_gain": gain,
        "follower_gm_s": gm_f,
        "follower_pole_hz": fp,
        "follower_out_v": vout,
    }


# model and transistor runs

def model_card(params):
    fields = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return f".model spuatt_fit spuatt {fields}\n"


def gain_deck(title, preamble, instance, load=""):
    return f"""* {title}
{preamble}
.include {ROOT}/bench/pins.spice
.include {ROOT}/bench/code.spice
Vdd vdd 0 {{vdd}}
Vip sp 0 DC {CM} AC 0.5
Vin sn 0 DC {CM} AC -0.5
{instance}

.control
{load}
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  op
  ac lin 1 1e6 1e6
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  print gain_db
end
.endc
.end
"""


def model_preamble(params, vdd, temp):
    return f""".param vdd={vdd}
.temp {temp}
{model_card(params)}"""


def model_gains(folder, params, vdd, temp, name="model_gain"):
    deck = gain_deck("model bench: Verilog-A model gain at each code", model_preamble(params, vdd, temp),
                     "Ndut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt_fit", f"pre_osdi {OSDI}")
    return values(simulate(name, deck, folder), "gain_db", 8)


def transistor_gains(folder, header, netlist):
    preamble = f".include {header}\n.include {netlist}\n.include {ROOT}/netlist/spuatt.spice"
    deck = gain_deck("model bench: transistor gain at each code", preamble,
                     "Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt")
    return values(simulate("transistor_gain", deck, folder), "gain_db", 8)


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise FitError(f"{missing} is not set; the model bench runs under signoff") from None


def prepare():
    """The run's folder, netlists and corner, with the compiled model checked and ngspice set up."""
    folder, header, netlist, vdd, temp = environment()
    if not OSDI.exists():
        raise FitError(f"{OSDI} is missing; run make model")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder, header, netlist, vdd, temp


def main():
    try:
        folder, header, netlist, vdd, temp = prepare()
        params, extra = fit(folder, header, netlist, temp)
        (folder / "model.spice").write_text(model_card(params))
        (folder / "fit.json").write_text(json.dumps({"params": params, "fit": extra}, indent=1))
        print("fit: " + ", ".join(f"{name} {value:.5g}" for name, value in params.items()))
        print(f"fit: triode rms error {100 * extra['triode_rms_log']:.2f} % over vg "
              f"{extra['triode_gate_range_v'][0]:.3f} to {extra['triode_gate_range_v'][1]:.3f} V, "
              f"follower gain {extra['follower_gain']:.4f}, pole {extra['follower_pole_hz'] / 1e6:.0f} MHz")

        model = model_gains(folder, params, vdd, temp)
        transistors = transistor_gains(folder, header, netlist)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        print(f"model_gain_db = {model[code]:.5f}")
        print(f"transistor_gain_db = {transistors[code]:.5f}")
        print(f"agree_db = {abs(model[code] - transistors[code]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
