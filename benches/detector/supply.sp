* detector supply current: one pulse to 1.6 V, then 100 us of hold with the input at 0 V
.param slope=50k lead=10u settle=20u
.param done='lead+3.2/slope'

x1 vdd vss in out detector
vdd vdd 0 {vdd}
vss vss 0 0
cload out vss 2p
.ic v(x1.hold)=0

vin in 0 pwl(0 0 {lead} 0 {lead+1.6/slope} 1.6 {done} 0)

.tran 0.1u {done+settle+100u} 0 0.5u
.meas tran supply avg i(vdd) from={done+settle} to={done+settle+100u}
.meas tran idd_ua param='-supply*1e6'
.end
