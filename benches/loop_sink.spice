* habfcg sink loop stability, Middlebrook's probe between sink and sinkg

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}

* The sink loop sees the trim only through o, so one code (4, the reset code) is enough.
rtrim2 vdd trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
* mission mode: the test path is off
rten 0 ten 1k

* Two copies, one for each injection, so one .ac gives both.
* Voltage injection: v(sinkga) - v(sinka) = 1
xpda vpda 0 ina photodiode_dc
xcorea vdd 0 ina oa ya ya sinka sinkga trim2 trim1 trim0 icorea vtrima tia_core
xoa oa vdd 0 o_loads
xbiasa vdd 0 icorea ibufa vtrima vpda bias
xbuffera vdd 0 oa outa ibufa levela levela buffer
xloada outa 0 la_input
xtesta vdd 0 outa touta ten test_buffer
xtestera touta 0 tester
vprobea sinkga sinka dc 0 ac 1
iprobea 0 sinkga dc 0

* Current injection into the joined node
xpdb vpdb 0 inb photodiode_dc
xcoreb vdd 0 inb ob yb yb sinkb sinkgb trim2 trim1 trim0 icoreb vtrimb tia_core
xob ob vdd 0 o_loads
xbiasb vdd 0 icoreb ibufb vtrimb vpdb bias
xbufferb vdd 0 ob outb ibufb levelb levelb buffer
xloadb outb 0 la_input
xtestb vdd 0 outb toutb ten test_buffer
xtesterb toutb 0 tester
vprobeb sinkgb sinkb dc 0
iprobeb 0 sinkgb dc 0 ac 1

.control
ac dec 50 10 1g
* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -v(sinka) / v(sinkga)
let ti = i(vprobeb) / (1 - i(vprobeb))
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loopgain)
let loopphase = cph(loopgain) * 180 / pi
if vecmax(loopmag) < 1
  let pm_deg = 180
  let crossing_khz = 0
else
  meas ac crossing when loopmag=1 fall=last
  meas ac phase_at_crossing find loopphase at=crossing
  let pm_deg = 180 + phase_at_crossing
  let crossing_khz = crossing / 1e3
end
let loop_gain_db = 20 * log10(vecmax(loopmag))
print loop_gain_db
print crossing_khz
print pm_deg
.endc

.end
