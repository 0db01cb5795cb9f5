* habfcg bias start-up on a supply ramp of {ramp}

.include ../circuits/habfcg.spice
.include photodiode.spice

.param ramp=10n
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xpd vpd 0 in photodiode_dc
rtrim2 vdd trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
* mission mode: ten low
rten 0 ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xload out 0 la_input
xtester tout 0 tester

* A second copy on a steady supply holds the conducting operating point,
* so a reference that settles at zero current fails.
vsteady steady 0 {vdd}
xpdsteady vpdsteady 0 insteady photodiode_dc
rsteady2 steady trim2steady 1k
rsteady1 0 trim1steady 1k
rsteady0 0 trim0steady 1k
rtensteady 0 tensteady 1k
xsteady steady 0 insteady outsteady trim2steady trim1steady trim0steady tensteady toutsteady vpdsteady habfcg
xloadsteady outsteady 0 la_input
xtestersteady toutsteady 0 tester

.tran 5n {ramp + 20u} 0 20n

.control
run
* v(nres) is the reference current times the beta multiplier's resistor
let reference = v(xdut.xbias.nres)
let last = length(reference) - 1
let final = reference[last]
let supply = v(steady)[last]
let conducting = v(xsteady.xbias.nres)[last]
let reached = v(vdd) >= 0.9 * supply
let t90 = vecmin(time + 1 - reached)
* gt, because a bare > in a let line redirects its output to a file
let outside = abs(reference / final - 1) gt 0.01
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - t90) * 1e6
if settle_us < 0
  let settle_us = 0
end
let final_to_conducting = final / conducting
print settle_us
print final_to_conducting

* out within 1 mV of the steady copy's out, which is its final level
let drift = abs(v(out) - v(outsteady)) gt 1m
let out_settle_us = (vecmax(time * drift) - t90) * 1e6
if out_settle_us < 0
  let out_settle_us = 0
end
print out_settle_us
.endc

.end
