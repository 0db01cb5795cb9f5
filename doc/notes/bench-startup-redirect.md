# Start-up bench: a comparison read as a redirection

The start-up bench found the last time the reference current stood more than 1 % from its
final value with `let outside = abs(reference / final - 1) > 0.01`. In ngspice's control
language a bare `>` on a `let` line redirects the command's output, so the line wrote a file
named `0.01` into the run folder and `outside` held the deviation itself instead of a
flag. The start-up time that the row judged was then not the last crossing of the 1 % band,
and it read 0.14 µs at tt and 0.35 µs at ss_cold in the CI run of commit 43429dc.

The line now uses `gt`. `>=`, `<` in an `if` and the word forms `gt`, `ge`, `lt` and `le`
parse as comparisons, which a two-line deck confirmed. Decks run by hand from the bench with
`gt` gave 0.73 µs at tt, 0.95 µs at ss_cold and 1.00 µs at ss_hot for the 10 ns ramp, still
well under the 5 µs limit, and the bench itself gives 0.73 µs at tt (working tree of
2026-12-22). No other bench has a bare `>` on a `let` line.
