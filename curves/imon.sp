* imon - IMON of the reference alone at one trim code, settled after a supply ramp
.include cells/iref.spice
.param code=16 tmax=50n
.csparam tmax={tmax}

vdd vdd 0 pwl(0 0 20u {vdd})
vss vss 0 0

* trim pins from the code
vt4 trim4 0 {vdd * floor(code / 16)}
vt3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Xiref trim4 trim3 trim2 trim1 trim0 imon isnk1 isnk2 isrc1 isrc2 isrc3 hold holdi reg reg vdd vss iref

* the tester holds IMON at 1 V
vmon imon 0 1

* bias loads as in the trim bench
xl1 isnk1 isnk1 vdd vdd sg13_hv_pmos w=2u l=4u
xl2 isnk2 isnk2 vdd vdd sg13_hv_pmos w=2u l=4u
xl3 isrc1 isrc1 vss vss sg13_hv_nmos w=2u l=4u
xl4 isrc2 isrc2 vss vss sg13_hv_nmos w=2u l=4u
xl5 isrc3 isrc3 vss vss sg13_hv_nmos w=2u l=4u

.control
save i(vmon) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran $&tmax 350u uic
meas tran imon_early avg i(vmon) from=250u to=300u
meas tran imon_late avg i(vmon) from=300u to=350u
let bits = (v(trim4)[0] gt 1) * 16 + (v(trim3)[0] gt 1) * 8 + (v(trim2)[0] gt 1) * 4 + (v(trim1)[0] gt 1) * 2 + (v(trim0)[0] gt 1)
let imon_ua = 1e6 * imon_late
let drift = abs(imon_late - imon_early) / abs(imon_late)
echo "code_read = $&bits"
echo "imon_ua = $&imon_ua"
if drift > 1e-3
  echo "error: imon still moves between 250-300 us and 300-350 us (relative $&drift)"
  quit 1
end
.endc
.end
