* habfcg bias: cascoded beta multiplier with start-up

.subckt bias vdd vss icore ibuf vtrim vpd

* NMOS pair, K = 4
xmn1 n1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ lvt for stack headroom at 1.62 V, long for matching
xmn2 n2 ngate nres vss sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ four units of xmn1
xres nres vss vss sky130_fd_pr__res_high_po_1p41 l=12 $ about 3 kohm, sets 24 uA at tt

* NMOS cascodes
xmnc1 ngate ncas n1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ wide, low Vgs leaves n1 above vdsat
xmnc2 pcas ncas n2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ matches xmnc1 so n2 tracks n1
xrn ncas ngate vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 0.18 V cascode offset

* PMOS mirror
xmp1 p1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ long for 1/f noise and matching
xmp2 p2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ same as xmp1
xmpc1 ncas pcas p1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ wide for low vdsat
xmpc2 pgate pcas p2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ same as xmpc1
xrp pgate pcas vss sky130_fd_pr__res_high_po_0p35 l=7 $ about 0.16 V cascode offset

* Reference outputs
xmp3 p3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ 1:1 copy
xmpc3 icore pcas p3 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ keeps p3 at the core drain voltage
xmp4 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ 1:1 copy
xmpc4 ibuf pcas p4 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ keeps p4 at the core drain voltage

* Start-up
* The pull-up stays on and costs about 0.5 uA. It must stay weaker than xmsense at the lowest ngate
* (about 0.56 V, ff_hot), otherwise xmkick leaks into pgate and skews the mirror.
xmpull kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak always-on pull-up
xmsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, turns on below ngate
xmkick pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, pulls pgate down until ngate rises

* Quiet rails
* M5's gate string carries no DC current, so it hangs from a slow RC off vdd; the trim
* switches' n-wells sit on the same node so no p+ junction forward-biases when vdd falls.
* The corner sits near 0.7 MHz on purpose. Below it the string's term opposes the core's own
* term, which peaks at 0.3 to 0.4 MHz, and above it the string must be cut before 1 MHz. A
* lower corner gives up that cancellation, and a higher one lets the string through at 1 MHz.
xrtrim vdd vtrim vss sky130_fd_pr__res_high_po_0p35 l=60 $ 56k, corner about 0.7 MHz
xctrim vtrim vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 0.1 to 0.2 dB less supply gain above 100 MHz than 2 pF

* Photodiode return
* The photodiode sees vpd's last capacitor in series with its own 200 fF, so that capacitor
* is kept large. With 1 pF the diode lost about a sixth of its signal above the corner.
xrpd1 vdd pdmid vss sky130_fd_pr__res_high_po_5p73 l=4 $ 300 ohm
xcpd1 pdmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrpd2 pdmid vpd vss sky130_fd_pr__res_high_po_5p73 l=11.1 $ 700 ohm, 1 k in all drops 25 mV at 25 uA
xcpd2 vpd vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, two poles give a 51 MHz corner

.ends bias
