* sweep - closed-loop gain and input-referred noise density of ccia from 0.1 Hz to 10 MHz, CLK held
* ngspice has no periodic noise analysis, so the choppers stay in one phase and the density is an
* estimate that includes the 1 kOhm bridge resistors.
.include cells/ccia.spice

.include benches/powerup.inc
Xdut inp inn outp outn clk vdd 0 0 0 0 imon vdd vss ccia
vimon imon 0 0

* bridge
vcm bcm 0 {vdd/2}
vsig bp bcm dc 0 ac 1
Rbp bp inp 1k
Rbn bcm inn 1k

* clock held low
vclk clks 0 0
Rclk clks clk 1k

* loads
Cop outp 0 10p
Con outn 0 10p

.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 $&pustep $&puend 0
noise v(outp,outn) vsig dec 10 0.1 10meg
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let vn = inoise_spectrum
wrdata sweep_noise.txt vn gain
let points = length(frequency)
echo "sweep_points = $&points"
.endc
.end
