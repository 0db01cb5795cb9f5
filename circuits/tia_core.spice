* habfcg TIA core: feedforward common-gate input stage, active-inductor loads, trimmed output stage

.include trim_array.spice

.subckt tia_core vdd vss in o y yc sink sinkg trim2 trim1 trim0 icore vtrim

* Matched devices are repeated single fingers. The kit's corner shift of Vt
* depends on instance width, so an nf= device would drift from its one-finger
* copy at ss and ff.

* input sink
xm4_0 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same finger as M3, so x sits at Vgs3
xm4_1 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_2 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_3 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_4 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_5 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_6 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_7 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_8 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4_9 in sinkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* common gate and its load
xm2_0 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.41 mA, gm2*R2 about 11
xm2_1 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_2 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_3 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_4 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_5 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_6 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_7 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_8 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_9 x vcg_f in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 vdd x vss sky130_fd_pr__res_high_po_2p85 l=17 $ 2.1k, wide for 0.5 mA

* common source with active inductor
xm3_0 y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.44 mA at x = Vgs3
xm3_1 y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3_2 y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3_3 y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3_4 y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3_5 y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6 vdd g6 y vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.87 as=0.58 pd=7.74 ps=5.16 $ small gm6, so gm3/gm6 is about 1.5, four fingers strapped at both ends with the drains outside
xr3 vdd g6 vss sky130_fd_pr__res_high_po_1p41 l=3.1 $ 1k, mild peaking at y

* coupling to M1 gate
xcy yc yg sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, top plate on yc
xry yg vg1 vss sky130_fd_pr__res_high_po_0p35 l=430 $ 400k, corner 0.4 MHz

* feedforward device and trimmed active inductor
xm1_0 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.13 mA, ten fingers to match M1R
xm1_1 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_2 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_3 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_4 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_5 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_6 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_7 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_8 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1_9 o yg in vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm5 vdd g5 o o sky130_fd_pr__nfet_01v8_lvt w=7 l=0.6 nf=5 ad=1.218 as=1.218 pd=10.14 ps=10.14 $ own p-well, Cgs5 21 fF, 1/gm5 1.2k, five fingers strapped at both ends keep the gate under 20 ohm
xtrim vtrim g5 trim2 trim1 trim0 vtrim vss trim_array

* reference current
xmi icore icore vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 25 uA at about 0.74 V
xmn1 pb icore vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ four 2 um units
xmp1 vg1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ about 120 uA into M1D, 1:5

* input level, about 0.3 V from ground
xm1d_0 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ eight M1 fingers set vg1, since two gave 11 mV of mismatch (1 sigma)
xm1d_1 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1d_2 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1d_3 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1d_4 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1d_5 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1d_6 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm1d_7 vg1 vg1 inr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xr2c vdd vcg vss sky130_fd_pr__res_high_po_2p85 l=34.08 $ about 2 R2 at the width of R2, tracks (vdd - x)/R2
xrd vcg d2d vss sky130_fd_pr__res_high_po_2p85 l=11.36 $ drops M2D drain to about x
xm2d_0 d2d vcg inr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four M2 fingers, for matching as M1D
xm2d_1 d2d vcg inr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d_2 d2d vcg inr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d_3 d2d vcg inr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr inr vss vss sky130_fd_pr__res_high_po_2p85 l=8.26 $ about 1.1k, holds inr at the level of in

* sink gate from x
* M4 takes its gate from x through a 0.8 us filter, so the sink settles where x
* is the Vgs of an M4 finger at I4/10, as for M3, and the ten fingers average
* their mismatch. The loop gain is about 5 and crosses unity near 0.35 MHz, just
* under the coupling corner, so a faster filter would lift the low corner of Zt.
xrfx x xf vss sky130_fd_pr__res_high_po_0p35 l=100 $ short first segment, about 2 fF on x
xrfs xf sink vss sky130_fd_pr__res_high_po_0p35 l=330
xcfs sink vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vcg filter, 0.8 us
xrfc vcg vcg_f vss sky130_fd_pr__res_high_po_0p35 l=430
xcfc vcg_f vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends tia_core
