* spuatt_taps: tap ratios at the 32 codes and settling after a one-code step
.param period=600n edge=1n
.csparam supply={vdd}
.csparam period={period}

Vss vss 0 0
Vdd vdd 0 {vdd}

* reference through 10 ohm
Vrp refp_source 0 0.4
Rrp refp_source refp 10
Vrn refn_source 0 0.2
Rrn refn_source refn 10

* a binary count from 31 (first period) through 0, 1 ... 31, one code a period
Vf0 f0 0 dc 0 pulse({vdd} 0 {period} {edge} {edge} {period-edge} {2*period})
Vf1 f1 0 dc 0 pulse({vdd} 0 {period} {edge} {edge} {2*period-edge} {4*period})
Vb0 b0 0 dc 0 pulse({vdd} 0 {period} {edge} {edge} {4*period-edge} {8*period})
Vb1 b1 0 dc 0 pulse({vdd} 0 {period} {edge} {edge} {8*period-edge} {16*period})
Vb2 b2 0 dc 0 pulse({vdd} 0 {period} {edge} {edge} {16*period-edge} {32*period})

Xtaps refp refn b2 b1 b0 f1 f0 tapp tapn vdd vss spuatt_taps

* error amplifier gates
Cloadp tapp 0 1.5p
Cloadn tapn 0 1.5p

* differential test current for the tap impedance, idle outside the AC runs
Iztap tapn tapp dc 0 ac 0

.control
let ratio = vector(32) * 0
let settle_ns = vector(32) * 0
let tap_rc_ns = vector(32) * 0
let string_current_ua = 0
let reference = vector(32) * 0

* DC ratio at each code
* The ratio is taken against refp - refn at the pins, because the 10 ohm drops are shared with the master.
let code = 0
while code < 32
  alter vb2 dc = supply * floor(code / 16)
  alter vb1 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb0 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vf1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vf0 dc = supply * (code - 2 * floor(code / 2))
  op
  let ratio[code] = (v(tapp) - v(tapn)) / (v(refp) - v(refn))
  let reference[code] = v(refp) - v(refn)
  if code = 0
    let string_current_ua[0] = -i(vrp) * 1e6
  end
  destroy all
  let code = code + 1
end

* tap impedance at 12 MHz
* The gate load is removed because the EA's gate capacitance couples to its tail, not to ground.
* The real part of the differential impedance at the largest loop crossing sets the phase lost there,
* so it is compared with 1 ns across the 1.5 pF gate.
alter cloadp = 1e-18
alter cloadn = 1e-18
let code = 0
while code < 32
  alter vb2 dc = supply * floor(code / 16)
  alter vb1 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb0 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vf1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vf0 dc = supply * (code - 2 * floor(code / 2))
  alter iztap acmag = 1
  ac lin 1 12meg 12meg
  let tap_rc_ns[code] = real(v(tapp) - v(tapn)) / 2 * 1.5e-3
  destroy all
  let code = code + 1
end
alter cloadp = 1.5e-12
alter cloadn = 1.5e-12
alter iztap acmag = 0

* settling after the step into each code, 31 to 0 first
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vf1 dc = 0
alter vf0 dc = 0
let duration = 33 * period
tran 0.5n $&duration 0 1n
let code = 0
while code < 32
  let start = (code + 1) * period
  let final = reference[code] * ratio[code]
  let stop = start + period
  let window = (time ge start) and (time lt stop)
  let miss = abs(20 * log10((v(tapp) - v(tapn)) / final)) gt 0.01
  let settle_ns[code] = (vecmax(window * miss * time) - start) * 1e9
  let code = code + 1
end

echo "string_current_ua = $&string_current_ua"
foreach figure ratio settle_ns tap_rc_ns
  let code = 0
  while code < 32
    let value = {$figure}[code]
    echo "$figure = $&value"
    let code = code + 1
  end
end
.endc
.end
