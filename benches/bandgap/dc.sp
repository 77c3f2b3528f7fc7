* bandgap operating point: vdd ramps from 0 V in 10 us, and vref and ibias are read 200 us after the ramp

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
meas tran current find i(vsense) at=210u
meas tran top max v(vref) from=190u to=210u
meas tran bottom min v(vref) from=190u to=210u
* a reference that still moves by 0.5 mV over the last 20 us has no operating point to read
if top - bottom gt 0.5m
  echo "vref_v = failed"
  echo "ibias_ua = failed"
else
  let vref_v = reading
  let ibias_ua = current * 1e6
  print vref_v ibias_ua
end
.endc
.end
