* release - virtual nodes after the input short opens with 10 mV on the bridge at either end of the
* input common-mode range, 1 us supply ramp, clock running (row release_signal_cm), and the charge that
* stays on them where tstop covers 12 chop periods after the bridge signal has reached the pins
.include cells/ccia.spice
* cmpos=0 puts the bridge at 0.3 V, cmpos=1 at vdd - 0.3 V
.param cmpos=0.5 tch=10u tstop=270u tmax=50n
.param cm={0.3 + cmpos * (vdd - 0.6)}
.csparam tch={tch} tstop={tstop} tmax={tmax} vfull={vdd} cmpos={cmpos}

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
Xdut inp inn outp outn clk vdd 0 0 0 0 imon vdd vss ccia
vimon imon 0 0

* bridge supplied from vdd: 1 kOhm each side, 10 mV at full supply
Ebp bp 0 vol='(cm + 5m) * v(vdd) / vdd'
Ebn bn 0 vol='(cm - 5m) * v(vdd) / vdd'
Rbp bp inp 1k
Rbn bn inn 1k

* chop clock from the same supply, 5 ns edges, 1 kOhm
vck ck 0 pulse(0 1 0 5n 5n {tch/2-5n} {tch})
Eclk clks 0 vol='v(ck)*v(vdd)'
Rclk clks clk 1k

Cop outp 0 10p
Con outn 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.hold) v(xdut.holdi) v(inp) v(inn) v(xdut.xcore.vgp) v(xdut.xcore.vgn)
tran $&tmax $&tstop uic
let vgd = v(xdut.xcore.vgp) - v(xdut.xcore.vgn)
let vin = v(inp) - v(inn)
let holdi = v(xdut.holdi)
wrdata release.txt vdd vgd holdi vin
let vhalf = vfull / 2
let vlow = vfull / 10
meas tran t_hold when v(xdut.hold)=$&vhalf fall=last
* release ends once holdi has opened the input short and the clamps
meas tran t_release when v(xdut.holdi)=$&vlow fall=last

* first whole chop period after release
let a = ceil(t_release / tch) * tch
let b = a + tch
let c = b + tch
if c gt tstop
  echo "error: no two whole chop periods after the release at $&t_release s"
  quit 1
end
let t_before = t_hold - 5u
meas tran vin_short avg vin from=$&t_before to=$&t_hold
meas tran cm_in avg v(inp) from=$&a to=$&b
meas tran vg_first avg vgd from=$&a to=$&b
meas tran vg_second avg vgd from=$&b to=$&c
let t_hold_us = 1e6 * t_hold
let t_release_us = 1e6 * t_release
let short_mv = 1e3 * vin_short
let release_vg_mv = 1e3 * abs(vg_first)
let release_vg2_mv = 1e3 * abs(vg_second)
echo "t_hold_us = $&t_hold_us"
echo "t_release_us = $&t_release_us"
echo "input_cm_v = $&cm_in"
echo "short_mv = $&short_mv"
echo "release_vg_mv = $&release_vg_mv"
echo "release_vg2_mv = $&release_vg2_mv"
.endc
.end
