.include chopper.spice
.include coupling.spice
.include ota1.spice
.include demod.spice
.subckt core inp inn outp outn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold p1 p1b p2 p2b d1 d1b d2 d2b
+ vdd_tail cmfb1_o cmfb1_i vdd vss

* input chopper: about 200 Ohm a gate at mid-rail, ss_cold and ff_hot (noise)
Xchin inp inn ip in p1 p1b p2 p2b vdd vss chopper wn=14u wp=24u ngn=4 ngp=6
* feedback chopper: its noise is divided by Cin/Cfb
Xchfb outp outn fp fn p1 p1b p2 p2b vdd vss chopper wn=1u wp=2u ngn=1 ngp=1
Xcoup ip in fp fn vgp vgn vcmi vbr hold vdd vss coupling
Xota1 vgp vgn fa fb na nb la lb qa qb o1p o1n vref1 vcmi vbr isnk1 isnk2 isrc1 isrc2 cmfb1_o cmfb1_i vdd_tail
+ vdd vss ota1
Xdemod fa fb na nb la lb qa qb d1 d1b d2 d2b vdd vss demod

* estimated wire loads
XWip ip vss cparasitic c=60f
XWin in vss cparasitic c=60f
XWvgp vgp vss cparasitic c=30f
XWvgn vgn vss cparasitic c=30f
XWfp fp vss cparasitic c=10f
XWfn fn vss cparasitic c=10f
XWfa fa vss cparasitic c=15f
XWfb fb vss cparasitic c=15f
XWna na vss cparasitic c=10f
XWnb nb vss cparasitic c=10f
XWla la vss cparasitic c=10f
XWlb lb vss cparasitic c=10f
XWqa qa vss cparasitic c=10f
XWqb qb vss cparasitic c=10f
.ends core
