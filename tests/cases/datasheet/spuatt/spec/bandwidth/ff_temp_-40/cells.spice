* The cells of bench bandwidth
* spuatt_core, extracted by Magic
.subckt spuatt_core inp inn
.ends

* spuatt_sf
.subckt spuatt_sf dp dn
.ends
