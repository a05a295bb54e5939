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

* cmfb2: resistive averaging into one sensing pair against vdd/2
* averaging holds the pair's gates at vdd/2 over the whole swing, where degenerated pairs would follow
* the low output down to 0.85 V and starve their tails
* averaging: 21 MOhm a side at tt, near the drivers' own 17 MOhm, which costs ota2 5-7 dB of gain
XRAP1 outp ap1 vss rhigh w=0.5u l=300u
XRAP2 ap1 ap2 vss rhigh w=0.5u l=300u
XRAP3 ap2 ap3 vss rhigh w=0.5u l=300u
XRAP4 ap3 ap4 vss rhigh w=0.5u l=300u
XRAP5 ap4 ap5 vss rhigh w=0.5u l=300u
XRAP6 ap5 ap6 vss rhigh w=0.5u l=300u
XRAP7 ap6 ap7 vss rhigh w=0.5u l=300u
XRAP8 ap7 ap8 vss rhigh w=0.5u l=300u
XRAP9 ap8 ap9 vss rhigh w=0.5u l=300u
XRAP10 ap9 ap10 vss rhigh w=0.5u l=300u
XRAP11 ap10 ap11 vss rhigh w=0.5u l=300u
XRAP12 ap11 ap12 vss rhigh w=0.5u l=300u
XRAP13 ap12 ap13 vss rhigh w=0.5u l=300u
XRAP14 ap13 ap14 vss rhigh w=0.5u l=300u
XRAP15 ap14 ap15 vss rhigh w=0.5u l=300u
XRAP16 ap15 ap16 vss rhigh w=0.5u l=300u
XRAP17 ap16 ap17 vss rhigh w=0.5u l=300u
XRAP18 ap17 ap18 vss rhigh w=0.5u l=300u
XRAP19 ap18 ap19 vss rhigh w=0.5u l=300u
XRAP20 ap19 ap20 vss rhigh w=0.5u l=300u
XRAP21 ap20 ap21 vss rhigh w=0.5u l=300u
XRAP22 ap21 ap22 vss rhigh w=0.5u l=300u
XRAP23 ap22 ap23 vss rhigh w=0.5u l=300u
XRAP24 ap23 cm vss rhigh w=0.5u l=300u
XRAN1 outn an1 vss rhigh w=0.5u l=300u
XRAN2 an1 an2 vss rhigh w=0.5u l=300u
XRAN3 an2 an3 vss rhigh w=0.5u l=300u
XRAN4 an3 an4 vss rhigh w=0.5u l=300u
XRAN5 an4 an5 vss rhigh w=0.5u l=300u
XRAN6 an5 an6 vss rhigh w=0.5u l=300u
XRAN7 an6 an7 vss rhigh w=0.5u l=300u
XRAN8 an7 an8 vss rhigh w=0.5u l=300u
XRAN9 an8 an9 vss rhigh w=0.5u l=300u
XRAN10 an9 an10 vss rhigh w=0.5u l=300u
XRAN11 an10 an11 vss rhigh w=0.5u l=300u
XRAN12 an11 an12 vss rhigh w=0.5u l=300u
XRAN13 an12 an13 vss rhigh w=0.5u l=300u
XRAN14 an13 an14 vss rhigh w=0.5u l=300u
XRAN15 an14 an15 vss rhigh w=0.5u l=300u
XRAN16 an15 an16 vss rhigh w=0.5u l=300u
XRAN17 an16 an17 vss rhigh w=0.5u l=300u
XRAN18 an17 an18 vss rhigh w=0.5u l=300u
XRAN19 an18 an19 vss rhigh w=0.5u l=300u
XRAN20 an19 an20 vss rhigh w=0.5u l=300u
XRAN21 an20 an21 vss rhigh w=0.5u l=300u
XRAN22 an21 an22 vss rhigh w=0.5u l=300u
XRAN23 an22 an23 vss rhigh w=0.5u l=300u
XRAN24 an23 cm vss rhigh w=0.5u l=300u
* feed-forward: 1 pF a side carries the common mode past the strings' own 0.7 pF to vss
XCFP cm outp cap_cmim w=26u l=26u
XCFN cm outn cap_cmim w=26u l=26u
* divider: rhigh, 2 uA
XRD1 vdd vmid1 vss rhigh w=0.5u l=150u
XRD2 vmid1 vmid vss rhigh w=0.5u l=150u
XRD3 vmid vmid2 vss rhigh w=0.5u l=150u
XRD4 vmid2 vss vss rhigh w=0.5u l=150u
* tail: two units
XMT1 t ibias vss vss sg13_hv_nmos w=2.4u l=4u
XMT2 t ibias vss vss sg13_hv_nmos w=2.4u l=4u
* sensing pair: wide for gm, because o1 sits about 60 mV above vref1 and the loads must follow the
* drivers' extra 1 uA
XMS1 sx cm t vss sg13_hv_nmos w=20u l=2u
XMS2 cmfb2_o vmid t vss sg13_hv_nmos w=20u l=2u
XMSX sx sx vdd vdd sg13_hv_pmos w=4u l=4u
* load replica: the loads carry twice its current
XMSY cmfb2_o cmfb2_o vdd vdd sg13_hv_pmos w=4u l=4u
.ends ota2
