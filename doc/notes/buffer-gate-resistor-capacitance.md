# One long gate resistor loaded the follower gate

The kit's res_high_po subcircuit puts half of the body's capacitance to substrate at each
end. A single 900 kOhm resistor from the bias line to the follower gate hung about 17 fF on
the gate, which Cb then passes on to o.

Fix: the resistor is split into six 150 kOhm pieces in series, so only one sixth of the
body's capacitance lands on the gate. Large resistors on signal nodes in the core follow the
same rule.
