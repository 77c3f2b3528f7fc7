.subckt detector vdd vss in out
vout out vss $out
chold hold vss 1p
$hold
$draw
.ends detector
