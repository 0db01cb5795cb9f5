* habfcg feedforward loop stability, Tian's probe between y and yc, every trim code

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}

.param b2=0 b1=0 b0=0
vtrim2 trimdrive2 0 {vdd*b2}
rtrim2 trimdrive2 trim2 1k
vtrim1 trimdrive1 0 {vdd*b1}
rtrim1 trimdrive1 trim1 1k
vtrim0 trimdrive0 0 {vdd*b0}
rtrim0 trimdrive0 trim0 1k
* mission mode: the test path is off
rten 0 ten 1k

* Two copies of the front end, one for each injection, so one .ac gives both.
* Voltage injection: v(yc) - v(y) = 1.
xpda vpda 0 ina photodiode_dc
xcorea vdd 0 ina oa ya yca sinka sinka trim2 trim1 trim0 icorea vtrima tia_core
xoa oa vdd 0 o_loads
xbiasa vdd 0 icorea ibufa vtrima vpda bias
xbuffera vdd 0 oa outa ibufa levela levela buffer
xloada outa 0 la_input
xtesta vdd 0 outa touta ten test_buffer
xtestera touta 0 tester
vprobea yca ya dc 0 ac 1
iprobea 0 yca dc 0

* Current injection into the joined node
xpdb vpdb 0 inb photodiode_dc
xcoreb vdd 0 inb ob yb ycb sinkb sinkb trim2 trim1 trim0 icoreb vtrimb tia_core
xob ob vdd 0 o_loads
xbiasb vdd 0 icoreb ibufb vtrimb vpdb bias
xbufferb vdd 0 ob outb ibufb levelb levelb buffer
xloadb outb 0 la_input
xtestb vdd 0 outb toutb ten test_buffer
xtesterb toutb 0 tester
vprobeb ycb yb dc 0
iprobeb 0 ycb dc 0 ac 1

.control
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code / 4)
  let b1 = floor($code / 2) - 2 * b2
  let b0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  ac dec 50 10k 100g
  * Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -v(ya) / v(yca)
  let ti = i(vprobeb) / (1 - i(vprobeb))
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let loopmag = mag(loopgain)
  let loopphase = cph(loopgain) * 180 / pi
  if vecmax(loopmag) < 1
    * the loop gain never reaches 1, so the Nyquist plot cannot encircle -1
    let pm_deg = 180
  else
    meas ac crossing when loopmag=1 fall=last
    meas ac phase_at_crossing find loopphase at=crossing
    let pm_deg = 180 + phase_at_crossing
  end
  let loop_gain_db = 20 * log10(vecmax(loopmag))
  print loop_gain_db
  print pm_deg
end
.endc

.end
