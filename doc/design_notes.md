# Design notes

Each note is a failure met while designing, with its cause and the fix, or what a new view showed.
Figures name the bench and corner that gave them; benches are the decks of signoff/spuatt.toml and
signoff/spuatt_core.toml, run through `signoff sim`. Runs made outside a bench are called scratch
runs, and where a note gives no corner, none was recorded. The notes before "Layout of the core"
are from runs on the schematic. From there on, the rows simulate the extracted core, with the other
blocks as schematics.

## Divider and level correction

**Gain 0.39 dB high at code 0 before correction.** With the follower gain taken as 0.97 and no level
correction, bench gain (tt, 27 °C) gave errors from +0.39 dB (code 0) down to +0.04 dB (code 7). The
master carries 0.2 V·A across its triode device while the slave is judged at small signal, so the
master's resistance departs from the slave's most where the overdrive is smallest. The fix is the
level correction c_k and the measured follower gain (0.978, bench sf_ac at tt). c_k centres each
code's error between its highest and lowest over tt, ss and ff at both temperature ends. After it the
nominal error is at most 0.12 dB (bench gain, ss, −40 °C, code 2).

**String rounding stuck at 0.078 dB.** A tap pair is centred, so its span grows two units at a time,
and whole units in series could not beat 0.078 dB with 160 units or fewer (the string script's own
search, `tools/tap_string.py`). Half units, each two unit cells in parallel, bring it to
0.04 dB. Every element is still the same cell, so head resistance
still cancels.

**Tap ratios 0.008 dB low** (bench taps_dc, tt). The 10 Ω reference resistors drop 0.19 mV, and the ratio had been taken
against an ideal 0.2 V. The tap bench now divides by the voltage at the pins, which the master sees
too.

**Level correction moved with the wider triode devices.** With Ms and Mm at 16/2 the nominal error
rose by 0.03 to 0.16 dB (bench gain, no mismatch, tt, ss, ff and fs at both ends), because code 0's
overdrive is smaller and the master's large-signal departure larger. c_k and the follower gain
(0.9756, bench sf_ac, tt) were taken again from those runs, and the string is now 113.5 units, one
unit longer at each end and a half unit longer in the middle (worst rounding 0.043 dB). The centred
error is at most 0.144 dB with no mismatch (fs, 125 °C, code 5), and the worst of 20 samples is
0.622 dB (ss, −40 °C, sample 12).

## Gate headroom

**The gate ran into the supply at code 7.** With fs transistors, low resistors, 125 °C and 1.62 V,
bench gain put vg at 1.568 V for code 7, 52 mV under vdd, and the error there was 0.286 dB with no
mismatch. The amplifier's output PMOS was in deep triode, so the loop stopped regulating. Ms and Mm
at 10/2 needed that much overdrive because k_n is lowest when hot and the low resistor corner asks
for the lowest R_M.

We tried both ways out by simulation on a scratch copy of the gain and core_dc decks. The vg that
the master needs for code 7 (sweep of vg on core_dc, fs, low R, 125 °C, 1.62 V) was:

| Ms and Mm | vg for code 7 |
|---|---|
| 10/2 (before) | 1.624 V |
| 10/2, body on a 0.3 V p-well | 1.543 V |
| 15/2 | 1.310 V |
| 16/2, four fingers (chosen) | about 1.27 V |
| 20/2 | 1.169 V |

The p-well lowers V_th by the body effect of 0.3 V only, about 80 mV, which is not enough for the
1.47 V needed, and it would add a deep n-well, two ports and a tie that no check sees. The wider
device keeps the ports. 16/2 with four fingers splits evenly into the A B B A centroid, and bench
gain gave vg of 1.271 V at fs, 125 °C with the first string, and after the level correction below
the ss, low R, 125 °C crossing of `make crossings` gives 1.279 V, 0.34 V under vdd. The cost is a smaller overdrive at code 0, so the master's level correction grew by
about 0.1 dB and the loop factor at code 0 by 1.6 times (master loop margin 57.9° at ff, −40 °C,
bench loop, before the amplifier changes below). The slave divider keeps at least 315 MHz (bench
core_ac, ss, 125 °C), and THD at ss, 125 °C fell from −48.5 to −45.7 dBc (bench thd, code 0), because
the slave's overdrive at code 0 is smaller.

## Tap string and mux

**Tap figure over 1 ns at ff.** With ten decoupling plates, Re(Z_tap)·C at 12 MHz came to 1.04 to
1.08 ns (bench taps_dc, ff at both temperature ends), because the string is lower in resistance there and the plates already dominate.
Fourteen plates (about 11.4 pF a side) brought it under 0.9 ns at tt, ss and ff at both temperature
ends with the first 159-unit string. The level correction later shortened the string to 111 units,
and then 113.5. With 113.5 units the figure is 0.90 to 0.96 ns at ff at both temperature ends (bench
taps_dc), and it was 0.54 to 0.60 ns at ss, 125 °C with 111 units, still inside 1 ns. Tap settling is now at most 165 ns (ss, 125 °C).

**Tap settling 250 ns at ss, 125 °C** (bench taps_dc). Switches of W = 8 were too slow at 1.62 V with body effect.
W = 16 gives 230 ns against the 300 ns allowed.

**Tap impedance overstated.** A single-ended test in bench taps_dc at tt showed 3 to 4.7 kΩ, but the amplifier's tail couples
differentially, and the differential Thevenin resistance is about 2.3 kΩ. The tap bench drives a
differential test current.

## Error amplifier

**No tail headroom with pfet_01v8 inputs.** In bench ea_loop V_sg was 1.07 V (tt) to 1.19 V (ss, −40 °C)
at 10 µA, which
leaves no room for the tail at 1.62 V. The inputs are pfet_01v8_lvt.

**A_0 of 52 dB with the first mirror** (bench ea_loop, tt). An nfet_01v8 mirror of 20/4 sat at 0.71 V and pushed the input
drains into triode. A wide weak-inversion mirror, with the input wells on vdd, fixed it.

**First stage at 29 dB with an lvt mirror of L = 2** (bench ea_loop, tt). Its Early voltage is about 5.5 V, which gave
69 dB in all and 0.4 mV of error at vg = 1.5 V. A low-voltage cascode on the mirror and L = 4 inputs
raised the first stage to 35 to 41 dB.

**Systematic offset from the second stage's density.** At equal density with the mirror, y sat 6 mV
below the diode node, about 0.05 mV at the input (bench ea_loop, tt). Mixing lengths drifted 2 to
6.5 mV over tt, ss and ff. The
second stage keeps the mirror's length at 7/8 of twice its width.

**Mirror offset above the input pairs'.** The mirror carries twice the input current, so its g_m is
about 3.5 times the inputs' and a 128 µm² mirror gave 1.45 mV input-referred (estimated from the
devices' g_m at the operating point of bench ea_loop, tt). It is 256 µm² now.

**Slow loop with a large Miller capacitor.** With 1.7 to 3.2 pF the crossing at 125 °C, code 7 was only
0.32 to 0.46 MHz (bench ea_loop, corner not recorded). 0.98 pF fixed that but left 58° at ff, −40 °C, and a nulling resistor of 5.8 kΩ
(from 1.5 kΩ) brought the worst margin back to 61.8° (bench ea_loop, ff, −40 °C).

**Amplifier offset 2.7 times its budget.** The budget took 5.86 mV·µm for the input devices, which is
pfet_01v8, but the inputs had to be pfet_01v8_lvt for headroom, and that device mismatches by about
10.89 mV·µm. A run of 30 fixed-seed mismatch samples of bench ea_loop at tt gave σ = 1.77 mV, against
the 0.65 mV budgeted. The gain error still met 0.8 dB (worst 0.668 dB, bench gain, ss, −40 °C, sample
10 of 20) but missed the 0.4 dB stretch at every corner. One attempt at the stretch is recorded below.

**The output load left saturation far below vdd − 0.15 V.** Four 4/2 units on vbp have a V_dsat of
about 0.38 V, so with 0.15 V across them A_0 fell to 50 dB at tt, 125 °C and 40 dB at fs, 125 °C
(bench ea_loop). The load is now a 960/1.5 PMOS in weak inversion (V_dsat about 75 mV) on its own
240/1.5 diode, which one unit's 10 µA feeds through a copy of the cascode-bias sink.

**First stage too weak at fs, 125 °C.** There the lvt inputs' threshold is lowest, so the y-side
input drains sat only about 80 mV above their saturation edge, and A_0 was 67.6 dB even with the
output at 0.8 V (bench ea_loop). The mirror is now nfet_01v8_lvt, which sets y and the diode node
about 100 mV lower, and the inputs have L = 8. The first stage gives 39 to 41 dB.

**The second stage's ceiling near the top.** A load in weak inversion with 0.15 V across it at 125 °C
leaves the second stage about 35 dB, and the uncascoded second stage lost 3 to 4 dB more. The second
stage is cascoded as a replica of the mirror branch (twice the mirror at twice its current, with a
cascode of twice Mcascode_y), so y sits within about 1 mV of the diode node and the systematic
offset is at most 0.014 mV (bench ea_loop, every corner). The kit has no nfet_01v8_lvt model 1024 µm
wide, so the second stage is two 512/2 devices.

**Offset attempt.** Inputs at four times the old area (168/8) took the master loop's margin at code 0,
ff, −40 °C from 57.9° to 21.1° (bench loop), from their gates on the master nodes, so the inputs stay
at twice the area (84/8). They cannot be made longer either, because the tails lose their room at ss,
−40 °C. An lvt mirror of 256/1 took σ to 2.04 mV and the gain error to 0.790 dB (bench gain, ss, −40 °C,
20 samples), so the mirror is 512/2. With the larger mirror and second stage on y the margin fell to
34.6° with a 2 pF Miller capacitor, so it is about 3 pF. The offset is now σ = 1.30 mV (30 samples of
ea_loop, tt), still twice the 0.65 mV that the stretch needs.

**Margin and settling with the 3 pF Miller capacitor.** With the 5.8 kΩ nulling resistor the master
loop had 52.5° at ff, −40 °C (bench loop). Doubling it to 11.6 kΩ gives 61.6° worst over the four
corners, and settling stays at 0.083 dB (bench settling, fs, 125 °C, the step into code 7, where the
loop crosses at only 0.36 MHz). Larger resistors or a smaller capacitor traded the one for the other:
2.6 pF with 11.6 kΩ gave 55.8° and 0.063 dB, and 14 kΩ with 2.6 pF gave −10° at ss, −40 °C. Settling
is now the row with the least room.

**Tails at 47 mV of slack at ss, −40 °C** (`make op`, code 0). With the longer inputs the tails, two
units at vbp (V_dsat 0.29 V), had 0.34 V across them. The tails now take the load's bias at its own
low density (480/1.5 for 20 µA), and the lowest margin of any saturated device is 53 mV (the mirror
at ff, −40 °C, `make op`).

## Bias and followers

**A plain sink on vbp lost 8 %** (bench bias_dc, ss, −40 °C). The unit PMOS needs V_sg of 1.47 V there, so vbp is only
0.15 V there and a sink has no room for a cascode. An NMOS follower now sits between the unit's drain
(ref) and vbp, which gives the cascoded sink about 1 V.

**Unit current rose 4.4 % with supply when hot** (bench bias_dc, ff, 125 °C). With the follower at 2/1
and 20 µA, the drop across the unit fell to 0.33 V there, under its 0.39 V saturation voltage. A wide follower (40/1, weak
inversion) holds the drop at 0.56 to 0.74 V.

**The bias loop rang with a large vbp load.** At 20 µA and 1 pF compensation a step of the bias current
overshot 20 % with 10 pF on vbp (scratch step run, corner not recorded). 40 µA in the follower holds
it to 5 % at tt, ss and ff in the same scratch runs. Bench bias_loop now breaks the loop between ref
and refg and gives at least 88.2° at every corner and both ends (signoff run of signoff/spuatt.toml).

**Followers' cascodes in triode at ss.** The operating-point audit of the first build found the
cascodes Mcp and Mcn 72 to 79 mV into triode at ss at both temperature ends. At ss, −40 °C the
follower sources sit at 1.07 V, so a stack of a unit source and a cascode had 0.55 V and only 63 mV
of slack. Each follower now has one PMOS source of 200/1, a low-density copy of its own diode (8/1),
which spuatt_bias feeds with 10 µA, so vbpc is gone. The follower's own THD (bench sf_ac, ss) moved
from −94 dBc to below −110 dBc, so the cascodes were not the source of the −48.5 dBc THD row at ss,
125 °C.

**The ibias pin at 1.47 V and the vbp sink at 18 mV** (bench bias_dc, ss, −40 °C). Two stacked diodes
put the pin near vdd, and vbp at 0.149 V left Mn3 almost no room. The pin now sees one diode (a
wide-swing cascode mirror with its cascode bias made by one more unit into a 3/4 diode), and the
NMOS mirror runs at 40/1 per 10 µA. A first cut at 20/2 left Mn3 only 45 mV with sf transistors at
−40 °C, where vbp falls to 0.120 V, below its ss value. At 40/1 (160/1 for Mn3) the worst slack is
70 mV there and 97 mV at ss, −40 °C. With Mnc at 2/4 the cascode Mn1c had 54 mV at sf, 125 °C, and
4/4 left Mn1 68 mV cold, so Mnc is 3/4.

**ibf runs 4 to 11 % high** (bench bias_dc, every corner). Mn4 is not cascoded and sits at a much
larger V_ds than Mn1. A cascode would not fit at sf, −40 °C, and the extra current only raises the
followers' g_m, so it stays.

**pfet_01v8 cascodes would have needed vbpc below ground** at ss, −40 °C (the run that showed it was
not recorded), so the first build made the cascodes and their diode lvt. The cascodes are gone now.

**Follower length.** In scratch runs of the follower (corner not recorded), L of 0.35 to 0.5 gave G_f of 0.93 to 0.96 and 0.1
to 0.4 dB of spread. At L = 0.8,
W = 300 balances g_m at ff, 125 °C against bandwidth.

## Layout of the core

**Drawn as planned, clean at the first check.** `layout/spuatt_core.tcl` places the kit's own
res_high_po 5.73/1 and nfet_01v8_lvt cells from Magic's sky130 device generator and wires them by
hand. The first build gave zero DRC errors (the kit's KLayout deck and Magic's full rules) and an LVS
match of 66 devices and 10 ports (`signoff run signoff/spuatt_core.toml --only drc,lvs`). The core
measures 64.67 by 81.47 µm, 5268 µm² (the GDS's bounding box).

**Arms.** The 64 units are an 8 by 8 array with a dummy unit at every edge (100 units in all). Each
row holds the arms as sp mp mn sn sn mn mp sp, and an arm runs down one column and back up its mirror
column, so its two ends are at the top and all four centroids sit at the array's centre. The straps
down a column are all one 0.6 µm met1 plate. The turn at each arm's foot is a met2 track below the
array. The tracks nest (sn innermost), so none crosses another, and they differ in length: sp 7
pitches, sn 1, mp 5, mn 3. Only the sums enter the gains (the slave's ratio holds R_sp + R_sn, the
master's R_mp + R_mn), and both sums are 8 pitches. The dummies' heads are shorted by a met1 sheet
and tied to the ring, so LVS drops them as shorted devices.

**Ms and Mm.** They form one row, Ms Mm Mm Ms, in four islands of two 4/2 fingers each, with a
one-finger dummy island at each end whose gate, drain and source are on vss (case 17). Each island
has its bars in the order dn dp dn or dp dn dp (and mn mp mn or mp mn mp), so each node of a device
has three diffusion strips. The drains and sources drop on met2 to a channel of met3 tracks, one for
each net, between the row and the array. The gate contacts are on top only, under one met1 strap for
vg. The stubs of columns 5 and 6 are moved 1.0 and 0.6 µm off the column centres, so that they clear
the bars above them.

**No p-well.** The gate's headroom came from W/L (16/2), so the core has no isolated p-well. It keeps
its ports, and the well tie of case 18 does not arise.

**Extracted loads against the estimates.** `signoff extract signoff/spuatt_core.toml` gives, to all
other nets: dp 16.2 fF, dn 16.0 fF, mp 17.1 fF, mn 16.5 fF and vg 12.2 fF. The schematic's
estimates were 15 fF on each divider node and 30 fF on vg. The largest couplings between ports are
dp–mp 4.7 fF, dn–mn 4.3 fF and mp–mn 5.2 fF. Next come dn–inn at 2.6 fF and inn–refn at 2.1 fF,
because the inn and dn tracks are neighbours in the channel. 2.6 fF across the 2.7 kΩ arm sits
above 20 GHz.

**Bandwidth on the extraction.** core_ac at ss, 125 °C gives 307.6 MHz at the worst code, against
315 MHz on the schematic with the estimated loads (`signoff sim signoff/spuatt_core.toml core_ac
--corner ss --at temp=-40,125`). The bandwidth row falls from 265.9 to 260.1 MHz at ss, 125 °C
(`signoff sim signoff/spuatt.toml bandwidth --corner ss --at temp=-40,125`), where 265.9 MHz is the
schematic with its estimated loads before they were taken out.

**Mismatch samples are not the same draws after extraction.** The kit draws each device's mismatch
in netlist order. The extraction renumbers the devices and adds the 38 dummies, so sample k of an
extracted run is not sample k of a schematic run. The 20-sample worst of the gain bench moved from
0.55 to 0.62 dB (schematic, CI run of c1ddc23) to 0.40 to 0.48 dB (extracted, `signoff sim ...
gain --samples 20` at each corner). That is a different draw, not a better design. With 200 samples
at ss, −40 °C (`signoff sim signoff/spuatt.toml gain --corner ss --at temp=-40 --samples 200`):

| netlist | median of the per-sample worst | 90th percentile | worst | samples over 0.4 dB |
|---|---|---|---|---|
| extracted core | 0.202 dB | 0.392 dB | 0.644 dB | 19 of 200 |
| schematic (`--schematic`) | 0.193 dB | 0.371 dB | 0.731 dB | 17 of 200 |

## Model

These notes are from the first model. The section "Model as the AGC's plant" below describes the
present one, whose amplifier has two stages and whose two-tone record has a transistor point at
every level.

The first Verilog-A model (`model/spuatt.va`) was the circuit in equations: the arms and the string as
resistors of the fitted unit, Ms and Mm under one triode law, the gate set by an amplifier of
80 dB until the master's ratio equals the tap pair's, and each follower as a PMOS law fed by a
current source with an output conductance. The model bench (`model/fit.py`) fits it at the corner
it is given from three block decks on the same netlists as the rows (the extracted core, the
followers with their bias), then runs the model and the whole transistor circuit at every code.

**Model 0.05 to 0.29 dB below the transistors with a symmetric triode law.** The first law was the
charge-based one, in which the antiphase drive cancels every even term, and at tt it carried only
half of the master's large-signal correction (0.24 dB of 0.47 at code 0, model bench, tt). A
scratch deck of one nfet_01v8_lvt 16/2 with its ends at 0.3 V ± v/2 and the gate at 0.9 V (tt)
showed why. Its chord conductance rises linearly with |v|, by 1.0 % at 10 mV and 5.5 % at 50 mV,
and equally for either sign. The kit's device keeps a term in |v_ds| that the v_ds/2 argument of
the plan does not see, which we take to come from its threshold being referred to whichever end is
the source. We gave the
law a pinch-off voltage that rises with the drive (σ·|v_ds|, σ about 0.05 at tt) and fit it on
drives up to 0.16 V over the gate range that the codes use. A mobility term and a source-referenced
law with a bulk-charge factor were tried on the same sweeps and fit worse. The model now agrees
within 0.012 to 0.110 dB at tt (model bench, tt) and within 0.184 dB over every corner from −40 to
125 °C (`make gainmap`, doc/results/gainmap.md).

**The |v_ds| term is also the distortion.** A term in v·|v| gives third-order products that grow
1 dB for each dB of level, not 2. The model's IM3 at code 0 rises 23 dB from 20 to 200 mVpp, and
at 200 mVpp it is 1.6 dB under the transistors' −47.9 dBc (`make twotone`, tt,
doc/results/twotone.md). The trace in the next section finds the same term on the transistors.

## THD stretch attempt

**The distortion is the triode law of Ms at code 0.** The output's distortion is almost all third
harmonic, and it is already there on dp and dn with the gate held still. A scratch copy of bench thd
at ss, 125 °C, code 0, on the extracted core, saved the inner nodes:

| run (ss, 125 °C, code 0, extracted core) | THD | HD2 | HD3 | HD5 |
|---|---|---|---|---|
| whole circuit, outp − outn | −45.69 dBc | −81.8 dBc | −45.9 dBc | −59.9 dBc |
| whole circuit, dp − dn | −45.68 dBc | −81.8 dBc | −45.9 dBc | −59.8 dBc |
| gate held at 0.8508 V, followers in place | −45.50 dBc | −89.1 dBc | −45.6 dBc | −60.9 dBc |
| gate held at 0.8508 V, no followers, dp − dn | −45.53 dBc | −89.1 dBc | −45.7 dBc | −61.0 dBc |

0.8508 V is the gate that bench gain gives at code 0 there (extracted core). In the loop, vg moves
by 41 µV at 5 MHz and 183 µV at 10 MHz, from the channel charge of Ms. Holding the gate ideal
makes THD 0.2 dB worse, so the gate is not the cause. The followers add nothing, and the even
orders are 35 dB under HD3, so neither the common mode of dp and dn nor the arms' voltage
coefficient nor the follower's input capacitance matters. At code 0 Ms is in moderate inversion
with 62 mV across it, and its conductance rises with the swing.

A sweep of the held gate (scratch run, schematic core alone, ss, 125 °C) shows how quickly HD3
falls with overdrive. HD3 stays in antiphase with the cube of the fundamental up to 1.2 V and has
changed sign at 1.4 V, where mobility degradation takes over.

| vg | dp − dn over the input | HD3 |
|---|---|---|
| 0.85 V | −3.98 dB | −45.7 dBc |
| 0.90 V | −5.44 dB | −47.4 dBc |
| 0.95 V | −6.80 dB | −50.5 dBc |
| 1.00 V | −8.01 dB | −54.1 dBc |
| 1.20 V | −11.58 dB | −71.0 dBc |

**W/L alone cannot reach −50 dBc.** Code 0 needs 4.5 times the resistance of code 7, and code 7's
gate at fs, 125 °C, 1.62 V caps the overdrive. Scratch copies of bench thd (ss, 125 °C, code 0)
and bench gain (fs, 125 °C, no mismatch), with the schematic core and Ms and Mm both changed, gave:

| Ms and Mm | THD at code 0, ss, 125 °C | vg at code 3, fs, 125 °C | vg at code 7, fs, 125 °C |
|---|---|---|---|
| 8/2 | −51.92 dBc | 1.291 V | 1.620 V |
| 10/2 | −49.12 dBc | 1.178 V | 1.616 V |
| 12/2 | −47.45 dBc | 1.106 V | 1.472 V |
| 14/2 | −46.39 dBc | 1.056 V | 1.360 V |
| 16/2 (drawn) | −45.72 dBc | 1.018 V | 1.279 V |

With vg limited to 1.47 V, 12/2 is about the narrowest device, and it gives −47.5 dBc.

**Attempt 1: half of Ms and Mm switched by b2.** We split Ms and Mm into two 8/2 halves each, two
of the drawn 4/2 fingers per half. The first halves stay on vg. The gates of the second halves go to
a new node, which a transmission gate joins to vg while b2 is high and an NMOS pulls to vss while
b2 is low. Codes 0 to 3 then run on 8/2 and codes 4 to 7 on 16/2 as before. Code 3 puts vg at
1.279 V at fs, 125 °C, the same as code 7. This needs a new core (a second gate net and port, and
the switch), so it was simulated on a scratch copy of the project with the schematic core's netlist
split by hand and the switch (minimum-length devices) added to the copy of netlist/spuatt.spice.
Bench thd, schematic core, worst code (code 0 in every run):

| corner | 16/2 | attempt 1 |
|---|---|---|
| ss, −40 °C | −46.38 dBc | −49.64 dBc |
| ss, 125 °C | −45.72 dBc | −51.42 dBc |
| fs, −40 °C | −47.76 dBc | −52.21 dBc |
| fs, 125 °C | −47.18 dBc | −55.59 dBc |

The attempt meets −50 dBc at ss, 125 °C but misses it by 0.36 dB at ss, −40 °C, where the same
gain in overdrive buys only 3.3 dB. Codes 4 to 7 stay at −51.29 dBc or lower (ss, −40 °C,
code 4). It was not landed, and it has these costs:

| row (bench, corner, schematic core) | 16/2 | attempt 1 |
|---|---|---|
| gain error, codes 0 to 3, no mismatch (gain, fs, 125 °C) | 0.055 to 0.113 dB | 0.273 to 0.361 dB |
| settling, steps into code 3 (settling, fs, 125 °C) | 0.002 dB | 0.081 dB |
| settling, worst (settling, fs, 125 °C) | 0.083 dB | 0.083 dB |
| bandwidth, worst code (bandwidth, ss, 125 °C) | 271.9 MHz | 284.4 MHz |

The gain of codes 0 to 3 comes out 0.27 to 0.36 dB low because the master departs less from the
slave at the larger overdrive, so c_k for those codes, and with them the string, would have to be
taken again. Steps into code 3 now settle as slowly as those into code 7, which have the same gate.
The tt and ff corners, bench loop, mismatch samples and an extraction were not run for the
attempt.

## Benches and measurement

**Spurious codes at code edges.** Where two bits change in one edge they cross half the supply a
fraction of a nanosecond apart, and a time point between them decodes as a third code. Runs shorter
than 20 ns are dropped and their neighbours joined.

**Settling read late by one time step.** The step was timed at the first point with the new code,
which is up to one step after the edge, and that moved a 0.3 µs settling figure by about 3 % in `tests/test_settling.py`. The edge
is now the interpolated crossing of the changing bit.

**Follower THD of −54 dBc that was not there.** In bench sf_ac (corner not recorded), ngspice's FFT padded the record to a
power of two, so the harmonics fell between bins and leaked. The bench now takes exactly 4096 points
over 1 µs (five whole periods) with a rectangular window.

**ngspice control-language traps.** A vector made with `let` disappears with the plot it was made in,
so a value taken from an operating point must be printed before the next analysis. `meas` in a
control block prints its own `name = value` line, which the sign-off reads as a figure. A run.sp
copied out of a run folder needs the sign-off's .spiceinit beside it (ngbehavior=hsa among others).
Without it, bench thd at ss, 125 °C, code 0 gave −46.40 dBc in place of −45.72 (schematic core).

**A loop of the wrong sign read as well damped.** The loop measurement takes the loop's inversion
out of T, so a stable loop starts near 0° and the margin is 180° plus the phase where |T| falls
through 1. A loop of the wrong sign starts near 180° instead, and T = −800/((1 + s/10 kHz)(1 + s/p2))
read 218.8° of margin with p2 at 4 MHz and 269.6° with p2 at 1 GHz (`tests/test_loop.py`). The
measurement now refuses a loop whose phase at the lowest frequency lies outside −135° to +45°,
halfway between the two signs, and wraps the phase at the crossing into (−360°, 0]. A phase that
has fallen a whole turn before the crossing is refused rather than wrapped, because wrapping would
make that unstable loop read well. The master loop starts at −86.8° to −88.5° at 1 kHz (bench loop,
ss, −40 and 125 °C, with 8, 10 and 12 µA into ibias), and its worst margin with 10 µA is still
65.8° there.

**The sign read above the loop's poles.** Those −87° at 1 kHz meant that the first point already
lay above the master loop's dominant pole, so the phase there no longer said which sign the loop
had. Three poles under 1 kHz take a loop of the wrong sign from 180° to about −40°, inside the old
bounds, and such a loop read 98° of margin. The loop benches now sweep from 1 Hz at the same 20
points a decade, and the measurement wants the first point below the lowest pole. The phase there
must lie within 30° of 0° (a loop of the wrong sign, within 30° of 180°, is refused as such), and
|T| must change by less than 6 dB a decade. One pole gives 6 dB a decade only beyond 30°, so the
slope catches the case that the phase misses, a loop that two or more poles have already turned
back to near 0°. At 1 Hz the master loop reads −0.5° to −8.9° and at most 1.2 dB a decade
(bench loop, ss, tt and ff at −40 °C and fs at 125 °C, with 8, 10 and 12 µA into ibias), and the
bias and reference loops read under 0.4°.

**A resonance past the crossing.** The margin was read where |T| first falls through 1. A loop with
a Q = 40 resonance at 20 MHz that lifts |T| over 1 again read 89.9° there, while at the second
fall, near 20.4 MHz, its margin is −58.6°. The measurement now takes the smallest margin over every
crossing of |T| through 1, either way, and crossing_mhz stays the first fall. We report the
smallest margin rather than refuse such a loop, because a real bench does this. spuatt_ref's rp
driver at code 0 (bench ref_loop, ss, −40 °C) falls through 1 at 4.16 MHz with 102.4°, rises over 1
again at 8.59 MHz and falls at 10.67 MHz with 85.1°, so refusing would have left row ref_margin
without a figure there. Its figure does not move, since the rn driver's 65.9° is the row's worst.
Note that 20 points a decade can step over a resonance as narrow as that Q = 40 one.

**Settling judged at one instant.** The error was read 1 µs after the step against the segment's
last point, 3 µs after it. A tail ringing at 2.25 MHz with τ = 0.5 µs crosses zero exactly 1 µs
after the step and read 0.002 dB for a true 0.117 dB, and a tail holding 15 % of the step with
τ = 10 µs read 0.026 dB for 0.143 dB (`tests/test_settling.py`). The figure is now the largest
error from 1 µs after the step to the end of the segment, against its last value. That value
stands in for the final one only if the segment has stopped moving, so we take the mean gain over
each of its last three 0.5 µs and estimate how far the end still is from the final value (drifts
of one sign that shrink are summed on as a geometric series). A segment more than 0.005 dB from
its final value by that estimate is refused, and the slow tail above is refused at 0.12 dB. Bench
settling at fs, 125 °C gives 0.0809 dB as before, and 0.1088 dB with 8 µA into ibias, whose step
into code 7 ends 0.0027 dB from its estimated final value. Note that this already uses half of the
0.005 dB, because 3 µs segments leave a slow loop little time to finish.

**Settling against a ringing last point.** The final gain was the segment's last point, so a ring
still alive at the end moved it with the ring's phase there. A ring at 4 MHz whose crest sits on
the last point (0.011 of a 1 dB step there) read 0.0905 dB for a true 0.0881 dB, and a last point
in a trough errs the other way. The final gain is now the mean over the segment's last 0.5 µs,
the same mean that the estimate of the end's distance uses, and a segment still moving is refused
as before. Bench settling at fs, 125 °C moves by at most 0.0001 dB, to 0.0323 dB (0.0528 dB with
8 µA into ibias).

**A damaged time value passed the raw reader.** One flipped byte moved a stored time value 33 ns
back, and the THD of that code went from −45.00 to −44.65 dBc with exit 0, because the resampling
interpolates on the points in whatever order they come (`tests/test_raw.py`). The reader now
requires each plot's time or frequency to increase strictly (appended plots each start their own),
and every node voltage of a transient or operating point to stay within 10 V. Currents and AC
responses are not bounded, since the loop benches inject 1 A and their node voltages are then
impedances.

**Windows placed by the last time point.** The THD and ripple windows, and the settling bench's last
segment, ended on the raw file's last time point. A raw file measured by hand from a longer or a cut
short run was then judged over the wrong stretch of time with no warning. Each of the three posts now
reads the stop time of the tran line in the run.sp beside the raw file, refuses a file whose plots
do not all end there (within 1 ps), a missing run.sp, or tran lines that disagree, and places its
window on that stop time.

**Supply ripple.** Bench ripple is bench thd with up to four sines on vdd at once, one of vripple
at each of fripple, fripple2, fripple3 and fripple4 that is not 0. They are added by a B-source in
series with the DC source, and they start at 0, so the operating point sees vdd. The bench runs the
eight coarse codes and code 31, stepped by alter of the code sources, 1.5 µs a code, and the last
1 µs holds whole periods of the tone, of each ripple frequency of row ripple_spur (1, 12, 47 and
148 MHz) and of every sideband. `meas/ripple.py` takes the largest output component at each
f_ripple, 5 MHz − f_ripple and 5 MHz + f_ripple against the tone, twelve spurs with the four
frequencies, with each setting from `$SIGNOFF_FRIPPLE` (and the like) or from the run's deck. It
refuses a ripple frequency that puts a spur on the tone or one of its harmonics, 150 MHz among
them. The first runs, one frequency at a time and 3 µs a code, before the amplifier's repair, with
10 mV of ripple:

| run (bench ripple, 10 mV on vdd) | worst code | spur | code 2 |
|---|---|---|---|
| ss, −40 °C, 12 MHz | 0 | −33.6 dBc | −36.6 dBc |
| fs, 125 °C, 1 MHz | 0 | −76.2 dBc | −76.8 dBc |
| fs, 125 °C, 12 MHz | 0 | −53.3 dBc | −54.1 dBc |
| fs, 125 °C, 47 MHz | 0 | −45.0 dBc | −46.2 dBc |

The two sidebands are within 1 dB of each other and the spur at f_ripple itself is 44 to 57 dB
lower, so the ripple reaches the output as a modulation of the gain through the gate, and the
outputs carry almost no differential ripple of their own. A window from 1 to 2 µs gives the same
figures within 0.03 dB in all four runs, so the 2 µs before the window are enough for the loop to
settle from the start of the ripple. With no ripple (vripple = 0, ss, −40 °C, 12 MHz) the bench
prints a floor of −169 dBc or lower at every code.

**Ripple that was never on vdd.** The raw file held only the outputs, so nothing showed whether the
ripple that the spurs were searched for had been on vdd at all. A run with the wrong fripple read
−164 dBc, and one with no ripple −152 dBc, and both passed. The deck now saves v(vdd), and the post
measures its component at each ripple frequency over the same window. Every one must be within
10 % of vripple (within 1 µV of 0 with vripple = 0), or the file is refused.

**Loop benches broken by a new block's ports.** spuatt_ref brought out its two breaks as four new
ports of spuatt_open, and bench loop and bench bias_loop, which instantiate spuatt_open by its old
port list, stopped with "Too few parameters", so phase_margin, phase_margin_bias and bias_margin
had no figure. Both decks now join the new pairs on nets of their own (rpj, rnj). They must not be
named rp and rn, which pins.spice already uses for the reference sources. The drawn core's
configuration had the same gap: its fixture did not include spuatt_ref's netlist, and core_ac
failed on an unknown subcircuit until the include was added.

**Record scripts that stopped on the new rows.** Three tools that read runs had been written for a
bench with one run at tt and one value a code.
- make crossings copied the tt run of each bench, but the gain bench now runs at −40 and 125 °C at
  tt for row ref_input_current, so it found two runs and gave up. The tt run is now asked for at
  27 °C alone.
- The same tool read ref_dc as failed at two crossings, where a gmin-stepping note from ngspice's
  stderr landed inside a printed figure on the shared log ("b = −29.8" in place of cm_vdd_db). The
  crossings now keep stderr in a file of its own and still read it for errors.
- make op listed 30 numbered devices of the extracted core as out of saturation (−503 mV), because
  the extraction renames Ms and Mm. Every device of the core is a triode finger or a dummy, so the
  whole cell is left out by name.
- tools/datasheet.py stopped on ref_loop's 16 values (two loops a code) and on the fine rows, which
  have no value while they are pending. It now maps a multiple of eight values to the codes, shows
  a row on the pending list as pending, and names a run's bench parameters (inputs at 0.35 V,
  ibias 8 µA, 10 mV at 12 MHz on vdd) where the folder name carries them.

## Reference block

spuatt_ref drives the master arms and the tap string from rp and rn, which sit on the input common
mode rather than on the midpoint of refp and refn. Two amplifiers share the work. The difference
amplifier drives rp and holds rp − rn at refp − refn. It has two lvt PMOS pairs into one mirror,
(rp against refp) and (refn against rn), and because both pairs see the same input, v_icm − 0.30 V,
rp − rn follows refp − refn whatever the pairs' curvature. The common-mode amplifier drives rn. It
compares vm, the midpoint of a 20 kΩ pair across rp and rn, with vc, the midpoint of a 20 kΩ pair
between inp and inn, and so holds (rp + rn)/2 at the input common mode. Its offset alone sets the
common-mode error, and the difference amplifier's offset moves only rp − rn, because the
common-mode loop re-centres whatever rp does. refp and refn reach gates only.

Each output stage is an lvt NMOS with Miller compensation and a nulling resistor. The string and
the master always carry current from rp to rn, so rn needs only a sink, and rp gets eight vbp units
(80 µA) with a sink that takes what the load leaves. The load takes 27 to 57 µA (iref_ua of bench gain
before this block, tt, ss and ff at both ends). The units' gates, and the three tails', are fed from vbp
through 190 kΩ with 2 pF to vdd, so that their V_sg holds above 0.4 MHz, where vbp no longer
follows vdd. The sense pairs
carry 1 pF across each resistor, so that vc and vm see the same impedance.

| port | use |
|---|---|
| refp, refn | reference, gates only |
| inp, inn | input pins, through the 20 kΩ sense pair |
| rp, rn | the nets that the master arms and the string hang on, sensed |
| rpd, rnd | driver outputs, joined to rp and rn at the top level; the ref_loop bench breaks the loops there |
| vbp | gate line of spuatt_bias's PMOS units |
| vdd, vss | supply |

The block takes 0.11 mA: bench supply at tt gives 0.812 mA for the IP against 0.701 mA before it.
Bench ref_dc prints the common-mode error and the error of rp − rn at each code, and the worst
common mode against vdd from 1 to 12 MHz.

| figure (schematic, four corners at both ends) | vicm 0.30 V | vicm 0.25 and 0.35 V |
|---|---|---|
| common-mode error, no mismatch (ref_dc) | −0.20 to 0.15 mV | −0.20 to 0.18 mV |
| rp − rn against refp − refn, no mismatch (ref_dc) | −1.24 to 0.11 % | −1.07 to 1.52 % |
| common-mode error, 20 samples, tt, 27 °C (ref_dc) | σ 0.44 mV | |
| rp − rn, 20 samples, tt, 27 °C (ref_dc) | σ 0.35 % | |
| 2f of a 200 mVpp, 5 MHz tone on the common mode (scratch tran, tt, codes 0 and 7) | 10.5 µV and 0.17 µV | |

**The pairs that the plan suggested.** The first plan had two difference-difference amplifiers,
each with three pairs: (rp, inp), (rp, inn) and (refn, refp) for rp. Those pairs balance at 0.1 V
and 0.2 V of differential input, so rp − rn would follow the ratio of their large-signal currents
at 0.1 and 0.2 V, about 9 % low for a square-law pair at 0.2 V of overdrive, and degeneration costs
either headroom or offset. This was worked through on paper and not simulated.

**No room with pfet_01v8 inputs.** In the first draft the rp amplifier's tail sat at 1.584 V of
1.8 V (scratch op, tt), with V_sg of 1.18 V at 5 µA. The pairs are pfet_01v8_lvt, whose mismatch
(10.89 mV·µm) sets their area.

**First stage gain of about 3.** An nfet_01v8 mirror of 6/12 put the pair drains at 0.81 V against
tails at 0.97 V (scratch op, tt). The common-mode error was 18.8 to 33.6 mV and the difference
error −4.6 to 14.2 % (ref_dc, tt). An lvt mirror fixed it at tt.

**Both loops unstable.** With 1 pF Miller capacitors, 20 kΩ nulling resistors and 50 kΩ sense pairs
the margins were −206 to −15° (ref_loop, tt, 125 °C), both loops crossing near 2 MHz. vm sat behind
25 kΩ against the gate of the large common-mode pair, and the drivers see the string as an RC load
(spuatt_taps has about 11 pF of MIM capacitance at each tap node). A 20 kΩ pair across rp and rn
with 2 pF across each half, Miller capacitors of 6 pF (rn) and 3 pF (rp) so that the rn loop
crosses below the rp loop, and 30 kΩ nulling resistors gave 62 to 116° over the four corners at
both ends (ref_loop, draft with the pair wells on vdd). The rn nulling resistor went to
40 kΩ later, which took the worst margin from 51° to 53° (fs, 125 °C).

**Pair wells on the tails.** With the wells on their sources the pairs left saturation when hot:
the common-mode error reached −13.5 mV and the difference error ±8.6 % (ref_dc, ff, 125 °C), and
−13.9 mV and ±12.6 % at fs, 125 °C. At ff, 125 °C the tail sat at 0.66 V against a 0.57 V mirror. Body
effect on the wells is needed for the room.

**vdd through the pair wells.** With the wells on vdd, vc and vm followed vdd at −16 dB at 1 MHz
(scratch ac, tt) through the gate-to-well capacitance of the large pairs, and the rp amplifier's
pairs coupled vdd straight into rp and rn. The wells now sit on a node fed from vdd through
370 kΩ with 2 pF to vss, which carries no current and follows vdd only below 0.2 MHz. That brought
(rp + rn)/2 against vdd from −19 dB to −41 dB at 1 MHz (scratch ac on the ref_dc deck, tt).

**Pairs starved at fs, 125 °C.** An lvt mirror of 16/16 at 5 µA sat at 0.62 V against a 0.765 V
tail, and the common-mode error was ±2.7 mV with ±5.4 % on rp − rn (ref_dc, fs, 125 °C). An
nfet_01v8 mirror of 60/15 sat at 0.594 V, no better. The mirrors are now lvt 100/15 in weak
inversion (0.40 V there), the pairs are at W/L = 30 so that their g_m stays near the mirror's, and
each output device is sized to sit at the mirror's V_gs at the middle of its load (the rn sink
200/1, the rp sink 64/1). An output device at the mirror's length would be about 1600 µm wide.

**Tail current following vdd.** With the tails' gates on vbp, which drops 1.7 dB below vdd at
10 MHz (scratch ac, tt), the tail currents carried the difference into the pairs, and above the
pole of the large mirrors it no longer cancels. Moving the tails onto the filtered gate line of the
rp sources took the worst of (rp + rn)/2 against vdd from 1 to 12 MHz from −9.5 to −13.6 dB at tt
and from −3.8 to −10.7 dB at ss (ref_dc).

**Still open: the common mode against vdd above 1.5 MHz.** ref_dc prints the worst of
(rp + rn)/2 against vdd from 1 to 12 MHz, and its worst code gives −10.7 dB (ss, −40 °C) to
−14.1 dB (fs, 125 °C) over the four corners at both ends, against −34 dB. It is −41 dB at 1 MHz
and −33 dB at 1.6 MHz (scratch ac, tt), but the loops cross at 1.6 to 5.5 MHz, and above that the drivers hold rp and rn only through their output
impedance. With the block on a supply of its own in a scratch copy (tt), vdd through the other
blocks gives −18 dB at 10 MHz and vdd through this block −32 dB, so above about 5 MHz the
remainder comes in through the string and the master: the error amplifier's input wells sit on vdd
(moved to its tails in a scratch copy, the ratio at 100 MHz fell from −16 to −28 dB), and the
tap switches' gates follow vdd through their inverters. 20 pF on each of rp and rn took only 7 dB
off at 10 MHz (scratch ac, tt).

| row (schematic blocks, extracted core, 20 samples, four corners at both ends) | before this block (3db2b82) | with it |
|---|---|---|
| gain_error_cm (bench gain, vicm 0.25 and 0.35 V) | 2.98 to 3.52 dB | 0.46 to 0.55 dB |
| gain_error (bench gain, vicm 0.30 V) | 0.40 to 0.48 dB (CI of 962ea7a) | 0.45 to 0.54 dB |
| ref_input_current (bench gain, iref_ua) | 27 to 57 µA | 0 µA |
| ref_margin (bench ref_loop, no mismatch) | | 52.8° (fs, 125 °C) |
| master loop margin (bench loop, no mismatch) | 61.7° (ff, −40 °C) | 70.5° (fs, −40 °C) |
| supply current (bench supply, tt) | 0.701 mA | 0.812 mA |

The master loop figures above come from scratch copies of bench loop's run deck with
`rpj rpj rnj rnj` added to the instance, which the bench itself now has, and from the amplifier
before its redesign against supply ripple. The worst gain error with the block comes from one mismatch sample, 11, at every corner.
At ss, −40 °C with the inputs at 0.35 V, 200 samples reach 0.651 dB (bench gain, sample 171),
against 0.644 dB at 0.30 V before the block.

The drivers are not stiff above their crossings. The impedance at rp and rn, with the string and
the master across them, is 0.16 to 0.85 kΩ at 1 MHz and peaks at 1.6 to 2.3 kΩ near 10 MHz (the
current-injection plots of ref_loop, tt, both ends, codes 0 and 7), where the reference source
was 10 Ω before. It adds to the string's Thevenin resistance at the tap nodes, and the master
loop's margin above is the figure that it feeds.


## Amplifier against supply ripple and bias current

Runs outside the sign-off found two failures of the amplifier that a receiver meets: ripple on vdd
reached the gate (vg/vdd of −40 dB at 1 MHz, −20 dB at 5.6 MHz and −9 dB at 32 MHz, fs, 125 °C,
code 0), and the master loop's speed followed ibias (0.32 MHz at code 7 with 8 µA at fs, 125 °C,
bench loop, and the step into code 7 settled only to 0.109 dB). Bench gate_ripple (new) prints the
largest |vg/vdd| from 1 to 50 MHz at each code with the loop closed. The budget is −34 dB. Worst
code at each corner and end (bench gate_ripple, 10 µA, before on the old amplifier):

| corner | before, −40 °C | before, 125 °C | after, −40 °C | after, 125 °C | after, 8 and 12 µA, worst |
|---|---|---|---|---|---|
| tt | −7.62 dB | −7.29 dB | −38.41 dB | −38.86 dB | −38.15 dB |
| ss | −1.98 dB | −6.56 dB | −38.00 dB | −39.07 dB | −36.71 dB (12 µA, −40 °C) |
| ff | −8.48 dB | −8.11 dB | −38.16 dB | −38.81 dB | −37.85 dB |
| fs | −7.84 dB | −7.37 dB | −37.90 dB | −38.08 dB | −37.60 dB |

**The coupling came from three places at once.** A scratch copy of the loop with vdd split into
domains, each with its own AC source, gave at fs, 125 °C and 10 MHz: the output load with its diode
and the tails on the same bias −7.5 dB, the bias that the NMOS cascodes and sinks took from a PMOS
on vbp −8.5 dB, the input devices' wells on vdd −13.5 dB. Each is as large as the total, and they
partly cancel. Filtering vbp alone (200 kΩ and 2 pF to vdd) made the total worse, +7.8 dB at ss,
−40 °C, because the cascode bias's ripple had been cancelling part of the load's. Every path had to
go together.

**A cascode on the load with its gate on a vss-referred voltage did not help.** With the load's
V_sg held and its cascode's gate fixed, the load's source, gate and well still move with vdd while
its drain sits still, so its drain capacitance and its output conductance feed a current into the
cascode's source, and the cascode passes it on to vg (scratch run: +11 dB at 125 °C). The cascode
whose gate follows vdd (a diode to vdd, bypassed by a capacitor) moves the load's drain with vdd as
well, so the load feeds vg no ripple, and only the small cascode's own drain (96/0.5, about 50 fF)
couples vdd into vg. Its n-well is on its source. An lvt cascode did worse than a pfet_01v8 one:
at 0.16 V and 125 °C its g_m/g_ds was about 4, and the load domain read −31 dB flat from 1 to
100 MHz (scratch split, fs, 125 °C, code 7) against −36 to −42 dB with the pfet_01v8.

**The nulling resistor left vg held by 1 pF above 4.6 MHz.** With 11.6 kΩ in series with the Miller
capacitor the closed loop's output impedance at vg was 15 to 29 kΩ at 10 MHz (scratch run, ss,
−40 °C). The resistor is now 8/1.41 (about 2 kΩ), so above the crossing vg sits on the second
stage's g_m through the Miller capacitor, about 4 kΩ, and a 2 pF plate (Cgate) holds it above
20 MHz. The old 2 × 512/2 second stage on y also divided that g_m by (C_m + C_y)/C_m. Devices of
L = 1 cut C_y but put y 3 to 20 mV off the diode node; one 512/2 at the load's 40 µA, the mirror's own
device and density, keeps y within 1 mV (scratch operating-point run, every corner and end) with
half the old gate.

**The tails' common-mode current reached y above the mirror's pole.** The tails' drain capacitance
to vdd puts a common-mode current into both pairs. The mirror cancels it at y only below its pole, a
few MHz with 2 × 1024 µm² of lvt gate, and above it the current lands on the Miller node (−22 dB
at 10 MHz, scratch split, fs, 125 °C). The tails are now cascoded the same way as the load (a lvt
72/0.5 whose gate follows vdd), and their gate bias is held to vdd by 6 pF: with 2 pF the tail
domain still read −32.5 dB at ss, −40 °C, code 6, and −42.5 dB with an ideal bypass. Putting the
tails' n-well on a filtered vdd was tried and is worse (−3 dB): the body effect then makes the tail
current follow vdd.

**Input wells.** The wells had been on vdd for headroom. On the tails they removed their path but
the inputs moved towards strong inversion and the first stage lost gain at fs, 125 °C (A_0 at 0.8 V
from 111 to 97 dB, systematic offset 0.47 mV, bench ea_loop). They are now on vwell, vdd through a
200/0.35 poly resistor with 5 pF to vss: the wells carry no current, keep their body effect, and
their ripple falls 20 dB a decade above about 0.3 MHz.

**Start-up.** The first filter on vbp (200 kΩ with 10 pF to vdd) held the bias sources off for
about 6 µs after the supply ramp, since the capacitor to vdd starts vbpf at vdd: bench function read
3.8 dB at code 0 (tt, ss at both ends, 2.1 to 2.4 dB at ff and fs, −40 °C). The filter is now
200/0.35 with 35 × 35 µm (about 0.5 µs), and function reads at most 0.208 dB (fs, 125 °C).

**The loop's speed spreads with temperature more than with ibias.** At one code the crossing is 3.5
to 4 times higher at −40 °C than at 125 °C: 1.7 from the input pairs' g_m (weak inversion, I/nU_T)
and about 2.4 from the loop factor, which is set by Mm's overdrive and so follows its mobility. The
phase margin is limited by the mirror's pole, which moves with the first stage's current, so scaling
every current with the code or with ibias leaves the ratio of crossing to pole as it was. Three ways
were tried on scratch copies:

| attempt | result |
|---|---|
| Widlar tail current, to make g_m flat over temperature | rises only 1.16 times from −40 to 125 °C (res_high_po's temperature coefficient, the reference device in moderate inversion), not the 1.7 needed |
| tail current from a replica of Mm (I ∝ (vg − V_t)²), a g_m that follows the loop factor | flattens the codes, but at code 7 the current is 23.6 µA cold and 24.8 µA hot at fs, so the temperature spread stays |
| Miller capacitor switched by b2 and b1, first stage at twice the current (chosen) | about 3.5 pF at codes 6 and 7, 4.9 at 4 and 5, 6.2 at 2 and 3, 7.6 pF at 0 and 1; tails 40 µA each |

Each switched plate has an NMOS switch from an inverter on its bit, and a keeper (1/20 NMOS whose
gate is on nbias, weakly on) that holds the plate at the Miller node's level while the switch is
open, so the plate joins without a step. A keeper driven by the bit itself (about 0.1 to 0.3 MΩ)
put its R-C branch in the crossing region at codes 4 to 7 and cut code 7's crossing to 0.36 MHz at
fs, 125 °C; a 0.42/20 keeper has no model at ss (the operating point fails with NaN). A 512/4 mirror
took the offset to 1.06 mV but the margin to 49° and the ripple to −27 dB. Inputs of 168/8 (twice the
area) at twice the current keep the offset below the old one (next paragraph) and, with the
capacitors scaled, the margin: bench loop at 8, 10 and 12 µA gives at least 57.8°, 59.2° and 60.5°
(ff, −40 °C, code 2), and the crossing at code 7, fs, 125 °C is 0.51, 0.58 and 0.65 MHz, against
0.317 MHz before at 8 µA. The plan's 1 MHz is not reached: with the mirror's pole where the
offset puts it, a 1 MHz crossing there would put code 6 at −40 °C near 5 to 6 MHz, past the
margin. The settling bench reads at most 0.0216 dB (fs, 125 °C, 8 µA, step into code 7), and the same from a
scratch reading of its raw file that takes the largest error from 1 µs after each step to the end of
its segment.

**Offset.** 30 samples of bench ea_loop at tt: σ = 1.14 mV (the old amplifier gave 1.31 mV with the
same seeds). Inputs of 84/8 at twice the current gave 1.49 mV. Row gain_error (20 samples, `signoff run
signoff/spuatt.toml`): worst 0.448 dB at fs, 125 °C (0.476 dB before), 0.337 dB at fs, −40 °C, 0.402
and 0.364 dB at ss, −40 and 125 °C. `signoff sim ... gain --samples 200` at ss, −40 °C gives 0.533 dB
(0.644 dB before), its first 20 samples the same 0.533 dB, so `signoff sim` and `signoff run` do not
draw alike. The draws also differ from the old ones, since the kit draws mismatch in netlist order
and the amplifier has new devices.

**Headroom.** In a scratch copy of bench gain with refp and refn at 0.45 and 0.25 V and vicm = 0.35,
code 7 needs vg = 1.337 V at fs, 125 °C, 1.62 V, and vg/vdd there is −34.1 dB. Bench ea_loop gives
A_0 of 64.3 dB at 1.47 V (76.4 dB before), and a scratch copy of its open amplifier with more output
levels 93.8 dB at 1.34 V, 80.5 dB at 1.40 V and 73.4 dB at 1.43 V, so the 74 dB asked up to 1.47 V is met only to about 1.42 V.
At the top the load and its cascode share 0.15 V. A 192/0.5 lvt cascode (with cascoded inputs) gave
74.1 dB at 1.47 V but −17 dB of ripple at code 7, fs, 125 °C (its own drain capacitance and its low
output resistance), and PMOS cascodes on the inputs, to raise the first stage, gained nothing at fs,
125 °C, where the inputs, their cascodes and the mirror share about 0.8 V (first stage 38 to 44 dB,
scratch runs).

**Cost.** The amplifier draws 170 to 179 µA (about 100 µA before), supply_current is 0.78 mA at tt,
and its MIM plates cover about 19,100 µm² against 1,444 µm² before, most of it the four bypass
capacitors (tail and load gates, the cascode's gate, the wells).

## Followers against supply ripple

With the amplifier and spuatt_ref repaired, bench ripple still read −60.08 dBc at ss, −40 °C with
the ripple at 47 MHz (code 2, every code between −60.1 and −62.8 dBc), 0.08 dB inside the limit.
The spur was the pair of sidebands at 42 and 52 MHz, so the gain itself was being modulated. A
scratch copy of the run with one block at a time on a clean supply (code 0) gave −60.4 dBc with
every block on the rippling vdd, −59.4 to −61.1 dBc with spuatt_ea, spuatt_ref, spuatt_taps or
spuatt_bias on the clean one, and −80.3 dBc with spuatt_sf on it. The followers' current sources
take their gate from the 8/1 diode, whose 10 µA leaves the gate line about 4 kΩ to vdd against
the wire load and the sources' gate-to-drain capacitance to vss. At 47 MHz the gate then lags vdd
by several percent, the 250 µA sources follow vdd, and the output common mode moves about 1 mV. The
followers' large gates carry that back to dp and dn, where a common-mode step moves the slave's
overdrive exactly as an input common-mode offset does.

A 5 pF MIM capacitor from the gate line to vdd (Cbias, 50 × 50 µm) takes the sidebands to
−67.5 dBc in the same scratch run, and 10 pF only to −68.3 dBc, so the rest comes through the
sources' drain junctions. The capacitor starts the gate line at vdd at power-up, and the 10 µA
pulls it down in about 0.35 µs, well inside the 6 µs that bench function holds code 0.

## Ripple bench settings

The ripple bench was the costliest of the rows, about 60 s of CPU a code with reltol 1e-5, vntol
1e-8, abstol 1e-14, a 0.1 ns step and 2 µs before the 1 µs window. The maximum step fixes the time
points, so the cost follows the step and the length and hardly the tolerances. We compared shorter
runs with that reference at ss, −40 °C and fs, 125 °C with the four frequencies at once (10 mV at
1, 12, 47 and 148 MHz), codes 0 and 31, and took the cheapest whose largest spur stayed within
0.5 dB. The largest spur is the 153 MHz sideband at every code, 0.1 to 0.4 dB above the one at
143 MHz.

| before the window, step, reltol | ss, −40 °C, code 0 / 31 | fs, 125 °C, code 0 / 31 | CPU, two codes (ss / fs) |
|---|---|---|---|
| 2 µs, 0.1 ns, 1e-5 (reference) | −55.179 / −59.637 dBc | −61.268 / −68.673 dBc | 544 / 558 s for nine codes |
| 0.5 µs, 0.25 ns, 1e-4 | −55.169 / −59.629 dBc | −61.283 / −68.692 dBc | 28.0 / 29.7 s |
| 0.5 µs, 0.5 ns, 1e-4 | −55.136 / −59.602 dBc | −61.339 / −68.765 dBc | 13.8 / 14.1 s |
| 0.5 µs, 0.5 ns, 1e-3 (vntol 1e-6, abstol 1e-12) | −55.136 / −59.590 dBc | not run | 14.9 s |
| 0.25 µs, 0.5 ns, 1e-4 | −55.135 / −59.603 dBc | −61.348 / −68.773 dBc | 11.7 / 12.0 s |
| 0.5 µs, 0.75 ns, 1e-4 (chosen) | −55.082 / −59.557 dBc | −61.445 / −68.895 dBc | 11.0 / 9.8 s |

The bench now runs 0.5 µs before the window at 0.75 ns with reltol 1e-4 (vntol and abstol as
before), and the nine codes take 42.5 s of CPU at ss, −40 °C and 40.1 s at fs, 125 °C against 544
and 558 s. At every code it reads within 0.10 dB of the reference at ss, −40 °C (higher) and
within 0.22 dB at fs, 125 °C (lower). Part of that is the post's linear resampling, which loses a
little of a 150 MHz component at this step (the 148 MHz sine on vdd reads 4 % low). A step of
0.75 ns is near the coarsest the post accepts, 8 points a period at 153 MHz. We kept 0.5 µs before the window because 0.25 µs moved the lower spurs
while the loop was still settling (at fs, code 0, the 1 MHz group read −73.6 for −72.2 dBc and the
12 MHz group −78.1 for −81.2 dBc), and reltol 1e-3 saved nothing. With vripple = 0 the floor at
codes 0 and 31 is −111.7 dBc at both corners, set by the 47 MHz group (at 0.5 ns it was −137 dBc
or lower), far under the limit.

## The second phase at the pins: where it stands

With spuatt_ref, the new amplifier and the followers' bypass, every first-phase row and the six
new rows are met at tt, ss, ff and fs at both ends (CI of f067312, README tables). The figures
below are the ones that no row reads, each with its run.

**Two hundred samples.** The gain bench was run with 200 samples, schematic blocks and the
extracted core, by

    signoff sim signoff/spuatt.toml gain --samples 200 --corner fs --at temp=125 --at vicm=0.3 -j 8
    signoff sim signoff/spuatt.toml gain --samples 200 --corner ss --at temp=-40 --at vicm=0.3 -j 8
    signoff sim signoff/spuatt.toml gain --samples 200 --corner fs --at temp=125 --at vicm=0.35 -j 8

| run | worst | second | samples over 0.4 dB | samples over 0.8 dB |
|---|---|---|---|---|
| fs, 125 °C, inputs at 0.30 V | 0.848 dB (sample 90, code 7) | 0.695 dB | 16 | 1 |
| ss, −40 °C, inputs at 0.30 V | 0.628 dB (sample 90) | 0.529 dB | 13 | 0 |
| fs, 125 °C, inputs at 0.35 V | 0.838 dB (sample 90, code 7) | 0.682 dB | 14 | 1 |

The row's 20 samples give 0.456 dB at fs, 125 °C, so sample 90 is a miss of the tail that no
row sees. A probe copy of its deck reads the amplifier's input offset in the loop,
(mp − mn) − (tapp − tapn), as −4.58 mV at codes 0 and 7, while spuatt_ref adds 0.27 to 0.51 mV of
common-mode error and −1.2 % on rp − rn at code 7. Bench ea_loop with 200 samples at fs, 125 °C
gives σ 1.26 mV and a worst of −3.44 mV, and its own sample 90 reads −0.89 mV, so either the two
benches draw differently for one sample number or the offset in the loop is not the one that
ea_loop measures. Which of the two was not run down. At σ 1.26 mV, −4.58 mV is a 3.6σ draw. The earlier 200-sample worst of
0.651 dB came from other draws of a netlist with fewer devices. The offset, not spuatt_ref, is
the lever here, as it is for the stretch row. The 200-sample runs of the fine stage, under Fine
stage, replace these figures.

**Gate headroom.** The highest vg over the 200 samples at fs, 125 °C, 1.62 V with the inputs at
0.35 V is 1.403 V (bench gain), under vdd − 0.15 V = 1.47 V. The output stage keeps 74 dB of gain
only up to about 1.42 V (80.5 dB at 1.40 V, 64.3 dB at 1.47 V, scratch ea_loop at fs, 125 °C),
short of the 74 dB at 1.47 V that the plan asked for.

**Loop speed.** At 8 µA the slowest crossing is 0.51 MHz (bench loop, fs, 125 °C, code 7), half
the 1 MHz of the plan. The settling rows still hold with room: 0.0189 dB at 8 µA and 0.0113 dB at
10 µA, both at fs (CI), with the largest error from 1 µs to the end of each segment.

**spuatt_ref's common mode against vdd.** Bench ref_dc gives −30.3 to −32.6 dB at tt and
−27.9 to −29.2 dB with ss transistors and low resistors at 125 °C (make crossings) from 1 to 12 MHz,
against the −34 dB of the plan. The ripple row holds at −66.5 dBc or lower, so the shortfall is
recorded here and not on the pending list.

**Operating points.** make op now lists six devices under 50 mV: the amplifier's tail-cascode
diode Mvtc_diode (10 mV at fs, 125 °C, which being a diode cannot leave saturation), its NMOS
cascodes Mcascode_diode and Mcascode_y (19 mV at ff, 125 °C) and spuatt_ref's pairs Min_refn and
Min_rn (21 mV at fs, 125 °C). None of them moves a row, and every row passes at those corners.

## Fine stage

The fine code adds 0, 0.25, 0.5 or 0.75 dB to the coarse code's attenuation, and the servo turns
any ratio that the amplifier compares into a gain, so the fine stage lives in spuatt_taps alone. The
string has nine coarse tap pairs (the ninth at −12 dB, the far end of code 7's steps), and four equal
res_high_po 1.41/48 pieces across each neighbouring pair of taps on each side give the nodes of codes
4k + 1 to 4k + 3. A five-level NMOS tree on f0, f1, b0, b1 and b2 picks one of the 32 nodes on
each side. We did not take a longer string of whole units, which needs about 650 units for 0.025 dB
with taps that settle in about 1 µs, nor sub-pairs in the amplifier, which would put switches and
their offsets into the block that already sets the gain's random error. A sub-string interpolates
the ratio linearly, so the midpoint lies 0.0145 dB off the logarithmic one, and the tap search takes
that into account together with the rounding. The level correction between coarse codes is
interpolated linearly, and for the ninth pair it carries on the last step of the eighth, shrunk
as the steps shrink from code 5 on.

**Whole units at today's length stop at 0.05 dB.** With sub-strings on a string of 100 to 160 units,
the best placement of whole-unit taps left 0.052 dB on some code (scratch run of the string
search). The span of a pair can only move a unit at a time, and at code 31 a unit is 0.3 % of it.
Half units on a 133-unit string, or whole units on a 266-unit one, bring it to 0.027 dB. We took
the second, which needs half the cells for twice the resistance (34.0 kΩ, 5.8 µA from spuatt_ref,
bench taps_dc at tt).

**A tap search that leaned on the sub-strings.** Left free to move the upper and lower tap of a
pair apart, the search used each sub-string's load as a trim and reached 0.021 dB, but 0.030 dB
with the piece 10 % off (scratch run of the search, pieces of 23.6 units on a 133-unit string). The
piece is a different res_high_po cell from the string's unit, and its ratio to the unit moves by
5 % from −40 to 27 °C (82.3 and 86.6 units, scratch run at tt). The search now keeps each pair within
one unit of centred, takes pieces of a third of the string, and judges each placement at pieces
15 % either side of nominal: 0.027 dB a code and 0.029 dB a step at worst.

**Supply ripple through the tap switches.** With all 124 switches at W = 16, half of the gates sit
at vdd through their inverters, and their channel capacitance couples vdd into the string, so the
common mode of rp and rn against vdd went from −30.3 to −32.6 dB before the fine stage to −23.8 to
−27.6 dB (bench ref_dc, tt, codes 0 to 7), and ripple_spur fell to −61.5 dBc (bench ripple, ss,
−40 °C, 12 MHz, against −66.5 dBc before). The first two levels, on f0 and f1, hold 96 of the
switches, and they now use W = 2. That brings ref_dc back to −28.5 to −32.0 dB and ripple_spur to
−65.3 dBc in the same run. Each small switch
is about 0.9 kΩ, little beside a sub-string piece of 11 kΩ.

**Sub-string nodes settle more slowly.** A node between two taps sits behind up to one piece
(11 kΩ) besides the string, against the decoupling on tapp and tapn. With the first build's 14
plates (11.4 pF) it came within 0.01 dB in 460 to 600 ns, against 180 to 220 ns at the coarse
taps (bench taps_dc, tt), and in the settling bench the step from 6.3 to 7.3 (codes 27 to 31) left
0.062 dB after 1 µs at fs, 125 °C with 8 µA, against 0.022 dB for the step into code 28. The small
switches above raised it to 0.070 dB. Most of it is the master loop at its lowest loop gain, but
the tap node adds its own lag, so the plates went down to 10 (8.1 pF). In scratch copies of the
same runs, 10 plates give 0.053 dB there and 7 give 0.044 dB, while the master loop's worst margin
at ff, −40 °C falls from 63.2° to 61.8° and 60.4° (bench loop) and the worst spur at ss, −40 °C,
12 MHz goes from −65.3 to −64.7 dBc with 10 plates (bench ripple). The tap figure Re(Z_tap)·1.5 pF
at 12 MHz is then 0.31 to 0.98 ns at ff (bench taps_dc, both ends), just inside its 1 ns.

**Operating points at code 31.** make op now runs codes 0, 28 and 31. Seven devices have under
50 mV: the six of the earlier list and the amplifier's load cascode Mload_cascode, at 44 mV at code
31 against 109 mV at code 28 (ss transistors with low resistors, 125 °C), where vg is highest.
spuatt_ref's Min_rn fell from 21 to 9 mV (fs, 125 °C, code 0), because the 34 kΩ string draws
less than half the old string's current from rp and rn. Every row still passes at those corners.

**The reference loop lost its margin to the longer string.** The CI run of 977387f failed
ref_margin at 49.4° (bench ref_loop, ss, −40 °C, code 0, rp's driver). The same bench at ss,
−40 °C gave 62.3° on the commit before the fine stage and 50.5° on 836c7be, so the 34 kΩ string
did it, not the later switch and plate changes (49.4° on 893d647). With less than half the old
string's current rp carries less load, and above the zero of Rzero_diff and Cmiller_diff the rp
loop's gain now sat at 0 to 3 dB from 4 to 10 MHz, with a peak at 10 MHz, so it crossed at
14.7 MHz where the phase is falling fast. Fewer plates on tapp and tapn did not help (2 plates:
47.6°), a larger Mout_rp or a larger Rzero_diff made it worse (30.9° and 27.7°), and a larger
Cmiller_diff alone gave 50.2° (scratch copies, same run). A smaller Rzero_diff lowers the shelf:
20 kΩ gave 63.7° there but cost fs, 125 °C 3°, where the loop crosses at 1.5 MHz on the zero's
lead. Rzero_diff went from 30 to 22.5 kΩ and Cmiller_diff from 2.9 to 3.5 pF, which keeps the zero
near where it was (79 against 87 ns). Bench ref_loop then gives 55.2° at worst (fs, 125 °C) and
65.9° at ss, −40 °C, where the crossing is back at 2.7 to 4.6 MHz; with ibias at 12 µA 60.8° at
ss, −40 °C and 52.1° at fs, 125 °C, and with the inputs at 0.35 V 52.9° at fs, 125 °C (all scratch
runs of the repaired cell). The master loop keeps 62.7° (bench loop, ff, −40 °C, against 61.7°),
settling is unchanged (0.036 dB at ss, 125 °C, 0.055 dB with 8 µA), and the worst spur on vdd
ripple moves from −65.1 to −66.4 dBc (bench ripple, ss, −40 °C, 12 MHz; −66.3 dBc at fs), with
the 1 and 47 MHz figures within 0.4 dB of before.

**The tap-select fault stopped applying.** tests/faults/tap_select_swapped.patch was written
against 836c7be's drawing, and the resize of the f0 and f1 switches in 893d647 moved the lines it
changes, so `patch` refused all four hunks and the sign-off's faults check failed with an error in
the same CI run. It was made again against the current drawing; applied to a copy, it gives
1.044 dB on function_tt (bench function, tt), which fails the row as before.

**Figures.** Bench fine with 20 samples at tt, ss, ff and fs at both temperature ends (extracted
core, other blocks schematic, commit 836c7be) gives a worst gain error of 0.494 dB (ss, −40 °C,
sample 15) and a worst step error of 0.031 dB (ss, 125 °C, sample 13). Without mismatch the steps
are within 0.024 dB and the codes within 0.133 dB (fs, 125 °C). The gate reaches 1.373 V at code 31
(fs, 125 °C, 20 samples) and 1.434 V with the inputs at 0.35 V (bench fine with vicm at 0.35, where
the worst gain error is 0.386 dB). That is under vdd − 0.15 V = 1.47 V, but above the 1.42 V up to
which the amplifier keeps 74 dB, so the gain error budget's finite-gain term at code 31 runs a
little over its line there. The loop bench, now with code 31, keeps at least 62.1° (tt and ff at
both ends, ibias at 8, 10 and 12 µA).

**Two hundred samples with the fine stage.** Bench fine was run with 200 samples at the two
corner ends where the row's 20 samples are worst, and at fs, 125 °C with the inputs at 0.35 V,
on 5cbd760 (extracted core, other blocks schematic, configuration spuatt), by

    signoff sim signoff/spuatt.toml fine --corner fs --at temp=125 --samples 200 -j 3
    signoff sim signoff/spuatt.toml fine --corner ss --at temp=-40 --samples 200 -j 3
    signoff sim signoff/spuatt.toml fine --corner fs --at temp=125 --at vicm=0.35 --samples 200 -j 4

| run | worst gain error | second | samples over 0.4 dB | worst step error | highest vg |
|---|---|---|---|---|---|
| fs, 125 °C, inputs at 0.30 V | 0.779 dB (sample 63, code 31) | 0.647 dB | 17 | 0.032 dB | 1.414 V |
| ss, −40 °C, inputs at 0.30 V | 0.594 dB (sample 63, code 31) | 0.550 dB | 17 | 0.029 dB | 1.095 V |
| fs, 125 °C, inputs at 0.35 V | 0.766 dB (sample 63, code 31) | 0.635 dB | 16 | 0.032 dB | 1.475 V |

No sample is over 0.8 dB, so the 0.848 dB of the earlier 200-sample run (bench gain, sample 90,
code 7, before the fine stage) is not repeated. That is a different draw rather than a smaller
tail. The longer string, its sub-strings and the new switches change the order in which the netlist
draws its mismatch, so sample numbers do not carry over, and sample 90 now reads 0.18 dB. The worst is again one sample, about 0.02 dB inside the limit.
Its gate needs 1.475 V at code 31 with the inputs at 0.35 V, over the vdd − 0.15 V = 1.47 V that
design review case 37 allows, where the amplifier's output stage has about 64 dB of gain rather
than 74 (scratch ea_loop at fs, 125 °C, under Amplifier against supply ripple and bias current).
Less amplifier offset (the stretch row's lever) or Ms and Mm at 18/2 are the two routes. Neither
has been tried, and the pending list carries it as gate_headroom.

## Model as the AGC's plant

The AGC loop will run on the model, so the model now carries what that loop sees: all 32 codes, the
master loop's step, the divider and follower poles, one temperature law, the bias current and the
amplifier's offset. The model bench (`python3 -m model.fit`, bench model) fits it once per run from
block decks on the same netlists as the rows, then runs the model and the transistors side by side.

| model part | fitted from | what it takes |
|---|---|---|
| tap ratios a_0 .. a_8 | spuatt_taps alone, rp and rn stiff: codes 0 to 7 at f = 0, and code 7 at f = 3 for a_8 | ratio a_k + (f/4)(a_k+1 − a_k) at code n = 4k + f |
| tap settling | the same runs, differential resistance of each tap pair at 1 kHz, and the tap pair's 63 % time after the step from coarse code 6 to 7 in the loop block | r_tap0 .. r_tap8, r_sub for the sub-strings, c_tap |
| reference | none: rp and rn sit at v_icm ± (refp − refn)/2, v_icm at inp and inn, as spuatt_ref puts them | refp and refn draw no current |
| arms, Ms and Mm | spuatt_core at −40, 27 and 125 °C: arms, drain sweeps from 1 to 160 mV, node capacitance at seven gates | r_arm with a quadratic law, one triode law (kn as a power of T, vt0, n and σ linear in T), c_div and c_gate |
| amplifier | spuatt_ea around spuatt_core and spuatt_taps, broken at the gate, at each coarse code and the three temperatures; a transient of the same loop for the slew; taps outside the range for the swing | A_0, unity-gain frequency and second pole for each setting of b2 and b1, power laws in T and in I(ibias), slew as ea_vlin, output floor and headroom, ea_offset (0, for the user) |
| master nodes | the loop factor's lag at 10 MHz in the same runs | c_master |
| followers | spuatt_sf with spuatt_bias at the three temperatures, and at 8 and 12 µA | PMOS law with quadratic laws in T, c_gs from the response to an ideal source, current source following I(ibias) |
| wire loads | netlist/spuatt.spice (Cw_dp, Cw_outp and the loop's Cw_mp, Cw_tapp, Cw_gate) | c_wire_div, c_wire_out |

The bench prints agree_db at all 32 codes (row model_agreement), and as its own figures the step
error 100 ns, 300 ns and 1 µs after the step from code 24 to 28 (coarse code 6 to 7 at f = 0,
100 mV DC across the inputs) and the −3 dB frequency at each coarse code, each for the model and for the transistors. At tt
(commit 514d5d1, spuatt_core extracted, the other blocks schematic, 55 s of CPU):

| figure | model | transistors |
|---|---|---|
| worst agree_db over 32 codes | 0.106 dB (code 9) | |
| step error at 100 ns | 0.734 dB | 0.715 dB |
| step error at 300 ns | 0.096 dB | 0.061 dB |
| step error at 1 µs | 0.000 dB | 0.0005 dB |
| f−3dB, code 0 | 333 MHz | 311 MHz |
| f−3dB, code 7 | 447 MHz | 429 MHz |
| loop crossing, code 7 | | 1.29 MHz, 73° |

`make gainmap` checks the temperature law between its three points, and `make twotone` records the
transistors beside the model at every level (doc/results/, commit 45d8313). At tt the worst
agreement over the six temperatures is 0.136 dB, at −40 °C, and the step errors at 100 ns agree
within 0.08 dB from −40 to 125 °C (0.577 against 0.500 dB cold, 0.847 against 0.859 dB hot). Over
all four corners the worst is 0.149 dB (ss, −40 °C, code 0), where a refit at each temperature had
given 0.184 dB at tt, −40 °C.

The bench passes the run's own vicm and ibias_dc to both circuits, so the dependences can be
checked with `--at` (model bench, tt, commit 45d8313, the fit always at 10 µA and 0.30 V):

| run | worst agree_db | step at 100 ns, model / transistors | step at 300 ns | f−3dB code 0 |
|---|---|---|---|---|
| ibias 8 µA | 0.085 dB | 0.763 / 0.773 dB | 0.142 / 0.103 dB | 310 / 292 MHz |
| ibias 12 µA | 0.125 dB | 0.708 / 0.666 dB | 0.063 / 0.040 dB | 351 / 326 MHz |
| inputs at 0.25 V | 0.085 dB | 0.734 / 0.710 dB | | |
| inputs at 0.35 V | 0.128 dB | 0.734 / 0.721 dB | | |

**A leak that was an offset.** The first cut read 0.36 dB at code 7 (model bench, tt). The
amplifier's first stage has a leak that stops it winding up while the output is clamped, written
with a smooth clamp. Inside the window the smooth clamp still leaves a few microvolts, which the
leak turns into about 5 mV at the input. The leak now uses a function that is exactly zero inside.

**Follower input as a capacitor to ground.** With the follower's 10 MHz input capacitance (40 fF) on
the divider node, f−3dB was 348 to 405 MHz against 311 to 430 on the transistors (model bench, tt),
a spread of 16 % over the codes against 38 %. The follower's C_gs (0.69 pF) is bootstrapped at low
frequency only, and near the follower's pole most of it comes back onto the divider node. C_gs now
sits from gate to source, fitted with c_out to the follower's response from an ideal source.

**OpenVAF built a wrong model from an equal line.** Writing the fine ratio as
`coarse + f / 4.0 * (fine - coarse)` instead of through an intermediate variable gave a build whose
divider node acted as if its capacitance were scaled by the code: f−3dB 380 instead of 333 MHz at
code 0, the same card and operating point. With 1 pF on the node alone the bad build gave 169 MHz
at code 0 and 454 MHz at code 7, where R_th·C gives 122 and 264 MHz and the good build 116 and 245.
A transient run at 300 MHz differed as much, so it was not the AC matrix alone. We did not find
the cause in OpenVAF. tests/test_model.py now runs the compiled model with 1 pF on the node and
checks the pole against its equation, so a build like that fails `make test`.

**The fine stage before it was drawn.** Until spuatt_taps had its fine stage, codes 4k + f read as
4k on the transistors, and the model's 0.25 dB steps showed as 0.90 dB of disagreement at f = 3.
After the merge the same bench gives 0.137 dB with the law of that commit.

**The longer string is slower.** The 266-unit string puts 7.7 to 9.2 kΩ behind each tap pair and
24 kΩ behind a fine tap (differential, at 1 kHz), and after the merge the transistors' step error
at 100 ns rose from 0.61 to 0.71 dB (model bench, tt). The model first had the ratio reach the
amplifier at once, and read 0.48 dB. A probe of the transistors' step shows the tap pair taking
about 55 ns to make 63 % of its move while vg stays put for the first 30 ns. We first gave the tap
node the amplifier's input load, 3.2 pF a side in the closed loop at 2 MHz, which gives 12 ns and
0.55 dB. That load was taken between spuatt_taps and the amplifier, so it left out the decoupling
plates on tapp and tapn inside spuatt_taps (11.4 pF a side then, 8.1 pF since the taps' switches
were resized). The fit now takes the tap pair's 63 % time from a transient of the loop block (code
6 to 7 with the amplifier's bits held) and sets c_tap from it and r_tap7: 57.7 ns and 11.9 pF at tt
after the resize, the plates and the amplifier together. The model then reads 0.734 dB at 100 ns
against the transistors' 0.715, and 0.096 dB at 300 ns against 0.061. A fine tap sees up to 2.7
times the resistance of a coarse one, and the model's fine steps settle that much more slowly,
which no transistor run has checked yet.

**Chord weight and the cold end.** The triode law is fitted on the log current at 1 mV, which places
the gate, and on the chord conductance's rise at every larger drive, weighted. With a weight of 30
the law's n fell from 1.70 at −40 °C to 1.16 at 125 °C and the model read 0.248 dB at −40 °C (tt,
`make gainmap`). A weight of 2 gave 0.142 dB there and at most 0.12 dB elsewhere, and letting σ rise
out of strong inversion (sigma_weak) gives 0.136 dB at −40 °C and at most 0.115 dB at the other
five temperatures.

**The small-signal distortion is still optimistic.** At code 0's gate the kit's chord rises
0.15 % per mV from 1 mV on, almost linearly (10.2 % at 80 mV), while the charge law gives half of
that at small drive and bends upward (0.07 % at 2 mV, 8.9 % at 80 mV). The law's cubic comes from
its soft-plus charge in moderate inversion, and no σ that also keeps the master's large-signal
correction can make up the slope. IM3 at code 0 is 6.0 dB optimistic at 20 mVpp and 0.7 dB at
200 mVpp (`make twotone`, tt, doc/results/twotone.md). A scratch fit with the EKV relation between charge and pinch-off
voltage (2q + ln q = x, current in q² + q) on the same sweeps did no better: 0.090 % at 2 mV and
9.38 % at 80 mV at code 0's gate, and still half the kit's rise at 0.95 V. A |v_ds| term outside the
charge, as a chord factor whose slope is fitted against the small-signal conductance, is the next
thing to try.

| gate (tt, 27 °C) | drive | chord rise, transistors | chord rise, model |
|---|---|---|---|
| 0.872 V (code 0) | 2 mV | 0.152 % | 0.068 % |
| 0.872 V | 80 mV | 10.17 % | 8.93 % |
| 0.950 V | 2 mV | 0.088 % | 0.040 % |
| 1.089 V (code 7) | 2 mV | 0.023 % | 0.019 % |
| 1.089 V | 80 mV | 1.42 % | 1.57 % |

**A stale card must fail.** The compiled model with the card of bench model at tt agrees within
0.2 dB with that run's transistors, and the same card with its tap ratios a quarter of a coarse step
off does not (tests/test_model.py). kn, vt0 and the arms alone cannot show it, since the servo
cancels them.

**The followers' wells on vdd still move the fit.** With tests/faults/follower_well_on_vdd.patch
applied, the fit's follower gain falls from 0.9756 to 0.8414 and code 0's gain from −3.966 to
−5.248 dB (model bench, tt, commit 68b79b9). The model refits it and agrees within 0.104 dB, so the
gain rows must catch it: row function_tt reads 1.384 dB (bench function, tt, same commit).

**ngspice printed a figure twice.** A `meas` line prints its result, and a `print` of the same name
printed it again, so the fit read two values where it expected one. A vector made before an `op`
is also gone after it, since each analysis opens a new plot, so every figure is printed right after
the analysis that makes it.

## Supply ripple to 148 MHz

Ripple above the rows' old frequencies reached the output: 10 mV on vdd at 148 MHz gave −58.9 to
−55.1 dBc over the eight codes (bench ripple, ss, −40 °C, core extracted). The two sidebands at 143
and 153 MHz were equal and the component at 148 MHz itself 30 dB lower, so the gain was being
modulated. The gate looked like the way in, since its own ripple had been the path at 12 and
47 MHz before the amplifier's repair. It is not the path at 148 MHz. Scratch copies of the ripple
run (ss, −40 °C, 148 MHz alone, reltol 1e-4, 0.2 ns, 2 µs, extracted core) gave:

| run | code 0 | code 3 |
|---|---|---|
| as built | −55.17 dBc | −55.91 dBc |
| Ms's gates behind an ideal low-pass from vg (50 kΩ, 2 pF to vss) | −54.94 dBc | −55.64 dBc |
| spuatt_sf on a clean supply, every other block on the ripple | −68.9 dBc | not run |

An AC run of the same copy (code 0, 1 V on vdd) shows where it goes. At 148 MHz the common mode of
dp and dn carries −26.4 dB of vdd, the outputs' common mode −24.0 dB, and vg only −36.7 dB. The
followers' current sources couple vdd into the outputs through their drain junctions and
gate-drain overlap, and the followers' gate-source capacitance (about 1.4 pF each) carries the
outputs' common mode back to dp and dn, which the arms hold only through about 1.3 kΩ. A
common-mode move of dp and dn changes Ms's overdrive exactly as a move of its gate does, so the
gain follows it. A low-pass on Ms's gate would leave the gate still while its source and drain
move, which is why it did nothing.

The cure has to keep vdd out of the current sources at 148 MHz. Variants of spuatt_sf in the AC
copy, common mode of dp and dn at 148 MHz:

| variant | dp, dn common mode |
|---|---|
| as built | −26.4 dB |
| the sources' drain junctions removed (ad, as = 0) | −27.9 dB |
| twice the MIM from the gate line to vdd | −27.0 dB |
| sources of 100/1 in place of 200/1 | −30.5 dB |
| sources, their diode and the gate-line MIM on vdd through 200 Ω, 20 pF to vss (ideal) | −36.6 dB |
| the same through 400 Ω | −40.7 dB |

The filtered supply wins, because it quiets every terminal of the sources at once. In the
transient copy the ideal 200 Ω, 20 pF filter gave −74.2 and −72.9 dBc at codes 0 and 3, and
400 Ω −76.7 and −76.6 dBc. spuatt_sf now feeds its diode, its gate-line MIM and both sources from
vddf, which is vdd through two res_high_po 5.73/6.5 in parallel (about 240 Ω) with three MIM plates
of 50 × 50 µm (about 17 pF) to vss, a 40 MHz corner. The resistors drop about 0.13 V at the
sources' 0.52 mA, which leaves the sources 0.42 V at ss, −40 °C. With the kit's devices the
transient copy reads −74.0 and −72.8 dBc at codes 0 and 3. The row's figures at every corner,
with all four ripple frequencies on vdd at once, are in the README.

## CI time

CI took 57 minutes and 403 CPU-minutes at eb3d923 on 8 cores, which a 2-core machine could not
finish in its 120 minutes. By run folders, ripple took about 14,300 s, fine 5,700 s, gain 4,000 s
and thd 1,500 s, and every other bench under 400 s. Every row keeps every corner, end, sample,
code and frequency, so each bench was made cheaper instead.

**A second operating point at every code.** ngspice's `ac` solves its own operating point, so
benches gain and fine, which ran `op` and then `ac` at each code, solved it twice. The circuit needs
dynamic gmin stepping from scratch every time (about 650 Newton iterations), and that was most of
the run. With `.options keepopinfo` the AC analysis keeps its operating point as a plot of its own,
from which vg and the reference currents are read. Bench bandwidth just drops its `op`.

**Re-parsing at every code.** `alterparam` needs `reset`, which parses the whole circuit again. The
code sources are now changed in place with `alter vb0 dc = ...`, which keeps each run's mismatch
draw as `reset` did. A bench that stepped nothing would print the same gain at every code, which
the gain rows would catch, since each code has its own target.

Both together, on copies of sign-off runs with the extracted core:

| bench, run | before | after | figures |
|---|---|---|---|
| gain, tt, −40 °C | 8.4 s | 3.7 s | the same to every printed digit |
| fine, fs, 125 °C | 27.4 s | 10.8 s | the same to every printed digit |

**THD tolerances.** Bench thd ran at reltol 1e-5 with a 0.1 ns step. Copies of its run at ss,
125 °C (the worst corner) over the eight coarse codes:

| settings | CPU | THD at code 0 | largest change over the codes |
|---|---|---|---|
| reltol 1e-5, 0.1 ns (as before) | 172 s | −45.5352 dBc | |
| reltol 1e-4, 0.1 ns | 143 s | −45.5351 dBc | 0.0001 dB |
| reltol 1e-4, 0.2 ns | 80 s | −45.5353 dBc | 0.0003 dB |
| reltol 1e-4, 0.5 ns (chosen) | 33 s | −45.5367 dBc | 0.0016 dB |
| reltol 1e-4, 1 ns | 19 s | −45.5414 dBc | 0.0064 dB |

Bench ripple was cut the same way (Ripple bench settings, above), and its four frequencies now run
at once, a quarter of its runs. The loop benches and core_ac step their codes by `alter` as well and
leave the operating point to each AC analysis. CI of 8c3e2d8 (`.ci/run` in a clean clone, empty
HOME, 8 cores) took 907 s of wall time and 113 CPU-minutes (children's user time 107 min 44 s,
system time 5 min 22 s), against 57 minutes and 403 CPU-minutes before, with ea_headroom and code
31 of the ripple bench added. The power-down benches that come next must fit in the 37 CPU-minutes
left of the 150-minute budget.

**The model rows take most of what was left.** Rows model_corners and model_im3 run the model bench
at ss and fs at both temperature ends (105 to 121 s of wall time each, one ngspice at a time) and
bench twotone at tt (343 s), in CI of 3419796. CI of 82d3125 took 1331 s of wall time and 141
CPU-minutes (children's user time 134 min 34 s, system 6 min 3 s); a run of 3419796 with the same
benches read 151 CPU-minutes, over the budget, so two runs of the same benches differ by 7 %. Each
model run fits its temperature laws over −40, 27 and 125 °C again, so ss at −40 and at 125 °C fit
the same laws twice, and bench twotone runs 12 transistor transients at reltol 1e-5 and 0.25 ns for
a figure that it does not print yet. Both are the model bench's to change when it becomes the AGC's
plant.

**The direct Newton solve that never converged.** Benches gain and fine, which are two thirds of
CI's bench time (2363 and 3025 s of run time summed over their runs in CI of 82d3125), solve a fresh
operating point in every AC analysis. In a copy of each of two sign-off runs (gain, tt, −40 °C,
sample 1; fine, fs, 125 °C, sample 3), ngspice's first attempt, a direct Newton solve of up to 100
iterations, failed at every code (8 of 8 and 32 of 32), and dynamic gmin stepping then found the
point; itl1 = 300 and 1000 did not converge either, and a nodeset on vg did not help. With `.options
noopiter` the solve goes straight to gmin stepping: the copies took 4.63 s against 5.14 s (gain) and
10.87 s against 13.31 s (fine) of CPU. `signoff sim signoff/spuatt.toml fine --corner fs` (40 runs,
20 samples at each end) then gave all 5080 printed values within 2e-8 dB (vg within 5e-10 V) of CI
of 82d3125's runs, and 640 s of run time summed against 702 s. CI of 75e14d6, in a fresh clone with
an empty HOME, then took 1277 s of wall time and 131 CPU-minutes (children's user time 124 min 39 s,
system 6 min 8 s), and the worst figures of the stretch rows, gain_error_fine, model_corners and
model_agreement agree with CI of 82d3125's to eight significant digits.

**The lock moved under the project.** In CI of 5d9c23c the lock check failed, and the run was
stopped: the locked limits file had gained six rows (gain_error_level, flatness, model_corners,
model_step, model_im3, model_wake) since the last landing. The file was copied in again and the rows
listed as pending. CI of 3419796 then failed because model_corners was met (0.153 dB at ss, −40 °C,
code 0) while still listed, and signoff refuses a pending row under which nothing fails; the row was
taken off the list.

**`make` failed on a fresh clone.** The gain target read `run.log` under a folder named tt, but the
gain rows run at both temperature ends, so `signoff sim` writes tt_temp_-40 and tt_temp_125 and the
grep found nothing. CI ran `make netlists layout model` and never the README's first command, so it
could not see it. The target now reads every run folder of the bench and fails if there is none or
one prints no figures, and CI runs plain `make`.

**The datasheet's ripple sweep.** Two runs of the sweep stopped before they were plotted. `signoff
sim` exits 1 where a spur misses the row's limit, so make stopped at 3 MHz, and the sweep's runs
now carry on (a run that wrote no figures still stops tools/datasheet.py). A step given as 0.25n is
kept as text in the run folder's name, which the datasheet's name reader refused, so the Makefile
passes 2.5e-10.

## The amplifier's gain up to vdd − 0.15 V

Row ea_headroom asks A_0 ≥ 74 dB from spuatt_ea with its output at 0.8 V, 1.2 V and vdd − 0.15 V,
at every corner and both temperature ends. Before this change bench ea_loop gave 64.3 dB at
1.47 V (fs, 125 °C), 64.7 dB at ff, 67.1 dB at tt and 69.0 dB at ss, all at 125 °C, while every
level at −40 °C and the two lower levels everywhere had more than 84 dB. A scratch copy of the open
amplifier at fs, 125 °C showed where it goes: the first stage gives 38.5 dB at every level, so the
second stage falls from 68 dB at 0.8 V to 26 dB at the top. There the load (92 mV across it) has a
g_m/g_ds of 7.4 and its cascode (58 mV) of 0.8. In weak inversion g_m/g_ds cannot exceed about
(e^(V_ds/U_T) − 1)/n, so two devices sharing 0.15 V at 125 °C give little, and by the same bound one
device alone with the full 0.15 V would reach only about 35 dB.

**Gain boost on the load cascode.** The cascode's gate is now driven by a small loop that holds x,
the load's drain, at a fixed drop under vdd. Mboost_input (pfet_01v8 2.5/0.5, source and well on x,
gate on vbc) feeds its current through a 2/4 NMOS mirror against Mboost_source (40/1.5 on
load_bias, the load's density, 1.7 µA), and the node where the two meet is the cascode's gate
(cascode_gate). The loop settles where Mboost_input carries 1.7 µA, so x sits one V_sg of
Mboost_input above vbc. Mvbc_diode (5/0.5 at 10 µA) runs at three times Mboost_input's density, and
the load keeps 86 to 123 mV, more when hot, which is what weak inversion needs. Near vdd − 0.15 V
the cascode is in triode, but the loop still holds x, so the output resistance is the load's times
the boost, and the load no longer gives up its drop as vg rises. The cascode's gate now comes from
the boost, and vbc only sets the drop. Three attempts, each on scratch copies or bench runs as
noted:

| attempt | change | result |
|---|---|---|
| 1 | boost with 0.2 pF (Cboost 10 × 10) from cascode_gate to vdd | Mboost_input 4/0.5 left the cascode 8 mV at the top and 67.0 dB (fs, 125 °C), 2.5/0.5 gave at least 93.8 dB at every corner and end (scratch open amplifier); gate_ripple at ss, −40 °C, code 1 from −30.89 to −29.66 dB |
| 2 | Cboost 30 × 30 (1.8 pF) | ripple within 0.23 dB of before (scratch gate_ripple, ss, −40 °C and fs, 125 °C); systematic offset up to 0.028 mV and ratio_error_db up to 0.0038 dB (bench ea_loop, fs, 125 °C) |
| 3 | Mload 1000/1.5, one finger more | A_0 at least 93.6 dB at vdd − 0.15 V, offset and margins as before (tables below) |

**Ripple with a fast boost loop.** With 0.2 pF the boost loop still acted inside the ripple band,
where cascode_gate then no longer followed vdd, and |vg/vdd| grew a second peak at 15 to 25 MHz (−29.7 dB at
18 MHz against −36.1 dB before, scratch gate_ripple at ss, −40 °C, code 1). Four times the boost
current with 0.8 pF made it worse (−29.4 dB at code 1). With 1.8 pF the boost is slow and the plate
holds cascode_gate to vdd over the band, as the 5 pF plate on vbc did before. The boost only has to
act at DC, because above the amplifier's dominant pole the Miller capacitor, not the output
resistance, sets the second stage's gain, so a slow boost adds no doublet that the loop or the
settling bench can see.

**The boost's current came out of the second stage.** Mboost_input takes its 1.7 µA from x, so the
cascode passed 38.3 µA and Mstage2 ran 4 % under the mirror's density. y then sat about 2 mV off the
diode node, which is 0.027 mV at the input with 38.5 dB of first stage (bench ea_loop, every level,
fs, 125 °C). The load has one finger more (1000/1.5, 25 fingers) to supply the boost, and the
systematic offset is now at most 0.0015 mV at every corner and end, under the 0.021 mV of before.

A_0 of spuatt_ea at the three output levels (bench ea_loop, `signoff sim signoff/spuatt.toml
ea_loop --corner tt,ss,ff,fs --at temp=-40,125`, before on eb3d923):

| corner | end | vdd − 0.15 V | before: 0.8 V / 1.2 V / vdd − 0.15 V | after |
|---|---|---|---|---|
| tt | −40 °C | 1.65 V | 116.2 / 114.9 / 85.6 dB | 123.0 / 124.0 / 118.0 dB |
| tt | 125 °C | 1.65 V | 110.6 / 109.0 / 67.1 dB | 117.0 / 118.4 / 97.2 dB |
| ss | −40 °C | 1.47 V | 116.2 / 113.9 / 85.8 dB | 123.3 / 124.3 / 117.9 dB |
| ss | 125 °C | 1.47 V | 112.1 / 108.7 / 69.0 dB | 119.0 / 120.3 / 98.8 dB |
| ff | −40 °C | 1.83 V | 115.9 / 115.1 / 85.3 dB | 122.5 / 123.6 / 116.5 dB |
| ff | 125 °C | 1.83 V | 108.3 / 107.5 / 64.7 dB | 114.3 / 115.9 / 94.1 dB |
| fs | −40 °C | 1.47 V | 114.1 / 111.6 / 84.4 dB | 122.1 / 123.1 / 116.7 dB |
| fs | 125 °C | 1.47 V | 106.7 / 103.2 / 64.3 dB | 114.3 / 115.7 / 93.5 dB |

The 30 mismatch samples at tt (`--samples 30`) give at least 109.7 dB at vdd − 0.15 V, where they
gave 77.4 dB before.

**What else moved** (same runs, before and after, worst over codes, corners and both ends):

| figure | bench | before | after |
|---|---|---|---|
| pm_deg | ea_loop | 53.03° (ff, −40 °C) | 52.85° |
| ratio_error_db | ea_loop | 0.00077 dB | 0.00024 dB |
| input_offset_mv, no mismatch | ea_loop | 0.0215 mV | 0.0015 mV |
| gbw_mhz | ea_loop | 6.38 to 10.64 MHz | 6.35 to 10.59 MHz |
| phase_margin | loop | 62.66° (ff, −40 °C) | 62.49° |
| phase_margin_bias, 8 and 12 µA | loop | 61.46° (ff, 12 µA, −40 °C) | 61.29° |
| settling | settling | 0.0364 dB (ss, 125 °C) | 0.0361 dB |
| settling_bias | settling | 0.0550 dB (ss, 8 µA, 125 °C) | 0.0546 dB |
| largest change of \|vg/vdd\|, 1 to 50 MHz | gate_ripple | | +0.16 dB (ss, −40 °C, code 1) |
| gain error, no mismatch, tt and fs | gain | 0.1327 dB (fs, 125 °C) | 0.1324 dB |
| supply_current | supply | 0.887 mA | 0.890 mA |
| function_tt | function | 0.0967 dB | 0.0966 dB |
| σ of input_offset_mv, 30 samples at tt | ea_loop | 1.08 mV | 0.95 mV |

The offset's σ moved only because the kit draws mismatch in netlist order and the new devices
shift the open copy's draws. The first stage is unchanged, and the closed loop's ratio_error_db
over the same 30 samples has σ 0.0841 dB before and after. Note that gate_ripple reads −26.1 to
−34.3 dB (fs, −40 °C, code 6, to ss, 125 °C, code 1) before and after, above the −34 dB budget of
the ripple row at most corners, and within 0.35 dB of before at every code, corner and end. The
boost costs 3.4 µA and 900 µm² of MIM.

**The boost loop's own margin.** The boost is a feedback loop of its own, so it was broken at the
cascode's gate by double injection (a voltage source from cascode_gate to the cascode's gate and a
current into the gate side) in scratch copies of bench ea_loop's open amplifier, with its output
servoed to each level at DC and open above it. At 0.8 V and 1.2 V the boost loop has 27 to 33 dB
at 1 Hz and crosses at 1.7 to 1.9 MHz with 86.0 to 86.5° of margin (fs, 125 °C and ss, −40 °C).
At vdd − 0.15 V the cascode is in triode with 29 mV across it and |T| is under 1 at every
frequency (−22.5 dB at fs, 125 °C, −1.7 dB at ss, −40 °C), while the operating point still holds x
at 1.4987 V, as at the other levels. Neither case leaves the boost anything to ring with.

## Supply ripple between the rows' frequencies

The datasheet's sweep (`make datasheet`: bench ripple at ss, −40 °C, 10 mV at one frequency a run,
the nine codes, a 0.25 ns step) found a band that the row's four frequencies miss. The worst spur
over the codes:

| ripple | 1 MHz | 2 MHz | 3 MHz | 4 MHz | 6 MHz | 7 MHz | 12 MHz | 23 MHz |
|---|---|---|---|---|---|---|---|---|
| spur | −68.0 dBc | −61.7 dBc | −59.6 dBc | −59.9 dBc | −62.5 dBc | −63.7 dBc | −66.5 dBc | −70.9 dBc |

| ripple | 47 MHz | 83 MHz | 123 MHz | 148 MHz | 177 MHz | 223 MHz | 263 MHz | 298 MHz |
|---|---|---|---|---|---|---|---|---|
| spur | −76.0 dBc | −75.7 dBc | −74.0 dBc | −72.5 dBc | −71.2 dBc | −70.3 dBc | −70.7 dBc | −71.6 dBc |

At 3 and 4 MHz the spur is 0.4 and 0.06 dB over the −60 dBc of row ripple_spur, at some of the
nine codes, where the master loop crosses 1 (1.7 to 2.6 MHz at ss, −40 °C, bench loop) and its
gain no longer holds the gate. This is the amplifier's and the reference's supply rejection, which
bench gate_ripple already put at −26 to −34 dB against the −34 dB budget. Scratch copies of the
3 MHz run at code 8 with one block at a time on a clean supply show how the paths share it:

| block on a clean supply | 3 MHz spur | 2 MHz sideband |
|---|---|---|
| none | −59.56 dBc | −59.72 dBc |
| spuatt_taps | −59.38 dBc | −59.51 dBc |
| spuatt_sf | −59.89 dBc | −59.91 dBc |
| spuatt_ea | −57.67 dBc | −57.81 dBc |
| spuatt_ref | −50.06 dBc | −50.00 dBc |
| spuatt_bias | −50.06 dBc | −50.11 dBc |

No one block carries it. Taking the amplifier off the ripple makes it worse, and taking spuatt_ref
or spuatt_bias off makes it 9.5 dB worse, because vbp and the blocks that hang from it then no
longer move together, so the paths cancel each other as they did when the amplifier was first
repaired against ripple. At 3 MHz the gate is the way in, unlike at 148 MHz: in the same scratch
copy an ideal low-pass between vg and Ms's gates (80 kΩ, 2 pF to vss, a 1 MHz corner) takes the
spur to −72.54 dBc and its sideband to −73.40 dBc, and one of 265 kΩ (300 kHz) to −87.7 dBc. Ms's
gate is outside the master loop, so the low-pass leaves the loop's margin alone, and a 160 ns time
constant adds about 0.002 dB to a 1 dB step 1 µs after it. It needs Ms's gates on a port of their
own, which splits the core's gate strap, so it is left for the core's redraw with its repairs.
Raising the amplifier's and spuatt_ref's rejection near the crossing is the other route. The band
is listed as ripple_band in signoff/pending.
