* bandgap start-up: vdd ramps from 0 V in 10 us, and vref must stay within 1 % of its value 200 us after the ramp

x1 vdd vss vref ibias bandgap
x2 load vss bandgap_load
vsense ibias load 0
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* steps are held to 50 ns, because trapezoidal steps of 0.25 us and more can damp a relaxation oscillation of the
* loop away and read a settled reference
.control
tran 10n 211u 0 50n
meas tran reading find v(vref) at=210u
meas tran top max v(vref) from=190u to=210u
meas tran bottom min v(vref) from=190u to=210u
meas tran startup_v find v(x1.o) at=210u

* the first sample of the last stay inside the band, timed from the start of the ramp
let outside = abs(v(vref) - reading) gt 0.01 * reading
let index = vector(length(time))
let last = vecmax(index * outside * (time le 210u))
let time_us = time[last + 1] * 1e6

* a reference that still moves by 0.5 mV over the last 20 us has no value to settle to, and one under 0.1 V
* has not started and has no band
if top - bottom gt 0.5m
  echo "vref_v = failed"
  echo "time_us = failed"
else
  let vref_v = reading
  print vref_v
  if reading lt 0.1
    echo "time_us = failed"
  else
    print time_us
  end
end
.endc
.end
