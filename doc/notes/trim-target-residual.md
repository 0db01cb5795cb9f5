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

The target and the fixed resistor were first set on the schematic with a 20 fF stand-in at o
(10 % and 2.8 um). On the extracted core, with M5's well junction at o, xrf was shortened to
2.1 um and the target raised to 10.5 %, which puts it 0.7 of the way from code 3 to code 4
at tt. The CI run of commit 6262dcb gave:

| Corner | Overshoot of codes 3 and 4, % | target_limit_pct | Kept code | Residual at 10.5 %, dB |
|---|---|---|---|---|
| tt | 8.70, 11.27 | 14.25 | 3 | 0.70 |
| ss_cold | 8.07, 10.56 | 14.93 | 3 | 0.61 |
| ss_hot | 8.07, 10.56 | 15.88 | 3 | 0.43 |
| ff_cold | 8.86, 11.34 | 11.61 | 3 | 1.06 |
| ff_hot | 8.86, 11.34 | 14.77 | 3 | 0.63 |

The 30-sample rows of the same run gave 1.07 dB of peaking after trim at 3 sigma at ff_cold,
close to the 1.06 dB that the residual predicts.
