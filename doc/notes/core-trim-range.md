# Trim range centred on a stand-in load

The trim range was first centred with a 45 fF capacitor standing in for the buffer at o.
Through the real buffer (about 26 fF at its input), code 0 already peaked by 1.7 dB at
ss_cold, so no code could meet the trim target there.

Fix: the gate resistance was moved down to about 0.8 to 2.3 kOhm over the codes, and the
range was checked through the real buffer into 150 fF.
