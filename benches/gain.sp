* gain - closed-loop gain of ccia at 100 Hz, chopping, 5 mV through the 1 kOhm bridge (row gain)
.include cells/ccia.spice
.param tch=10u
* record length: 3.4 ms in CI; make gain-full sets 10.4 ms, a whole 100 Hz period after 0.4 ms
.param tstop=3.4m
.csparam tstop={tstop}

* supply: an ideal follower of a 100 us RC rise, clamped at the corner's supply once the rise has
* passed 95 % (about 300 us), so the transient operating point (optran) powers the chip up from zero
* with the clock held and every measurement sees exactly {vdd}; no drop, no noise
vsup sup 0 {vdd}
Rsup sup ramp 10k noisy=0
Csup ramp 0 10n
Esup vdd 0 vol='min(1.05 * v(ramp), {vdd})'
vss vss 0 0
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
* operating point: a 600 us power-up with the sources at their t = 0 values (the clock held low)
* until the hold timer has run out (about 360 us at ss_cold); Newton alone does not converge on the
* bias element's weak inversion, and optran steps above 100 ns stop now and then at the PTAT core.
* ngspice forgets optran on reset, so it follows each reset.
optran 0 0 0 100n 600u 0
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(bp) v(bn) v(xdut.hold)
tran 20n $&tstop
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
