* supply - mean supply current of ccia, chopping, over whole chop periods (row supply)
.include cells/ccia.spice
.param tch=10u

* supply: an ideal follower of a 100 us RC rise, clamped at the corner's supply once the rise has
* passed 95 % (about 300 us), so the transient operating point (optran) powers the chip up from zero
* with the clock held and every measurement sees exactly {vdd}; no drop, no noise
vsup sup 0 {vdd}
Rsup sup ramp 10k noisy=0
Csup ramp 0 10n
Esup vdd 0 vol='min(1.05 * v(ramp), {vdd})'
* the macro's own supply current, after the decoupling
vidd vdd vddm 0
vss vss 0 0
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
* operating point: a 600 us power-up with the sources at their t = 0 values (the clock held low)
* until the hold timer has run out (about 360 us at ss_cold); Newton alone does not converge on the
* bias element's weak inversion, and optran steps above 100 ns stop now and then at the PTAT core.
* ngspice forgets optran on reset, so it follows each reset.
optran 0 0 0 100n 600u 0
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
