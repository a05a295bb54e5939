* startup - supply ramps of 1 us and 1 ms with 10 mV on the bridge: IMON at the end, output settling,
* the virtual nodes after release and the charge that stays on them (rows startup_iref, startup_time,
* release_signal, release_charge)
.include cells/ccia.spice
* 40 ns steps, because with 45 and 50 ns ngspice stops ss_cold's slow ramp in iref's ptat core
* while the reference starts (timestep too small)
.param tramp=1u tch=10u tmax=40n
* cmpos=0 puts the bridge at 0.3 V, cmpos=1 at vdd - 0.3 V, the rows' own at mid-rail
.param cmpos=0.5 cm={0.3 + cmpos * (vdd - 0.6)}
.csparam tmax={tmax} cmpos={cmpos}

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
Xdut inp inn outp outn clk vdd 0 0 0 0 imon vdd vss ccia
vimon imon 0 0

* bridge supplied from vdd: 1 kOhm each side, 10 mV at full supply
Ebp bp 0 vol='(cm + 5m) * v(vdd) / vdd'
Ebn bn 0 vol='(cm - 5m) * v(vdd) / vdd'
Rbp bp inp 1k
Rbn bn inn 1k

* chop clock from the same supply, 5 ns edges, 1 kOhm
vck ck 0 pulse(0 1 0 5n 5n {tch/2-5n} {tch})
Eclk clks 0 vol='v(ck)*v(vdd)'
Rclk clks clk 1k

Cop outp 0 10p
Con outn 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(bp) v(bn) v(inp) v(inn) i(vimon) v(xdut.hold) v(xdut.holdi) v(xdut.xcore.vgp) v(xdut.xcore.vgn)

tran $&tmax 600u uic
let vout = v(outp) - v(outn)
let vin = v(bp) - v(bn)
let vdd = v(vdd)
let imon = i(vimon)
let hold = v(xdut.hold)
let holdi = v(xdut.holdi)
let vgd = v(xdut.xcore.vgp) - v(xdut.xcore.vgn)
let vpins = v(inp) - v(inn)
wrdata startup_fast.txt vdd vout vin imon hold vgd holdi vpins

alterparam tramp=1m
reset
tran $&tmax 1.45m uic
let vout = v(outp) - v(outn)
let vin = v(bp) - v(bn)
let vdd = v(vdd)
let imon = i(vimon)
let hold = v(xdut.hold)
let holdi = v(xdut.holdi)
let vgd = v(xdut.xcore.vgp) - v(xdut.xcore.vgn)
let vpins = v(inp) - v(inn)
wrdata startup_slow.txt vdd vout vin imon hold vgd holdi vpins
.endc
.end
