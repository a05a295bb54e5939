* dc - offset, CMRR and full-scale gain of ccia, chopping, settled points (rows offset, cmrr, function*),
* output common mode and fold nodes at full scale (rows out_cm, fold_glitch_fs)
.include cells/ccia.spice
.param cm={vdd/2} duty=0.5 tch=10u
* a point settles for tset, then two windows of twin; its figure is the later window
.param tset=140u tsig=160u twin=20u
.param tzero={tset+2*twin} tstep={tsig+2*twin}
* full=0 leaves out the +-10 mV points, cmpoints=0 the two common-mode points
.param full=1 cmpoints=1
.csparam tch={tch} tset={tset} tsig={tsig} twin={twin} tzero={tzero} tstep={tstep} full={full}
.csparam cmpoints={cmpoints}

.include benches/powerup.inc
Xdut inp inn outp outn clk vdd 0 0 0 0 imon vdd vss ccia
vimon imon 0 0

* bridge: 1 kOhm each side around its common mode; zero input, then +10 mV, then -10 mV (1 us edges)
vcm bcm 0 {cm}
vdp bp bcm pwl(0 0 {tzero} 0 {tzero+1u} 5m {tzero+tstep} 5m {tzero+tstep+1u} -5m)
vdn bcm bn pwl(0 0 {tzero} 0 {tzero+1u} 5m {tzero+tstep} 5m {tzero+tstep+1u} -5m)
Rbp bp inp 1k
Rbn bn inn 1k

* chop clock: 5 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} 0 5n 5n {duty*tch-5n} {tch})
Rclk clks clk 1k

* loads
Cop outp 0 10p
Con outn 0 10p

.control
set wr_singlescale
save v(outp) v(outn) v(vdd) v(xdut.hold) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(xdut.xcore.tail)
* input-referred with the nominal gain, in every sample alike
let gain_nom = 100
* largest drift between a point's two windows: uV at the input, and dB of full-scale gain
let drift_max = 1
let gain_drift_max = 0.005

* signoff runs the nominal point with seed 1 and numbers mismatch samples from 1, so samples 2 and
* up measure the zero-input points only: gain needs no mismatch and costs two points
let signal = full
if $seed > 1
  let signal = 0
end
* the drivers' saturation voltage comes from the kit's PSP instance, which only a schematic ota2 keeps
if signal > 0
  save v(xdut.xcore.fa) v(xdut.xcore.fb)
  save @n.xdut.xota2.xm2p.nsg13_hv_nmos[vds] @n.xdut.xota2.xm2p.nsg13_hv_nmos[vdss]
  save @n.xdut.xota2.xm2n.nsg13_hv_nmos[vds] @n.xdut.xota2.xm2n.nsg13_hv_nmos[vdss]
end

* mid-rail common mode
optran 0 0 0 $&pustep $&puend 0
if signal > 0
  let tstop = tzero + 2 * tstep
else
  let tstop = tzero
end
tran 50n $&tstop
let vod = v(outp) - v(outn)
let vgd = v(xdut.xcore.vgp) - v(xdut.xcore.vgn)
meas tran hold_max max v(xdut.hold) from=0 to=$&tstop
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
meas tran vg_first avg vgd from=0 to=$&tch
let vg_release_mv = 1e3 * vg_first
echo "vg_release_mv = $&vg_release_mv"
let a = tset
let b = tset + twin
let c = tset + 2 * twin
meas tran vo_mid1 avg vod from=$&a to=$&b
meas tran vo_mid avg vod from=$&b to=$&c
let vgd_abs = abs(vgd)
meas tran spike0 max vgd_abs from=$&b to=$&c
let vos_drift_uv = 1e6 * (vo_mid - vo_mid1) / gain_nom
echo "vos_drift_uv = $&vos_drift_uv"
let spike0_mv = 1e3 * spike0
echo "spike0_mv = $&spike0_mv"
if abs(vos_drift_uv) gt drift_max
  echo "error: the zero-input point is still moving ($&vos_drift_uv uV between windows)"
  quit 1
end
meas tran vg_cm avg v(xdut.xcore.vgp) from=$&b to=$&c
set vg_cm = "$&vg_cm"
meas tran vdd_v avg v(vdd) from=$&b to=$&c
set vdd_v = "$&vdd_v"
let vos_uv = 1e6 * vo_mid / gain_nom
echo "vos_uv = $&vos_uv"

if signal > 0
  let out_cm = (v(outp) + v(outn)) / 2
  let margin_p = @n.xdut.xota2.xm2p.nsg13_hv_nmos[vds] - @n.xdut.xota2.xm2p.nsg13_hv_nmos[vdss]
  let margin_n = @n.xdut.xota2.xm2n.nsg13_hv_nmos[vds] - @n.xdut.xota2.xm2n.nsg13_hv_nmos[vdss]
  * a failed measure keeps its old value, so each of these starts from one that no window can give
  let unmeasured = 1e30
  set full_scale = ( cm_pos cm_neg margin_pos_p margin_pos_n margin_neg_p margin_neg_n fa_pos fb_pos fa_neg fb_neg )
  foreach name $full_scale
    let $name = unmeasured
  end

  let a = tzero + tsig
  let b = a + twin
  let c = b + twin
  meas tran vo_pos1 avg vod from=$&a to=$&b
  meas tran vo_pos avg vod from=$&b to=$&c
  meas tran spike max vgd_abs from=$&b to=$&c
  meas tran cm_pos avg out_cm from=$&b to=$&c
  meas tran margin_pos_p avg margin_p from=$&b to=$&c
  meas tran margin_pos_n avg margin_n from=$&b to=$&c
  meas tran fa_pos pp v(xdut.xcore.fa) from=$&b to=$&c
  meas tran fb_pos pp v(xdut.xcore.fb) from=$&b to=$&c
  let a = tzero + tstep + tsig
  let b = a + twin
  let c = b + twin
  meas tran vo_neg1 avg vod from=$&a to=$&b
  meas tran vo_neg avg vod from=$&b to=$&c
  meas tran cm_neg avg out_cm from=$&b to=$&c
  meas tran margin_neg_p avg margin_p from=$&b to=$&c
  meas tran margin_neg_n avg margin_n from=$&b to=$&c
  meas tran fa_neg pp v(xdut.xcore.fa) from=$&b to=$&c
  meas tran fb_neg pp v(xdut.xcore.fb) from=$&b to=$&c
  foreach name $full_scale
    if $name ge unmeasured
      echo "error: the full-scale measure $name failed"
      quit 1
    end
  end
  let gain_drift_db = 20 * log10((vo_pos - vo_neg) / (vo_pos1 - vo_neg1))
  echo "gain_drift_db = $&gain_drift_db"
  if abs(gain_drift_db) gt gain_drift_max
    echo "error: the full-scale gain is still moving ($&gain_drift_db dB between windows)"
    quit 1
  end
  let spike_mv = 1e3 * spike
  echo "spike_mv = $&spike_mv"
  let fs_gain_db = 20 * log10((vo_pos - vo_neg) / 20m)
  echo "fs_gain_db = $&fs_gain_db"
  echo "out_cm_pos_v = $&cm_pos"
  echo "out_cm_neg_v = $&cm_neg"
  let out_cm_err_mv = 1e3 * max(abs(cm_pos - vdd_v / 2), abs(cm_neg - vdd_v / 2))
  echo "out_cm_err_mv = $&out_cm_err_mv"
  * the low driver has the smaller margin at each point
  let out_margin_mv = 1e3 * min(min(margin_pos_p, margin_pos_n), min(margin_neg_p, margin_neg_n))
  echo "out_margin_mv = $&out_margin_mv"
  let fold_pp_fs_mv = 1e3 * max(max(fa_pos, fb_pos), max(fa_neg, fb_neg))
  echo "fold_pp_fs_mv = $&fold_pp_fs_mv"
end

if cmpoints = 0
  quit 0
end

* common mode 0.5 V down and up, each from its own power-up, no signal
alterparam cm={vdd/2-0.5}
reset
optran 0 0 0 $&pustep $&puend 0
tran 50n $&tzero
let vod = v(outp) - v(outn)
let a = tset
let b = tset + twin
let c = tset + 2 * twin
meas tran hold_lo max v(xdut.hold) from=0 to=$&tzero
if hold_lo > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_lo V)"
  quit 1
end
meas tran vo_lo1 avg vod from=$&a to=$&b
meas tran vo_lo avg vod from=$&b to=$&c
set vo_lo = "$&vo_lo"
set vo_lo1 = "$&vo_lo1"
meas tran vg_lo avg v(xdut.xcore.vgp) from=$&b to=$&c
set vg_lo = "$&vg_lo"
meas tran vtail_lo avg v(xdut.xcore.tail) from=$&b to=$&c
set vtail_lo = "$&vtail_lo"
alterparam cm={vdd/2+0.5}
reset
optran 0 0 0 $&pustep $&puend 0
tran 50n $&tzero
let vod = v(outp) - v(outn)
let a = tset
let b = tset + twin
let c = tset + 2 * twin
meas tran hold_hi max v(xdut.hold) from=0 to=$&tzero
if hold_hi > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_hi V)"
  quit 1
end
meas tran vo_hi1 avg vod from=$&a to=$&b
meas tran vo_hi avg vod from=$&b to=$&c
meas tran vg_hi avg v(xdut.xcore.vgp) from=$&b to=$&c
meas tran vtail_hi avg v(xdut.xcore.tail) from=$&b to=$&c

let vos_lo_uv = 1e6 * ($vo_lo) / gain_nom
let vos_hi_uv = 1e6 * vo_hi / gain_nom
let lo_drift_uv = 1e6 * (($vo_lo) - ($vo_lo1)) / gain_nom
let hi_drift_uv = 1e6 * (vo_hi - vo_hi1) / gain_nom
echo "vos_lo_uv = $&vos_lo_uv"
echo "vos_hi_uv = $&vos_hi_uv"
echo "lo_drift_uv = $&lo_drift_uv"
echo "hi_drift_uv = $&hi_drift_uv"
if abs(lo_drift_uv) gt drift_max or abs(hi_drift_uv) gt drift_max
  echo "error: a common-mode point is still moving ($&lo_drift_uv, $&hi_drift_uv uV between windows)"
  quit 1
end
* the two common modes lie 1 V apart
let cmrr_db = 20 * log10(gain_nom / abs(vo_hi - ($vo_lo)))
echo "cmrr_db = $&cmrr_db"
echo "gate_cm_v = $vg_cm"
echo "gate_cm_lo_v = $vg_lo"
let vg_hi_v = vg_hi
echo "gate_cm_hi_v = $&vg_hi_v"
let vsd_tail_lo = ($vdd_v) - ($vtail_lo)
let vsd_tail_hi = ($vdd_v) - vtail_hi
echo "tail_vsd_lo_v = $&vsd_tail_lo"
echo "tail_vsd_hi_v = $&vsd_tail_hi"
.endc
.end
