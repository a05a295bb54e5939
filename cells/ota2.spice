.subckt ota2 o1p o1n outp outn vref1 ibias cmfb2_o cmfb2_i vdd vss

* bias from ibias
* diode: 2.5 uA unit
XMB0 ibias ibias vss vss sg13_hv_nmos w=2.4u l=4u
* vref1: replica of a driver at its own 5 uA, sets o1's common mode through CMFB1
XMB1 pb ibias vss vss sg13_hv_nmos w=4.8u l=4u ng=2
XMB2 pb pb vdd vdd sg13_hv_pmos w=4u l=2u
XMB3 vref1 pb vdd vdd sg13_hv_pmos w=4u l=2u
XMR vref1 vref1 vss vss sg13_hv_nmos w=1u l=5u

* drivers
* 5 uA at vgs about 1.3 V, which gives ota1's nmos cascodes their headroom
XM2P outp o1n vss vss sg13_hv_nmos w=1u l=5u
XM2N outn o1p vss vss sg13_hv_nmos w=1u l=5u
* current loads: two load-replica units, set by CMFB2
XM3P outp cmfb2_i vdd vdd sg13_hv_pmos w=8u l=4u ng=2
XM3N outn cmfb2_i vdd vdd sg13_hv_pmos w=8u l=4u ng=2

* miller compensation
* 20 pF a side: loop crossover near 12 kHz with gm1 155 uS and beta 1/103
XCCP1 o1n zp cap_cmim w=57.5u l=57.5u
XCCP2 o1n zp cap_cmim w=57.5u l=57.5u
XCCP3 o1n zp cap_cmim w=57.5u l=57.5u
XCCP4 o1n zp cap_cmim w=57.5u l=57.5u
XCCN1 o1p zn cap_cmim w=57.5u l=57.5u
XCCN2 o1p zn cap_cmim w=57.5u l=57.5u
XCCN3 o1p zn cap_cmim w=57.5u l=57.5u
XCCN4 o1p zn cap_cmim w=57.5u l=57.5u
* nulling resistor: 130 kOhm in 5 rppd segments, twice 1/gm2 so the zero sits in the left half-plane
XRZP0 outp zp1 vss rppd w=0.5u l=50u
XRZP1 zp1 zp2 vss rppd w=0.5u l=50u
XRZP2 zp2 zp3 vss rppd w=0.5u l=50u
XRZP3 zp3 zp4 vss rppd w=0.5u l=50u
XRZP4 zp4 zp vss rppd w=0.5u l=50u
XRZN0 outn zn1 vss rppd w=0.5u l=50u
XRZN1 zn1 zn2 vss rppd w=0.5u l=50u
XRZN2 zn2 zn3 vss rppd w=0.5u l=50u
XRZN3 zn3 zn4 vss rppd w=0.5u l=50u
XRZN4 zn4 zn vss rppd w=0.5u l=50u

* cmfb2: gate sensing of outp, outn against vdd/2
* divider: rhigh, 2 uA
XRD1 vdd vmid1 vss rhigh w=0.5u l=150u
XRD2 vmid1 vmid vss rhigh w=0.5u l=150u
XRD3 vmid vmid2 vss rhigh w=0.5u l=150u
XRD4 vmid2 vss vss rhigh w=0.5u l=150u
* tails: one unit each
XMT1 t1 ibias vss vss sg13_hv_nmos w=2.4u l=4u
XMT2 t2 ibias vss vss sg13_hv_nmos w=2.4u l=4u
* sensing pairs: long and narrow for a +-0.5 V swing
XMS1 sx outp t1 vss sg13_hv_nmos w=1u l=4u
XMS2 cmfb2_o vmid t1 vss sg13_hv_nmos w=1u l=4u
XMS3 sx outn t2 vss sg13_hv_nmos w=1u l=4u
XMS4 cmfb2_o vmid t2 vss sg13_hv_nmos w=1u l=4u
XMSX sx sx vdd vdd sg13_hv_pmos w=4u l=4u
* load replica: the loads carry twice its current
XMSY cmfb2_o cmfb2_o vdd vdd sg13_hv_pmos w=4u l=4u
.ends ota2
