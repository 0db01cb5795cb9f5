# Model read the step overshoot low

Production trim reads the step at out as its peak over the mean of the last nanosecond of a
5 ns record. Anything that moves out by a tenth of a percent of the swing between the peak
(near 1 ns) and the end of the record moves the reading by a tenth of a point. Slow parts of
the response therefore count as much as the peaking itself.

With vpd's own bond wire in place, the model still read codes 3 and 4 below the transistors'
steps at out, by about 0.8 point at ff_cold and 0.3 point at tt. The figures below are the
noiseless steps at test conditions, read as production trim reads a step without noise. The
transistors' come from the trim bench, the model's from the step records that the model
bench writes (working tree of 2026-12-22, before and after the fix).

| Corner | Code | Transistors | Model before | Model after |
|---|---|---|---|---|
| ff_cold | 3 | 6.55 % | 5.74 % | 6.25 % |
| ff_cold | 4 | 8.82 % | 8.07 % | 8.58 % |
| tt | 3 | 6.89 % | 6.59 % | 6.92 % |
| tt | 4 | 9.20 % | 8.99 % | 9.33 % |
| ss_hot | 3 | 6.76 % | 6.70 % | 6.92 % |
| ss_hot | 4 | 8.98 % | 9.15 % | 9.38 % |

## Where the gap came from

We computed the model's step from its own equations in the frequency domain and swapped one
section at a time for the transistors' block response (the .ac files in the model bench's run
folder). M5's stage moved codes 3 and 4 by about 0.1 point. The buffer, taken as
measured, raised code 4 at ff_cold from 8.04 to 8.67 %, and 0.39 point of that came from
below 150 MHz. The drain path (the whole response divided by the measured stage and buffer)
added another 0.2 point from below 150 MHz.

Both low-frequency parts are AC couplings that the model did not have:

| Coupling | Elements | Corner at test conditions, tt |
|---|---|---|
| yc to M1's gate | xcy and xry, 1 pF and 400 kΩ | 335 kHz |
| o to the follower's gate | xcb and Rb, 1 pF and 900 kΩ | 173 kHz |

Over the record each one lets out sag by about half a percent, so the transistors' last
nanosecond sits lower and their overshoot reads higher. Without M1's coupling, the model's
loop also kept boosting M1's share of the photocurrent, which in the transistors starts to
fall back within the record. The buffer's single pole also fitted its block with up to 12 %
error between 20 MHz and 10 GHz at ff_cold. The follower has a zero near 56 GHz, and a pole
and zero together fit within 1.3 %.

## Fix

The model's network has a ninth state, the low-pass of the loop's output at M1's coupling
corner, and M1's gate takes the loop's output minus it, in both the input node and M1's drain
current. The corner is fitted from the forward block (yc driven, in held) between 1 and
10 MHz. The buffer is now gain (1 + s/ωz)/(1 + s/ωp), followed by the high-pass s/(s + ωc).
Its corner is fitted from the stage block between 1 and 10 MHz, and the pole and zero from
20 MHz to 20 GHz after the coupling is divided out.

The impulse runs, which give the bandwidth and the transimpedance, leave both couplings out.
Their microsecond tails outlast the 25 ns record, and at the 10 MHz reference they move the
response by less than 0.01 dB.

With the fix, the model bench at tt, ss_cold, ss_hot, ff_cold and ff_hot keeps code 3 at
every corner, as the transistors do. Its bandwidth error is at most 4.9 % (ff_cold, code 0),
and the model's code 4 reads 8.60 % at ff_cold through the noisy tester, 0.5 point above the
target. Through the noisy tester, as model_trim_code reads them, codes 3 and 4 now read 7.02 and
9.15 % at tt, 6.96 and 9.14 % at ss_hot, and 6.39 and 8.60 % at ff_cold (6.69 and 8.83 %,
6.74 and 8.92 %, 5.89 and 8.11 % before). These readings carry the model's own noise, so
they scatter by about 0.15 point around the noiseless figures.

## What is left

The transistors' 20 µA step is not a small step. We ran the trim bench's step deck by hand at
out (its netlist and test conditions, noiseless reading) with other steps at codes 3 and 4.

| Step at out, code 4 | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 to 3 µA | 10.30 % | 10.27 % | |
| 9 to 11 µA | 10.26 % | 10.22 % | 9.70 % |
| 19 to 21 µA | 10.20 % | 10.16 % | |
| 5 to 15 µA | 9.79 % | | |
| 0 to 20 µA, as the trim reads it | 9.20 % | 8.98 % | 8.82 % |
| 20 to 0 µA | 11.39 % | | |

Small steps agree within 0.1 point at every operating point, so the dynamics hardly move with
the photocurrent. The overshoot instead falls by about 0.06 point for each microampere of a
rising step and grows on a falling one, which is a second-order distortion of the step
itself. At code 3 the 9 to 11 µA step reads 7.80 % at tt, 7.81 % at ss_hot and 7.32 % at
ff_cold. A linear model cannot show this, and we have not traced which device causes it.

A linear model fitted at 10 µA should therefore read about one point above the trim bench.
The fixed model reads within 0.4 point of the trim bench and about one point below the small
steps, so it still misses part of its own small-signal overshoot. For example, the buffer's
block shows a step of about 0.05 dB near 50 MHz that the fit leaves out, and swapping the
measured buffer response back in adds about 0.6 point at tt, code 4. The present match with
the trim bench thus rests on two errors of opposite sign. Once the small-signal gap is
closed, the model will read the overshoot about one point high, and model_trim_code will
need the step's large-signal behaviour in the model.

The overshoot also rises too slowly with the code. From code 0 to 7 it rises 9.2 points in
the model at ff_cold against 11.2 in the transistors, so code 0 reads 0.9 point high and
code 7 reads 1.1 point low. The measured stage impedance restores most of the slope, which
points at the single gate resistor per code.
