"""Model bench: fits the Verilog-A model to the blocks at one corner and compares it with the transistors."""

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
TOP = ROOT / "netlist" / "spuatt.spice"
CM = 0.3
KELVIN = 273.15
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# code n = 4 k + f: coarse k on b2 b1 b0, fine f on f1 f0
COARSE = range(8)
CODES = [(k, f) for k in COARSE for f in range(4)]

# the temperature laws are fitted once over these, whatever the run's own temperature
FIT_TEMPS = (-40, 27, 125)
T_REF = 27

# differential drives of the triode sweeps: from 1 mV, where the slave sits at small signal, to
# 0.16 V, above the master's 0.2 V times the ratio
DRIVES = (0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.12, 0.16)

# weight of the chord conductance's rise with the drive against the error in log current; the
# rise is what the master's large-signal correction and the distortion follow
CHORD_WEIGHT = 2

# gates at which the divider node's capacitance is taken, from Ms off to well on
CAP_GATES = (0.4, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5)

# rounding of |v_ds| in the threshold's drive term before it is fitted, and the least that the fit
# may give it. The kit's chord rises at one rate per millivolt from 1 mV up (0.15 % per mV at code
# 0's gate), so the fit ends at the floor, which keeps the corner of |v_ds| smooth for Newton.
DRIVE_EPS = 1e-6
ROUNDING_FLOOR = 0.5e-3

# slope factor of the followers' PMOS; it only shapes their residual distortion
FOLLOWER_SLOPE = 1.3

# the follower bench's load on each output
FOLLOWER_LOAD = 0.5e-12

BIAS_CURRENT = 10e-6
BIAS_SPREAD = (8e-6, 12e-6)

# the step of the plant that the AGC sees most: one coarse code at the slowest loop
STEP = (6, 7)
STEP_AT = 0.3e-6
STEP_LENGTH = 2.5e-6
STEP_READ = (100e-9, 300e-9, 1e-6)
STEP_INPUT = 0.1

# frequency at which the master node's pole is read from the loop factor's phase
MASTER_PROBE_HZ = 10e6

# frequency at which the tap nodes' load is taken in the closed loop, near the tap pair's own pole
TAP_PROBE_HZ = 2e6

# the amplifier's gain at this frequency, above its first pole, follows its unity-gain frequency
SPREAD_PROBE_HZ = 100e3

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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


def table(folder, name, columns, complex_values=False):
    """A wrdata file: the scale, then each vector (real and imaginary columns for complex ones)."""
    path = folder / name
    if not path.exists():
        raise FitError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    width = 3 if complex_values else 2
    if data.shape[1] != width * columns:
        raise FitError(f"{name} has {data.shape[1]} columns, expected {width * columns}")
    if complex_values:
        return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]
    return data[:, 0], data[:, 1::2]


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wire_loads(path=TOP):
    """The top level's wire capacitors, by name, in farads."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("cw_"):
            loads[fields[0].lower()] = spice_number(fields[3])
    for name in ("cw_dp", "cw_dn", "cw_outp", "cw_outn", "cw_mp", "cw_mn", "cw_tapp", "cw_tapn", "cw_gate"):
        if name not in loads:
            raise FitError(f"{path} has no {name}")
    return loads


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + KELVIN)


# block benches

def include(header, netlist, temp):
    return f".include {header}\n.include {netlist}\n.temp {temp}\n"


def core_deck(header, netlist, temp):
    sweeps = "".join(f"""alter Vip dc = {CM + vd / 2:.6g}
alter Vdp dc = {CM + vd / 2:.6g}
alter Vin dc = {CM - vd / 2:.6g}
alter Vdn dc = {CM - vd / 2:.6g}
dc Vg 0.6 1.7 0.01
let ids = -i(Vdp)
wrdata triode_{temp}_{index} ids
""" for index, vd in enumerate(DRIVES))
    capacitance = "".join(f"""alter Vg dc = {gate}
ac lin 1 1e7 1e7
let c_div = imag(-i(Vdp)) / 0.5 / (2 * pi * 1e7)
print c_div
""" for gate in CAP_GATES)
    return f"""* model fit: arms, triode device and node capacitance of spuatt_core at {temp} C
{include(header, netlist, temp)}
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
* capacitance of each divider node, ends in antiphase, at each gate
alter Vip dc = {CM}
alter Vin dc = {CM}
alter Vdp dc = {CM}
alter Vdn dc = {CM}
{capacitance}.endc
.end
"""


def code_bits(k, f=0):
    """(pin, 0 or 1) of coarse code k and fine code f."""
    return [("b2", k >> 2), ("b1", (k >> 1) & 1), ("b0", k & 1), ("f1", f >> 1), ("f0", f & 1)]


def bit_alters(vdd, bits):
    """alter lines that set each pin's source to 0 or vdd."""
    return "".join(f"alter V{name} dc = {vdd * level}\n" for name, level in bits)


TAP_SETTINGS = [(k, 0) for k in COARSE] + [(7, 3)]


def taps_deck(header, netlist, vdd):
    runs = "".join(bit_alters(vdd, code_bits(k, f)) + f"""op
let tap_ratio = (v(tapp) - v(tapn)) / (v(rp) - v(rn))
print tap_ratio
ac lin 1 1e3 1e3
let tap_ohm = real(v(tapp) - v(tapn))
print tap_ohm
""" for k, f in TAP_SETTINGS)
    return f"""* model fit: tap ratios of spuatt_taps, coarse codes at f = 0 and code 7 at f = 3
{include(header, netlist, T_REF)}
Vss vss 0 0
Vdd vdd 0 {vdd}
Vrp rp 0 {CM + 0.1}
Vrn rn 0 {CM - 0.1}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vf1 f1 0 0
Vf0 f0 0 0
Xtaps rp rn b2 b1 b0 f1 f0 tapp tapn vdd vss spuatt_taps
Iztap tapn tapp dc 0 ac 1

.control
{runs}.endc
.end
"""


def coarse_ratios(taps):
    """a_0 .. a_8 from the nine tap runs: the last is code 7 at f = 3, three quarters of the way to a_8."""
    if len(taps) != len(TAP_SETTINGS):
        raise FitError(f"expected {len(TAP_SETTINGS)} tap ratios, found {len(taps)}")
    ratios = list(taps[:8])
    ratios.append(ratios[7] + (taps[8] - ratios[7]) * 4 / 3)
    if not all(0 < ratio < 1 for ratio in ratios) or any(b >= a for a, b in zip(ratios, ratios[1:])):
        raise FitError(f"tap ratios do not fall from code to code inside (0, 1): {ratios}")
    return ratios


def tap_resistance(ohms):
    """Differential Thevenin resistance of the coarse tap pairs 0 .. 8 and of a sub-string, from the
    nine tap runs. A fine tap x = f / 4 of the way from pair k to pair k + 1 sees
    (1 - x) r_k + x r_k+1 + x (1 - x) r_sub, as in spuatt.va. Pair 8 is taken one step on from
    pairs 6 and 7, and the sub-string from the run at code 7, f = 3."""
    if len(ohms) != len(TAP_SETTINGS):
        raise FitError(f"expected {len(TAP_SETTINGS)} tap resistances, found {len(ohms)}")
    coarse = list(ohms[:8])
    coarse.append(2 * coarse[7] - coarse[6])
    x = TAP_SETTINGS[8][1] / 4
    sub = (ohms[8] - (1 - x) * coarse[7] - x * coarse[8]) / (x * (1 - x))
    if min(coarse) <= 0 or sub < 0:
        raise FitError(f"tap resistances out of range: pairs {coarse}, sub-string {sub:.4g} ohm")
    return coarse, float(sub)


def follower_deck(header, netlist, vdd, temp):
    spread = "".join(f"""alter Iib dc = {current}
op
let ib_spread = (i(Vsupply) - i(Vibf)) / 2
let pin_spread = v(ibias)
print ib_spread pin_spread
""" for current in BIAS_SPREAD)
    return f"""* model fit: spuatt_sf driven from ideal sources, 0.5 pF loads, at {temp} C
{include(header, netlist, temp)}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vdd vddf 0
Iib 0 ibias {BIAS_CURRENT}
Rib ibias 0 10meg
Xbias ibias vbp ibfb ref ref vdd vss spuatt_bias
Vibf ibf ibfb 0
Xsf dp dn outp outn ibf vddf vss spuatt_sf
Vdp dp 0 dc {CM} ac 0.5
Vdn dn 0 dc {CM} ac -0.5
Cp outp 0 {FOLLOWER_LOAD}
Cn outn 0 {FOLLOWER_LOAD}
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
let transfer = (v(outp) - v(outn)) / (v(dp) - v(dn))
let admittance = -i(Vdp) / v(dp)
wrdata follower_{temp} transfer admittance

alter Vdp ac = 0
alter Vdn ac = 0
alter Iout ac = 1
ac lin 1 1e6 1e6
let gout = 1 / mag(v(outp))
print gout

* the bias current 20 % either side
alter Iout ac = 0
{spread}.endc
.end
"""


def loop_circuit(header, netlist, vdd, temp, loads, bits):
    """spuatt_ea around spuatt_core and spuatt_taps, broken at the gate; the amplifier's own bits
    (eb2, eb1) are driven apart from the taps' so that the slew run can hold them."""
    return f"""{include(header, netlist, temp)}
Vss vss 0 0
Vdd vdd 0 {vdd}
Iib 0 ibias {BIAS_CURRENT}
Rib ibias 0 10meg
Xbias ibias vbp ibf ref ref vdd vss spuatt_bias
Xsf rp rn outp outn ibf vdd vss spuatt_sf
Vrp rp 0 {CM + 0.1}
Vrn rn 0 {CM - 0.1}
{bits}
Xtaps rp rn b2 b1 b0 vss vss tapp_string tapn_string vdd vss spuatt_taps
Vtapp_swing tapp tapp_string 0
Vtapn_swing tapn tapn_string 0
Xea mp mn tapp tapn gate_ea vbp eb2 eb1 vdd vss spuatt_ea
Vprobe gate_ea gate_core dc 0 ac 1
Iprobe 0 gate_core dc 0 ac 0
Xcore rp rn dp dn rp rn mp mn gate_core vss spuatt_core
Cw_mp mp vss {loads['cw_mp']}
Cw_mn mn vss {loads['cw_mn']}
Cw_tapp tapp vss {loads['cw_tapp']}
Cw_tapn tapn vss {loads['cw_tapn']}
Cw_gate gate_core vss {loads['cw_gate']}
"""


def loop_deck(header, netlist, vdd, temp, loads, extras):
    """Loop gain, amplifier and loop factor at each coarse code; at the reference temperature also
    the amplifier at the ends of the bias current's range and the output swing."""
    bits = "\n".join(f"V{name} {name} 0 0" for name in ("b2", "b1", "b0", "eb2", "eb1"))
    codes = "".join(bit_alters(vdd, code_bits(k)[:3] + [("eb2", k >> 2), ("eb1", (k >> 1) & 1)]) + f"""op
let loop_vg = v(gate_core)
let loop_ratio = (v(mp) - v(mn)) / (v(rp) - v(rn))
print loop_vg loop_ratio
alter @Vprobe[acmag] = 1
alter @Iprobe[acmag] = 0
ac dec 20 1 1e9
let amplifier = v(gate_ea) / (v(mp) - v(mn))
let beta = (v(mp) - v(mn)) / v(gate_core)
let tv = -v(gate_ea) / v(gate_core)
set voltage_run = $curplot
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 20 1 1e9
let tv = {{$voltage_run}}.tv
let amplifier = {{$voltage_run}}.amplifier
let beta = {{$voltage_run}}.beta
let forward = i(Vprobe)
let ti = -forward / (forward + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_{temp}_{k} amplifier beta loop
alter @Iprobe[acmag] = 0
destroy all
""" for k in COARSE)
    more = ""
    if extras:
        spread = "".join(f"""alter Iib dc = {current}
op
alter @Vprobe[acmag] = 1
ac dec 20 1 1e9
let amplifier = v(gate_ea) / (v(mp) - v(mn))
wrdata spread_{index} amplifier
destroy all
""" for index, current in enumerate(BIAS_SPREAD))
        more = f"""
* bias current 20 % either side, code 7
{spread}alter Iib dc = {BIAS_CURRENT}
alter @Vprobe[acmag] = 0

* tap nodes' load in the closed loop, code 7: the swing sources drive the pair in antiphase
op
alter @Vtapp_swing[acmag] = 1
alter @Vtapn_swing[acmag] = 1
alter @Vtapn_swing[acphase] = 180
ac lin 1 {TAP_PROBE_HZ} {TAP_PROBE_HZ}
let tap_load_p = 1 / (-i(Vtapp_swing))
let tap_load_n = 1 / (i(Vtapn_swing))
let tap_farad_p = -1 / (2 * pi * {TAP_PROBE_HZ} * imag(tap_load_p))
let tap_farad_n = -1 / (2 * pi * {TAP_PROBE_HZ} * imag(tap_load_n))
print tap_farad_p tap_farad_n
alter @Vtapp_swing[acmag] = 0
alter @Vtapn_swing[acmag] = 0
destroy all

* output swing: tap pairs outside the master's range drive the gate to either end
alter Vtapp_swing dc = 0.25
alter Vtapn_swing dc = -0.25
op
let swing_floor = v(gate_core)
print swing_floor
alter Vtapp_swing dc = -0.25
alter Vtapn_swing dc = 0.25
op
let swing_top = v(gate_core)
print swing_top
"""
    return f"""* model fit: master loop of spuatt_ea, spuatt_core and spuatt_taps at {temp} C
{loop_circuit(header, netlist, vdd, temp, loads, bits)}
.control
{codes}{more}.endc
.end
"""


SLEW_EDGES = (1e-6, 3e-6, 5e-6)

# then b0 falls and rises again: code 6 and back to 7, for the tap pair's settling in the loop
TAP_EDGES = (5e-6, 7e-6, 9e-6)


def slew_deck(header, netlist, vdd, loads):
    """The taps jump from code 7 to code 0 and back with the amplifier's bits held at code 7, then
    step from code 7 to 6 and back."""
    down, up, _ = SLEW_EDGES
    six, seven, stop = TAP_EDGES
    edge = f"PWL(0 {vdd} {down} {vdd} {down + 1e-9} 0 {up} 0 {up + 1e-9} {vdd})"
    b0 = (f"PWL(0 {vdd} {down} {vdd} {down + 1e-9} 0 {up} 0 {up + 1e-9} {vdd} {six} {vdd} {six + 1e-9} 0 "
          f"{seven} 0 {seven + 1e-9} {vdd})")
    bits = "\n".join([f"V{name} {name} 0 {edge}" for name in ("b2", "b1")] + [f"Vb0 b0 0 {b0}"]
                     + [f"V{name} {name} 0 {vdd}" for name in ("eb2", "eb1")])
    return f"""* model fit: slew of spuatt_ea and settling of the tap pair in the master loop
{loop_circuit(header, netlist, vdd, T_REF, loads, bits)}
.control
tran 1n {stop} 0 2n
let slew = deriv(v(gate_core))
meas tran slew_down min slew from={down} to={up}
meas tran slew_up max slew from={up} to={six}
let tap_ratio = (v(tapp) - v(tapn)) / (v(rp) - v(rn))
wrdata tap_step tap_ratio
.endc
.end
"""


def time_constant(time, value, start, stop, fraction=1 - math.exp(-1)):
    """Time from start until value has made fraction of its move from start to stop."""
    before = float(np.interp(start, time, value))
    after = float(np.interp(stop, time, value))
    if abs(after - before) < 1e-9 * max(abs(before), 1.0):
        raise FitError("the value does not move after the step")
    progress = (value - before) / (after - before)
    inside = np.nonzero((time > start) & (progress >= fraction))[0]
    if inside.size == 0:
        raise FitError("the value never reaches its mark after the step")
    index = inside[0]
    t0, t1 = time[index - 1], time[index]
    p0, p1 = progress[index - 1], progress[index]
    crossing_time = t1 if p1 == p0 else t0 + (fraction - p0) * (t1 - t0) / (p1 - p0)
    return float(max(crossing_time, start) - start)


# fitting

def charge(x):
    return np.where(x > 60, x / 2, np.log1p(np.exp(np.minimum(x, 60) / 2)))


def triode_current(params, vg, v_high, v_low, ut):
    """The model's triode law, as in spuatt.va: current from the high end to the low end.
    params are log kn, vt0, n, sigma and, if given, the rounding of |v_ds| and sigma's rise out of
    strong inversion."""
    log_kn, vt0, slope, sigma = params[:4]
    rounding = params[4] if len(params) > 4 else DRIVE_EPS
    weak = params[5] if len(params) > 5 else 0.0
    drive = np.sqrt((v_high - v_low) ** 2 + rounding**2)
    middle = ((vg - vt0) / slope - (v_high + v_low) / 2) / ut
    share = 1 / (1 + np.exp(-np.clip(middle, -120, 120) / 2))
    vp = (vg - vt0 + sigma * (1 + weak * (1 - share)) * drive) / slope
    q_high = charge((vp - v_high) / ut)
    q_low = charge((vp - v_low) / ut)
    return 2 * slope * math.exp(log_kn) * ut**2 * (q_low**2 - q_high**2)


def law_parameters(law, temp):
    """The triode parameters at temp from the temperature law, as in spuatt.va: log kn, kn_texp,
    vt0, vt_tc, n, n_tc, sigma, sigma_tc and, if given, the rounding of |v_ds| and sigma_weak."""
    log_kn, kn_texp, vt0, vt_tc, slope, slope_tc, sigma, sigma_tc = law[:8]
    dt = temp - T_REF
    return (log_kn - kn_texp * math.log((temp + KELVIN) / (T_REF + KELVIN)), vt0 + vt_tc * dt,
            slope + slope_tc * dt, sigma + sigma_tc * dt) + tuple(law[8:])


def levenberg(residual, start, bounds, iterations=200):
    """Levenberg-Marquardt with a numerical Jacobian; bounds are (index, lowest) pairs."""
    params = np.array(start, dtype=float)
    damping = 1e-2
    cost = float(np.sum(residual(params) ** 2))
    for _ in range(iterations):
        base = residual(params)
        jacobian = np.empty((base.size, params.size))
        for column in range(params.size):
            step = np.zeros_like(params)
            step[column] = 1e-6 * max(1.0, abs(params[column]))
            jacobian[:, column] = (residual(params + step) - base) / step[column]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = params + delta
            for index, lowest in bounds:
                trial[index] = max(trial[index], lowest)
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost < cost:
                params, cost, damping = trial, trial_cost, damping / 3
                break
            damping *= 4
            if damping > 1e8:
                break
        if damping > 1e8 or np.max(np.abs(delta)) < 1e-9:
            break
    return params, cost


def triode_points(sweeps, vg_range):
    points = []
    for vd, (vg, ids) in sweeps.items():
        keep = (vg >= vg_range[0]) & (vg <= vg_range[1]) & (ids > 0)
        points += [(g, vd, i) for g, i in zip(vg[keep], ids[keep])]
    if len(points) < 20:
        raise FitError(f"only {len(points)} triode points in the gate range {vg_range}")
    return (np.array(column) for column in zip(*points))


def fit_triode(sweeps, ut, vg_range):
    """Least squares on log current over the gate range that the codes use, at one temperature."""
    vg, vd, ids = triode_points(sweeps, vg_range)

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
    params, cost = levenberg(residual, [math.log(kn0), vth0 - 1.3 * CM, 1.3, 0.05], [(2, 1.0), (3, 0.0)])
    return params, math.sqrt(cost / vg.size)


def chord_rise(current, vd, small):
    """Chord conductance at each drive against the smallest drive's, less one."""
    return current / vd / (small[1] / small[0]) - 1


def fit_triode_law(by_temp, weight=CHORD_WEIGHT):
    """One law over every temperature: by_temp maps temp to (sweeps, gate range). The residual is the
    error in log current at the smallest drive, which places the gate, and the error in the chord's
    rise at every other drive, weighted, which carries the |v_ds| term and its rounding."""
    singles = {temp: fit_triode(sweeps, thermal_voltage(temp), vg_range)[0]
               for temp, (sweeps, vg_range) in by_temp.items()}
    temps = sorted(singles)
    dts = np.array(temps) - T_REF
    logs = np.log((np.array(temps) + KELVIN) / (T_REF + KELVIN))
    columns = np.array([singles[temp] for temp in temps])
    kn_slope = np.polyfit(logs, columns[:, 0], 1)[0] if len(temps) > 1 else 0.0
    start = [singles.get(T_REF, columns[0])[0], -kn_slope]
    for index in (1, 2, 3):
        slope = np.polyfit(dts, columns[:, index], 1)[0] if len(temps) > 1 else 0.0
        start += [float(np.interp(0, dts, columns[:, index])), slope]
    start += [2 * ROUNDING_FLOOR, 1.0]

    data = {}
    for temp, (sweeps, vg_range) in by_temp.items():
        smallest = min(sweeps)
        vg, ids = sweeps[smallest]
        keep = (vg >= vg_range[0]) & (vg <= vg_range[1]) & (ids > 0)
        if np.count_nonzero(keep) < 5:
            raise FitError(f"only {np.count_nonzero(keep)} triode points in the gate range {vg_range} at {temp} C")
        chords = {vd: chord_rise(sweeps[vd][1][keep], vd, (smallest, ids[keep])) for vd in sweeps if vd != smallest}
        data[temp] = (vg[keep], ids[keep], smallest, chords)

    def residual(law):
        parts = []
        for temp, (vg, ids, smallest, chords) in data.items():
            params = law_parameters(law, temp)
            ut = thermal_voltage(temp)
            small = triode_current(params, vg, CM + smallest / 2, CM - smallest / 2, ut)
            parts.append(np.log(np.maximum(small, 1e-30)) - np.log(ids))
            for vd, rise in chords.items():
                model = triode_current(params, vg, CM + vd / 2, CM - vd / 2, ut)
                parts.append(weight * (chord_rise(model, vd, (smallest, small)) - rise))
        return np.concatenate(parts)

    law, cost = levenberg(residual, start, [(4, 1.0), (6, 0.0), (8, ROUNDING_FLOOR), (9, 0.0)])
    return law, math.sqrt(cost / residual(law).size)


def quadratic_law(by_temp, relative):
    """(base, tc1, tc2) through the values at each temperature: base (1 + tc1 dt + tc2 dt^2) if relative,
    else base + tc1 dt + tc2 dt^2."""
    temps = sorted(by_temp)
    if T_REF not in by_temp:
        raise FitError(f"no value at {T_REF} C")
    base = by_temp[T_REF]
    dts = np.array(temps, dtype=float) - T_REF
    ys = np.array([by_temp[temp] for temp in temps]) - base
    if relative:
        ys = ys / base
    if len(temps) < 3:
        raise FitError(f"a quadratic law needs three temperatures, has {len(temps)}")
    design = np.column_stack([dts, dts**2])
    tc1, tc2 = np.linalg.lstsq(design, ys, rcond=None)[0]
    return base, float(tc1), float(tc2)


def power_law(by_temp):
    """Exponent e of value = base (T / T_ref)^-e, least squares in log over the temperatures."""
    temps = sorted(by_temp)
    if len(temps) < 2:
        raise FitError("a power law needs two temperatures")
    logs = np.log((np.array(temps) + KELVIN) / (T_REF + KELVIN))
    values_ = np.log([by_temp[temp] for temp in temps])
    return float(-np.polyfit(logs, values_, 1)[0])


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


def follower_capacitance(freq, transfer, admittance, gm, go, load, band=(1e6, 1e9), probe=10e6):
    """(c_gs, c_out, c_in) of one follower from its response to an ideal source, as in spuatt.va:
    H = (gm + s c_gs) / (gm + go + s (c_gs + load + c_out)) and Y = s c_in + s c_gs (1 - H).
    The first is linear in c_gs and c_out, solved by least squares over the band."""
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 5:
        raise FitError("too few points of the follower's response in the band")
    s = 2j * math.pi * freq[keep]
    h = transfer[keep]
    design = np.column_stack([s * (h - 1), s * h])
    target = gm - h * (gm + go) - s * h * load
    weights = 1 / np.abs(h)
    stacked = np.vstack([(design * weights[:, None]).real, (design * weights[:, None]).imag])
    wanted = np.concatenate([(target * weights).real, (target * weights).imag])
    c_gs, c_out = np.linalg.lstsq(stacked, wanted, rcond=None)[0]
    if c_gs <= 0 or c_out < 0:
        raise FitError(f"follower capacitances out of range: c_gs {c_gs:.3g} F, c_out {c_out:.3g} F")
    index = int(np.argmin(np.abs(freq - probe)))
    omega = 2 * math.pi * freq[index]
    c_in = float(((admittance[index] - 1j * omega * c_gs * (1 - transfer[index])) / omega).imag)
    if c_in < 0:
        raise FitError(f"follower input capacitance of {c_in:.3g} F beside its c_gs")
    return float(c_gs), float(c_out), c_in


def channel_share(gate, triode, ut):
    """Fraction of the channel's capacitance that an end sees, as in spuatt.va: sigmoid(x/2)."""
    log_kn, vt0, slope = triode[:3]
    x = ((np.asarray(gate) - vt0) / slope - CM) / ut
    return 1 / (1 + np.exp(-x / 2))


def fit_capacitance(gates, capacitances, triode, ut):
    """c_div (fixed) and c_gate (the channel's, per end) from the node capacitance at each gate."""
    if len(gates) != len(capacitances) or len(gates) < 3:
        raise FitError(f"{len(capacitances)} capacitances for {len(gates)} gates")
    share = channel_share(gates, triode, ut)
    design = np.column_stack([np.ones_like(share), share])
    fixed, channel = np.linalg.lstsq(design, np.asarray(capacitances), rcond=None)[0]
    if fixed < 0 or channel < 0:
        raise FitError(f"node capacitance splits into {fixed:.3g} F fixed and {channel:.3g} F of channel")
    return float(fixed), float(channel)


def crossing(freq, response, level):
    """First frequency at which |response| falls through level, interpolated in log-log."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError(f"the response does not fall through {level:.4g}")
    index = below[0]
    x = np.log([freq[index - 1], freq[index]])
    y = np.log([magnitude[index - 1], magnitude[index]])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def magnitude_at(freq, response, at):
    """|response| at frequency at, interpolated in log-log."""
    return math.exp(float(np.interp(math.log(at), np.log(freq), np.log(np.abs(response)))))


def phase_at(freq, response, at):
    """Unwrapped phase in degrees at frequency at, interpolated in log frequency."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    return float(np.interp(math.log(at), np.log(freq), phase))


def amplifier_poles(freq, amplifier, loop):
    """Two-pole fit of the amplifier: (A0, unity-gain frequency, second pole, loop crossing, margin).

    The second pole is placed to give the amplifier's own phase at the loop's crossing, and the
    unity-gain frequency its magnitude there, so that the model's loop crosses where the
    transistors' does with their margin."""
    a0 = float(np.abs(amplifier[0]))
    for _ in range(3):
        first = crossing(freq, amplifier, a0 / math.sqrt(2))
        a0 = float(np.abs(amplifier[0])) * math.sqrt(1 + (freq[0] / first) ** 2)
    cross = crossing(freq, loop, 1.0)
    margin = 180 + phase_at(freq, loop, cross)
    lag = (phase_at(freq, amplifier, freq[0]) - phase_at(freq, amplifier, cross)
           - math.degrees(math.atan(cross / first) - math.atan(freq[0] / first)))
    second = cross / math.tan(math.radians(lag)) if lag > 0.5 else 100 * cross
    magnitude = magnitude_at(freq, amplifier, cross)
    spread = a0 / (magnitude * math.sqrt(1 + (cross / second) ** 2))
    if spread <= 1:
        raise FitError("the amplifier has no gain at the loop's crossing")
    unity = cross * a0 / math.sqrt(spread**2 - 1)
    return a0, unity, second, cross, margin


def master_capacitance(freq, beta, ratio, r_arm, at=MASTER_PROBE_HZ):
    """Capacitance of each master node from the loop factor's lag at frequency at: the node sees
    the arm in parallel with half of Mm, r_arm times the ratio."""
    lag = -(phase_at(freq, beta, at) - phase_at(freq, beta, freq[0]))
    if not 0 < lag < 89:
        raise FitError(f"the loop factor lags {lag:.1f} deg at {at / 1e6:.0f} MHz")
    return math.tan(math.radians(lag)) / (2 * math.pi * at * r_arm * ratio)


def step_errors(time, gain, start, reads=STEP_READ, tail=0.2e-6):
    """|gain / final gain| in dB at each read time after start, the final gain the mean of the last tail."""
    if time[-1] < start + max(reads) + tail:
        raise FitError(f"the step record ends at {time[-1] * 1e6:.3f} us")
    final = float(np.mean(gain[time >= time[-1] - tail]))
    if final <= 0:
        raise FitError("the final gain is not positive")
    return [abs(20 * math.log10(float(np.interp(start + read, time, gain)) / final)) for read in reads]


def f3db(freq, response):
    """-3 dB frequency against the response at the first frequency."""
    return crossing(freq, response, float(np.abs(response[0])) / math.sqrt(2))


def fit(folder, header, netlist, vdd):
    loads = wire_loads()
    cores, followers, loops = {}, {}, {}
    for temp in FIT_TEMPS:
        log = simulate(f"core_{temp}", core_deck(header, netlist, temp), folder)
        arms = [values(log, name, 1)[0] for name in ("r_sp", "r_sn", "r_mp", "r_mn")]
        sweeps = {}
        for index, vd in enumerate(DRIVES):
            vg, ids = table(folder, f"triode_{temp}_{index}", 1)
            sweeps[vd] = (vg, ids[:, 0])
        cores[temp] = {"arms": arms, "sweeps": sweeps, "c_div": values(log, "c_div", len(CAP_GATES))}

        log = simulate(f"follower_{temp}", follower_deck(header, netlist, vdd, temp), folder)
        followers[temp] = {name: values(log, name, 1)[0] for name in
                           ("ib_f", "vout", "vsd_f", "pin_v", "gf", "fp", "gout")}
        freq, data = table(folder, f"follower_{temp}", 2, complex_values=True)
        followers[temp]["response"] = (freq, data[:, 0], data[:, 1])
        followers[temp]["ib_spread"] = values(log, "ib_spread", 2)
        followers[temp]["pin_spread"] = values(log, "pin_spread", 2)

        log = simulate(f"loop_{temp}", loop_deck(header, netlist, vdd, temp, loads, temp == T_REF), folder)
        loops[temp] = {"vg": values(log, "loop_vg", 8), "ratio": values(log, "loop_ratio", 8), "codes": []}
        for k in COARSE:
            freq, data = table(folder, f"loop_{temp}_{k}", 3, complex_values=True)
            loops[temp]["codes"].append((freq, data[:, 0], data[:, 1], data[:, 2]))
        if temp == T_REF:
            loops[temp]["swing"] = (values(log, "swing_floor", 1)[0], values(log, "swing_top", 1)[0])
            loops[temp]["tap_load"] = (values(log, "tap_farad_p", 1)[0], values(log, "tap_farad_n", 1)[0])
            loops[temp]["spread"] = [table(folder, f"spread_{index}", 1, complex_values=True)
                                     for index in range(len(BIAS_SPREAD))]

    log = simulate("slew", slew_deck(header, netlist, vdd, loads), folder)
    slews = (values(log, "slew_down", 1)[0], values(log, "slew_up", 1)[0])
    time, tap_ratio = table(folder, "tap_step", 1)
    tap_tau = time_constant(time, tap_ratio[:, 0], TAP_EDGES[1], TAP_EDGES[2])
    log = simulate("taps", taps_deck(header, netlist, vdd), folder)
    taps = values(log, "tap_ratio", len(TAP_SETTINGS))
    ratios = coarse_ratios(taps)
    r_taps, r_sub = tap_resistance(values(log, "tap_ohm", len(TAP_SETTINGS)))

    # arms and triode law
    r_by_temp = {temp: sum(core["arms"]) / 4 for temp, core in cores.items()}
    r_arm, r_tc1, r_tc2 = quadratic_law(r_by_temp, relative=True)
    by_temp = {}
    for temp, core in cores.items():
        vg, ids = core["sweeps"][DRIVES[0]]
        conductance = ids / DRIVES[0]
        r = r_by_temp[temp]
        needed = [2 * r * a / (1 - a) for a in (min(ratios) * 0.95, max(ratios) * 1.02)]
        on = [float(np.interp(1 / value, conductance, vg)) for value in needed]
        by_temp[temp] = (core["sweeps"], (min(on) - 0.03, max(on) + 0.05))
    law, rms = fit_triode_law(by_temp)
    triode = law_parameters(law, T_REF)
    ut = thermal_voltage(T_REF)
    c_div, c_gate = fit_capacitance(CAP_GATES, cores[T_REF]["c_div"], triode, ut)

    # followers
    per_temp = {}
    for temp, data in followers.items():
        gm_f, go_f, is_f, inversion = follower_parameters(data["ib_f"], data["gf"], data["gout"], thermal_voltage(temp))
        per_temp[temp] = {"is_f": is_f, "vt_f": (data["vout"] - CM) - FOLLOWER_SLOPE * thermal_voltage(temp) * inversion,
                          "ib_f": data["ib_f"], "go_f": go_f, "gm_f": gm_f}
    is_f = quadratic_law({t: p["is_f"] for t, p in per_temp.items()}, relative=True)
    vt_f = quadratic_law({t: p["vt_f"] for t, p in per_temp.items()}, relative=False)
    ib_f = quadratic_law({t: p["ib_f"] for t, p in per_temp.items()}, relative=True)
    nominal = followers[T_REF]
    cgs_f, cout_f, cin_f = follower_capacitance(*nominal["response"], per_temp[T_REF]["gm_f"],
                                                per_temp[T_REF]["go_f"], FOLLOWER_LOAD)
    low, high = nominal["ib_spread"]
    ib_f_iexp = math.log(high / low) / math.log(BIAS_SPREAD[1] / BIAS_SPREAD[0])
    pins = nominal["pin_spread"]
    r_ibias = (pins[1] - pins[0]) / (BIAS_SPREAD[1] - BIAS_SPREAD[0])
    v_ibias_by_temp = {temp: data["pin_v"] - BIAS_CURRENT * r_ibias for temp, data in followers.items()}
    v_ibias, v_ibias_tc, _ = quadratic_law(v_ibias_by_temp, relative=False)

    # error amplifier, for each setting of b2 and b1 (codes 2s and 2s + 1)
    poles = {temp: [amplifier_poles(freq, amplifier, loop) for freq, amplifier, _, loop in data["codes"]]
             for temp, data in loops.items()}
    gbw = {temp: [math.sqrt(fits[2 * s][1] * fits[2 * s + 1][1]) for s in range(4)] for temp, fits in poles.items()}
    pole2 = {temp: [math.sqrt(fits[2 * s][2] * fits[2 * s + 1][2]) for s in range(4)] for temp, fits in poles.items()}
    a0 = {temp: float(np.exp(np.mean(np.log([fit_[0] for fit_ in fits])))) for temp, fits in poles.items()}
    gbw_texp = float(np.mean([power_law({t: gbw[t][s] for t in gbw}) for s in range(4)]))
    p2_texp = float(np.mean([power_law({t: pole2[t][s] for t in pole2}) for s in range(4)]))
    a0_texp = power_law(a0)
    nominal_loop = loops[T_REF]
    spread = [magnitude_at(f_, a[:, 0], SPREAD_PROBE_HZ) for f_, a in nominal_loop["spread"]]
    gbw_iexp = math.log(spread[1] / spread[0]) / math.log(BIAS_SPREAD[1] / BIAS_SPREAD[0])
    masters = [master_capacitance(f_, b, ratio, r_arm) - c_gate * float(channel_share(vg, triode, ut))
               for (f_, _, b, _), ratio, vg in zip(nominal_loop["codes"], nominal_loop["ratio"], nominal_loop["vg"])]
    c_master = float(np.mean(masters))
    if c_master <= 0:
        raise FitError(f"master node capacitance of {c_master:.3g} F")
    # the tap pair's settling in the loop, as the tap node's RC at code 7
    c_tap = 2 * tap_tau / r_taps[7]
    floor, top = nominal_loop["swing"]
    slew = (abs(slews[0]) + abs(slews[1])) / 2
    ea_vlin = slew / (2 * math.pi * gbw[T_REF][3])

    params = {"t_ref": T_REF}
    params.update({f"a{index}": ratio for index, ratio in enumerate(ratios)})
    params.update({f"r_tap{index}": ohm for index, ohm in enumerate(r_taps)})
    params.update({
        "r_arm": r_arm, "r_tc1": r_tc1, "r_tc2": r_tc2,
        "c_div": c_div, "c_wire_div": loads["cw_dp"], "c_master": c_master,
        "r_sub": r_sub, "c_tap": c_tap,
        "kn": math.exp(law[0]), "kn_texp": law[1], "vt0": law[2], "vt_tc": law[3],
        "n_slope": law[4], "n_tc": law[5], "sigma": law[6], "sigma_tc": law[7], "v_round": law[8],
        "sigma_weak": law[9],
        "c_gate": c_gate,
        "ea_a0": a0[T_REF], "ea_a0_texp": a0_texp,
    })
    params.update({f"ea_gbw{s}": gbw[T_REF][s] for s in range(4)})
    params.update({"ea_gbw_texp": gbw_texp, "ea_gbw_iexp": gbw_iexp})
    params.update({f"ea_p2_{s}": pole2[T_REF][s] for s in range(4)})
    params.update({
        "ea_p2_texp": p2_texp, "ea_vlin": ea_vlin, "ea_floor": floor, "ea_headroom": vdd - top,
        "is_f": is_f[0], "is_f_tc1": is_f[1], "is_f_tc2": is_f[2],
        "vt_f": vt_f[0], "vt_f_tc1": vt_f[1], "vt_f_tc2": vt_f[2], "n_f": FOLLOWER_SLOPE,
        "ib_f": ib_f[0], "ib_f_tc1": ib_f[1], "ib_f_tc2": ib_f[2], "ib_f_iexp": ib_f_iexp,
        "vsd_f": nominal["vsd_f"], "go_f": per_temp[T_REF]["go_f"],
        "cgs_f": cgs_f, "cin_f": cin_f, "cout_f": cout_f, "c_wire_out": loads["cw_outp"],
        "v_ibias": v_ibias, "v_ibias_tc": v_ibias_tc, "r_ibias": r_ibias, "ibias_nom": BIAS_CURRENT,
    })
    extra = {
        "arms_ohm": {temp: core["arms"] for temp, core in cores.items()},
        "taps": taps,
        "triode_rms_log": rms,
        "triode_gate_range_v": {temp: list(value[1]) for temp, value in by_temp.items()},
        "follower_gain": nominal["gf"],
        "follower_pole_hz": nominal["fp"],
        "loop": {temp: [{"a0": fit_[0], "gbw_hz": fit_[1], "p2_hz": fit_[2], "crossing_hz": fit_[3],
                         "margin_deg": fit_[4]} for fit_ in fits] for temp, fits in poles.items()},
        "master_capacitance_f": masters,
        "slew_v_per_s": list(slews),
        "tap_step_tau_s": tap_tau,
        "tap_load_2mhz_f": list(nominal_loop["tap_load"]),
    }
    return params, extra


# model and transistor runs

def model_card(params):
    fields = " ".join(f"{name}={value:.7g}" for name, value in params.items())
    return f".model spuatt_fit spuatt {fields}\n"


MODEL_INSTANCE = "Ndut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt_fit"
TRANSISTOR_INSTANCE = "Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt"


# the benches' own parameters (input common mode, bias current, supply ripple), which a run may set
BENCH_PARAMETERS = ("vicm", "ibias_dc", "fripple", "vripple")


def bench_parameters(environ=os.environ):
    """.param lines for the bench parameters that the run sets, to follow the pin fixtures."""
    lines = []
    for name in BENCH_PARAMETERS:
        value = environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            lines.append(f".param {name} = {spice_number(value.strip())}")
    return "".join(line + "\n" for line in lines)


def preambles(params, header, netlist, vdd, temp):
    model = f".param vdd={vdd}\n.temp {temp}\n{model_card(params)}"
    transistors = f".include {header}\n.include {netlist}\n.include {TOP}\n"
    return {"model": (model, MODEL_INSTANCE, f"pre_osdi {OSDI}"), "transistor": (transistors, TRANSISTOR_INSTANCE, "")}


def ac_deck_head(title, preamble, instance, load):
    """A deck's lines up to its control loop: the code pins and a 1 V differential AC input."""
    return f"""* {title}
{preamble}
.include {ROOT}/bench/pins.spice
{bench_parameters()}.include {ROOT}/bench/code.spice
Vdd vdd 0 {{vdd}}
Vip sp 0 DC {{vicm}} AC 0.5
Vin sn 0 DC {{vicm}} AC -0.5
{instance}

.control
{load}
"""


def gain_deck(title, preamble, instance, load=""):
    return ac_deck_head(title, preamble, instance, load) + """foreach k 0 1 2 3 4 5 6 7
  foreach f 0 1 2 3
    alterparam code=$k
    alterparam fine=$f
    reset
    op
    ac lin 1 1e6 1e6
    let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    print gain_db
  end
end
.endc
.end
"""


def step_deck(title, preamble, instance, load=""):
    before, after = STEP
    bits = []
    for bit in (2, 1, 0):
        low, high = (before >> bit) & 1, (after >> bit) & 1
        bits.append(f"Vb{bit} b{bit} 0 PWL(0 {{vdd*{low}}} {STEP_AT} {{vdd*{low}}} {STEP_AT + 1e-9} {{vdd*{high}}})")
    stop = STEP_AT + STEP_LENGTH
    return f"""* {title}
{preamble}
.include {ROOT}/bench/pins.spice
{bench_parameters()}Vdd vdd 0 {{vdd}}
Vip sp 0 {{vicm+{STEP_INPUT / 2}}}
Vin sn 0 {{vicm-{STEP_INPUT / 2}}}
{chr(10).join(bits)}
Vf1 f1 0 0
Vf0 f0 0 0
{instance}

.control
{load}
save v(outp) v(outn) v(inp) v(inn)
tran 2n {stop} 0 2n
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata step gain
.endc
.end
"""


def bandwidth_deck(title, preamble, instance, load="", codes=COARSE):
    return ac_deck_head(title, preamble, instance, load) + f"""foreach k {" ".join(map(str, codes))}
  alterparam code=$k
  reset
  op
  ac dec 40 1e6 1e10
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata bandwidth_$k response
end
.endc
.end
"""


def run_circuit(kind, folder, params, header, netlist, vdd, temp):
    """Gain at every code, the step's errors and the -3 dB frequency at each coarse code."""
    preamble, instance, load = preambles(params, header, netlist, vdd, temp)[kind]
    where = folder / kind
    where.mkdir(exist_ok=True)
    (where / ".spiceinit").write_text(SPICEINIT)
    gains = values(simulate("gain", gain_deck(f"model bench: {kind} gain at each code", preamble, instance, load),
                            where), "gain_db", len(CODES))
    simulate("step", step_deck(f"model bench: {kind} step from code {STEP[0]} to {STEP[1]}", preamble, instance,
                               load), where)
    time, gain = table(where, "step", 1)
    steps = step_errors(time, gain[:, 0], STEP_AT)
    simulate("bandwidth", bandwidth_deck(f"model bench: {kind} response at each coarse code", preamble, instance,
                                         load), where)
    bandwidths = []
    for k in COARSE:
        freq, response = table(where, f"bandwidth_{k}", 1, complex_values=True)
        bandwidths.append(f3db(freq, response[:, 0]))
    return gains, steps, bandwidths


def agreement(model, transistors):
    """|model - transistors| at each code, and the worst; a missing code fails."""
    if len(model) != len(CODES) or len(transistors) != len(CODES):
        raise FitError(f"{len(model)} model and {len(transistors)} transistor gains for {len(CODES)} codes")
    differences = [abs(m - t) for m, t in zip(model, transistors)]
    return differences, max(differences)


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
        params, extra = fit(folder, header, netlist, vdd)
        (folder / "model.spice").write_text(model_card(params))
        (folder / "fit.json").write_text(json.dumps({"params": params, "fit": extra}, indent=1))
        print("fit: " + ", ".join(f"{name} {value:.5g}" for name, value in params.items()))
        print(f"fit: triode rms error {100 * extra['triode_rms_log']:.2f} % over {', '.join(map(str, FIT_TEMPS))} C, "
              f"follower gain {extra['follower_gain']:.4f}, pole {extra['follower_pole_hz'] / 1e6:.0f} MHz")
        for k, fit_ in enumerate(extra["loop"][T_REF]):
            print(f"fit: loop at code {k}: crossing {fit_['crossing_hz'] / 1e6:.3f} MHz, margin {fit_['margin_deg']:.1f} deg")
        model = run_circuit("model", folder, params, header, netlist, vdd, temp)
        transistors = run_circuit("transistor", folder, params, header, netlist, vdd, temp)
        differences, _ = agreement(model[0], transistors[0])
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for m, t, difference in zip(model[0], transistors[0], differences):
        print(f"model_gain_db = {m:.5f}")
        print(f"transistor_gain_db = {t:.5f}")
        print(f"agree_db = {difference:.5f}")
    for read, m, t in zip(STEP_READ, model[1], transistors[1]):
        label = f"{read * 1e9:.0f}ns" if read < 1e-6 else f"{read * 1e6:.0f}us"
        print(f"step_model_{label}_db = {m:.5f}")
        print(f"step_transistor_{label}_db = {t:.5f}")
    for k, m, t in zip(COARSE, model[2], transistors[2]):
        print(f"f3db_model_mhz = {m / 1e6:.2f}")
        print(f"f3db_transistor_mhz = {t / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
