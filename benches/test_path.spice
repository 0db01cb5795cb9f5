* test_buffer in mission mode: supply current, load on out and shift of out

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
rtrim2 vdd trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rten 0 ten 1k

* the front end with the path on its own supply
xpda vpda 0 ina photodiode_dc
xcorea vdd 0 ina oa ya ya sinka sinka trim2 trim1 trim0 icorea vtrima tia_core
xoa oa vdd 0 o_loads
xbiasa vdd 0 icorea ibufa vtrima vpda bias
xbuffera vdd 0 oa outa ibufa levela levela buffer
xloada outa 0 la_input
vpath vddpath 0 {vdd}
vsense outa sense dc 0 ac 0
xtest vddpath 0 sense tout ten test_buffer
xtester tout 0 tester

* the same front end without the path
xpdb vpdb 0 inb photodiode_dc
xcoreb vdd 0 inb ob yb yb sinkb sinkb trim2 trim1 trim0 icoreb vtrimb tia_core
xob ob vdd 0 o_loads
xbiasb vdd 0 icoreb ibufb vtrimb vpdb bias
xbufferb vdd 0 ob outb ibufb levelb levelb buffer
xloadb outb 0 la_input

* a 1 uA test current into out, for the path's admittance
iprobe 0 outa dc 0 ac 1u

.control
* a failed operating point would fall back to a transient, so currents come from one
tran 20p 2n
meas tran idle_a avg i(vpath) from=1n to=2n
meas tran out_with_path_v avg v(outa) from=1n to=2n
meas tran out_without_path_v avg v(outb) from=1n to=2n
let idle_current_ua = abs(idle_a) * 1e6
let out_shift_mv = abs(out_with_path_v - out_without_path_v) * 1000
print idle_current_ua out_shift_mv
ac lin 1 1g 1g
let load_ff = imag(i(vsense) / v(outa)) / (2 * pi * 1e9) * 1e15
print load_ff
.endc

.end
