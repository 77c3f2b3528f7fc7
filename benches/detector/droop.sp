* detector droop: a pulse to {vpeak} applied twice, then the input at {vrest} for 5 ms
.param slope=50k lead=10u gap=60u settle=20u
.param rise='(vpeak-vrest)/slope' second='lead+2*rise+gap' done='second+2*rise'

x1 vdd vss in out detector
vdd vdd 0 {vdd}
vss vss 0 0
cload out vss 2p
.ic v(x1.hold)=0

vin in 0 pwl(0 {vrest} {lead} {vrest} {lead+rise} {vpeak} {lead+2*rise} {vrest} {second} {vrest} {second+rise} {vpeak} {done} {vrest})

.tran 0.1u {done+5.05m} 0 0.5u

* the second pulse must find the capture complete, and the first must have raised hold by half the pulse;
* hold and not out, because out can sit far below the peak by the static error of the follower
.meas tran after_first find v(out) at={lead+2*rise+settle}
.meas tran after_second find v(out) at={done+settle}
.meas tran at_1ms find v(out) at={done+1m}
.meas tran at_5ms find v(out) at={done+5m}
.meas tran hold_before find v(x1.hold) at={lead}
.meas tran hold_after find v(x1.hold) at={lead+2*rise+settle}
.meas tran second_pulse_mv param='(after_second-after_first)*1000'
.meas tran captured param='hold_after - hold_before > (vpeak - vrest) / 2 ? 1 : 0'
.meas tran droop_mv_per_ms param='abs(second_pulse_mv) < 20 && captured > 0.5 ? (at_5ms-at_1ms)*1000/4 : 1/0'
.end
