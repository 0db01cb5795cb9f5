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

* fixed part, at the M5 gate end below the smallest switch
xrf n3 lo vss sky130_fd_pr__res_high_po_2p85 l=6.6 $ centres the range on the extracted core

.ends trim_array
