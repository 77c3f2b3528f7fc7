* bandgap line regulation: a .dc sweep of the supply from 3.0 V to 3.6 V

x1 vdd vss vref ibias bandgap
x2 load vss bandgap_load
vsense ibias load 0
vdd vdd 0 {vdd}
vss vss 0 0

* each analysis starts from an operating point, which could also be the zero-current state; these lead it to
* the reference's own
.nodeset v(x1.a)=0.7 v(x1.b)=0.7 v(x1.pg)={vdd-1.6} v(vref)=0.7

.control
op
let vref_v = v(vref)
print vref_v
dc vdd 3.0 3.6 0.01
* by index, because the sweep's last point can lie a rounding error short of 3.6 V
let last = length(v(vdd)) - 1
let vref_low = v(vref)[0]
let vref_high = v(vref)[last]
let ibias_low = i(vsense)[0]
let ibias_high = i(vsense)[last]
* a reference under 0.1 V at 3.0 V has lost its operating point, and its change would divide by nearly zero
if vref_low lt 0.1
  echo "vref_change_pct = failed"
  echo "ibias_change_pct = failed"
else
  let vref_change_pct = abs(vref_high - vref_low) / vref_low * 100
  let ibias_change_pct = abs(ibias_high - ibias_low) / ibias_low * 100
  print vref_change_pct ibias_change_pct
end
.endc
.end
