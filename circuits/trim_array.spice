* Gate resistor of M5, 3-bit binary trim of res_high_po units

.subckt trim_array hi lo trim2 trim1 trim0 vdd vss

* bit 0, next to hi where the widest switch loads least
xr0_0 hi n1 vss sky130_fd_pr__res_high_po_2p85 l=1.65
xs0 hi trim0 n1 vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=6 ad=4.06 as=4.06 pd=30.32 ps=30.32 $ Ron about half a unit

* bit 1
xr1_0 n1 r1_1 vss sky130_fd_pr__res_high_po_2p85 l=1.65
xr1_1 r1_1 n2 vss sky130_fd_pr__res_high_po_2p85 l=1.65
xs1 n1 trim1 n2 vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ half of xs0, so every bit keeps Ron/Rseg

* bit 2
xr2_0 n2 r2_1 vss sky130_fd_pr__res_high_po_2p85 l=1.65
xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po_2p85 l=1.65
xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po_2p85 l=1.65
xr2_3 r2_3 n3 vss sky130_fd_pr__res_high_po_2p85 l=1.65
xs2 n2 trim2 n3 vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 nf=3 ad=1.015 as=1.015 pd=8.16 ps=8.16 $ quarter of xs0

* fixed part, at the M5 gate end
* The fixed part is a PMOS held on, not poly. Its resistance stays put when the sheet moves,
* which cancels the part of the sheet that the bias and R2 do not follow, so the crossing code
* holds over the passives' corners. Its width centres the range (0.1 um wider, about 0.12 code up).
xpf n3 vss lo vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ Ron 0.94k at tt, about 40 % of the gate resistance at the crossing

.ends trim_array
