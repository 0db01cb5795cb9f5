# Trim target from the residual under mismatch

Once the spread of the overshoot under mismatch is wider than about a quarter of a code step,
trimmed parts lie evenly over the one step below the peaking of a part trimmed exactly to the
target (the top). Their mean plus 3 sigma is then the top plus 0.37 of that step's peaking,
whatever the spread. With the 13 % target, the trim bench at ff_cold on commit 037ed58 gave a
top of 1.25 dB and a step of 0.45 dB, so the 3 sigma peaking after trim came to 1.42 dB,
against a limit of 1.5 dB.

Fix: the target is set so that the top plus 0.37 of a step stays at or below 1.2 dB at every
corner. The trim bench prints the top (peaking_top_db, peaking interpolated against overshoot
between the kept code and the next), the step (peaking_step_db), their sum (peaking_residual_db)
and the highest target that meets 1.2 dB (target_limit_pct). To set the target again, run
`signoff sim signoff/habfcg.toml trim --corner C --samples 0` at the five corners and take the
lowest target_limit_pct.

With 20 fF more at o the range first had to move, since every code stayed under any useful
target. A fixed 460 ohm res_high_po at the M5 gate end of the string (xrf) moved it by about two
codes. The five corners then gave these limits:

| Corner | target_limit_pct | Kept code at 10 % | Residual at 10 %, dB |
|---|---|---|---|
| tt | 13.19 | 3 | 0.73 |
| ss_cold | 13.94 | 3 | 0.69 |
| ss_hot | 16.25 | 3 | 0.46 |
| ff_cold | 10.03 | 4 | 1.20 |
| ff_hot | 13.84 | 4 | 0.70 |

The target is 10 %, under the ff_cold limit. At ff_cold the top is 1.07 dB and the step 0.34 dB.
Both the fixed resistor and the target were set with a 20 fF stand-in at o, so they must be set
again on the extracted core.
