Vd d 0 1
Vg g 0 1
X1 d g 0 0 sky130_fd_pr__nofet w=1 l=1
.op
