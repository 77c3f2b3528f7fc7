.subckt detector vdd vss in out
X6 bias net_1 vss sky130_fd_pr__res_high_po_0p35 l=16.5
X8 hold vss sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
X16 net_2 vdd vss sky130_fd_pr__res_high_po_0p35 l=16.5
X27 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=16.5
Cw7 bias net_1 3.32e-18
.ends detector
