* spuatt_ea: master loop around spuatt_core, settled ratio and loop gain at every code
Vss vss 0 0
Vdd vdd 0 {vdd}
Vdd_fixture vdd_fixture 0 {vdd}

* bias: one diode-connected unit PMOS on an ideal 10 uA sink
Xunit vbp vbp vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Ibias vbp 0 10u

* reference and taps
Vrefp refp_source 0 0.4
Vrefn refn_source 0 0.2
Rrefp refp_source refp 10
Rrefn refn_source refn 10
Vtapp tapp_source 0 0.365
Vtapn tapn_source 0 0.235
Rtapp tapp_source tapp 4k
Rtapn tapn_source tapn 4k

* code bits of the amplifier's compensation, set at each code below
Vb2 b2 0 0
Vb1 b1 0 0

* master loop, broken at the gate by Vprobe and Iprobe
Xea mp mn tapp tapn gate_ea vbp b2 b1 vdd vss spuatt_ea
Vprobe gate_ea gate_core dc 0 ac 1
Iprobe 0 gate_core dc 0 ac 0
Xcore refp refn dp dn refp refn mp mn gate_core vss spuatt_core

* open-loop copy for A_0 and offset
* The servo holds gate_open at the target at DC. Its 1 Gohm and 1 F filter opens it far below
* 1 Hz, so the AC runs see the bare amplifier.
* its bits at code 7, the smallest compensation capacitor
Xea_open mp_open mn_open tapp_open tapn_open gate_open vbp vdd_fixture vdd_fixture vdd_fixture vss spuatt_ea
Vtarget target 0 1.0
Eservo servo_in 0 target gate_open 1
Rservo servo_in servo 1e9
Cservo servo 0 1
Vtapp_open tapp_open 0 0.346
Vtapn_open tapn_open 0 0.254
Emp_open mp_dc tapp_open servo 0 0.5
Emn_open mn_dc tapn_open servo 0 -0.5
Vmp_open mp_open mp_dc dc 0 ac 0
Vmn_open mn_open mn_dc dc 0 ac 0
Cgate_open gate_open 0 0.36p

.control
op
let supply = v(vdd)
set supply = "$&supply"
destroy all
foreach code 0 1 2 3 4 5 6 7
  let a = 10^(-(4 + $code)/20)/0.97
  let tapp_level = 0.3 + 0.1*a
  let tapn_level = 0.3 - 0.1*a
  alter Vtapp dc = $&tapp_level
  alter Vtapn dc = $&tapn_level
  let bit2 = $supply*floor($code/4)
  let bit1 = $supply*(floor($code/2) - 2*floor($code/4))
  alter Vb2 dc = $&bit2
  alter Vb1 dc = $&bit1

  * settled ratio
  * Each analysis starts a new plot, so a is computed again inside it.
  op
  let a = 10^(-(4 + $code)/20)/0.97
  let ratio_error_db = 20*log10((v(mp) - v(mn))/(0.2*a))
  let vg = v(gate_core)
  let ea_current_ua = -1e6*i(Vdd)
  echo code $code
  print ratio_error_db vg ea_current_ua

  * Middlebrook's double injection, voltage run then current run
  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 40 10k 1g
  let tv = -v(gate_ea)/v(gate_core)
  set voltage_run = $curplot
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 40 10k 1g
  let tv = {$voltage_run}.tv
  let forward = i(Vprobe)
  let ti = -forward/(forward + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing_hz when loop_db=0
  meas ac phase_at_crossing_deg find loop_phase when loop_db=0
  let pm_deg = 180 + phase_at_crossing_deg
  let crossing_mhz = crossing_hz/1e6
  print pm_deg crossing_mhz
  destroy all
end

op
let top = v(vdd) - 0.15
set top = "$&top"

* open-loop gain at 1 Hz with the output at 0.8 V, 1.2 V and vdd - 0.15 V
alter @Iprobe[acmag] = 0
alter @Vmp_open[acmag] = 0.5
alter @Vmn_open[acmag] = 0.5
alter @Vmn_open[acphase] = 180
foreach level 0.8 1.2 $top
  alter Vtarget dc = $level
  op
  let input_offset_mv = 1000*v(servo)
  let gate_level = v(gate_open)
  echo output at $&gate_level V
  print input_offset_mv
  ac lin 1 1 1
  let a0_db = db(v(gate_open))
  print a0_db
end

* unity-gain frequency from (mp - mn) - (tapp - tapn) to the output, at 1.2 V
alter Vtarget dc = 1.2
ac dec 40 1 1g
let open_db = db(v(gate_open))
meas ac unity_gain_hz when open_db=0
let gbw_mhz = unity_gain_hz/1e6
print gbw_mhz
.endc
.end
