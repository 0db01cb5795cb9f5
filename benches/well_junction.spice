* habfcg p-well to deep n-well junctions of M5 and the follower, capacitance from .ac

* Wells of M5 (top level, at o) and the follower (buffer, at out) in um^2 and um of edge,
* at their levels at tt from the dc bench, with the deep n-well at vdd
.param m5_area=23.18 m5_edge=19.96 level_o=1.00
.param follower_area=69.5 follower_edge=33.5 level_out=0.66

vsupply vdd 0 {vdd}

* unit area and unit edge at zero bias
* The kit's element reads zero capacitance at area=0, so the edge is taken as a difference.
vunitarea unitarea vdd dc 0 ac 1
xunitarea unitarea vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=0
vunitboth unitboth vdd dc 0 ac 1
xunitboth unitboth vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=1

* M5 at o, at zero bias and at its level
vm5zero m5zero vdd dc 0 ac 1
xm5zero m5zero vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={m5_area} perim={m5_edge}
vm5 m5 0 dc {level_o} ac 1
xm5 m5 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={m5_area} perim={m5_edge}

* follower at out
vfollowerzero followerzero vdd dc 0 ac 1
xfollowerzero followerzero vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={follower_area} perim={follower_edge}
vfollower follower 0 dc {level_out} ac 1
xfollower follower vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={follower_area} perim={follower_edge}

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let unit_area_ff_per_um2 = abs(imag(i(vunitarea))) / omega * 1e15
let unit_edge_ff_per_um = abs(imag(i(vunitboth))) / omega * 1e15 - unit_area_ff_per_um2
let well_o_zero_ff = abs(imag(i(vm5zero))) / omega * 1e15
let well_o_ff = abs(imag(i(vm5))) / omega * 1e15
let well_out_zero_ff = abs(imag(i(vfollowerzero))) / omega * 1e15
let well_out_ff = abs(imag(i(vfollower))) / omega * 1e15
print unit_area_ff_per_um2 unit_edge_ff_per_um
print well_o_zero_ff well_o_ff
print well_out_zero_ff well_out_ff
.endc

.end
