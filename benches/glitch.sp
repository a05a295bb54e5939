* glitch - fold-node excursion of ota1 at the demodulator's edges, chopping (row fold_glitch)
* The demodulator's phases make before they break, so a fold node is never left without its
* cascode; a gap lets the sink pull the node down for the dead time. The figure is the largest
* peak-to-peak of either fold node over the three chop periods from 30 us to 60 us after the start
* (post_glitch.py).
.include cells/ccia.spice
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
vcm bcm 0 {vdd/2}
Rbp bcm inp 1k
Rbn bcm inn 1k

vclk clks 0 pulse(0 {vdd} 0 5n 5n {tch/2-5n} {tch})
Rclk clks clk 1k

Cop outp 0 10p
Con outn 0 10p

.control
set wr_singlescale
set wr_vecnames
* operating point: a 600 us power-up with the sources at their t = 0 values (the clock held low)
* until the hold timer has run out (about 360 us at ss_cold); Newton alone does not converge on the
* bias element's weak inversion, and optran steps above 100 ns stop now and then at the PTAT core.
* ngspice forgets optran on reset, so it follows each reset.
optran 0 0 0 100n 600u 0
save v(xdut.xcore.fa) v(xdut.xcore.fb) v(xdut.hold)
tran 20n 60u
meas tran hold_max max v(xdut.hold) from=0 to=60u
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
let fa = v(xdut.xcore.fa)
let fb = v(xdut.xcore.fb)
wrdata glitch.txt fa fb
.endc
.end
