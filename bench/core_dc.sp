* spuatt_core: divider ratios against the gate voltage
.param vgate=1.0
Vss vss 0 0
Vrp refp 0 0.4
Vrn refn 0 0.2
Vip inp 0 0.4
Vin inn 0 0.2
Vg vg 0 {vgate}
Xcore inp inn dp dn refp refn mp mn vg vss spuatt_core

.control
foreach v 0.9 1.0 1.1 1.2 1.3 1.4
  alterparam vgate=$v
  reset
  op
  let slave_ratio = (v(dp)-v(dn))/0.2
  let master_ratio = (v(mp)-v(mn))/0.2
  print slave_ratio master_ratio
end
.endc
