V1 a 0 sin(0 1 1meg)
R1 a b 1k
C1 b 0 1n
.tran 1p 10m
.control
run
.endc
