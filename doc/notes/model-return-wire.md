# Model without vpd's bond wire

Once every bench's photodiode returned through vpd's own 1 nH bond wire and 60 fF pad, the
model bench missed two rows at ff_cold. The transistors' bandwidth rose by about 10 % (3.16
to 3.49 GHz at code 0), because the two wires in series with the photodiode's 200 fF lift
the current into in above 2 GHz, while the model still had only the input's wire. Its
bandwidth then fell 11.3 % short at one code, and its step read code 4 at 7.24 % against the
transistors' 8.82 %, so the model kept code 4 where the transistors kept 3. Model bench at
ff_cold, working tree of 2026-12-22, before and after the fix.

The photodiode's network is a two-terminal element, so the same current flows through both
wires. The model now puts vpd's 1 nH and 0.251 Ω in series with the input's wire and adds
the 60 fF pad to the return filter's last capacitor. With it the bandwidth error at ff_cold
is at most 3.5 %, and the model keeps code 3, as the transistors do.

The margin is thin. The model's code 4 reads 8.11 % at ff_cold against the 8.1 % target, so
the model still reads the overshoot about 0.7 point below the transistors there (8.82 %). At
tt it reads 8.83 % against 9.20 %. We have not traced where the rest of the gap comes from.
The gate string, which the model takes as a single resistor while the drawn string carries
its switches' and the fixed PMOS's capacitance, is the first place to look if the model's
code drifts from the transistors' again.

Most of the rest came from the two AC couplings that the model then lacked, M1's gate
coupling and the buffer's input coupling. The note on the model reading the step overshoot
low gives the fix and what remains.
