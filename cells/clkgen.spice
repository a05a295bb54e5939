.subckt clkgen clk p1 p1b p2 p2b d1 d1b d2 d2b vdd vss
* input buffer: p/n 3:1 puts the trip point at mid-rail
XMN0 ckb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP0 ckb clk vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1
* true clock for line b
XMN1 ck ckb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 ck ckb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1

* two identical lines, one a phase
XLA ckb a1 a2 a3 vdd vss clkgen_line
XLB ck b1 b2 b3 vdd vss clkgen_line

* chopper phases: complement low while the clock and the last tap are both high
* The fast input is the other line's input, so a chop edge lags by one buffer
* inverter more on the falling clock than on the rising one (about 0.4 ns).
XGP1 ck a3 p1b p1 vdd vss clkgen_nand
XGP2 ckb b3 p2b p2 vdd vss clkgen_nand

* demod phases: first tap of one line or middle tap of the other
* Overlap is the middle stage and centres in the dead time of the three.
XGD1 a1 b2 d1b d1 vdd vss clkgen_nor
XGD2 b1 a2 d2b d2 vdd vss clkgen_nor
.ends clkgen

* delay line: three slow inverters
.subckt clkgen_line in t1 t2 t3 vdd vss
* the first and last stages set the demod overlap's place in the dead time, the middle one its width
XS1 in t1 vdd vss clkgen_slow l=2.8u
XS2 t1 t2 vdd vss clkgen_slow l=2.4u
XS3 t2 t3 vdd vss clkgen_slow l=1.9u
.ends clkgen_line

* slow inverter: about 8 ns into its own 220 fF
* The load is a capacitor rather than the next stage's long gate, because a long channel that turns
* off under a fast gate edge dumps its charge on a light output: taps of 5.5-9 um channels swung
* 0.5 V below vss and 0.7 V above vdd at every edge. Channels of 2-3 um into 12 um units leave 0.1 V.
.subckt clkgen_slow in out vdd vss l=2.4u
XMN out in vss vss sg13_hv_nmos w=1u l={l} ng=1
XMP out in vdd vdd sg13_hv_pmos w=2u l={l} ng=1
XC out vss cap_cmim w=12u l=12u
.ends clkgen_slow

* nand driving the complement phase, inverter for the true one
.subckt clkgen_nand a b y yb vdd vss
* nand: series nmos doubled, about 1 ns edges into 130 fF
XMNA y a x vss sg13_hv_nmos w=1.2u l=1u ng=1
XMNB x b vss vss sg13_hv_nmos w=1.2u l=1u ng=1
XMPA y a vdd vdd sg13_hv_pmos w=1.8u l=1u ng=1
XMPB y b vdd vdd sg13_hv_pmos w=1.8u l=1u ng=1
* true driver: about 1 ns edges into 90 fF
XMNZ yb y vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XMPZ yb y vdd vdd sg13_hv_pmos w=1.8u l=1u ng=1
.ends clkgen_nand

* nor driving the complement phase, inverter for the true one
.subckt clkgen_nor a b y yb vdd vss
* nor: series pmos doubled, about 1 ns edges into 80 fF
XMPA y a x vdd sg13_hv_pmos w=4.8u l=1u ng=1
XMPB x b vdd vdd sg13_hv_pmos w=4.8u l=1u ng=1
XMNA y a vss vss sg13_hv_nmos w=1.2u l=1u ng=1
XMNB y b vss vss sg13_hv_nmos w=1.2u l=1u ng=1
* true driver: about 1 ns edges into 50 fF
XMNZ yb y vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XMPZ yb y vdd vdd sg13_hv_pmos w=1.8u l=1u ng=1
.ends clkgen_nor
