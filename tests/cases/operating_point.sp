vdd vdd 0 {vdd}
vin in 0 $peak
x1 vdd 0 in out detector
vhold x1.hold 0 $hold
.control
save all $saves
op
$prints
let tail = v(x1.tail)
print tail
.endc
