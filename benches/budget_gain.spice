* habfcg gain budget at 10 MHz, stage by stage, at the kept trim code

.include ../circuits/habfcg.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xpd vpd 0 in drive photodiode
* drive is in microamperes, so out in volts per volt is megaohms
vdrive drive 0 dc 10 ac 1
* test current into o, off for the photocurrent run
iprobe 0 xdut.o dc 0 ac 0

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

.control
let degrees = 180 / pi

* photocurrent of 1 uA
ac lin 1 10meg 10meg
let zt = v(out) / 1e-6
let zt_ohm = mag(zt)
let zt_dbohm = db(zt)
let input_ohm = mag(v(in)) / 1e-6
let x_gain = mag(v(xdut.xcore.x) / v(in))
let x_phase_deg = degrees * ph(v(xdut.xcore.x) / v(in))
let y_gain = mag(v(xdut.y) / v(xdut.xcore.x))
let y_phase_deg = degrees * ph(v(xdut.y) / v(xdut.xcore.x))
let coupling_gain = mag(v(xdut.xcore.yg) / v(xdut.y))
let buffer = v(out) / v(xdut.o)
let buffer_gain = mag(buffer)
let buffer_phase_deg = degrees * ph(buffer)
let o_per_photocurrent = v(xdut.o) / 1e-6
print zt_ohm zt_dbohm input_ohm x_gain x_phase_deg y_gain y_phase_deg coupling_gain buffer_gain buffer_phase_deg

* 1 A into o with the photocurrent off: the impedance at o
alter vdrive acmag = 0
alter iprobe acmag = 1
ac lin 1 10meg 10meg
let zo = v(xdut.o)
let zo_ohm = mag(zo)
let zo_phase_deg = degrees * ph(zo)
* ac1 is the photocurrent run, the first analysis of this deck
let share = ac1.o_per_photocurrent / zo
let share_m1 = mag(share)
let share_phase_deg = degrees * ph(share)
print share_m1 share_phase_deg zo_ohm zo_phase_deg
.endc

.end
