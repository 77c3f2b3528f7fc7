* detector capture: peaks of 1.0, 1.3, 1.6 and 1.2 V, each applied ten times, steps of 10, 15 and 20 mV above a held peak, and fast edges on two more detectors
.param slope=50k gap=60u lead=10u settle=20u
.param p10='2/slope+gap' p101='2.02/slope+gap' p1025='2.05/slope+gap' p1045='2.09/slope+gap' p13='2.6/slope+gap' p131='2.62/slope+gap' p1325='2.65/slope+gap'
.param p1345='2.69/slope+gap' p1555='3.11/slope+gap' p1565='3.13/slope+gap' p158='3.16/slope+gap' p16='3.2/slope+gap' p12='2.4/slope+gap'
.param t10=lead t101='t10+10*p10' t1025='t101+p101' t1045='t1025+p1025' t13='t1045+p1045' t131='t13+10*p13' t1325='t131+p131'
.param t1345='t1325+p1325' t1555='t1345+p1345' t1565='t1555+p1555' t158='t1565+p1565' t16='t158+p158' t12='t16+10*p16'

x1 vdd vss in out detector
vdd vdd 0 {vdd}
vss vss 0 0
cload out vss 2p
.ic v(x1.hold)=0

* two more detectors from rest, with peaks that have a 10 us top, each read 20 us after its input is back at 0 V:
* x2 gets steps of 1 ns to 1.0, then 1.3, then 1.6 V, each with a 1 ns fall, and x3 one 1.0 V peak with a rise and
* a fall of 1 us; their readings fall between those of x1
.param t1n=lead t1n13='lead+110u' t1n16='lead+180u' t1u='lead+12u'
x2 vdd vss in1n out1n detector
x3 vdd vss in1u out1u detector
cload1n out1n vss 2p
cload1u out1u vss 2p
.ic v(x2.hold)=0 v(x3.hold)=0
v1n in1n 0 pwl(0 0 {t1n} 0 {t1n+1n} 1 {t1n+10u+1n} 1 {t1n+10u+2n} 0 {t1n13} 0 {t1n13+1n} 1.3 {t1n13+10u+1n} 1.3
+ {t1n13+10u+2n} 0 {t1n16} 0 {t1n16+1n} 1.6 {t1n16+10u+1n} 1.6 {t1n16+10u+2n} 0)
v1u in1u 0 pwl(0 0 {t1u} 0 {t1u+1u} 1 {t1u+11u} 1 {t1u+12u} 0)
* the hold settles within about 1 us of the top's start, faster than the benches' 0.1 us step can follow (a 1 ns
* step to 1.0 V read 62.4 mV against 53.4 mV to 53.7 mV with steps of 20 ns, 5 ns and 1 ns on the extracted
* layout of commit c4017c2 at tt), so pulse trains on nodes of their own set a time point every 5 ns from each
* rising edge's start for 3 us
vgrid1n grid1n 0 pulse(0 1 {t1n} 5n 5n 5n 20n 150)
vgrid1n13 grid1n13 0 pulse(0 1 {t1n13} 5n 5n 5n 20n 150)
vgrid1n16 grid1n16 0 pulse(0 1 {t1n16} 5n 5n 5n 20n 150)
vgrid1u grid1u 0 pulse(0 1 {t1u} 5n 5n 5n 20n 150)

* triangular pulses in series; a zero width means the default width in ngspice, so the top lasts 1 ns
v10 in n101 pulse(0 1 {t10} {1/slope} {1/slope} 1n {p10} 10)
v101 n101 n1025 pulse(0 1.01 {t101} {1.01/slope} {1.01/slope} 1n {p101} 1)
v1025 n1025 n1045 pulse(0 1.025 {t1025} {1.025/slope} {1.025/slope} 1n {p1025} 1)
v1045 n1045 n13 pulse(0 1.045 {t1045} {1.045/slope} {1.045/slope} 1n {p1045} 1)
v13 n13 n131 pulse(0 1.3 {t13} {1.3/slope} {1.3/slope} 1n {p13} 10)
v131 n131 n1325 pulse(0 1.31 {t131} {1.31/slope} {1.31/slope} 1n {p131} 1)
v1325 n1325 n1345 pulse(0 1.325 {t1325} {1.325/slope} {1.325/slope} 1n {p1325} 1)
v1345 n1345 n1555 pulse(0 1.345 {t1345} {1.345/slope} {1.345/slope} 1n {p1345} 1)
v1555 n1555 n1565 pulse(0 1.555 {t1555} {1.555/slope} {1.555/slope} 1n {p1555} 1)
v1565 n1565 n158 pulse(0 1.565 {t1565} {1.565/slope} {1.565/slope} 1n {p1565} 1)
v158 n158 n16 pulse(0 1.58 {t158} {1.58/slope} {1.58/slope} 1n {p158} 1)
v16 n16 n12 pulse(0 1.6 {t16} {1.6/slope} {1.6/slope} 1n {p16} 10)
v12 n12 0 pulse(0 1.2 {t12} {1.2/slope} {1.2/slope} 1n {p12} 10)

.tran 0.1u {t12+10*p12} 0 0.1u

* out 20 us after the first and the tenth pulse of each repeated peak, and after each step
.meas tran first10 find v(out) at={t10+2/slope+settle}
.meas tran last10 find v(out) at={t10+9*p10+2/slope+settle}
.meas tran step101 find v(out) at={t101+2.02/slope+settle}
.meas tran step1025 find v(out) at={t1025+2.05/slope+settle}
.meas tran step1045 find v(out) at={t1045+2.09/slope+settle}
.meas tran first13 find v(out) at={t13+2.6/slope+settle}
.meas tran last13 find v(out) at={t13+9*p13+2.6/slope+settle}
.meas tran step131 find v(out) at={t131+2.62/slope+settle}
.meas tran step1325 find v(out) at={t1325+2.65/slope+settle}
.meas tran step1345 find v(out) at={t1345+2.69/slope+settle}
.meas tran step1555 find v(out) at={t1555+3.11/slope+settle}
.meas tran step1565 find v(out) at={t1565+3.13/slope+settle}
.meas tran step158 find v(out) at={t158+3.16/slope+settle}
.meas tran first16 find v(out) at={t16+3.2/slope+settle}
.meas tran last16 find v(out) at={t16+9*p16+3.2/slope+settle}
.meas tran first12 find v(out) at={t12+2.4/slope+settle}
.meas tran last12 find v(out) at={t12+9*p12+2.4/slope+settle}
.meas tran edge1n find v(out1n) at={t1n+10u+2n+settle}
.meas tran edge1n13 find v(out1n) at={t1n13+10u+2n+settle}
.meas tran edge1n16 find v(out1n) at={t1n16+10u+2n+settle}
.meas tran edge1u find v(out1u) at={t1u+12u+settle}

* errors against the highest peak so far, in mV
.meas tran error_first10 param='(first10-1)*1000'
.meas tran error_last10 param='(last10-1)*1000'
.meas tran error_step101 param='(step101-1.01)*1000'
.meas tran error_step1025 param='(step1025-1.025)*1000'
.meas tran error_step1045 param='(step1045-1.045)*1000'
.meas tran error_first13 param='(first13-1.3)*1000'
.meas tran error_last13 param='(last13-1.3)*1000'
.meas tran error_step131 param='(step131-1.31)*1000'
.meas tran error_step1325 param='(step1325-1.325)*1000'
.meas tran error_step1345 param='(step1345-1.345)*1000'
.meas tran error_step1555 param='(step1555-1.555)*1000'
.meas tran error_step1565 param='(step1565-1.565)*1000'
.meas tran error_step158 param='(step158-1.58)*1000'
.meas tran error_first16 param='(first16-1.6)*1000'
.meas tran error_last16 param='(last16-1.6)*1000'
.meas tran error_first12 param='(first12-1.6)*1000'
.meas tran error_last12 param='(last12-1.6)*1000'
.meas tran error_edge1n param='(edge1n-1)*1000'
.meas tran error_edge1n13 param='(edge1n13-1.3)*1000'
.meas tran error_edge1n16 param='(edge1n16-1.6)*1000'
.meas tran error_edge1u param='(edge1u-1)*1000'
.meas tran high param='max(max(max(max(max(max(error_first10,error_last10),max(error_step101,error_step1025)),max(max(error_step1045,error_first13),max(error_last13,error_step131))),max(max(max(error_step1325,error_step1345),max(error_step1555,error_step1565)),max(max(error_step158,error_first16),max(error_last16,error_first12)))),error_last12),max(max(error_edge1n,error_edge1n13),max(error_edge1n16,error_edge1u)))'
.meas tran low param='min(min(min(min(min(min(error_first10,error_last10),min(error_step101,error_step1025)),min(min(error_step1045,error_first13),min(error_last13,error_step131))),min(min(min(error_step1325,error_step1345),min(error_step1555,error_step1565)),min(min(error_step158,error_first16),min(error_last16,error_first12)))),error_last12),min(min(error_edge1n,error_edge1n13),min(error_edge1n16,error_edge1u)))'
.meas tran error_mv param='high+low >= 0 ? high : low'
.meas tran within_60mv param='high <= 60 && low >= -60 ? 1 : 0'
.meas tran error_1v0_mv param='error_first10'
.meas tran error_1v3_mv param='error_first13'
.meas tran error_1v6_mv param='error_first16'
* the worst of the fast edges, sign kept
.meas tran edge_high param='max(max(error_edge1n,error_edge1n13),max(error_edge1n16,error_edge1u))'
.meas tran edge_low param='min(min(error_edge1n,error_edge1n13),min(error_edge1n16,error_edge1u))'
.meas tran edge_mv param='edge_high+edge_low >= 0 ? edge_high : edge_low'

* largest change over ten pulses of one peak, and the worst step reading, sign kept
.meas tran rise_high param='max(max(error_last10-error_first10,error_last13-error_first13),max(error_last16-error_first16,error_last12-error_first12))'
.meas tran rise_low param='min(min(error_last10-error_first10,error_last13-error_first13),min(error_last16-error_first16,error_last12-error_first12))'
.meas tran repeat_mv param='rise_high+rise_low >= 0 ? rise_high : rise_low'
.meas tran step_high param='max(max(max(max(error_step101,error_step1025),max(error_step1045,error_step131)),max(max(error_step1325,error_step1345),max(error_step1555,error_step1565))),error_step158)'
.meas tran step_low param='min(min(min(min(error_step101,error_step1025),min(error_step1045,error_step131)),min(min(error_step1325,error_step1345),min(error_step1555,error_step1565))),error_step158)'
.meas tran step_mv param='step_high+step_low >= 0 ? step_high : step_low'
.end
