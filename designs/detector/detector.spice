* asymmetric peak detector, CMOS Voltage Peak Detector, section 3, figure 9
* generic devices and size fields, rendered for a kit by minhold netlist

* core: the pair, the charge mirror, the hold capacitor, the follower and the pull-up of node a, with the gates of
* the tail, the pull-up's mirror and the follower's sink as ports; src is the follower's source, which a series
* drop may separate from out
* MP2 charges the hold capacitor through RZ, and the pair's hold side sees the capacitor plus RZ's drop, so the pair
* turns MN1 off while node a still recovers; the follower reads the capacitor itself
.subckt detector_core vdd vss in out src tail_bias pull_up_bias follower_bias
XMN1 a in tail vss nmos {MN1}
XMN2 vdd charge tail vss nmos {MN2}
XMP1 a a vdd vdd pmos {MP1}
XMP2 charge a vdd vdd pmos {MP2}
XRZ charge hold vss hires {RZ}
XC hold vss mim {C}
XMN3 vdd hold src src nmos {MN3}
XMN4 tail tail_bias vss vss nmos {MN4}
XMN6 out follower_bias vss vss nmos {MN6}
XMN7 pb pull_up_bias vss vss nmos {MN7}
XMP3 pb pb vdd vdd pmos {MP3}
XMP4 a pb vdd vdd pmos {MP4}
.ends detector_core

* resistor bias: one diode drives all three gates
.subckt detector vdd vss in out
Xcore vdd vss in out out bias bias bias detector_core
XMN5 bias bias vss vss nmos {MN5}
XR vdd bias vss hires {R}
.ends detector
