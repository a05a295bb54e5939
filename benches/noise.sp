* noise - input-referred noise of ccia at 100 kHz with CLK held, an estimate from .noise (row noise)
* ngspice has no periodic noise analysis: the choppers are held in one phase, and the figure
* includes the 1 kOhm bridge resistors.
.include cells/ccia.spice

.include benches/powerup.inc
Xdut inp inn outp outn clk vdd 0 0 0 0 imon vdd vss ccia
vimon imon 0 0

* bridge: 1 kOhm source on each side, the signal on the p side
vcm bcm 0 {vdd/2}
vsig bp bcm dc 0 ac 1
Rbp bp inp 1k
Rbn bcm inn 1k

* clock held low: p2 and d2 phases on
vclk clks 0 0
Rclk clks clk 1k

* loads
Cop outp 0 10p
Con outn 0 10p

.control
optran 0 0 0 $&pustep $&puend 0
* the noise analysis solves its own operating point (the transient power-up), so the power-up
* clamps are checked through the gain: 21-23 dB at 100 kHz at the corners, -121 dB with hold and
* holdi forced high at tt
noise v(outp,outn) vsig lin 1 100k 100k
setplot noise1
let vn_nv = 1e9 * inoise_spectrum
let vout_nv = 1e9 * onoise_spectrum
let gain_db = 20 * log10(onoise_spectrum / inoise_spectrum)
echo "vn_nv = $&vn_nv"
echo "vn_out_nv = $&vout_nv"
echo "gain_100k_db = $&gain_db"
if gain_db < 10
  echo "error: no gain at 100 kHz ($&gain_db dB): the power-up clamps are closed at the operating point"
  quit 1
end
.endc
.end
