# spuatt

spuatt is a differential attenuator for the IF gain chain of a wideband receiver, on SKY130. The
coarse code k (k = 4·b2 + 2·b1 + b0) and the fine code f (f = 2·f1 + f0) set the gain from the
input pins to the output pins to −(4 + k + f/4) dB, 32 codes from −4 to −11.75 dB in 0.25 dB steps.
The gain rows read the small-signal gain from the pins at 1 MHz. That gain must hold within 0.8 dB
over process, supply (1.62 to 1.98 V), temperature (−40 to 125 °C) and mismatch, each step must be
0.25 dB within 0.1 dB, and the bandwidth, where the response falls 3 dB below the 1 MHz gain, must be
at least 100 MHz. Toward 100 MHz the followers peak into the 0.5 pF loads, and the response rises
above the 1 MHz gain before it rolls off (the frequency-response plot under Plots in the
[datasheet](doc/datasheet.md)), so near the top of the band the gain can be further from the
programmed value than the gain rows give. We number the codes n = 4k + f, so that code n sets
−(4 + n/4) dB.

Each side has a res_high_po arm from its input pin to a divider node, and one nfet_01v8_lvt in deep
triode sits between the two divider nodes. Because the device is driven symmetrically, its v_ds/2 term
cancels. A master copy of the divider is driven from rp and rn, and an error amplifier servos its
gate until the master's ratio equals the ratio of a tap pair on a logarithmic resistor string across
the same two nets. The slave shares the gate, so its gain follows a resistor ratio rather than
mobility or threshold. The fine code needs no second signal stage: the string has nine coarse tap
pairs, and four equal resistors across each neighbouring pair of taps give the three steps between
them, so the amplifier compares whichever of the 32 ratios the code selects. spuatt_ref puts rp
and rn on the input common mode, 0.1 V either side of it for refp and refn at 0.40 and 0.20 V, so
that the master sees the overdrive that the slave sees wherever the driver puts the inputs. PMOS source followers drive the output pins.

```
refp, refn, inp, inn ──► spuatt_ref ──► rp, rn
rp, rn ──► spuatt_taps (b2..f0) ─────► tapp, tapn ──┐
rp, rn ──► master divider, Mm ───────► mp, mn ─────┴──► spuatt_ea ──► vg ──► gates of Mm and Ms
inp, inn ► slave divider, Ms ────────► dp, dn ─────────► spuatt_sf ──► outp, outn
ibias ───► spuatt_bias ──► vbp (to spuatt_ea and spuatt_ref), ibf (10 µA from the followers' diode)

the master and slave dividers together are spuatt_core
```

| pin | level |
|---|---|
| inp, inn | 0.25 to 0.35 V common mode, up to 200 mVpp differential, 100 Ω source each |
| outp, outn | 0.60 to 1.07 V common mode (bench sf_ac, tt, ss, ff and fs at both temperature ends), 0.5 pF load each |
| refp, refn | 0.40 V and 0.20 V, into gates only, so a resistor divider can drive them |
| ibias | 10 µA ± 20 % into the pin |
| b2, b1, b0 | coarse code, 0 or vdd, b2 is the MSB |
| f1, f0 | fine code, 0 or vdd, f1 is the MSB |
| vdd, vss | 1.62 to 1.98 V |

## Results

The corners are the locked ones: tt (1.8 V), ss (1.62 V, resistors high), ff (1.98 V, resistors low)
and fs (1.62 V, resistors low), the last for the gate's headroom at code 31. Each table gives the
worst figure at each corner, over the codes that its bench runs (all 32 for fine; the eight coarse
codes and code 31 for loop, ripple and settling, whose steps also pass code 27; the eight coarse
codes for the rest) and both temperature ends, the 20 mismatch samples of the gain and fine rows, and
the settings of the later rows: the inputs at 0.25 and 0.35 V (gain_error_cm), sines of 10 mV at 1,
12, 47 and 148 MHz on vdd at once (ripple_spur), ibias at 8 and 12 µA (settling_bias,
phase_margin_bias), and the amplifier's output at 0.8 V, 1.2 V and vdd − 0.15 V (ea_headroom,
bench ea_loop). Both are written by `tools/results_table.py` (`make summary`) from
`spec/values.csv` of `signoff run signoff/spuatt.toml` and `signoff run signoff/spuatt_core.toml`,
and the Netlist column from the cells that those runs simulated: spuatt_core is drawn
(`layout/spuatt_core.tcl`), and every row runs on its extraction (capacitance only), with the other
five blocks as schematics. Stretch rows gate nothing, and a row whose bench is not built yet reads
pending. The tables below are from the CI run (`.ci/run` in a clean clone, empty HOME) of commit
4d6c906.

The whole attenuator (configuration spuatt):

<!-- results: tools/results_table.py spuatt -->
| Row | Bench | Limit | tt | ss | ff | fs | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | function | ≤ 0.8 dB | 0.1 | not run | not run | not run | spuatt_core extracted, other blocks schematic |
| function | function | ≤ 0.8 dB | 0.1 | 0.0398 | 0.1523 | 0.1772 | spuatt_core extracted, other blocks schematic |
| gain_error | gain | ≤ 0.8 dB | 0.464 | 0.4869 | 0.4281 | 0.4375 | spuatt_core extracted, other blocks schematic |
| gain_error_stretch (stretch) | gain | ≤ 0.4 dB | 0.464 | 0.4869 | 0.4281 | 0.4375 | spuatt_core extracted, other blocks schematic |
| bandwidth | bandwidth | ≥ 100 MHz | 271.9 | 257.4 | 289 | 274.5 | spuatt_core extracted, other blocks schematic |
| thd | thd | ≤ -40 dBc | -46.07 | -45.54 | -46.88 | -47 | spuatt_core extracted, other blocks schematic |
| thd_stretch (stretch) | thd | ≤ -50 dBc | -46.07 | -45.54 | -46.88 | -47 | spuatt_core extracted, other blocks schematic |
| settling | settling | ≤ 0.1 dB | 0.01931 | 0.03614 | 0.01409 | 0.03166 | spuatt_core extracted, other blocks schematic |
| phase_margin | loop | ≥ 50 deg | 62.99 | 64.52 | 62.49 | 63.89 | spuatt_core extracted, other blocks schematic |
| bias_margin | bias_loop | ≥ 50 deg | 88.57 | 89.38 | 88.35 | 88.63 | spuatt_core extracted, other blocks schematic |
| supply_current | supply | ≤ 2.2 mA | 0.8797 | not run | not run | not run | spuatt_core extracted, other blocks schematic |
| model_agreement | model | ≤ 0.2 dB | 0.1067 | not run | not run | not run | Verilog-A model against spuatt_core extracted, other blocks schematic |
| gain_error_cm | gain | ≤ 0.8 dB | 0.4768 | 0.4948 | 0.4408 | 0.4487 | spuatt_core extracted, other blocks schematic |
| ref_input_current | gain | ≤ 1 uA | 0 | 0 | 0 | 0 | spuatt_core extracted, other blocks schematic |
| ripple_spur | ripple | ≤ -60 dBc | -67.98 | -66.5 | -67.73 | -66.37 | spuatt_core extracted, other blocks schematic |
| settling_bias | settling | ≤ 0.1 dB | 0.03413 | 0.05472 | 0.0264 | 0.05208 | spuatt_core extracted, other blocks schematic |
| phase_margin_bias | loop | ≥ 50 deg | 62.55 | 64.56 | 61.29 | 62.38 | spuatt_core extracted, other blocks schematic |
| ref_margin | ref_loop | ≥ 50 deg | 59.02 | 61.5 | 56.09 | 55.16 | spuatt_core extracted, other blocks schematic |
| gain_error_fine | fine | ≤ 0.8 dB | 0.5014 | 0.5213 | 0.4698 | 0.4823 | spuatt_core extracted, other blocks schematic |
| fine_step | fine | ≤ 0.1 dB | 0.0276 | 0.0287 | 0.02575 | 0.0266 | spuatt_core extracted, other blocks schematic |
| ea_headroom | ea_loop | ≥ 74 dB | 97.18 | 98.85 | 94.06 | 93.55 | spuatt_core extracted, other blocks schematic |
| pd_current | powerdown | ≤ 5 uA | pending | pending | pending | pending | not built yet |
| pd_isolation | powerdown | ≤ -40 dB | pending | pending | pending | pending | not built yet |
| wake_settling | wake | ≤ 0.1 dB | pending | pending | pending | pending | not built yet |
| wake_overshoot | wake | ≤ 1 dB | pending | pending | pending | pending | not built yet |
| wake_overshoot_mismatch | wake | ≤ 1 dB | pending | not run | not run | not run | not built yet |
| ramp_settling | ramp | ≤ 0.1 dB | pending | pending | pending | pending | not built yet |
| ramp_overshoot | ramp | ≤ 1 dB | pending | pending | pending | pending | not built yet |
<!-- end of results -->

The drawn core alone (configuration spuatt_core, which also checks its DRC and LVS): the slave
divider from 100 Ω sources into the followers and 0.5 pF, the gate held at each code's operating
point.

<!-- results: tools/results_table.py spuatt_core -->
| Row | Bench | Limit | tt | ss | ff | fs | Netlist |
|---|---|---|---|---|---|---|---|
| core_bandwidth | core_ac | ≥ 250 MHz | 322.6 | 299.5 | 351.7 | 339.2 | spuatt_core extracted, other blocks schematic |
<!-- end of results -->

That CI run took 919 s of wall time on 8 cores and 114 minutes of CPU time (its children's user
time 108 min 51 s and system time 5 min 23 s, from bash's `times` at the end of `.ci/run`). Since
then rows model_corners and model_im3 have added the model bench at ss and fs and bench twotone at
tt, and benches gain and fine have become cheaper (design notes, CI time). The CI run of 75e14d6
(`.ci/run` in a fresh clone, empty HOME, 8 cores) took 1277 s of wall time and 131 minutes of CPU
time (children's user time 124 min 39 s, system 6 min 8 s), so a 2-core machine needs about 66 of
its 120 minutes.

![spuatt_core as drawn](doc/spuatt_core.png)

The drawn core (`doc/spuatt_core.png`, written by `tools/layout_png.py` with `make layout-png`):
the arm array below, 64 units of res_high_po 5.73/1 in A B C D D C B A columns inside a ring of
dummy units and a substrate ring; the channel of one met3 track a net; and the row of Ms and Mm
above, A B B A with a dummy at each end, under one gate strap.

## Model

`model/spuatt.va` is a Verilog-A model of the whole attenuator with the top level's pins, compiled
by OpenVAF (`make model`), written to stand in for spuatt when the receiver's AGC loop is
simulated. It holds the slave divider with its pole and wire loads, Ms and Mm under one triode law
with a term in |v_ds|, the nine coarse tap ratios of spuatt_taps with the fine steps between them,
the master centred on the input common mode as spuatt_ref places it, a two-stage amplifier with its
fitted gain, crossing, second pole, slew and output swing, and the followers with a current that
follows ibias. Temperature enters through laws fitted once over −40, 27 and 125 °C, and the
amplifier's offset is a parameter (ea_offset, 0 by default). The model bench (`model/fit.py`,
bench `model`) fits it at the corner it is given from block decks on the same netlists as the
rows, so it follows the extracted core, and then runs the model and the transistors at all 32
codes. Rows model_agreement (tt) and model_corners (ss and fs at both temperature ends) are its
figures, and the bench also prints the step from code
24 to 28 (coarse code 6 to 7 at f = 0) at 100 ns, 300 ns and 1 µs and the −3 dB frequency at each
coarse code, model and transistors side by side. `make gainmap` runs it over every corner from −40 to 125 °C and
`make twotone` runs a two-tone sweep on it with the transistors at every level. Both record their
results, misses and failed runs too, in `doc/results/` (gainmap.md, twotone.md). Neither target
runs in CI, but the sign-off runs bench twotone at tt for row model_im3, whose figure the bench does
not print yet.

What is still open is listed, with its reason, in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on this machine (see `signoff help`),
besides ngspice, xschem, Magic, OpenVAF and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make          # netlists the cells, draws the core, compiles the model and runs the gain bench at tt
make layout   # the drawn core: build/layout/spuatt_core.gds from layout/spuatt_core.tcl
make model    # the Verilog-A model: build/model/spuatt.osdi
make gainmap  # model gain at every code, corner and temperature, written to doc/results/
make twotone  # two-tone IM3 against level on the model and on the transistors, to doc/results/
make summary  # the results tables above, from the last signoff runs under build/signoff
make test     # the measurement code's tests
make datasheet  # noise and sensitivity benches at every corner and the ripple sweep, then doc/datasheet.md and its plots
make crossings  # gain and block benches at corner crossings, written to doc/crossings.md
make op       # V_ds - V_dsat of every MOS that must be saturated, written to doc/operating_points.md
```

`make gainmap`, `make twotone`, `make crossings` and `make op` are not part of CI. They record what they
ran, failed runs too. `make datasheet` is not part of CI either, and it stops at the first input that
is missing or unreadable.

`signoff sim signoff/spuatt.toml BENCH --corner tt` runs one bench at one corner. CI (`.ci/run`)
runs `make` and `make test`, runs `signoff run` on each configuration in `signoff/` (spuatt, the
whole attenuator; spuatt_core, the drawn core alone), prints `signoff/pending` and ends with its
own wall and CPU time (bash's `times`: the shell's user and system time, then its children's).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the six leaf cells, each a schematic and its symbol, edited in xschem |
| tools/ | the tap-string calculation, which prints the spans that go into spuatt_taps.sch, the results-table writer, the crossing and operating-point runs, the layout picture and the model's records |
| netlist/ | spuatt.spice, the hand-written top level with the wire loads between blocks |
| layout/ | spuatt_core.tcl, the Magic script that places the kit's devices for the core and wires them |
| model/ | the Verilog-A model, its parameter bench (fit.py) and the two-tone bench |
| bench/ | ngspice testbenches, one for each row, and a short bench for each block |
| meas/ | Python measurement code for THD, bandwidth, settling, loop gain, supply-ripple spurs and the function bench |
| signoff/ | the two sign-off configurations, the copies of the locked limits and the pending list |
| tests/ | pytest cases, and the planted faults in tests/faults |
| doc/ | the datasheet and its plots, design review table, design notes, the crossing runs, the operating-point table, the picture of the drawn core, and the model's records in results/ |
