* sensitivity: gain at 1 MHz against source resistance and input common mode at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

.param cm=0.3
Vdd vdd 0 {vdd}
Vip sp 0 DC {cm} AC 0.5
Vin sn 0 DC {cm} AC -0.5
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k

  * source resistance: gain from the source EMF, both sources set together
  alterparam cm=0.3
  foreach ohms 50 100 200
    reset
    alter rsp = $ohms
    alter rsn = $ohms
    ac lin 1 1e6 1e6
    let emf_db = db((v(outp)-v(outn))/(v(sp)-v(sn)))
    set emf_db_$ohms = "$&emf_db"
  end

  * least-squares slope over 50, 100 and 200 ohm
  let source_db_per_100ohm = (5 * $emf_db_200 - $emf_db_100 - 4 * $emf_db_50) / 7
  print source_db_per_100ohm

  * input common mode 10 mV either side of the reference midpoint, gain from the pins
  alterparam cm=0.29
  reset
  ac lin 1 1e6 1e6
  let pin_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  set pin_db_low = "$&pin_db"
  alterparam cm=0.31
  reset
  ac lin 1 1e6 1e6
  let pin_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let cm_db_per_mv = (pin_db - $pin_db_low) / 20
  print cm_db_per_mv
end
.endc
