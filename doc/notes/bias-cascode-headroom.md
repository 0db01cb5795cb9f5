# Bias cascodes out of saturation at the hot corners

The first cascoded bias put the PMOS diode-side cascode in triode at ff_hot and left the
NMOS cascode close to triode at ss_hot. The standard NMOS needed about 0.7 V of gate drive,
and the cascode offset resistors were too long for 1.62 V.

Fix: the NMOS pair and its cascodes moved to nfet_01v8_lvt, the devices were widened, and
both offset resistors were shortened (about 0.18 V on the NMOS side and 0.24 V on the PMOS
side).
