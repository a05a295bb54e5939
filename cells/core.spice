.include chopper.spice
.include coupling.spice
.include ota1.spice
.include demod.spice
.subckt core inp inn outp outn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold holdi p1 p1b p2 p2b d1 d1b d2 d2b
+ vdd_tail cmfb1_o cmfb1_i vdd vss

* input chopper: about 200 Ohm a gate at mid-rail, ss_cold and ff_hot (noise)
Xchin inp inn ip in p1 p1b p2 p2b vdd vss chopper wn=14u wp=24u ngn=4 ngp=6
* feedback chopper: its noise is divided by Cin/Cfb
Xchfb outp outn fp fn p1 p1b p2 p2b vdd vss chopper wn=1u wp=2u ngn=1 ngp=1
Xcoup ip in fp fn vgp vgn vcmi vbr hold vdd vss coupling
Xota1 vgp vgn fa fb na nb la lb qa qb o1p o1n vref1 vcmi vbr isnk1 isnk2 isrc1 isrc2 cmfb1_o cmfb1_i tail
+ vdd_tail vdd vss ota1
Xdemod fa fb na nb la lb qa qb d1 d1b d2 d2b vdd vss demod

* power-up clamps: o1p to o1n and outp to outn until holdi falls, after hold has let the virtual nodes
* float, so Cfb keeps no charge at release
* their resistance hardly matters against the drivers' output resistance
XSO1 o1p holdi o1n vss sg13_hv_nmos w=2u l=0.5u
XSO2 outp holdi outn vss sg13_hv_nmos w=2u l=0.5u

.ends core
