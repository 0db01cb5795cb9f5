# Bias replicas set the spread of the overshoot

With fixed-seed mismatch at ff_cold, the kept code had a sigma of 0.97 codes, so a 3 sigma part
fell below code 0.5. To find the cause, each device group was offset in turn by its one-sigma
mismatch (threshold for a MOS group, sheet resistance for a res_high_po group, both from the
kit's mismatch coefficients and divided by the square root of the finger count), and the
overshoot was read at code 6 under production-test conditions with 20 fF more at o. Half the
difference between the +1 and -1 sigma runs:

| Group | 1 sigma | Overshoot, points | Share of variance |
|---|---|---|---|
| M1D, two fingers | 11.1 mV | 1.38 | 50 % |
| M2D, one finger | 10.0 mV | 1.04 | 28 % |
| M1, ten fingers | 5.0 mV | 0.67 | 12 % |
| M2, ten fingers | 3.2 mV | 0.40 | 4 % |
| every other group | | 0.27 or less | 6 % |

The root sum of squares, 1.96 points, matches the 1.90 points sigma of 30 samples. The M5 device,
the trim units and the sink hardly count. M1D sets M1's gate bias and M2D sets vcg, so their
thresholds move I1, which is also M5's current, and with it gm5 and the damping at o.

Fix: each replica has four times the fingers at the same current density. M1D is eight M1
fingers fed about 120 uA by xmp1 (40 um, 1:5), and M2D is four M2 fingers with xr2c, xrd and xrr at a
quarter of their resistance (2.85 um wide, 34.08, 11.36 and 8.26 um long). The DC levels moved
by 4 mV or less at tt, ff_cold and ss_hot, and the supply current rose by 0.22 mA at tt (power
4.08 mW). The offset run at code 6 then gave 0.69 points for M1D and 0.52 for M2D, 1.24 points
in all, and 30 samples gave 1.14 points.

With the trim centred again (see the note on the trim target), the same run at the code that
the rule now reaches gives 1.31 points at ff_cold (code 4, 1.36 over 30 samples) and 1.50 points
at ss_hot (code 3, 1.59 over 30 samples). M1D, M1, M2D and M2 still lead, M1 now level with
M1D. The kept code's sigma is 0.72 codes at ff_cold (1.81 to 6.12 at 3 sigma) and 0.79 at
ss_hot (0.91 to 5.62).

On the extracted core, with the trim centred again (xrf of 2.1 um, target 10.5 %), the CI run
of commit 6262dcb gave a kept code between 1.70 and 4.83 at 3 sigma at ff_cold and between
1.65 and 5.42 at ss_hot.
