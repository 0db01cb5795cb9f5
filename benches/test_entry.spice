* habfcg test entry: the first step read through the test path after ten rises and the stated wait

.include ../circuits/habfcg.spice
.include photodiode.spice

* ten rises at 1 us and the step comes 400 us later. A tester's DC block charges to tout's
* mission-mode level (about 1.7 V) and only the path's sink pulls it down once ten rises, so
* production test waits six time constants of the sink and 50 ohm: 400 us for the bench
* tester's 100 nF. The record's times below follow from these two.
.param entry=1u wait=400u
.param step={entry + wait}

vsupply vdd 0 {vdd}

* code 3
rtrim2 0 trim2 1k
vtrim trimdrive 0 {vdd}
rtrim1 trimdrive trim1 1k
rtrim0 trimdrive trim0 1k

* The part enters test mode, so the tester's block starts at tout's mission-mode level.
xpd vpd 0 in drive photodiode
* the tester's 50 ps edge (20 to 80 %) as the ramp it implies
vdrive drive 0 pwl(0 0 {step} 0 {step + 83.3p} 20)
vten tendrive 0 pwl(0 0 {entry} 0 {entry + 1n} {vdd})
rten tendrive ten 1k
xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg
xload out 0 la_input
xtester tout 0 tester

* The same part settled in test mode, for reference
xpdsettled vpdsettled 0 insettled drive photodiode
vtensettled tensettled 0 {vdd}
rtensettled tensettled tensettledpin 1k
xsettled vdd 0 insettled outsettled trim2 trim1 trim0 tensettledpin toutsettled vpdsettled habfcg
xloadsettled outsettled 0 la_input
xtestersettled toutsettled 0 tester

* corners every 0.5 ps over the step's record, so both copies are read at the trim's 1 ps step
vpace pace 0 pulse(0 1m {step - 0.5n} 0.5p 0.5p 0 1p 5000)
rpace pace 0 1k

.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
save v(xtester.term) v(xtestersettled.term)
tran 1p 401.0045u 0 2u
let entering = v(xtester.term)
let settled = v(xtestersettled.term)
meas tran entering_before avg entering from=400.9995u to=401u
meas tran entering_after avg entering from=401.0035u to=401.0045u
meas tran settled_before avg settled from=400.9995u to=401u
meas tran settled_after avg settled from=401.0035u to=401.0045u
let entering_swing = entering_after - entering_before
let settled_swing = settled_after - settled_before
let entry_swing_error_pct = abs(entering_swing / settled_swing - 1) * 100
print entering_swing settled_swing entry_swing_error_pct
.endc

.end
