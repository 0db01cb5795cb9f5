* habfcg top level

.subckt habfcg vdd vss in out trim2 trim1 trim0
* y and yc meet here: the loop bench opens them
xcore vdd vss in o y y trim2 trim1 trim0 icore tia_core
xbias vdd vss icore ibuf bias
xbuffer vdd vss o out ibuf buffer
.ends
