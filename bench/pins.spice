* pin fixtures shared by the row benches: 100 ohm sources, reference through 10 ohm,
* 10 uA into ibias with 10 Mohm beside it, 0.5 pF loads
.param vicm = 0.3
.param ibias_dc = 10u
Vss vss 0 0
Rsp sp inp 100
Rsn sn inn 100
Vrp rp 0 0.4
Vrn rn 0 0.2
Rrp rp refp 10
Rrn rn refn 10
Ib 0 ibias DC {ibias_dc}
Rb ibias 0 10Meg
Cop outp 0 0.5p
Con outn 0 0.5p
