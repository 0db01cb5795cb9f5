# Fixed trim resistor at the ends of its length range

The fixed part of the trim string (xrf) is drawn from L_TRIM_FIXED, so that the trim can be
centred on the extracted core by changing one constant. The cell was drawn with it at 0.5,
0.6, 0.7, 0.8, 1.0, 2.8 and 6 um, each in a copy of the project whose schematic had the
same length.

At 6 um the switches move up, and Magic reported via.4a and via.5a at a via on the drain
track of the smallest switch. The track sits three quarters of the diffusion height up,
which fell between two 5 nm grid points, and the cut and its met1 pad were each rounded
on their own, leaving the pad 0.315 um high and off centre. Every reach and stripe via now
snaps its position to the grid before drawing the cut and its pads.

At 0.5 um Magic reports P+poly.1a (xhrpoly width under 0.35 um) on the generator's own
resistor. From 0.6 to 6 um the cell passes both DRC decks and LVS, so that is the range the
constant can take.
