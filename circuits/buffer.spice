* buffer: AC-coupled lvt source follower driving the limiting amplifier input

.subckt buffer vdd vss in out ibuf level level_gate

* reference diode and first mirror
xmn0 ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 uA, long for matching
xr1 ibuf nref vss sky130_fd_pr__res_high_po_0p35 l=451 $ 450 k
xc1 nref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 0.9 us
xmn1 pref nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1, 25 uA

* pmos line
xmp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 25 uA diode, wide so xmp2 keeps vdsat under 0.09 V
xr2 pref pbias vss sky130_fd_pr__res_high_po_0p35 l=451 $ 450 k
xc2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3 $ 1.7 pF to vdd, 2 pF with the gates of xmp1 and xmp2
xmp1 nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 1:3, 75 uA
xmp2 level pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1:1, level loop pull-up

* sink line
xmn2 nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 75 uA diode, unit of the sink
xr3 nsink nbias vss sky130_fd_pr__res_high_po_0p35 l=451 $ 450 k
xc3 nbias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 0.9 us

* replica follower and level loop
* The loop servos the replica source to the vgs of xmlev, so out is set from
* ground while the replica shares the follower's cascoded drain.
xmrep fdrain level_gate srep srep sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one follower finger, same density
xmrs srep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink finger, 75 uA
xmlev level srep vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ vgs near 0.65 V at 25 uA
xcc level vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, loop dominant pole

* gate bias and coupling
* Rb and Cb are also the filter of the gate bias line, so Rb is sized for a
* 0.9 us time constant rather than the usual coupling corner. Rb is split in
* six because the kit model lumps half of each resistor's poly capacitance at
* its ends, and one 900 k piece would hang about 17 fF on the gate.
xrb1 level ladder1 vss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 k
xrb2 ladder1 ladder2 vss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 k
xrb3 ladder2 ladder3 vss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 k
xrb4 ladder3 ladder4 vss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 k
xrb5 ladder4 ladder5 vss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 k
xrb6 ladder5 gate vss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 k
xcb in gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, top plate on in
cgate gate vss 15f $ estimated wire load, with the bottom plate of xcb

* follower's drain cascode
* The follower's own gds carried about -20 dB of vdd to out, so its drain sits under a
* native cascode whose gate is filtered off vdd. The gate sits about 0.3 V below vdd because a
* native device with its gate at its drain would leave saturation (vt near zero), and an
* lvt cascode left the follower in triode at 1.62 V.
xmndrop casdrop nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1, 25 uA
xrdrop vdd casdrop vss sky130_fd_pr__res_high_po_0p35 l=11 $ 10 k, about 0.3 V
xrcas casdrop casgate vss sky130_fd_pr__res_high_po_0p35 l=451 $ 450 k, carries no DC current
xccas casgate vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 0.9 us like the bias lines
xmcas vdd casgate fdrain vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ vgs at most 0.15 V at 0.8 mA

* follower and sink
xmsf fdrain gate out out sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ gm about 8 mS at 0.7 mA
xmsk out nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 1:10 of xmn2, high vov for low noise
* The kit's pw2dn element stalls transients (see the top level), so the follower's
* well junction stands as its figure at out's level at tt.
* The follower's p-well junction is the kit's pw2dn figure at out's level at tt, scaled by the
* kit's process factor, because the kit's element stalls transients.
cwell out vdd {28.0f * sw_func_pw_dnw_cj} $ follower's p-well, 69.5 um^2 and 33.5 um of edge inside its n-well ring

.ends buffer
