* ic - gm*UT/ID of ota1's input pair at the corner and at 27 C: constant exactly when its inversion coefficient is (row ic_drift)
* CLK held and CMFB1 closed; a 0 V source between o1p and o1n takes the differential short-circuit current.
.include cells/ccia.spice

.include benches/powerup.inc
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
Xiref trim4 trim3 trim2 trim1 trim0 imon isnk1 isnk2 isrc1 isrc2 isrc3 hold holdi reg reg vdd vss iref
Xclk clk p1 p1b p2 p2b d1 d1b d2 d2b vdd vss clkgen
Xcore inp inn outp outn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold holdi p1 p1b p2 p2b d1 d1b d2 d2b
+ vdd_tail cmfb1 cmfb1 vdd vss core
Xota2 o1p o1n outp outn vref1 isrc3 cmfb2 cmfb2 vdd vss ota2
vimon imon 0 0
Rtemp tsense 0 1k

* tail current from its own pin
vtail vdd vdd_tail 0
* differential short-circuit current of ota1
vshort o1p o1n 0

* bridge: 1 kOhm each side, 1 kHz is far above the bias network's corner
vcm bcm 0 {vdd/2}
vsig bp bcm dc 0 ac 1
Rbp bp inp 1k
Rbn bcm inn 1k

* clock held low
vclk clks 0 0
Rclk clks clk 1k

Cop outp 0 10p
Con outn 0 10p

.control
optran 0 0 0 $&pustep $&puend 0
* the ac solves its own operating point (the transient power-up), kept by keepopinfo as op1
option keepopinfo
ac lin 1 1k 1k
let hold_op = op1.v(hold)
let vg_off_mv = 1e3 * (op1.v(xcore.vgp) - op1.v(xcore.vcmi))
echo "op_hold_v = $&hold_op"
echo "op_vgp_minus_vcmi_mv = $&vg_off_mv"
if hold_op > 0.5
  echo "error: the power-up switch is closed at the operating point (hold $&hold_op V)"
  quit 1
end

* at the corner's temperature
let t_hot = @rtemp[temp]
set t_hot = "$&t_hot"
let id_t = op1.i(vtail) / 2
set id_t = "$&id_t"
let o1cm_t = op1.v(o1p)
let cmfb1_t = op1.v(cmfb1)
echo "o1_cm_v = $&o1cm_t"
echo "cmfb1_v = $&cmfb1_t"
let gm_t = 2 * mag(i(vshort) / v(xcore.vgp, xcore.vgn))
let ic_t = gm_t * 8.617333e-5 * (($t_hot) + 273.15) / ($id_t)
set ic_t = "$&ic_t"
let id_ua = 1e6 * ($id_t)
let gm_us = 1e6 * gm_t
echo "gm_ut_id = $&ic_t"
echo "pair_id_ua = $&id_ua"
echo "pair_gm_us = $&gm_us"

* again at 27 C, unless the first point was already there
if abs(($t_hot) - 27) lt 0.01
  let ic_r = $ic_t
else
  * the deck's .temp comes back on reset, so the option follows it
  reset
  optran 0 0 0 $&pustep $&puend 0
  option temp=27
  option keepopinfo
  ac lin 1 1k 1k
  let hold_27 = op2.v(hold)
  if hold_27 > 0.5
    echo "error: the power-up switch is closed at the 27 C operating point (hold $&hold_27 V)"
    quit 1
  end
  let id_r = op2.i(vtail) / 2
  set id_r = "$&id_r"
  let gm_r = 2 * mag(i(vshort) / v(xcore.vgp, xcore.vgn))
  let ic_r = gm_r * 8.617333e-5 * 300.15 / ($id_r)
end

let ic_drift_pct = 100 * abs(($ic_t) / ic_r - 1)
echo "ic_drift_pct = $&ic_drift_pct"
echo "gm_ut_id_27 = $&ic_r"
.endc
.end
