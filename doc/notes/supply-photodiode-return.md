# The photodiode's return capacitor sat in series with the diode

Once the photodiode returned through vpd, the capacitor that filters vpd to vss became part of
the input network. The diode's 200 fF sees it in series, and the photocurrent divides between
the diode's own capacitance and the path through in and back through that capacitor. With
1 pF on vpd (2.1 kohm and 1 pF, one pole) the diode lost about a sixth of its signal above the
filter's corner. At tt, on the schematic, the input-referred noise at code 7 rose from 0.603
to 0.700 uA (noise bench), the bandwidth after trim fell from 3.39 to 2.69 GHz, and the trim
stopped working: every code from 0 to 6 overshot by 0.46 %, and code 7 was kept far under the
target. The runs behind these figures are the trim and noise benches at tt with --schematic
on commit c1b0397 (photodiode returned to vdd) and on commit 88587d5.

Fix: vpd's last capacitor is 3 pF, so the diode keeps about 94 % of its signal, and a second
pole (300 ohm and 1 pF, then 700 ohm and 3 pF, 51 MHz at tt) holds the supply rejection near
where one pole with a small capacitor had it. The 1 kohm in all drops 25 mV at 25 uA. With the
same benches on the working tree of 2026-12-22, the noise at code 7 is 0.628 uA (0.596 uA
with an ideal 1 uF at vpd), the noise after trim 0.623 uA, the bandwidth after trim 2.99 GHz,
and the trim works again, with code 3 at 3.8 % and code 4 at 5.5 % of overshoot.

Note that the trim is still not centred: the kept code at tt is 5, against 2 on c1b0397. The
remaining series capacitance and the 10 fF wire estimate at o both lower the overshoot, so the
trim must be re-centred on the final input network. A larger capacitor at vpd moves the
circuit closer to the specification's network (5 pF gave 0.607 uA at code 7) but costs
about 0.3 dB of supply rejection at ff_hot, because vpd's ripple then reaches in more fully,
and about 2,500 um^2 of MIM.
