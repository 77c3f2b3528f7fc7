* asymmetric peak detector, CMOS Voltage Peak Detector, section 3, figure 9
* generic devices and size fields, rendered for a kit by minhold netlist
.subckt detector vdd vss in out
XMN1 a in tail vss nmos {MN1}
XMN2 vdd hold tail vss nmos {MN2}
XMP1 a a vdd vdd pmos {MP1}
XMP2 hold a vdd vdd pmos {MP2}
XC hold vss mim {C}
XMN3 vdd hold out out nmos {MN3}
XMN4 tail bias vss vss nmos {MN4}
XMN5 bias bias vss vss nmos {MN5}
XMN6 out bias vss vss nmos {MN6}
XR vdd bias vss hires {R}

* pull-up of node a, mirrored from the bias
XMN7 pb bias vss vss nmos {MN7}
XMP3 pb pb vdd vdd pmos {MP3}
XMP4 a pb vdd vdd pmos {MP4}
.ends detector
