* test_buffer: observation path from out to the test pad, on while ten is high

.subckt test_buffer vdd vss in out ten

* isolation
* In mission mode only this switch's off capacitance hangs on the IP's output.
xsw in ten gate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ about 200 ohm on
cgate gate vss 2f $ estimated wire load

* pre-driver: pmos follower, shifts the level up by its vsg
xrp vdd shift vss sky130_fd_pr__res_high_po_5p73 l=8.8 $ 570 ohm, about 0.4 mA
xmp shift gate pdrain vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ small, so its gate barely loads out in test mode
xmpsw pdrain ten vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ cuts the pre-driver in mission mode
cshift shift vss 8f $ estimated wire load

* output follower into the pad
xmf vdd shift out vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=22.62 pd=164.5 ps=171.1 $ gm about 30 mS, 19 ohm with the tester's 50 ohm
xrs out sink vss sky130_fd_pr__res_high_po_5p73 l=8.8 $ 570 ohm, about 1.4 mA
xmssw sink ten vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ cuts the follower in mission mode
cout out vss 20f $ estimated wire load to the pad

.ends
