* duty - residual offset of ccia with the chop clock's duty at 49.9 % and 50.1 %, chopping (rows offset_duty_*)
* input-referred with the nominal gain of 100
.include cells/ccia.spice
.param cm={vdd/2} duty=0.499
.param tch=10u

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

* bridge at mid-rail, no signal
vcm bcm 0 {cm}
Rbp bcm inp 1k
Rbn bcm inn 1k

* chop clock with its duty off 50 %
vclk clks 0 pulse(0 {vdd} 0 5n 5n {duty*tch-5n} {tch})
Rclk clks clk 1k

Cop outp 0 10p
Con outn 0 10p


.control
* operating point: a 600 us power-up with the sources at their t = 0 values (the clock held low)
* until the hold timer has run out (about 360 us at ss_cold); Newton alone does not converge on the
* bias element's weak inversion, and optran steps above 100 ns stop now and then at the PTAT core.
* ngspice forgets optran on reset, so it follows each reset.
optran 0 0 0 100n 600u 0
save v(outp) v(outn) v(xdut.hold)
tran 20n 150u
let vod = v(outp) - v(outn)
meas tran vo_lo avg vod from=100u to=150u
meas tran hold_max max v(xdut.hold) from=0 to=150u
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
set vo_lo = "$&vo_lo"
alterparam duty=0.501
reset
optran 0 0 0 100n 600u 0
tran 20n 150u
let vod = v(outp) - v(outn)
meas tran vo_hi avg vod from=100u to=150u
meas tran hold_max max v(xdut.hold) from=0 to=150u
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
let vos_d499_uv = 1e6 * ($vo_lo) / 100
let vos_d501_uv = 1e6 * vo_hi / 100
echo "vos_d499_uv = $&vos_d499_uv"
echo "vos_d501_uv = $&vos_d501_uv"
.endc
.end
