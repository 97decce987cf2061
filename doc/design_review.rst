Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan.
Each finding below came with a failing case worked by hand from the kit's model files. A second
reading of the plan later added case 10. Cases 11 to 21 came from runs of the first build outside CI
(crossings of the gain bench, 200 mismatch samples, an operating-point audit of every MOS) and from a
reading of the plan for the drawn core and the model. Cases 22 to 39 came from runs of the drawn
build outside CI (probe decks copied from the sign-off runs, an RC extraction of the core, the model
at held-out corners, 52 raw files with known answers and 24 damaged ones for the measurement code,
200 mismatch samples at four corner ends) and from a reading of the second-phase plan. Cases 40 to 53
came from runs of the finished second phase outside CI (supply ripple at frequencies the rows did not
use, a supply ramp, the model against the transistors, known-answer and damaged raw files for the
measurement code, a fresh clone) and from a reading of the third-phase plan. The last column names
the test or run that covers each finding, or the part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a fixed bias current the amplifier's g_m rises about 1.6 times from 125 °C to −40 °C, and the
       largest loop factor (0.37) is at ss, −40 °C, code 0. The crossing there came out at 12 to 20 MHz
       against poles at 30 to 50 MHz, which leaves 31 to 49° of phase margin.
     - serious
     - Gain-bandwidth is sized from settling at the smallest loop factor (ff, 125 °C, code 7) and the
       crossing is worked out per corner. Every other pole stays above 45 MHz at ss, −40 °C.
     - ``phase_margin`` row, loop bench at every corner and both temperature ends
   * - 2
     - The tap node is a pole inside the loop. The amplifier's input capacitance sits behind the string's
       Thevenin resistance and three series switches that conduct by their NMOS alone near 0.3 V. About
       6 kΩ against 1 pF puts it at 27 MHz and costs 18 to 22° at the crossing.
     - serious
     - Z_tap·C is kept at or under 1 ns (wide switches, a low-resistance string, decoupling on the taps).
     - loop bench, which keeps the tap nodes loaded, at every code and corner; ``taps_dc`` block bench
   * - 3
     - With one master node compared against one tap, the master arm imbalance enters 2.55 times and the
       string halves 1.6 times against 28 mV of signal at code 7, three times the budgeted resistor term.
     - serious
     - The amplifier has two PMOS input pairs (mp against tapp, tapn against mn), so the loop balances
       mp − mn against tapp − tapn and common-mode errors of arms and string cancel. Arms and string are
       built from one unit resistor in whole units.
     - ``gain_error`` row, 20 samples at three corners and both temperature ends
   * - 4
     - The worst of 20 samples was budgeted at 2σ. It is 2.1σ at the median and 2.8σ at the 90th
       percentile, and with that code 7 used the whole 0.8 dB.
     - serious
     - Random terms are summed in quadrature at 2.8σ. Ms and Mm have W·L of 20 µm² each, the four
       amplifier input devices 1300 µm² in all, and the amplifier's systematic offset has its own line.
     - ``gain_error`` row, with ``gain_error_stretch`` printed beside it
   * - 5
     - The overdrive extremes were put at the wrong corners. nfet_01v8_lvt moves its threshold by only
       ±19 mV with process, so k_n follows temperature and R the resistor corner, and the overdrive
       spans 0.063 V (ss, high R, −40 °C, code 0) to 0.74 V (ff, low R, 125 °C, code 7).
     - serious
     - The operating-point table and the loop factors were recomputed for these corners.
     - gain bench prints vg at each code at both temperature ends
   * - 6
     - At ss, −40 °C, code 0 the master's n·v_d/2 (80 mV) exceeds its overdrive (63 mV), so Mm pinches off
       at its high end and its large-signal resistance departs from the slave's small-signal one by about
       0.16 dB.
     - serious
     - The level correction c_k is chosen to centre this residual between ss, −40 °C and ff, 125 °C.
     - ``gain_error`` row at ss, −40 °C, ``function`` row at ss
   * - 7
     - Low resistors at 125 °C and 1.62 V take the code 7 overdrive to about 0.75 V and vg to 1.40 to
       1.55 V. The amplifier's output PMOS leaves saturation and code 7 loses about 0.3 dB.
     - serious
     - The output stage keeps A_0 at 74 dB or more up to vdd − 0.15 V, and the gain and loop benches are
       run at these crossings before the corners are closed. An isolated p-well under Ms and Mm is held
       in reserve.
     - crossing runs of the block benches (not yet run), gain and loop rows
   * - 8
     - A code with no result passes silently, because a row judges only what is printed.
     - serious
     - Every bench prints all eight codes or fails, and the measurement code refuses incomplete data.
     - pytest cases with one code missing from a raw file (``tests/test_*.py``), each of which must fail
   * - 9
     - res_high_po heads (345.8 Ω·µm/(W + 0.156), 6.3 %/√W mismatch, their own corner, no temperature
       coefficient) were left out, so segments with different head fractions drift apart with
       temperature.
     - minor
     - One unit cell for arms and string, in whole units, heads counted in σ(R).
     - ``gain_error`` row at both temperature ends
   * - 10
     - Injecting at one input of the amplifier breaks only one of the two feedback paths. The bench then
       measures (T/2)/(1 + T/2), so an integrator with unity gain at 2p and a pole at p (true margin
       39°) reads 90° and passes, and a sound loop never crosses unity and prints nothing.
     - serious
     - The loop bench injects in series with the amplifier output, after the Miller capacitor's node and
       ahead of both gates, so both paths are broken together with every load in place.
     - loop bench; ``tests/test_loop.py`` checks the 39° case against the measurement code
   * - 11
     - The gate runs out of room. With fs or ss transistors, low resistors, 125 °C and 1.62 V, code 7
       needed vg of 1.57 to 1.60 V, which put the amplifier's output PMOS in deep triode and starved
       its second stage. Code 7 was 0.31 dB off before mismatch.
     - serious
     - fs (1.62 V, 125 °C, low R) is now a corner. Ms and Mm went from 10/2 to 16/2, which brings vg
       at code 7 to 1.27 V there. An isolated p-well with its body on the string's midpoint was also
       simulated and gave only 1.54 V. The amplifier's output load was redesigned to stay saturated
       up to vdd − 0.15 V.
     - ``gain_error`` at fs; ``make crossings``; ``make op``; ``ea_loop`` prints A_0 at
       vdd − 0.15 V
   * - 12
     - The followers' cascodes were in triode at ss at both temperature ends, and at ss, −40 °C the
       whole current-source stack had only 63 mV of slack.
     - serious
     - Each follower now has one low-density PMOS source (200/1) mirrored from its own diode, which
       spuatt_bias feeds with 10 µA. The cascode and its bias line are gone. The followers' own
       distortion (bench ``sf_ac``) was −94 dBc at ss before and is −100 dBc or lower at every corner
       now, so they were not the source of the worst THD (−45.7 dBc, bench ``thd``, ss, 125 °C).
     - ``make op``; ``sf_ac``; ``thd`` row
   * - 13
     - The vbp sink had 18 mV of slack at ss, −40 °C (its current 5.6 % low), and the ibias pin sat at
       1.47 V of 1.62 V.
     - serious
     - The input mirror is a wide-swing cascode with one diode at the pin and its cascode bias made
       in a branch of its own. The NMOS mirror runs at a quarter of its old density.
     - ``bias_dc`` prints the pin voltage, the unit current and each sink's slack; ``make op``
   * - 14
     - The follower loop inside spuatt_bias (ref, the NMOS follower, vbp, the unit's gate) is a
       feedback loop with no margin figure.
     - serious
     - spuatt_bias brings the loop out at ref and refg, which the top level joins. The loop is
       broken there by double injection with every vbp load in place.
     - ``bias_margin`` row (``bias_loop`` bench); ``tests/test_loop.py``
   * - 15
     - A circuit fault planted in spuatt_core stops being caught once the core is drawn, because every
       row then simulates the extraction and a patched schematic only moves LVS's reference. A slip
       in the core's R, k_n or V_th is also refitted away by the model.
     - serious
     - Circuit faults go into blocks that stay schematic. The first is b0 and b1 swapped at the tap
       multiplexers. The second ties the followers' n-wells to vdd, which moves a parameter that the
       model takes (G_f from 0.976 to 0.841, model bench at tt). The slip of one Mm finger becomes
       the layout fault.
     - ``[[fault]]`` entries: b0 and b1 swapped and ``follower_well_on_vdd`` in
       ``signoff/spuatt.toml`` (function_tt), and ``core_mm_finger_short`` in
       ``signoff/spuatt_core.toml`` (lvs)
   * - 16
     - A layout fault of one arm a unit short is not caught, because LVS merges series resistors and
       does not compare resistor bodies.
     - serious
     - The layout fault is a slip that LVS sees (a missing finger, a gate off the strap, dp and dn
       swapped).
     - ``[[fault]]`` ``core_mm_finger_short`` of ``signoff/spuatt_core.toml``: the layout script
       with Mm's second finger group drawn as one finger, which LVS reports as W 12 against 16
   * - 17
     - A dummy gate between Ms's and Mm's diffusions extracts as a device from dp to mp, and an end
       dummy on Ms's diffusion as one from dn to vss. Only shorted dummies are dropped, so LVS fails.
     - serious
     - Every finger group is its own diffusion island, and each dummy is its own island with every
       terminal on vss.
     - LVS of spuatt_core in ``signoff/spuatt_core.toml`` (66 devices and 10 ports match; the two
       transistor dummies and 36 resistor dummies are dropped as shorted)
   * - 18
     - An isolated p-well under Ms and Mm needs a deep n-well ring on a positive supply and a body
       node, which the core does not have. A wrong tie forward-biases a junction, and no check here
       sees it.
     - serious
     - Not needed. The wider devices gave the gate more room than the p-well did, and keep the core's
       ports. The drawn core has no p-well of its own: Ms, Mm and the arms sit on the substrate,
       tapped to vss by the rings.
     - scratch runs of the gain and core_dc decks for both options at fs and at ss with low
       resistors, 125 °C (design notes, Gate headroom)
   * - 19
     - Doubling Ms and Mm for the stretch adds about 83 fF to each divider node and would take the
       slave divider near 300 MHz at ss, 125 °C before straps.
     - serious
     - Ms and Mm are sized for the gate's headroom and the binding rows (16/2, 1.6 times the old W/L).
       The stretch's area goes to the amplifier's inputs first.
     - ``core_ac`` on the schematic at every corner and both ends; ``core_bandwidth`` row of
       ``signoff/spuatt_core.toml`` on the extracted core
   * - 20
     - The gain moves about 0.035 dB per mV of input common mode off the reference midpoint, and the
       100 Ω source is in series with each arm.
     - minor
     - Both are measured and stated in the datasheet. At code 0 the gain moves 0.045 dB per mV at
       tt and 0.060 at ss, −40 °C, more than the reading of the plan gave, and the source costs
       0.145 (code 0) to 0.286 dB (code 7) per 100 Ω at tt.
     - bench ``sensitivity`` at every corner and both ends (``make datasheet``), tables in the
       datasheet's Sensitivities section
   * - 21
     - The PMOS halves of the tap switches never conduct (V_sg 0.24 to 0.36 V against about 0.97 V).
     - minor
     - Removed. The switches are NMOS only.
     - ``taps_dc`` bench
   * - 22
     - The gain follows the input common mode. With the inputs at 0.35 V the error is 1.5 to 2.35 dB
       at tt with no mismatch, and 0.046 to 0.063 dB per mV at ss, −40 °C. Every first-phase row runs
       with the inputs at exactly 0.30 V.
     - serious
     - spuatt_ref drives the master and the tap string from the common mode sensed at inp and inn.
     - ``gain_error_cm`` row (bench gain at vicm 0.25 and 0.35 V, 20 samples, four corners, both
       ends)
   * - 23
     - Supply ripple modulates the gate. vg/vdd is −20 dB at 5.6 MHz and −9 dB at 32 MHz (fs,
       125 °C, code 0), and 10 mV at 23 MHz puts sidebands at −48 dBc beside a 200 mVpp, 5 MHz tone.
       No bench puts ripple on vdd.
     - serious
     - The amplifier's load and tails are cascoded by devices whose gates follow vdd, every PMOS
       gate bias is held to vdd by a capacitor, the input wells sit on a filtered vdd and the gate
       has 2 pF to vss. vg/vdd is −36.7 dB or lower from 1 to 50 MHz (bench gate_ripple, every
       corner and end, 8 to 12 µA). The followers' gate line gets 5 pF to vdd, which bench ripple
       showed to be the last path at 47 MHz (ss, −40 °C: −60.08 dBc before, −67.6 dBc after).
     - ``ripple_spur`` row (bench ripple, 10 mV at 1, 12 and 47 MHz, every code, corner and end);
       bench ``gate_ripple`` (vg/vdd from 1 to 50 MHz)
   * - 24
     - The master loop's speed follows ibias. At fs, 125 °C the step from code 6 to 7 settles to
       0.081 dB at 10 µA, 0.093 at 9 µA and 0.109 at 8 µA (crossing 0.4 MHz, τ 0.39 µs). Half the
       Miller capacitor leaves 40.6° at ff, −40 °C, code 4, and twice the amplifier's current 12 to
       65° at codes 0 to 3.
     - serious
     - The Miller capacitor grows at the low codes, switched by b2 and b1, and the first stage runs
       at twice the current, so the crossing spreads less over the codes. At 8 µA the slowest
       crossing is 0.51 MHz (bench loop, fs, 125 °C, code 7), short of the 1 MHz aimed at, and
       row settling_bias reads 0.0189 dB at fs (CI of f067312).
     - ``settling_bias`` and ``phase_margin_bias`` rows (8 and 12 µA)
   * - 25
     - The row's 20 samples understate the tail. 200 samples reach 0.651 dB at fs, 125 °C (sample 54)
       and 0.644 dB at ss, −40 °C, where the 20 give 0.476 dB, so a new offset has 0.15 dB of room,
       not 0.32.
     - serious
     - spuatt_ref's common-mode error is sized to σ ≤ 0.7 mV, and each offset term against the
       200-sample figure.
     - ``gain_error_cm`` row; the 200-sample runs of the gain bench recorded in the design notes
   * - 26
     - A loop of the wrong sign passes the margin rows: T = −800/((1 + s/10 kHz)(1 + s/p2)) reads
       214 to 269°.
     - serious
     - The loop measurement refuses a low-frequency phase that is not negative feedback and wraps
       the phase into (−360°, 0].
     - ``tests/test_loop.py``
   * - 27
     - Settling was judged at one instant. A tail ringing at 2.25 MHz (τ 0.5 µs) read 0.020 dB for a
       true 0.117 dB, and a 15 % tail with τ 10 µs read 0.042 dB for 0.159 dB.
     - serious
     - The largest error from 1 µs after the step to the end of the segment is taken, and a segment
       still moving at its end fails.
     - ``tests/test_settling.py``
   * - 28
     - The raw reader took a file whose time did not increase. One flipped byte moved THD from
       −45.00 to −45.55 dBc with exit 0.
     - minor
     - The abscissa must increase strictly and node voltages must be plausible.
     - ``tests/test_raw.py``
   * - 29
     - The model has no servo dynamics, its two-tone IM3 is up to 6.3 dB low at 20 mVpp, its f−3dB is
       16 % high at code 0, and refitting at each temperature does worse at −40 °C than the 27 °C card.
       The AGC loop will run on it.
     - serious
     - The model becomes the AGC's plant, with the fine stage.
     - Closed for the servo, the bandwidth and the temperature law. Bench ``model`` at tt prints the
       step from code 24 to 28 (0.096 dB at 300 ns against 0.063 dB on the transistors) and f−3dB at
       each coarse code (333 against 311 MHz at code 0, CI run of 5eefb74), and ``make gainmap`` with one law over
       temperature gives 0.136 dB at tt, −40 °C. The IM3 at 20 mVpp is still 6.0 dB optimistic
       (``make twotone``), so ``model_plant`` stays in ``signoff/pending``
   * - 30
     - Every series path of the core runs through single via cuts, 100 to 112 Ω per arm, with sp and
       sn 8.6 Ω apart, and one open cut breaks an arm.
     - minor
     - Two cuts at every via, when the core is drawn again with every block.
     - none yet (``core_repairs`` in ``signoff/pending``)
   * - 31
     - A one-field slip in the core's finger list (Ms's bars as dn dp dn) passes DRC and LVS, and so
       does an arm one unit short.
     - serious
     - Finger and arm lists derived from one definition in the layout script.
     - none yet (``core_repairs`` in ``signoff/pending``); the layout fault stays one that LVS sees
   * - 32
     - The core's channel couples dn to inn (2.56 fF) with no twin on dp, and each slave node to a
       master node (4.3 to 4.7 fF), so common mode appears differentially at −39 dB at code 7.
     - minor
     - vss tracks between inn and dn and between the slave's and the master's tracks.
     - none yet (``core_repairs`` in ``signoff/pending``)
   * - 33
     - With no ibias the outputs sit near 0 V and 21 mVpp of a 50 mVpp input leaks through. No
       power-down state is defined.
     - minor
     - A power-down mode later.
     - none yet (``power_down`` in ``signoff/pending``)
   * - 34
     - The first ripple budget (−26 dB) was set where the gain is least sensitive to the gate (25 dB
       per V at fs, 125 °C). At ss, −40 °C, codes 0 to 3 it is 52 to 56 dB per V, and −26 dB gives
       −55.9 dBc. spuatt_ref's common mode is a second ripple path.
     - serious
     - vg/vdd ≤ −34 dB, and spuatt_ref holds its common mode against vdd to −34 dB up to the master
       loop's crossing.
     - ``ripple_spur`` row at every corner, end and code; bench ``ref_dc``
   * - 35
     - Drawing every block stops the circuit faults from being caught, since a patch to a drawn
       block's schematic moves only LVS's reference and G_f is refitted from the extraction.
     - serious
     - Each circuit fault patches the schematic and the layout script together.
     - none yet: the blocks other than the core are schematics (``blocks_drawn`` in
       ``signoff/pending``)
   * - 36
     - The fine stage's rounding was computed with 10·log. 0.5/(0.287 × 113.5) is 0.132 dB, and 250
       to 320 units leave 0.058 to 0.117 dB per step.
     - serious
     - A coarse string with a sub-string, or interpolation inside the amplifier, with a step budget of
       0.03 dB each for rounding, c_k and random terms.
     - Closed. Nine coarse pairs with four-step sub-strings; the string script prints at most 0.027 dB
       a code and 0.029 dB a step, and the ``fine_step`` row (bench ``fine``, 20 samples, four corners,
       both ends) reads 0.029 dB at worst (ss, 125 °C, sample 19; CI run of 5eefb74)
   * - 37
     - Code 31 (k = 7, f = 3) is the new worst code. vg is 1.345 V at 0.30 V and 1.406 V at 0.35 V
       of input common mode (fs, 125 °C, 1.62 V), plus σ 21 mV from the amplifier's offset, and its
       crossing is 18 % below code 7's.
     - serious
     - Budgets named at code 31. The worst sample at 0.35 V stays under 1.47 V.
     - Partly closed. Benches ``loop`` and ``settling`` run code 31, so ``phase_margin``, ``phase_margin_bias``,
       ``settling`` and ``settling_bias`` judge it: the step into code 31 settles to 0.055 dB at worst
       (ss, 125 °C, 8 µA, CI run of 5eefb74). The gate is not closed: bench ``fine`` at fs, 125 °C
       with the inputs at 0.35 V puts vg at 1.434 V over 20 samples, but at 1.475 V over 200
       (sample 63, code 31), over 1.47 V (``gate_headroom`` in ``signoff/pending``). The same 200
       samples with the amplifier's boosted load cascode still reach 1.475 V, where the amplifier
       now keeps 90.7 dB (``ea_headroom`` holds 74 dB up to vdd − 0.15 V at every corner and end)
   * - 38
     - ±5 % on rp − rn costs ±0.047 dB at ss, −40 °C, code 0, because c_k follows the master's drive.
     - minor
     - ±2 % allowed.
     - ``gain_error_cm``; bench ``ref_dc`` prints the differential error
   * - 39
     - Code bits that arrive apart pass through other codes. Stepping 3 to 4 with b2 late by 2, 5 and
       20 ns takes the gain 0.017, 0.12 and 1.1 dB above code 3's before it settles (tt, −40 °C).
     - minor now, serious for the AGC
     - The AGC controller updates every code bit from one register, and the datasheet states the
       skew that the pins allow.
     - none yet (``agc_loop`` and ``code_skew`` in ``signoff/pending``)
   * - 40
     - Supply ripple above the rows' frequencies reaches the gain. 10 mV on vdd at 148 MHz gives −58.9
       to −55.1 dBc over the eight codes (ss, −40 °C, core extracted), and the rows stopped at 47 MHz.
     - serious
     - The path was found by runs: a low-pass on Ms's gate changed nothing, and spuatt_sf on a clean
       supply took the sidebands to −68.9 dBc. The followers' current sources couple vdd into the
       outputs' common mode, and the followers' gate capacitance carries it back to dp and dn. The
       sources, their diode and their gate-line MIM now sit on a filtered supply (about 240 Ω and
       17 pF to vss).
     - ``ripple_spur`` with 148 MHz and its four frequencies on vdd at once, code 31 added to bench
       ``ripple``; design notes, Supply ripple to 148 MHz
   * - 41
     - Start-up bursts. With vdd ramped in 5 µs the gain sits near 0 dB, 4 to 11.7 dB above the code's,
       until vdd is up, then overshoots, and vg reaches 1.60 V at code 31. There is no off state.
     - serious
     - A power-down mode on pin en with the gate parked so that the divider mutes, every current off
       and the outputs held.
     - none yet: ``pd_current``, ``pd_isolation``, ``wake_settling`` and ``wake_overshoot`` (``power_down``
       in ``signoff/pending``)
   * - 42
     - The bench's ibias fixture, an ideal 10 µA with 10 MΩ beside it, drives the pin to about 100 V
       during a 1 µs supply ramp, and ngspice stops.
     - minor
     - A fixture current with compliance to its own supply node.
     - none yet: benches ``ramp`` and ``wake`` (``power_down`` in ``signoff/pending``)
   * - 43
     - The model's full-scale steps are 2.0 dB off the transistors at 300 ns (31 to 0, tt), because b2
       and b1 switch the amplifier's Miller capacitors mid-step and the model's slew is fitted in one
       state only.
     - serious for the AGC
     - The model carries the compensation's switching and the slew in each state.
     - none yet (``model_plant`` in ``signoff/pending``)
   * - 44
     - The model misses what an AGC designer tests: ripple to gain, the ibias slope's sign, the input
       common mode, f−3dB at ss, 125 °C, power-up, the tap capacitance and the amplifier's gain near
       the rail.
     - serious for the AGC
     - The model as the AGC's plant, in the AGC phase.
     - none yet (``model_plant`` in ``signoff/pending``)
   * - 45
     - Ideal capacitors (the Cw\_ wire loads) sit inside spuatt_ea, spuatt_sf, spuatt_bias and
       spuatt_taps, which LVS refuses, and spuatt_bias's XMp and XMs have no junction areas.
     - minor
     - Each drawn block loses its wire loads to its extraction.
     - none yet: each block's LVS (``spuatt_*_layout`` in ``signoff/pending``)
   * - 46
     - The measurement code had five weak points: the loop margin read the first 0 dB crossing only,
       the loop's sign was read at the sweep's first point, settling took the last point as final,
       the ripple file held no v(vdd), and hand-run posts windowed on the last time point.
     - minor
     - The smallest margin over every crossing, the sign read below the lowest pole, the final value
       from the last window, v(vdd) measured against vripple, the stop time checked.
     - pytest cases of each, each failing on the code before its repair
   * - 47
     - rp − rn errs by ±0.7 % at fs, 125 °C across the codes, with 9 mV of slack on Min_rn.
     - minor
     - Room for Min_rn when spuatt_ref is touched for power-down.
     - none yet (``power_down`` in ``signoff/pending``); bench ``ref_dc`` at fs, 125 °C
   * - 48
     - CI took 57 minutes and 403 CPU-minutes on 8 cores, which a 2-core machine cannot finish in 120
       minutes.
     - serious
     - A budget of 150 CPU-minutes: the ripple row's frequencies at once, each bench as cheap as its
       figure allows, CI printing its own CPU time.
     - ``.ci/run`` prints its time, recorded in the README
   * - 49
     - ``make``, the README's first command, fails on a fresh clone, and CI never ran it.
     - serious
     - The gain target reads every temperature's run, and CI runs plain ``make``.
     - ``.ci/run``
   * - 50
     - A park that acts only while en is low leaves the supply-ramp burst as it is, since vg starts at 0
       with en tied to vdd.
     - serious
     - An internal enable, en and ready, drives the park.
     - none yet: ``ramp_settling`` and ``ramp_overshoot`` (``power_down`` in ``signoff/pending``)
   * - 51
     - Powering down through vbp collapses the amplifier's filtered gate bias (τ 0.49 µs) and
       spuatt_ref's, and the bias capacitors recharge at about 10 µA, so wake-up takes 2.5 to 3.5 µs.
     - serious
     - Power-down opens branches and leaves the filtered and vdd-referred nodes charged, with each RC on
       the wake path budgeted against 2 µs.
     - none yet: ``wake_settling`` (``power_down`` in ``signoff/pending``)
   * - 52
     - With rp − rn still under 20 to 50 % of its 0.2 V, a 2.8σ amplifier offset puts the gain more than
       1 dB above final, which rows without mismatch cannot see.
     - serious
     - ready holds the park until spuatt_ref has settled, and the overshoot is judged on 20 samples.
     - none yet: ``wake_overshoot_mismatch`` (``power_down`` in ``signoff/pending``)
   * - 53
     - A ripple or headroom route that changes the core would have it drawn twice if its repairs waited
       for the string, and the top level's LVS would refuse the wire loads in netlist/spuatt.spice.
     - serious
     - The core is redrawn with its repairs in whichever step first changes it. The top level splits
       into its connectivity and a wrapper with the wire loads, from one source.
     - The ripple repair (spuatt_sf) and the amplifier's headroom leave the core as drawn, so its
       repairs wait (``core_repairs`` in ``signoff/pending``); the top level's split comes with
       ``spuatt_top_layout``
