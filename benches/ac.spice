* habfcg transimpedance at 10 MHz at every trim code

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vpd 0 in drive photodiode
* drive is in microamperes, so out in volts per volt is megaohms
vdrive drive 0 dc 10 ac 1

.param b2=0 b1=0 b0=0
vtrim2 trimdrive2 0 {vdd*b2}
rtrim2 trimdrive2 trim2 1k
vtrim1 trimdrive1 0 {vdd*b1}
rtrim1 trimdrive1 trim1 1k
vtrim0 trimdrive0 0 {vdd*b0}
rtrim0 trimdrive0 trim0 1k

* mission mode: ten low
rten 0 ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xload out 0 la_input
xtester tout 0 tester

.control
let gains = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code / 4)
  let b1 = floor($code / 2) - 2 * b2
  let b0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  ac dec 20 1meg 100meg
  meas ac zt_vdb find vdb(out) at=10meg
  let zt_dbohm = zt_vdb + 120
  print zt_dbohm
  let gains[$code] = zt_dbohm
end
let zt_min_dbohm = vecmin(gains)
print zt_min_dbohm
.endc

.end
