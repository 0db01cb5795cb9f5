* tia_core DC headroom of the common-gate device at code 4

.include ../circuits/tia_core.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vdd 0 in photodiode_dc
iref vdd icore dc 25u

* code 4
vtrim2 trimdrive2 0 {vdd}
rtrim2 trimdrive2 trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* y meets yc and sink meets sinkg, as in the level above
xcore vdd 0 in o y y sink sink trim2 trim1 trim0 icore vdd tia_core

.control
* a failed operating point would fall back to a transient, so levels come from one
tran 20p 2n
meas tran in_v avg v(in) from=1n to=2n
meas tran x_v avg v(xcore.x) from=1n to=2n
let x_minus_in_v = x_v - in_v
print x_minus_in_v
.endc

.end
