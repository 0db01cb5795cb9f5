* habfcg noise budget at the kept trim code, device by device

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vpd 0 in drive photodiode
* drive is in microamperes per volt, so the input-referred noise reads in microamperes
vdrive drive 0 dc 10 ac 1

* code 3, which production trim keeps at every corner
.param b2=0 b1=1 b0=1
vtrim2 trimdrive2 0 {vdd*b2}
rtrim2 trimdrive2 trim2 1k
vtrim1 trimdrive1 0 {vdd*b1}
rtrim1 trimdrive1 trim1 1k
vtrim0 trimdrive0 0 {vdd*b0}
rtrim0 trimdrive0 trim0 1k
rten 0 ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xtester tout 0 tester

xload out 0 la_input

* .noise stops under KLU
.options sparse

.control
* The trailing 1 (points per summary) makes ngspice keep every device's
* contribution, integrated in noise2 and as spectra in noise1.
noise v(out) vdrive dec 100 1meg 1.2g 1
print all
let noise_ua = inoise_total
print noise_ua
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
.endc

.end
