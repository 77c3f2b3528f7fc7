* detector capture, short form for the optimiser: ten pulses to 1.0 V, one each to 1.3 and 1.6 V, the steps that read lowest, and the full bench's fast edges
.param slope=50k gap=60u lead=10u settle=20u
.param p10='2/slope+gap' p101='2.02/slope+gap' p1025='2.05/slope+gap' p13='2.6/slope+gap' p131='2.62/slope+gap'
.param p1555='3.11/slope+gap' p1565='3.13/slope+gap'
.param t10=lead t101='t10+10*p10' t1025='t101+p101' t13='t1025+p1025' t131='t13+p13' t1555='t131+p131'
.param t1565='t1555+p1555' t16='t1565+p1565'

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

* the readings that set error_mv of the full capture bench on the landed design at tt, 3.0 V, ss_hot and ff_cold:
* the first and tenth capture of a 1.0 V peak, the steps 10 mV above a held 1.0 V, 1.3 V and 1.555 V peak, and the
* first capture of 1.3 V and 1.6 V; the 1.325, 1.345 and 1.58 V steps and the 1.2 V repeats are left out
v10 in n101 pulse(0 1 {t10} {1/slope} {1/slope} 1n {p10} 10)
v101 n101 n1025 pulse(0 1.01 {t101} {1.01/slope} {1.01/slope} 1n {p101} 1)
v1025 n1025 n13 pulse(0 1.025 {t1025} {1.025/slope} {1.025/slope} 1n {p1025} 1)
v13 n13 n131 pulse(0 1.3 {t13} {1.3/slope} {1.3/slope} 1n {p13} 1)
v131 n131 n1555 pulse(0 1.31 {t131} {1.31/slope} {1.31/slope} 1n {p131} 1)
v1555 n1555 n1565 pulse(0 1.555 {t1555} {1.555/slope} {1.555/slope} 1n {p1555} 1)
v1565 n1565 n16 pulse(0 1.565 {t1565} {1.565/slope} {1.565/slope} 1n {p1565} 1)
v16 n16 0 pulse(0 1.6 {t16} {1.6/slope} {1.6/slope} 1n {2*p10} 1)

.tran 0.1u {t16+3.2/slope+settle+1u} 0 0.1u

.meas tran first10 find v(out) at={t10+2/slope+settle}
.meas tran last10 find v(out) at={t10+9*p10+2/slope+settle}
.meas tran step101 find v(out) at={t101+2.02/slope+settle}
.meas tran step1025 find v(out) at={t1025+2.05/slope+settle}
.meas tran first13 find v(out) at={t13+2.6/slope+settle}
.meas tran step131 find v(out) at={t131+2.62/slope+settle}
.meas tran step1555 find v(out) at={t1555+3.11/slope+settle}
.meas tran step1565 find v(out) at={t1565+3.13/slope+settle}
.meas tran first16 find v(out) at={t16+3.2/slope+settle}
.meas tran edge1n find v(out1n) at={t1n+10u+2n+settle}
.meas tran edge1n13 find v(out1n) at={t1n13+10u+2n+settle}
.meas tran edge1n16 find v(out1n) at={t1n16+10u+2n+settle}
.meas tran edge1u find v(out1u) at={t1u+12u+settle}

* errors against the highest peak so far, in mV
.meas tran error_first10 param='(first10-1)*1000'
.meas tran error_last10 param='(last10-1)*1000'
.meas tran error_step101 param='(step101-1.01)*1000'
.meas tran error_step1025 param='(step1025-1.025)*1000'
.meas tran error_first13 param='(first13-1.3)*1000'
.meas tran error_step131 param='(step131-1.31)*1000'
.meas tran error_step1555 param='(step1555-1.555)*1000'
.meas tran error_step1565 param='(step1565-1.565)*1000'
.meas tran error_first16 param='(first16-1.6)*1000'
.meas tran error_edge1n param='(edge1n-1)*1000'
.meas tran error_edge1n13 param='(edge1n13-1.3)*1000'
.meas tran error_edge1n16 param='(edge1n16-1.6)*1000'
.meas tran error_edge1u param='(edge1u-1)*1000'
.meas tran high param='max(max(max(max(error_first10,error_last10),max(error_step101,error_step1025)),max(max(error_first13,error_step131),max(error_step1555,error_step1565))),max(max(error_first16,max(error_edge1n,error_edge1n13)),max(error_edge1n16,error_edge1u)))'
.meas tran low param='min(min(min(min(error_first10,error_last10),min(error_step101,error_step1025)),min(min(error_first13,error_step131),min(error_step1555,error_step1565))),min(min(error_first16,min(error_edge1n,error_edge1n13)),min(error_edge1n16,error_edge1u)))'
.meas tran error_mv param='high+low >= 0 ? high : low'
.meas tran within_60mv param='high <= 60 && low >= -60 ? 1 : 0'
.end
