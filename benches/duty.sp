* duty - residual offset of ccia with the chop clock's duty at 49.9 % and 50.1 %, chopping (rows offset_duty_*)
.include cells/ccia.spice
.param cm={vdd/2} duty=0.499
.param tch=10u
* settling, then two windows; the figure is the later window
.param tset=140u twin=20u
.csparam tset={tset} twin={twin} tstop={tset+2*twin}

.include benches/powerup.inc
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
save v(outp) v(outn) v(xdut.hold)
* input-referred with the nominal gain
let gain_nom = 100
* largest drift between the two windows, uV at the input
let drift_max = 1

optran 0 0 0 $&pustep $&puend 0
tran 50n $&tstop
let vod = v(outp) - v(outn)
let a = tset
let b = tset + twin
meas tran hold_max max v(xdut.hold) from=0 to=$&tstop
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
meas tran vo_lo1 avg vod from=$&a to=$&b
meas tran vo_lo avg vod from=$&b to=$&tstop
set vo_lo = "$&vo_lo"
set vo_lo1 = "$&vo_lo1"

alterparam duty=0.501
reset
optran 0 0 0 $&pustep $&puend 0
tran 50n $&tstop
let vod = v(outp) - v(outn)
let a = tset
let b = tset + twin
meas tran hold_max max v(xdut.hold) from=0 to=$&tstop
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
meas tran vo_hi1 avg vod from=$&a to=$&b
meas tran vo_hi avg vod from=$&b to=$&tstop

let vos_d499_uv = 1e6 * ($vo_lo) / gain_nom
let vos_d501_uv = 1e6 * vo_hi / gain_nom
let d499_drift_uv = 1e6 * (($vo_lo) - ($vo_lo1)) / gain_nom
let d501_drift_uv = 1e6 * (vo_hi - vo_hi1) / gain_nom
echo "vos_d499_uv = $&vos_d499_uv"
echo "vos_d501_uv = $&vos_d501_uv"
echo "d499_drift_uv = $&d499_drift_uv"
echo "d501_drift_uv = $&d501_drift_uv"
if abs(d499_drift_uv) gt drift_max or abs(d501_drift_uv) gt drift_max
  echo "error: the offset is still moving ($&d499_drift_uv, $&d501_drift_uv uV between windows)"
  quit 1
end
.endc
.end
