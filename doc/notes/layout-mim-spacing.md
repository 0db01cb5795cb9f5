# Metal3 near a MIM capacitor, even when joined to its bottom plate

Magic's rules flagged met3 within 1.34 um of a MIM (capm.11), and KLayout's flagged it within
1.2 um of a bottom plate (capm.2b), for a vss tie that ran on met3 along the top of the sink
capacitor and for via-stack pads beside both filter capacitors. A wire that enters the
bottom plate still counts as other metal while it runs beside the capm.

Fix: every met3 wire and pad stays 1.35 um or more from a capm, and the mirrors sit 1.7 um
above the sink capacitor. The sink capacitor's bottom plate is tied from the side where its
met3 reaches past the capm, and vcg's capacitor is tied on met4 through the generator's
bottom-plate strip.
