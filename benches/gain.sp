* gain - closed-loop gain of ccia at 100 Hz, chopping, 5 mV through the 1 kOhm bridge (row gain)
.include cells/ccia.spice
.param tch=10u
* record length: 3.15 ms in CI; make gain-full sets 10.15 ms, a whole 100 Hz period after 0.15 ms
.param tstop=3.15m
.csparam tstop={tstop}

.include benches/powerup.inc
Xdut inp inn outp outn clk vdd 0 0 0 0 imon vdd vss ccia
vimon imon 0 0

* bridge: 1 kOhm source on each side, 100 Hz sine of 5 mV differential
vcm bcm 0 {vdd/2}
vdp bp bcm sin(0 2.5m 100)
vdn bcm bn sin(0 2.5m 100)
Rbp bp inp 1k
Rbn bn inn 1k

* chop clock: 5 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} 0 5n 5n {tch/2-5n} {tch})
Rclk clks clk 1k

* loads
Cop outp 0 10p
Con outn 0 10p


.control
optran 0 0 0 $&pustep $&puend 0
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(bp) v(bn) v(xdut.hold)
tran 50n $&tstop
meas tran hold_max max v(xdut.hold) from=0 to=$&tstop
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
let vout = v(outp) - v(outn)
let vin = v(bp) - v(bn)
wrdata gain.txt vout vin
.endc
.end
