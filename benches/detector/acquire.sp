* detector acquisition: a 1 V step into the hold capacitor at peaks of 1.0, 1.3 and 1.6 V, each from a held value first captured
.param slope=50k lead=10u settle=20u hold=20u
.param level=1.6 first=1.6 second=0 start=0

x1 vdd vss in out detector
vdd vdd 0 {vdd}
vss vss 0 0
cload out vss 2p
.ic v(x1.hold)={start}

* first pass: one pulse at the capture slope; second pass: a 1 ns step, held, then a fall at the capture slope
vfirst in nstep pwl(0 0 {lead} 0 {lead+level/slope} {first} {lead+2*level/slope} 0)
vsecond nstep 0 pwl(0 0 {lead} 0 {lead+1n} {second} {lead+hold} {second} {lead+hold+level/slope} 0)

.control
* the figures of each level are named by its tenths of a volt; the worst of the three is the bench's own
let times = vector(3)
let gaps = vector(3)
let overshoots = vector(3)
let failures = 0
let index = 0
foreach tenths 10 13 16
  let level = $tenths / 10
  alterparam level = $&level
  alterparam first = $&level
  alterparam second = 0
  alterparam start = 0
  reset
  tran 0.1u 100u 0 0.5u
  meas tran held find v(x1.hold) at=94u
  meas tran captured find v(out) at=94u
  let start = held - 1
  set captured = "$&captured"
  set held = "$&held"
  alterparam first = 0
  alterparam second = $&level
  alterparam start = $&start
  reset
  tran 0.1u 100u 0 5n
  * settled value with the input still at the level, then the last time out lies outside 20 mV of it or of the
  * out that the first pass captured
  meas tran settled find v(out) at=29.9u
  meas tran early find v(out) at=20u
  meas tran final find v(x1.hold) at=29.9u
  * the step is read on the hold capacitor, as the row names it: out cannot follow hold below 0 V, where a 1.0 V
  * peak less 1 V leaves it at ff_cold
  meas tran before find v(x1.hold) at=9.9u
  let gap = settled - $captured
  let lower = settled - 0.02 + (abs(gap) - gap) / 2
  let upper = settled + 0.02 - (abs(gap) + gap) / 2
  let outside = (v(out) gt upper) | (v(out) lt lower)
  let window = time lt 29.9e-6
  let late = vecmax(time * outside * window)
  let time_us = (late - 10e-6) * 1e6
  let drift_mv = (settled - early) * 1000
  let step_v = final - before
  let gap_mv = gap * 1000
  * how far the step leaves the hold above the value that the first pass captured, for the datasheet
  let overshoot_mv = (final - $held) * 1000
  echo "drift{$tenths}_mv = $&drift_mv"
  echo "step{$tenths}_v = $&step_v"
  echo "gap{$tenths}_mv = $&gap_mv"
  echo "overshoot{$tenths}_mv = $&overshoot_mv"
  echo "held{$tenths} = $held"
  * a target still moving by more than 5 mV over the last 10 us of the step is no settled value, an out
  * that never lay outside the band after the step was never measured, an out that settles more than
  * 20 mV from the captured one never acquires, and a step more than 0.1 V from 1 V is not the row's
  if abs(drift_mv) gt 5 or late le 10e-6 or abs(gap_mv) gt 20 or abs(step_v - 1) gt 0.1
    echo "time{$tenths}_us = failed"
    let failures = failures + 1
  else
    echo "time{$tenths}_us = $&time_us"
  end
  let times[index] = time_us
  let gaps[index] = gap_mv
  let overshoots[index] = overshoot_mv
  let index = index + 1
end
* the bench's figures: the longest time, the gap of the largest size with its sign, the largest overshoot, and the
* hold that the 1.6 V capture leaves, nearest vdd
let gap_high = vecmax(gaps)
let gap_low = vecmin(gaps)
let gap_mv = gap_high + gap_low ge 0 ? gap_high : gap_low
let overshoot_mv = vecmax(overshoots)
let held = $held
print gap_mv overshoot_mv held
if failures gt 0
  echo "time_us = failed"
else
  let time_us = vecmax(times)
  print time_us
end
.endc
.end
