# Input-stage levels at ss_cold and ff_hot

The design review named the input-stage levels as the risk: in falling towards 0 V at
ss_cold, where the sink leaves saturation, and x − in turning negative at ff_hot, where M2
leaves saturation. The dc bench was run at both corners (`signoff run
signoff/habfcg.toml`, commit 7afd2f1), at every code:

| Corner | in | x − in | o − in | out |
|---|---|---|---|---|
| ss_cold (ss, 1.62 V, −40 °C, high R and C) | 0.250 V | 0.711 V | 0.626 V | 0.687 V |
| tt | 0.328 V | 0.610 V | 0.696 V | 0.655 V |
| ff_hot (ff, 1.98 V, 85 °C, low R and C) | 0.411 V | 0.519 V | 0.741 V | 0.637 V |

Neither failure shows. in stays at 0.25 V at ss_cold, where the sink (1.5/0.15 um fingers)
needs less than 0.2 V, and x − in keeps 0.52 V at ff_hot. The levels move the expected way:
in follows the threshold of M1's gate replica, and x − in shrinks as vdd rises because I2
grows with (vdd − x)/R2 while x sits at the sink finger's gate-source voltage. Under 3σ of
mismatch x − in stays above 0.49 V at every corner. The output level hardly moves, since it
is set by the buffer's replica from ground.
