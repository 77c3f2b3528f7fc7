.subckt detector vdd vss in out
XMN4 tail bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=74.8 l=8 nf=10
XR vdd bias vss sky130_fd_pr__res_high_po_0p35 l=82.5
.ends detector
