V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a 0 1k
.tran 0.1n 20n
.meas tran crossing when v(a)=2 rise=1
