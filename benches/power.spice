* habfcg supply power

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vdd 0 in photodiode_dc

* untrimmed code 4
vtrim2 trimdrive2 0 {vdd}
rtrim2 trimdrive2 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 in out trim2 trim1 trim0 habfcg
xload out 0 la_input

.tran 20p 10n
.meas tran supply_a avg i(vsupply) from=5n to=10n
.meas tran power_mw param='-supply_a * vdd * 1000'

.end
