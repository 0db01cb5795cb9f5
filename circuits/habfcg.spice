* habfcg top level

.subckt habfcg vdd vss in out trim2 trim1 trim0
* y meets yc and sink meets sinkg here: the loop benches open them
xcore vdd vss in o y y sink sink trim2 trim1 trim0 icore tia_core
xbias vdd vss icore ibuf bias
xbuffer vdd vss o out ibuf buffer
.ends
