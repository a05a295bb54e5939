.subckt ota1 vgp vgn fa fb na nb la lb qa qb o1p o1n vref1 vcmi vbr isnk1 isnk2 isrc1 isrc2 cmfb1_o cmfb1_i
+ tail vdd_tail vdd vss

* tail bias
* diode on isnk1: 2.5 uA unit, L 2u for mirror accuracy
XMPD isnk1 isnk1 vdd vdd sg13_hv_pmos w=4u l=2u
* tail: 8 units, 20 uA on its own supply pin
XMT tail isnk1 vdd_tail vdd_tail sg13_hv_pmos w=32u l=2u ng=8

* input pair
* gm 155 uS at 10 uA (IC about 1, noise); same finger as the replica in iref
XMPA fa vgp tail tail sg13_hv_pmos w=84u l=1u ng=12
XMPB fb vgn tail tail sg13_hv_pmos w=84u l=1u ng=12

* nmos sinks
* diode on isrc1: 2.5 uA unit; sinks 5 units, 12.5 uA, strong inversion for low gm and low g_fold
XMND isrc1 isrc1 vss vss sg13_hv_nmos w=2.4u l=4u
XMSA fa isrc1 vss vss sg13_hv_nmos w=12u l=4u ng=5
XMSB fb isrc1 vss vss sg13_hv_nmos w=12u l=4u ng=5

* nmos cascode bias
* sink replica under a cascode replica puts the fold nodes at the sinks' own vgs;
* isrc2 feeds 2.5 uA
XMBS vbs vbs vss vss sg13_hv_nmos w=2.4u l=4u
XMBC isrc2 isrc2 vbs vss sg13_hv_nmos w=32u l=10u ng=4

* nmos cascodes, after the demodulator
* 320 um2 each: their mismatch is not chopped (dVth_c * g_fold / gm1)
XMCA o1n isrc2 na vss sg13_hv_nmos w=32u l=10u ng=4
XMCB o1p isrc2 nb vss sg13_hv_nmos w=32u l=10u ng=4

* cgd neutralisation
* half-width pair device, off, drain and source on the opposite fold node: twice its overlap
* equals the pair's cgd, so the cascodes' square wave at the fold nodes no longer reaches vgp/vgn;
* bulk on the tail so that they share the pair's well
XMNA fb vgp fb tail sg13_hv_pmos w=42u l=1u ng=6
XMNB fa vgn fa tail sg13_hv_pmos w=42u l=1u ng=6

* pmos loads, chopped by the demodulator
* long L for low gm; 2.5 uA each set by CMFB1
XMLA la cmfb1_i vdd vdd sg13_hv_pmos w=4u l=8u
XMLB lb cmfb1_i vdd vdd sg13_hv_pmos w=4u l=8u

* pmos cascode bias
* load replica over a cascode replica; isnk2 pulls 2.5 uA
XMQ1 vbq vbq vdd vdd sg13_hv_pmos w=4u l=8u
XMQ2 isnk2 isnk2 vbq vdd sg13_hv_pmos w=8u l=2u

* pmos cascodes
XMQA o1n isnk2 qa vdd sg13_hv_pmos w=8u l=2u
XMQB o1p isnk2 qb vdd sg13_hv_pmos w=8u l=2u

* cmfb1: gate sensing of o1p, o1n against vref1
* tails: one unit each
XMC1 tc1 isnk1 vdd vdd sg13_hv_pmos w=4u l=2u
XMC2 tc2 isnk1 vdd vdd sg13_hv_pmos w=4u l=2u
* sensing pairs: long and narrow for a wide linear range
XMA1 cx o1p tc1 tc1 sg13_hv_pmos w=2u l=4u
XMA2 cy vref1 tc1 tc1 sg13_hv_pmos w=2u l=4u
XMB1 cx o1n tc2 tc2 sg13_hv_pmos w=2u l=4u
XMB2 cy vref1 tc2 tc2 sg13_hv_pmos w=2u l=4u
XMX cx cx vss vss sg13_hv_nmos w=2.4u l=4u
XMY cy cy vss vss sg13_hv_nmos w=2.4u l=4u
* sensed current mirrored into a load replica: the loads follow it 1:1
XMXM cmfb1_o cx vss vss sg13_hv_nmos w=2.4u l=4u
XMLD cmfb1_o cmfb1_o vdd vdd sg13_hv_pmos w=4u l=8u

* input common mode for the bias network
* 2.5 uA into a long nmos diode, about 1.1 V at 27 C
XMV1 vcmi isnk1 vdd vdd sg13_hv_pmos w=4u l=2u
XMV2 vcmi vcmi vss vss sg13_hv_nmos w=2u l=10u

* gate bias of the bias network
* 52 nA pulled from a weak-inversion replica whose source sits at vcmi
XMRS vbr isrc1 vss vss sg13_hv_nmos w=0.5u l=40u
XMRR vbr vbr vcmi vcmi sg13_hv_pmos w=10u l=1u
.ends ota1
