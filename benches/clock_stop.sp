* clock_stop - output of ccia while CLK stops for 5 ms and after it returns, chopping, zero input (rows clock_stop, clock_stop_return)
.include cells/ccia.spice
* level=1 stops the clock high
.param tch=10u tpre=200u tgap=5m level=0
.param tmax=200n
* the clock stops and returns in the middle of a low half, so neither switch of the gate cuts a pulse
.param toff={tpre + 0.75 * tch} ton={tpre + tgap + 0.75 * tch}
.param tafter={tpre + tgap + tch + 500u}
.csparam tch={tch} tpre={tpre} toff={toff} ton={ton} tafter={tafter} tmax={tmax} vfull={vdd} level={level}

.include benches/powerup.inc
Xdut inp inn outp outn clk vdd 0 0 0 0 imon vdd vss ccia
vimon imon 0 0

* bridge at mid-rail, no signal
vcm bcm 0 {vdd/2}
Rbp bcm inp 1k
Rbn bcm inn 1k

* chop clock, 5 ns edges through 1 kOhm, gated off from toff to ton
vck ck 0 pulse(0 1 0 5n 5n {tch/2-5n} {tch})
vrun run 0 pwl(0 1 {toff} 1 {toff+5n} 0 {ton} 0 {ton+5n} 1)
Eclk clks 0 vol='vdd * (v(run) * v(ck) + (1 - v(run)) * level)'
Rclk clks clk 1k

Cop outp 0 10p
Con outn 0 10p

.control
save v(outp) v(outn) v(xdut.hold) v(xdut.holdi)
optran 0 0 0 $&pustep $&puend 0
let tend = tafter + tch
tran $&tmax $&tend
let points = length(time)
let t_end = time[points - 1]
if t_end lt tend - 1n
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
let vod = v(outp) - v(outn)
let vhalf = vfull / 2

* a failed measure keeps these values
let vo_before = 1e3
let hold_early = 1e3
let walk = 1e3
let vo_after = 1e3
let t_rise = -1
let t_fall = -1
let ti_fall = -1

meas tran hold_early max v(xdut.hold) from=0 to=$&toff
if hold_early > vhalf
  echo "error: hold rose while the clock was running ($&hold_early V)"
  quit 1
end

let a = tpre - tch
meas tran vo_before avg vod from=$&a to=$&tpre
let excursion = abs(vod - vo_before)
meas tran walk max excursion from=$&toff to=$&ton
let b = tafter + tch
meas tran vo_after avg vod from=$&tafter to=$&b
if vo_before ge 1e3 or walk ge 1e3 or vo_after ge 1e3
  echo "error: a window measure failed"
  quit 1
end
let stop_walk_mv = 1e3 * walk
let stop_return_mv = 1e3 * abs(vo_after - vo_before)
echo "stop_walk_mv = $&stop_walk_mv"
echo "stop_return_mv = $&stop_return_mv"

meas tran t_rise when v(xdut.hold)=$&vhalf rise=1 from=$&toff
meas tran t_fall when v(xdut.hold)=$&vhalf fall=1 from=$&ton
meas tran ti_fall when v(xdut.holdi)=$&vhalf fall=1 from=$&ton
if t_rise lt 0 or t_fall lt 0 or ti_fall lt 0
  echo "error: hold did not rise during the stop and fall after it"
  quit 1
end
* from the last edge before the stop and the first one after it
let t_last = toff - (1 - level) * tch / 4
let t_first = ton + (1 - level) * tch / 4
let timeout_us = 1e6 * (t_rise - t_last)
let release_us = 1e6 * (t_fall - t_first)
let holdi_lag_us = 1e6 * (ti_fall - t_fall)
echo "timeout_us = $&timeout_us"
echo "release_us = $&release_us"
echo "holdi_lag_us = $&holdi_lag_us"
.endc
.end
