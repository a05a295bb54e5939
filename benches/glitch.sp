* glitch - fold-node excursion of ota1 at the demodulator's edges, chopping (row fold_glitch)
* figure: largest peak-to-peak of either fold node from 30 us to 60 us (post_glitch.py)
.include cells/ccia.spice
.param tch=10u

.include benches/powerup.inc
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
optran 0 0 0 $&pustep $&puend 0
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
