* bandgap supply current: vdd ramps from 0 V in 10 us, and the current is averaged from 200 us to 300 us after the ramp

x1 vdd vss vref ibias bandgap
x2 load vss bandgap_load
vsense ibias load 0
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* steps are held to 50 ns, because trapezoidal steps of 0.25 us and more can damp a relaxation oscillation of the
* loop away and read a settled reference
.control
tran 10n 311u 0 50n
meas tran supply avg i(vdd) from=210u to=310u
meas tran reading find v(vref) at=310u
meas tran top max v(vref) from=210u to=310u
meas tran bottom min v(vref) from=210u to=310u

* the current of a reference that still moves by 0.5 mV in the window, or that has not started, is not its own
if top - bottom gt 0.5m
  echo "vref_v = failed"
  echo "idd_ua = failed"
else
  let vref_v = reading
  print vref_v
  if reading lt 0.1
    echo "idd_ua = failed"
  else
    let idd_ua = -supply * 1e6
    print idd_ua
  end
end
.endc
.end
