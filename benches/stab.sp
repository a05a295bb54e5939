* stab - loop gain of the main loop, CMFB1, CMFB2 and the reference's regulation, choppers held (rows pm_*),
* and the main loop's crossover against its 27 C value (row bw_drift, ref27=1)
* Built from the leaves: a voltage injection sits in each loop-break pair (T = -v(return) / v(injected side)).
* main, cmfb and ref = 0 leave out loops that a row does not read (bw_drift reads the main loop, pm_ref_code* the reference's)
.include cells/ccia.spice
.param code4=1 code3=0 code2=0 code1=0 code0=0 ref27=0 main=1 cmfb=1 ref=1
.csparam ref27={ref27}
.csparam main={main}
.csparam cmfb={cmfb}
.csparam ref={ref}

.include benches/powerup.inc
vt4 trim4 0 {code4*vdd}
vt3 trim3 0 {code3*vdd}
vt2 trim2 0 {code2*vdd}
vt1 trim1 0 {code1*vdd}
vt0 trim0 0 {code0*vdd}
Xiref trim4 trim3 trim2 trim1 trim0 imon isnk1 isnk2 isrc1 isrc2 isrc3 hold holdi rego regi vdd vss iref
Xclk clk p1 p1b p2 p2b d1 d1b d2 d2b vdd vss clkgen
Xcore inp inn xp xn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold holdi p1 p1b p2 p2b d1 d1b d2 d2b
+ vdd c1o c1i vdd vss core
Xota2 o1p o1n yp yn vref1 isrc3 c2o c2i vdd vss ota2
vimon imon 0 0
Rtemp tsense 0 1k

* injections
vref rego regi dc 0 ac 0
vc1 c1o c1i dc 0 ac 0
vc2 c2o c2i dc 0 ac 0
vmp yp xp dc 0 ac 0
vmn yn xn dc 0 ac 0

* bridge at mid-rail, 1 kOhm each side
vcm bcm 0 {vdd/2}
Rbp bcm inp 1k
Rbn bcm inn 1k

* clock held low
vclk clks 0 0
Rclk clks clk 1k

* loads on the outputs, beyond the break
Cop xp 0 10p
Con xn 0 10p

.control
optran 0 0 0 $&pustep $&puend 0
* ngspice solves the operating point afresh before each ac (the ac solution overwrites the last
* one), so each loop below powers up once; keepopinfo keeps each of those points as op1, op2, ...
option keepopinfo
set wr_singlescale
set wr_vecnames
let nop = 0
set ops = ( )
set need27 = "$&ref27"

* main loop, differential injection
if main > 0
  alter @vmp[acmag] = 0.5
  alter @vmn[acmag] = 0.5
  alter @vmn[acphase] = 180
  ac dec 25 0.01 100meg
  let nop = nop + 1
  set ops = ( $ops op$&nop )
  let tl = -(v(yp) - v(yn)) / (v(xp) - v(xn))
  let loop_re = real(tl)
  let loop_im = imag(tl)
  wrdata stab_loop.txt loop_re loop_im
  let hold_op = op1.v(hold)
  let vg_off_mv = 1e3 * (op1.v(xcore.vgp) - op1.v(xcore.vcmi))
  echo "op_hold_v = $&hold_op"
  echo "op_vgp_minus_vcmi_mv = $&vg_off_mv"
  * at 27 C this power-up is the reference: a second one at the same operating point adds nothing
  let t_run = @rtemp[temp]
  if ref27 gt 0 and abs(t_run - 27) lt 0.01
    let loop27_re = loop_re
    let loop27_im = loop_im
    wrdata stab_loop27.txt loop27_re loop27_im
    set need27 = 0
  end
  alter @vmp[acmag] = 0
  alter @vmn[acmag] = 0
end

* cmfb1 and cmfb2
if cmfb > 0
  alter @vc1[acmag] = 1
  ac dec 25 0.01 100meg
  let nop = nop + 1
  set ops = ( $ops op$&nop )
  let tl = -v(c1o) / v(c1i)
  let cmfb1_re = real(tl)
  let cmfb1_im = imag(tl)
  wrdata stab_cmfb1.txt cmfb1_re cmfb1_im
  alter @vc1[acmag] = 0

  alter @vc2[acmag] = 1
  ac dec 25 0.01 100meg
  let nop = nop + 1
  set ops = ( $ops op$&nop )
  let tl = -v(c2o) / v(c2i)
  let cmfb2_re = real(tl)
  let cmfb2_im = imag(tl)
  wrdata stab_cmfb2.txt cmfb2_re cmfb2_im
  alter @vc2[acmag] = 0
end

* reference regulation
if ref > 0
  alter @vref[acmag] = 1
  ac dec 25 0.01 100meg
  let nop = nop + 1
  set ops = ( $ops op$&nop )
  let tl = -v(rego) / v(regi)
  let ref_re = real(tl)
  let ref_im = imag(tl)
  wrdata stab_ref.txt ref_re ref_im
  alter @vref[acmag] = 0
end

if nop = 0
  echo "error: no loop chosen (main, cmfb and ref all 0)"
  quit 1
end
foreach p $ops
  let h = {$p}.v(hold)
  if h > 0.5
    echo "error: the power-up switch is closed at the operating point of $p (hold $&h V)"
    quit 1
  end
end

if $need27 = 0
  quit 0
end

* main loop again at 27 C, for the bandwidth's drift over temperature
* the deck's .temp comes back on reset, so the option follows it
reset
optran 0 0 0 $&pustep $&puend 0
option temp=27
alter @vref[acmag] = 0
alter @vc1[acmag] = 0
alter @vc2[acmag] = 0
alter @vmp[acmag] = 0.5
alter @vmn[acmag] = 0.5
alter @vmn[acphase] = 180
option keepopinfo
ac dec 25 0.01 100meg
let nop = nop + 1
set p27 = "op$&nop"
let h = {$p27}.v(hold)
if h > 0.5
  echo "error: the power-up switch is closed at the 27 C operating point (hold $&h V)"
  quit 1
end
let tl = -(v(yp) - v(yn)) / (v(xp) - v(xn))
let loop27_re = real(tl)
let loop27_im = imag(tl)
wrdata stab_loop27.txt loop27_re loop27_im
.endc
.end
