* habfcg gain from vdd to out, 100 kHz to 1.2 GHz, at every trim code

.include ../circuits/habfcg.spice
.include photodiode.spice

.param supply_ac=1 signal_ac=0
vsupply vdd 0 dc {vdd} ac {supply_ac}
* the photocurrent stays DC while vdd carries the AC
xpd vpd 0 in drive photodiode
vdrive drive 0 dc 10 ac {signal_ac}

* A high trim pin is pulled up through 1k from vdd itself, AC included, as logic on the
* same supply would drive it. This is harder than a quiet pin, because the supply then
* reaches the trim switches' gates as well.
.param b2=0 b1=0 b0=0
etrim2 trimdrive2 0 vdd 0 {b2}
rtrim2 trimdrive2 trim2 1k
etrim1 trimdrive1 0 vdd 0 {b1}
rtrim1 trimdrive1 trim1 1k
etrim0 trimdrive0 0 vdd 0 {b0}
rtrim0 trimdrive0 trim0 1k

* mission mode: ten low
rten 0 ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xload out 0 la_input
xtester tout 0 tester

.control
* own noise at code 7, the noisiest code
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam supply_ac = 0
alterparam signal_ac = 1
reset
noise v(out) vdrive dec 50 1meg 1.2g
let own_noise_code7_ua = inoise_total
print own_noise_code7_ua
set own_noise = "$&own_noise_code7_ua"

foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code / 4)
  let b1 = floor($code / 2) - 2 * b2
  let b0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0

  * vdd to out, counted from 100 kHz
  alterparam supply_ac = 1
  alterparam signal_ac = 0
  reset
  ac dec 50 10k 1.2g
  let supply_gain = mag(v(out))
  let f = real(frequency)
  let gain_db = db(supply_gain) - 1000 * (f lt 99.9k)
  let vdd_to_out_db = vecmax(gain_db)
  let worst_hz = vecmax(f * (gain_db ge vdd_to_out_db))
  print vdd_to_out_db
  print worst_hz
  set supply_plot = $curplot

  * transimpedance at the same points
  alterparam supply_ac = 0
  alterparam signal_ac = 1
  reset
  ac dec 50 10k 1.2g
  let referred = {$supply_plot}.supply_gain / mag(v(out))
  let f = real(frequency)
  let n = length(f)
  let power = (referred[1,n-1]^2 + referred[0,n-2]^2) / 2 * (f[1,n-1] - f[0,n-2])
  let low = f[0,n-2]
  let high = f[1,n-1]
  let room = sqrt(1 - $own_noise^2)

  * supply noise allowed by the noise row
  * Each volt on vdd is referred to the input through the transimpedance (volts per uA),
  * and its square is integrated over the noise row's band. The allowed density is what
  * fills the row's 1.0 uA together with the circuit's own noise.
  let inside = (low ge 0.999meg)
  let supply_noise_allowed_nv = room / sqrt(mean(power * inside) * length(power)) * 1e9
  print supply_noise_allowed_nv

  * gain and allowed ripple by band
  * The ripple is white and confined to one band, with the others quiet, and given as its
  * rms in that band. Below 1 MHz the noise row's measure is carried down past its band.
  let gain_db = {$supply_plot}.gain_db
  let inside = (f ge 99.9k) * (f le 1.001meg)
  let gain_100k_1m_db = vecmax(gain_db * inside - 1000 * (1 - inside))
  let inside = (low ge 99.9k) * (high le 1.001meg)
  let ripple_100k_1m_mv = room / sqrt(mean(power * inside) * length(power) / (1meg - 100k)) * 1e3
  let inside = (f ge 0.999meg) * (f le 10.01meg)
  let gain_1m_10m_db = vecmax(gain_db * inside - 1000 * (1 - inside))
  let inside = (low ge 0.999meg) * (high le 10.01meg)
  let ripple_1m_10m_mv = room / sqrt(mean(power * inside) * length(power) / (10meg - 1meg)) * 1e3
  let inside = (f ge 9.99meg) * (f le 100.1meg)
  let gain_10m_100m_db = vecmax(gain_db * inside - 1000 * (1 - inside))
  let inside = (low ge 9.99meg) * (high le 100.1meg)
  let ripple_10m_100m_mv = room / sqrt(mean(power * inside) * length(power) / (100meg - 10meg)) * 1e3
  let inside = (f ge 99.9meg)
  let gain_100m_1g2_db = vecmax(gain_db * inside - 1000 * (1 - inside))
  let inside = (low ge 99.9meg)
  let ripple_100m_1g2_mv = room / sqrt(mean(power * inside) * length(power) / (1.2g - 100meg)) * 1e3
  print gain_100k_1m_db
  print gain_1m_10m_db
  print gain_10m_100m_db
  print gain_100m_1g2_db
  print ripple_100k_1m_mv
  print ripple_1m_10m_mv
  print ripple_10m_100m_mv
  print ripple_100m_1g2_mv
end
.endc

.end
