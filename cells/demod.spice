.subckt demod fa fb na nb la lb qa qb d1 d1b d2 d2b vdd vss

* fold nodes to nmos cascode sources
* 4u/0.45u: about 1 kOhm at 2.5 uA, a few mV against the cascode's 1/gm
XN1 fa d1 na vss sg13_hv_nmos w=4u l=0.45u
XN2 fb d1 nb vss sg13_hv_nmos w=4u l=0.45u
XN3 fa d2 nb vss sg13_hv_nmos w=4u l=0.45u
XN4 fb d2 na vss sg13_hv_nmos w=4u l=0.45u

* pmos loads to pmos cascode sources
* 8u/0.4u: same on-resistance as the nmos side
XP1 la d1b qa vdd sg13_hv_pmos w=8u l=0.4u
XP2 lb d1b qb vdd sg13_hv_pmos w=8u l=0.4u
XP3 la d2b qb vdd sg13_hv_pmos w=8u l=0.4u
XP4 lb d2b qa vdd sg13_hv_pmos w=8u l=0.4u
.ends demod
