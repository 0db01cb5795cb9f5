* habfcg supply power

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vpd 0 in photodiode_dc

* untrimmed code 4
vtrim2 trimdrive2 0 {vdd}
rtrim2 trimdrive2 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* mission mode first, then test mode
.param ten=0
vten tendrive 0 {vdd*ten}
rten tendrive ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xload out 0 la_input
xtester tout 0 tester

.control
tran 20p 10n
let drawn_mw = -i(vsupply) * v(vdd) * 1000
meas tran power_mw avg drawn_mw from=5n to=10n
alterparam ten=1
reset
tran 20p 10n
let drawn_mw = -i(vsupply) * v(vdd) * 1000
meas tran power_test_mw avg drawn_mw from=5n to=10n
.endc

.end
