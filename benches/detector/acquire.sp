* detector acquisition: a 1 V step into the hold capacitor, from a held value first captured
.param slope=50k lead=10u settle=20u hold=20u
.param first=1.6 second=0 start=0

x1 vdd vss in out detector
vdd vdd 0 {vdd}
vss vss 0 0
cload out vss 2p
.ic v(x1.hold)={start}

* first pass: one pulse at the capture slope; second pass: a 1 ns step, held, then a fall at the capture slope
vfirst in nstep pwl(0 0 {lead} 0 {lead+1.6/slope} {first} {lead+3.2/slope} 0)
vsecond nstep 0 pwl(0 0 {lead} 0 {lead+1n} {second} {lead+hold} {second} {lead+hold+1.6/slope} 0)

.control
tran 0.1u 100u 0 0.5u
meas tran held find v(x1.hold) at=94u
meas tran captured find v(out) at=94u
let start = held - 1
print held captured
alterparam first = 0
alterparam second = 1.6
alterparam start = $&start
reset
tran 0.1u 100u 0 5n
* settled value with the input still at 1.6 V, then the last time out lies outside 20 mV of it or of the
* out that the first pass captured
meas tran settled find v(out) at=29.9u
meas tran early find v(out) at=20u
meas tran before find v(out) at=9.9u
meas tran final find v(x1.hold) at=29.9u
let gap = settled - tran1.captured
let lower = settled - 0.02 + (abs(gap) - gap) / 2
let upper = settled + 0.02 - (abs(gap) + gap) / 2
let outside = (v(out) gt upper) | (v(out) lt lower)
let window = time lt 29.9e-6
let late = vecmax(time * outside * window)
let time_us = (late - 10e-6) * 1e6
let drift_mv = (settled - early) * 1000
let step_v = settled - before
let gap_mv = gap * 1000
* how far the step leaves the hold above the value that the first pass captured, for the datasheet
let overshoot_mv = (final - tran1.held) * 1000
print settled drift_mv step_v gap_mv overshoot_mv
* a target still moving by more than 5 mV over the last 10 us of the step is no settled value, an out
* that never lay outside the band after the step was never measured, an out that settles more than
* 20 mV from the captured one never acquires, and a step more than 0.1 V from 1 V is not the row's
if abs(drift_mv) gt 5 or late le 10e-6 or abs(gap_mv) gt 20 or abs(step_v - 1) gt 0.1
  echo "time_us = failed"
else
  print time_us
end
.endc
.end
