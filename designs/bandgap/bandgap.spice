* current-mode bandgap reference, A CMOS bandgap reference circuit with sub-1-V operation (Banba et al.)
* generic devices and size fields, rendered for a kit by minhold netlist; a bjt's count is drawn as that many
* instances in parallel

.subckt bandgap vdd vss vref ibias
* mirror: the two core branches, vref, ibias, the op-amp's tail, the comparator's tail and the reference of pg
XMP1 a pg vdd vdd pmos {MP1}
XMP2 b pg vdd vdd pmos {MP2}
XMP3 vref pg vdd vdd pmos {MP3}
XMP4 ibias pg vdd vdd pmos {MP4}
XMP5 tail pg vdd vdd pmos {MP5}
XMP6 st pg vdd vdd pmos {MP6}
XMP7 pg pg vdd vdd pmos {MP7}

* core: Q2 is N times Q1; R2 of the unit side is tapped at R3 above vss for the start-up
XQ1 vss vss a pnp {Q1}
XR1 b e vss hires {R1}
XQ2 vss vss e pnp {Q2}
XR2A a t vss hires {R2A}
XR2T t vss vss hires {R2T}
XR2B b vss vss hires {R2B}
XR3 vref vss vss hires {R3}

* op-amp: PMOS pair into an NMOS mirror, then MN3 sinks the reference of pg at the mirror's own current density; the
* NMOS devices are two in series, longer than the kit draws one, because their mismatch sets the offset; C sets the
* dominant pole and RC puts a zero near the pole of pg
XMP8 d a tail vdd pmos {MP8}
XMP9 v b tail vdd pmos {MP9}
XMN1 d d d1 vss nmos {MN1}
XMN1B d1 d vss vss nmos {MN1B}
XMN2 v d d2 vss nmos {MN2}
XMN2B d2 d vss vss nmos {MN2B}
XMN3 pg v d3 vss nmos {MN3}
XMN3B d3 v vss vss nmos {MN3B}
XC v z mim {C}
XRC z vss vss hires {RC}

* start-up: while vref lies less than about 50 mV above the tap, no PNP carries current, so MN6 charges v
* through MP13; the chain MP14 to MP17 keeps the comparator biased when the core is off
XMP10 o vref st vdd pmos {MP10}
XMP11 s t st vdd pmos {MP11}
XMN4 s s vss vss nmos {MN4}
XMN5 o s vss vss nmos {MN5}
XMN6 g o vss vss nmos {MN6}
XMP12 g g vdd vdd pmos {MP12}
XMP13 v g vdd vdd pmos {MP13}
XMP14 k1 vss vdd vdd pmos {MP14}
XMP15 k2 vss k1 vdd pmos {MP15}
XMP16 k3 vss k2 vdd pmos {MP16}
XMP17 st vss k3 vdd pmos {MP17}
.ends bandgap

* the load of ibias in every bench, an NMOS diode of the detector's MN5 size
.subckt bandgap_load ibias vss
XMN7 ibias ibias vss vss nmos {MN7}
.ends bandgap_load
