.subckt half top n
r1 top n 1k
r2 n 0 {1k*agauss(1, 0.05, 1)}
.ends half
.param drive=2
x1 top n half
v1 top 0 {drive}
.control
op
let first = v(n)
print first
alterparam drive = 2
reset
op
let second = v(n)
print second
.endc
