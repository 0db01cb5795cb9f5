* habfcg DC levels at every trim code

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vpd 0 in photodiode_dc

.param b2=0 b1=0 b0=0
vtrim2 trimdrive2 0 {vdd*b2}
rtrim2 trimdrive2 trim2 1k
vtrim1 trimdrive1 0 {vdd*b1}
rtrim1 trimdrive1 trim1 1k
vtrim0 trimdrive0 0 {vdd*b0}
rtrim0 trimdrive0 trim0 1k

* mission mode at every code, then test mode at code 4
.param ten=0
vten tendrive 0 {vdd*ten}
rten tendrive ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xload out 0 la_input
xtester tout 0 tester

.control
let levels = vector(8)
let headroom = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code / 4)
  let b1 = floor($code / 2) - 2 * b2
  let b0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  * a failed operating point would fall back to a transient, so levels come from one
  tran 20p 2n
  meas tran out_v avg v(out) from=1n to=2n
  meas tran in_v avg v(in) from=1n to=2n
  meas tran x_v avg v(xdut.xcore.x) from=1n to=2n
  meas tran o_v avg v(xdut.o) from=1n to=2n
  let x_minus_in_v = x_v - in_v
  let o_minus_in_v = o_v - in_v
  print x_minus_in_v o_minus_in_v
  let levels[$code] = out_v
  let headroom[$code] = x_minus_in_v
end
let out_min_v = vecmin(levels)
let out_max_v = vecmax(levels)
print out_min_v out_max_v
let x_minus_in_min_v = vecmin(headroom)
print x_minus_in_min_v

alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 0
alterparam ten = 1
reset
tran 20p 2n
meas tran out_test_v avg v(out) from=1n to=2n
let out_shift_mv = abs(out_test_v - levels[4]) * 1000
print out_shift_mv
.endc

.end
