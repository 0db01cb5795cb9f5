* habfcg input-referred noise at code 7, for the mismatch run

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vpd 0 in drive photodiode
* drive is in microamperes per volt, so inoise_total reads in microamperes
vdrive drive 0 dc 10 ac 1

* code 7, the noisiest code the trim can keep
vtrim vdd trimdrive 0
rtrim2 trimdrive trim2 1k
rtrim1 trimdrive trim1 1k
rtrim0 trimdrive trim0 1k

* mission mode: ten low
rten 0 ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xload out 0 la_input
xtester tout 0 tester

.control
noise v(out) vdrive dec 100 1meg 1.2g
let noise_code7_ua = inoise_total
print noise_code7_ua
.endc

.end
