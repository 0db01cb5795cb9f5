* habfcg top level

.subckt habfcg vdd vss in out trim2 trim1 trim0
* y meets yc, sink meets sinkg and level meets level_gate here: the loop benches open them
xcore vdd vss in o y y sink sink trim2 trim1 trim0 icore tia_core
* M5's p-well junction to its deep n-well, kept outside the drawn core because the
* extraction puts only a third of it on o. It stands as the kit's pw2dn figure at o's
* level at tt (well junction bench) because the kit's element itself carries a
* series resistance of about 1e-11 ohm in ngspice and stalls the trim steps.
cwellm5 o vdd 13.6f $ sized from M5's drawn well, 24 um^2 and 22 um of edge
xbias vdd vss icore ibuf bias
xbuffer vdd vss o out ibuf level level buffer
.ends
