* Bench photodiode, bond wire and pad, and the limiting amplifier's input

* drive carries the photocurrent in microamperes, as volts against vss.
* The photodiode returns to ret, the IP's filtered pin vpd, through vpd's own bond wire and
* pad, as on every assembled part, so its current flows into in.
.subckt photodiode ret vss in drive
gph cathode anode drive vss 1u
cpd anode cathode 200f
rshunt anode cathode 100k
xreturn cathode ret vss return_wire
rcontact anode wire 20
* 1 nH with Q = 30 at 1.2 GHz
lbond wire bondloss 1n
rbond bondloss in 0.251
cpad in vss 60f
.ends

* The default photocurrent, 10 uA DC
.subckt photodiode_dc ret vss in
vdrive drive vss dc 10
xpd ret vss in drive photodiode
.ends

.subckt la_input in vss
cla in vss 150f
.ends

* The tester's input at the test pad: probe and pad, AC-coupled into 50 ohm
.param ctester=1p
.subckt tester pad vss
cprobe pad vss {ctester}
ccouple pad term 100n
rterm term vss 50
.ends

* vpd's own bond wire and pad: 1 nH with Q = 30 at 1.2 GHz, as the input's
.subckt return_wire ret pin vss
lreturn ret returnloss 1n
rreturn returnloss pin 0.251
cpad pin vss 60f
.ends
