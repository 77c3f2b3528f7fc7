* detector lever bench: the core biased by ideal currents of set value and temperature coefficient, for the corner study only
* each current flows into a diode of MN5's size on its own gate net, and is (i)(1 + (a)(T - 27) + (b)(T - 27)^2);
* the series drop sits between the follower's source and out; the deck gives every parameter
.subckt detector vdd vss in out
Xcore vdd vss in out src tail_bias pull_up_bias follower_bias detector_core
XMN5T tail_bias tail_bias vss vss nmos {MN5}
XMN5P pull_up_bias pull_up_bias vss vss nmos {MN5}
XMN5F follower_bias follower_bias vss vss nmos {MN5}
btail vdd tail_bias i = {tail_current} * (1 + {tail_linear} * (temper - 27) + {tail_square} * (temper - 27) * (temper - 27))
bpull vdd pull_up_bias i = {pull_up_current} * (1 + {pull_up_linear} * (temper - 27) + {pull_up_square} * (temper - 27) * (temper - 27))
bfollow vdd follower_bias i = {follower_current} * (1 + {follower_linear} * (temper - 27) + {follower_square} * (temper - 27) * (temper - 27))
bdrop src out v = {drop} * (1 + {drop_linear} * (temper - 27))
.ends detector
