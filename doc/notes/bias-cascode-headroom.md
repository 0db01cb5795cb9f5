# Bias cascodes out of saturation at the hot corners

The first cascoded bias put the PMOS diode-side cascode in triode at ff_hot and left the
NMOS cascode close to triode at ss_hot. The standard NMOS needed about 0.7 V of gate drive,
and the cascode offset resistors were too long for 1.62 V.

The first fix moved the NMOS pair and its cascodes to nfet_01v8_lvt, widened the devices and
shortened both offset resistors (about 0.18 V on the NMOS side and 0.25 V on the PMOS side).
That mended the NMOS side only. xmpc2 was still in triode at ff_hot, with vds 0.138 V against
a vdsat of 0.163 V.

The vds of xmpc2 is its own vsg less the drop on xrp, so it stays saturated only while that
drop is smaller than its threshold, and widening the device does not help. At ff_hot the lvt
threshold is lowest and the drop is largest, because the beta multiplier's current rises as
its resistor falls.

Fix: xrp was shortened from l = 11 to l = 7 (about 0.16 V at tt). The 90 mV that xmpc2 gains
are taken from the mirror device xmp2 above it, which had more room. The operating points at
the five corners and the five crossings leave both devices about 60 mV clear of vdsat:

| Device | Worst case | vds (V) | vdsat (V) |
|---|---|---|---|
| xmpc2 | ff_hot | 0.227 | 0.155 |
| xmp2 | ss_cold | 0.176 | 0.117 |
| xmp2 | ss, -40 C, 1.62 V, low R and C | 0.197 | 0.138 |

The reference current did not move (v(nres) 72.6 mV at tt before and after).
