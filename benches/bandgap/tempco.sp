* bandgap temperature coefficient: a .dc sweep of temperature from -40 C to 125 C at the corner's supply, box method

x1 vdd vss vref ibias bandgap
x2 load vss bandgap_load
vsense ibias load 0
vdd vdd 0 {vdd}
vss vss 0 0

* the sweep starts from an operating point, which could also be the zero-current state; these lead it to the
* reference's own at -40 C
.nodeset v(x1.a)=0.8 v(x1.b)=0.8 v(x1.pg)={vdd-1.5} v(vref)=0.7

.control
let corner = $temp
dc temp -40 125 1
meas dc highest max v(vref)
meas dc lowest min v(vref)
meas dc room find v(vref) at=27
meas dc vref_v find v(vref) at=$&corner
* a reference that falls under 0.1 V anywhere on the sweep has lost its operating point, and the box means nothing
if lowest lt 0.1
  echo "tc_ppm = failed"
else
  let tc_ppm = (highest - lowest) / (room * 165) * 1e6
  print tc_ppm
end
.endc
.end
