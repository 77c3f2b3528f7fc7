* detector capture: peaks of 1.0, 1.3, 1.6 and 1.2 V, each applied ten times, and steps of 20 mV above a held peak
.param slope=50k gap=60u lead=10u settle=20u
.param p10='2.0/slope+gap' p102='2.04/slope+gap' p13='2.6/slope+gap' p132='2.64/slope+gap'
.param p158='3.16/slope+gap' p16='3.2/slope+gap' p12='2.4/slope+gap'
.param t10=lead t102='t10+10*p10' t13='t102+p102' t132='t13+10*p13' t158='t132+p132' t16='t158+p158' t12='t16+10*p16'

x1 vdd vss in out detector
vdd vdd 0 {vdd}
vss vss 0 0
cload out vss 2p
.ic v(x1.hold)=0

* triangular pulses in series; a zero width means the default width in ngspice, so the top lasts 1 ns
v10 in n102 pulse(0 1.0 {t10} {1.0/slope} {1.0/slope} 1n {p10} 10)
v102 n102 n13 pulse(0 1.02 {t102} {1.02/slope} {1.02/slope} 1n {p102} 1)
v13 n13 n132 pulse(0 1.3 {t13} {1.3/slope} {1.3/slope} 1n {p13} 10)
v132 n132 n158 pulse(0 1.32 {t132} {1.32/slope} {1.32/slope} 1n {p132} 1)
v158 n158 n16 pulse(0 1.58 {t158} {1.58/slope} {1.58/slope} 1n {p158} 1)
v16 n16 n12 pulse(0 1.6 {t16} {1.6/slope} {1.6/slope} 1n {p16} 10)
v12 n12 0 pulse(0 1.2 {t12} {1.2/slope} {1.2/slope} 1n {p12} 10)

.tran 0.1u {t12+10*p12} 0 0.5u

* out 20 us after the first and the tenth pulse of each peak, and after each step
.meas tran first10 find v(out) at={t10+2.0/slope+settle}
.meas tran last10 find v(out) at={t10+9*p10+2.0/slope+settle}
.meas tran step102 find v(out) at={t102+2.04/slope+settle}
.meas tran first13 find v(out) at={t13+2.6/slope+settle}
.meas tran last13 find v(out) at={t13+9*p13+2.6/slope+settle}
.meas tran step132 find v(out) at={t132+2.64/slope+settle}
.meas tran step158 find v(out) at={t158+3.16/slope+settle}
.meas tran first16 find v(out) at={t16+3.2/slope+settle}
.meas tran last16 find v(out) at={t16+9*p16+3.2/slope+settle}
.meas tran first12 find v(out) at={t12+2.4/slope+settle}
.meas tran last12 find v(out) at={t12+9*p12+2.4/slope+settle}

* errors against the highest peak so far, in mV
.meas tran error_first10 param='(first10-1.0)*1000'
.meas tran error_last10 param='(last10-1.0)*1000'
.meas tran error_step102 param='(step102-1.02)*1000'
.meas tran error_first13 param='(first13-1.3)*1000'
.meas tran error_last13 param='(last13-1.3)*1000'
.meas tran error_step132 param='(step132-1.32)*1000'
.meas tran error_step158 param='(step158-1.58)*1000'
.meas tran error_first16 param='(first16-1.6)*1000'
.meas tran error_last16 param='(last16-1.6)*1000'
.meas tran error_first12 param='(first12-1.6)*1000'
.meas tran error_last12 param='(last12-1.6)*1000'
.meas tran high_repeats param='max(max(max(error_first10,error_last10),max(error_first13,error_last13)),max(max(error_first16,error_last16),max(error_first12,error_last12)))'
.meas tran low_repeats param='min(min(min(error_first10,error_last10),min(error_first13,error_last13)),min(min(error_first16,error_last16),min(error_first12,error_last12)))'
.meas tran high param='max(high_repeats,max(max(error_step102,error_step132),error_step158))'
.meas tran low param='min(low_repeats,min(min(error_step102,error_step132),error_step158))'
.meas tran error_mv param='high+low >= 0 ? high : low'
.meas tran within_60mv param='high <= 60 && low >= -60 ? 1 : 0'
.meas tran error_1v0_mv param='error_first10'
.meas tran error_1v3_mv param='error_first13'
.meas tran error_1v6_mv param='error_first16'

* largest change over ten pulses of one peak, and largest step error, sign kept
.meas tran rise_high param='max(max(error_last10-error_first10,error_last13-error_first13),max(error_last16-error_first16,error_last12-error_first12))'
.meas tran rise_low param='min(min(error_last10-error_first10,error_last13-error_first13),min(error_last16-error_first16,error_last12-error_first12))'
.meas tran repeat_mv param='rise_high+rise_low >= 0 ? rise_high : rise_low'
.meas tran step_high param='max(max(error_step102,error_step132),error_step158)'
.meas tran step_low param='min(min(error_step102,error_step132),error_step158)'
.meas tran step_mv param='step_high+step_low >= 0 ? step_high : step_low'
.end
