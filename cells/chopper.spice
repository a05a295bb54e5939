.subckt chopper a b y1 y2 p1 p1b p2 p2b vdd vss wn=14u wp=24u ngn=4 ngp=6 lnmos=0.45u lpmos=0.4u
* The pmos is 1.7 times the nmos because that nulls the injected charge at mid-rail in this kit
* (nmos overlap and body effect are larger). Equal gate area leaves 6 fC a gate at tt.

* straight a to y1
XMN1 a p1 y1 vss sg13_hv_nmos w={wn} l={lnmos} ng={ngn}
XMP1 a p1b y1 vdd sg13_hv_pmos w={wp} l={lpmos} ng={ngp}
* straight b to y2
XMN2 b p1 y2 vss sg13_hv_nmos w={wn} l={lnmos} ng={ngn}
XMP2 b p1b y2 vdd sg13_hv_pmos w={wp} l={lpmos} ng={ngp}
* crossed a to y2
XMN3 a p2 y2 vss sg13_hv_nmos w={wn} l={lnmos} ng={ngn}
XMP3 a p2b y2 vdd sg13_hv_pmos w={wp} l={lpmos} ng={ngp}
* crossed b to y1
XMN4 b p2 y1 vss sg13_hv_nmos w={wn} l={lnmos} ng={ngn}
XMP4 b p2b y1 vdd sg13_hv_pmos w={wp} l={lpmos} ng={ngp}
.ends chopper
