# Trim reported success with no range left

With 20 fF more at o, as the drawn core is expected to add, every code's overshoot fell under
the 13 % target at every corner (code 7 read 11.0 % at ff and 12.1 % at tt). The rule kept code 7
and printed trim_ok = 1, so a part whose trim had run out looked trimmed. Under mismatch, 30
samples at ff_cold all kept code 7.

Fix: the rule also fails a part that keeps code 7 with its overshoot more than one code step
under the target. The step is the one from code 6 to 7, because the loop's own overshoot
flattens the low codes and a mean over the whole range would understate the step at the top.
The range was then centred again (see the note on the trim target).
