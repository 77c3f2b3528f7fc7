vdd vdd 0 {vdd}
x1 vdd 0 in out detector
vhold x1.hold 0 0
vin in 0 pwl(0 0 $rise 1.0)
.tran 10n $rise 0 50n
.meas tran charge integ i(vhold) from=0 to=$rise
.meas tran simulated param='charge / ($capacitance * $hold)'
