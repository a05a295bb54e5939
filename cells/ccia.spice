.include iref.spice
.include clkgen.spice
.include core.spice
.include ota2.spice
.subckt ccia inp inn outp outn clk trim4 trim3 trim2 trim1 trim0 imon vdd vss

* reference: each loop-break pair joined by one net
Xiref trim4 trim3 trim2 trim1 trim0 imon isnk1 isnk2 isrc1 isrc2 isrc3 hold holdi reg reg vdd vss iref
Xclk clk p1 p1b p2 p2b d1 d1b d2 d2b vdd vss clkgen
Xcore inp inn outp outn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold holdi p1 p1b p2 p2b d1 d1b d2 d2b
+ vdd cmfb1 cmfb1 vdd vss core
Xota2 o1p o1n outp outn vref1 isrc3 cmfb2 cmfb2 vdd vss ota2

* power-up short across the bridge, opened by holdi with core's output clamps, after hold has let the
* virtual nodes float, so Cin keeps no signal charge at release
* a transmission gate, because an nmos alone has no gate drive at an input common mode of vdd - 0.3 V
* each polarity in two halves with drain and source swapped, so inp and inn see the same junctions
* nmos 2 x 100u/0.45u: about 50 Ohm at mid-rail and ss_cold, a fortieth of the bridge's 2 kOhm
XSIa inp holdi inn vss sg13_hv_nmos w=100u l=0.45u ng=10
XSIb inn holdi inp vss sg13_hv_nmos w=100u l=0.45u ng=10
* pmos 2 x 300u/0.45u: the bridge signal left across the short is stored on Cin when hold opens, and
* at vdd - 0.3 V only the pmos conducts
XSIc inp holdib inn vdd sg13_hv_pmos w=300u l=0.45u ng=30
XSId inn holdib inp vdd sg13_hv_pmos w=300u l=0.45u ng=30
XHIp holdib holdi vdd vdd sg13_hv_pmos w=2u l=0.5u
XHIn holdib holdi vss vss sg13_hv_nmos w=1u l=0.5u

* estimated wire loads between blocks
XWp1 p1 vss cparasitic c=40f
XWp1b p1b vss cparasitic c=40f
XWp2 p2 vss cparasitic c=40f
XWp2b p2b vss cparasitic c=40f
XWd1 d1 vss cparasitic c=30f
XWd1b d1b vss cparasitic c=30f
XWd2 d2 vss cparasitic c=30f
XWd2b d2b vss cparasitic c=30f
XWo1p o1p vss cparasitic c=20f
XWo1n o1n vss cparasitic c=20f
XWvr vref1 vss cparasitic c=20f
XWb1 isnk1 vss cparasitic c=20f
XWb2 isnk2 vss cparasitic c=20f
XWb3 isrc1 vss cparasitic c=20f
XWb4 isrc2 vss cparasitic c=20f
XWb5 isrc3 vss cparasitic c=20f
XWh hold vss cparasitic c=20f
XWhi holdi vss cparasitic c=20f
XWhib holdib vss cparasitic c=20f
.ends ccia
