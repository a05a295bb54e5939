* supply - mean supply current of ccia, chopping, over whole chop periods (row supply)
.include cells/ccia.spice
.param tch=10u

.include benches/powerup.inc
* the macro's own supply current, after the decoupling
vidd vdd vddm 0
Xdut inp inn outp outn clk vddm 0 0 0 0 imon vddm vss ccia
* imon tied to vss in use
vimon imon 0 0

vcm bcm 0 {vdd/2}
Rbp bcm inp 1k
Rbn bcm inn 1k

vclk clks 0 pulse(0 {vdd} 0 5n 5n {tch/2-5n} {tch})
Rclk clks clk 1k

Cop outp 0 10p
Con outn 0 10p

.control
optran 0 0 0 $&pustep $&puend 0
save i(vidd) i(vclk) v(xdut.hold)
tran 20n 100u
meas tran hold_max max v(xdut.hold) from=0 to=100u
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
* eight whole chop periods after 20 us of chopping
meas tran idd avg i(vidd) from=20u to=100u
meas tran iclk avg i(vclk) from=20u to=100u
let idd_ua = 1e6 * idd
let iclk_ua = -1e6 * iclk
echo "idd_ua = $&idd_ua"
echo "clk_pin_ua = $&iclk_ua"
.endc
.end
