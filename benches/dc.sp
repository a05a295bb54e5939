* dc - offset, CMRR and full-scale gain of ccia, chopping, settled points (rows offset, cmrr, function*)
.include cells/ccia.spice
.param cm={vdd/2} duty=0.5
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

* bridge: 1 kOhm source on each side around its common mode; the differential input is 0 until
* 150 us, +10 mV until 300 us and -10 mV after (1 us edges), so the mid-rail run holds three points
vcm bcm 0 {cm}
vdp bp bcm pwl(0 0 150u 0 151u 5m 300u 5m 301u -5m)
vdn bcm bn pwl(0 0 150u 0 151u 5m 300u 5m 301u -5m)
Rbp bp inp 1k
Rbn bn inn 1k

* chop clock: 5 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} 0 5n 5n {duty*tch-5n} {tch})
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
save v(outp) v(outn) v(vdd) v(xdut.hold) v(xdut.xcore.vgp) v(xdut.xcore.xota1.tail)

* each point: 100 us to settle (loop time constant about 15 us), then the mean over five whole chop
* periods. Steps stay at most 20 ns: with 100 ns the gain and startup runs stopped at a chop edge
* ('timestep too small' at the PTAT core's gate node).

* mid-rail common mode: no signal, then +10 mV, then -10 mV
tran 20n 450u
let vod = v(outp) - v(outn)
meas tran hold_max max v(xdut.hold) from=0 to=450u
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
meas tran vo_mid avg vod from=100u to=150u
set vo_mid = "$&vo_mid"
meas tran vo_pos avg vod from=250u to=300u
set vo_pos = "$&vo_pos"
meas tran vo_neg avg vod from=400u to=450u
set vo_neg = "$&vo_neg"
meas tran vg_cm avg v(xdut.xcore.vgp) from=100u to=150u
set vg_cm = "$&vg_cm"
meas tran vdd_v avg v(vdd) from=100u to=150u
set vdd_v = "$&vdd_v"

* common mode 0.5 V down and up, each from its own power-up, no signal
alterparam cm={vdd/2-0.5}
reset
optran 0 0 0 100n 600u 0
tran 20n 150u
let vod = v(outp) - v(outn)
meas tran hold_lo max v(xdut.hold) from=0 to=150u
if hold_lo > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_lo V)"
  quit 1
end
meas tran vo_lo avg vod from=100u to=150u
set vo_lo = "$&vo_lo"
meas tran vg_lo avg v(xdut.xcore.vgp) from=100u to=150u
set vg_lo = "$&vg_lo"
meas tran vtail_lo avg v(xdut.xcore.xota1.tail) from=100u to=150u
set vtail_lo = "$&vtail_lo"
alterparam cm={vdd/2+0.5}
reset
optran 0 0 0 100n 600u 0
tran 20n 150u
let vod = v(outp) - v(outn)
meas tran hold_hi max v(xdut.hold) from=0 to=150u
if hold_hi > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_hi V)"
  quit 1
end
meas tran vo_hi avg vod from=100u to=150u
set vo_hi = "$&vo_hi"
meas tran vg_hi avg v(xdut.xcore.vgp) from=100u to=150u
set vg_hi = "$&vg_hi"
meas tran vtail_hi avg v(xdut.xcore.xota1.tail) from=100u to=150u
set vtail_hi = "$&vtail_hi"

let gain = (($vo_pos) - ($vo_neg)) / 20m
let fs_gain_db = 20 * log10(gain)
let vos_uv = 1e6 * ($vo_mid) / gain
let cmrr_db = 20 * log10(gain / abs(($vo_hi) - ($vo_lo)))
echo "fs_gain_db = $&fs_gain_db"
echo "vos_uv = $&vos_uv"
echo "cmrr_db = $&cmrr_db"
let vos_lo_uv = 1e6 * ($vo_lo) / gain
let vos_hi_uv = 1e6 * ($vo_hi) / gain
echo "vos_lo_uv = $&vos_lo_uv"
echo "vos_hi_uv = $&vos_hi_uv"
echo "gate_cm_v = $vg_cm"
echo "gate_cm_lo_v = $vg_lo"
echo "gate_cm_hi_v = $vg_hi"
let vsd_tail_lo = ($vdd_v) - ($vtail_lo)
let vsd_tail_hi = ($vdd_v) - ($vtail_hi)
echo "tail_vsd_lo_v = $&vsd_tail_lo"
echo "tail_vsd_hi_v = $&vsd_tail_hi"
.endc
.end
