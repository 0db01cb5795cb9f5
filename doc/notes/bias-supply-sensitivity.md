# Beta multiplier followed the supply

A plain beta multiplier moved its reference current by 5 to 13 %/V even with 8 um channels,
and a weak-inversion version was worse (up to 57 %/V). Both the mirror ratio and the drain
voltage of the K = 4 device moved with vdd. On the 100 us supply ramp the current must move
less than 1 % while vdd goes from 95 % to 100 %, so this could not pass the start-up row.

Fix: wide-swing cascodes on both the NMOS and PMOS pairs, biased by a res_high_po offset in
each diode branch, so no extra bias branch is needed. The sensitivity fell to 0.3 to 0.9 %/V
over the five corners.
