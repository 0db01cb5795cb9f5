* habfcg top level

.subckt habfcg vdd vss in out trim2 trim1 trim0 ten tout vpd
* y meets yc, sink meets sinkg and level meets level_gate here: the loop benches open them
xcore vdd vss in o y y sink sink trim2 trim1 trim0 icore vtrim tia_core
xo o vdd vss o_loads
xbias vdd vss icore ibuf vtrim vpd bias
xbuffer vdd vss o out ibuf level level buffer
xtest vdd vss out tout ten test_buffer
.ends

* Loads at o outside the drawn core, also used by the benches that build the front end from its blocks
.subckt o_loads o vdd vss
xwell o vdd well_m5
* Estimated wire from the core's o to the buffer, until the whole IP is drawn. It counts
* against the trim (about one code per 8 fF), so the trim is centred with it in place.
cwire o vss 10f
.ends

* M5's p-well to its deep n-well, outside the drawn core
* The kit's pw2dn gives 12.65 fF at o's level at tt for the drawn well of 23.18 um^2 and
* 19.96 um of edge (well junction bench), and Magic already extracts 3.57 fF of it (area
* only). Only the difference is added. The kit's figure keeps its own process factor for
* that junction, so the extracted and added parts together follow the kit at every corner.
* The kit's element itself stalls transients (its 900e-12 ohm series resistance is divided
* by the area), so a capacitor stands for it.
.subckt well_m5 o vdd
cwell o vdd {12.65f * sw_func_pw_dnw_cj - 3.57f}
.ends
