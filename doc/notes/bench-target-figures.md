# Trim bench stopped when the target left the range

The trim bench also prints where the target sits (the top, the step and target_limit_pct).
With 20 fF added at o on the extracted core every code fell under the 10.5 % target, and the
bench exited with "target lies outside the overshoots of codes 0 to 7". The kept code,
bandwidth, peaking and noise were then never printed, so a part whose range had run out lost
its after-trim rows along with figures that judge nothing.

Fix: the after-trim figures are printed first, and the target figures follow only where they
can be computed. Otherwise the bench says on stderr why they were left out. target_limit_pct
does not depend on the target and is printed whenever the overshoot rises with the code.
