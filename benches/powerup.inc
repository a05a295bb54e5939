* supply and power-up of every chopping bench
* An ideal follower of a 100 us RC rise, clamped at the corner's supply once the rise passes 95 %
* (about 300 us), so the transient operating point (optran 0 0 0 pustep puend 0) powers the chip up
* from zero with the clock held until the hold timer has run out (330-360 us at ss_cold, before
* 370 us on each of 12 mismatch dies there). Newton alone does not converge on the bias element's
* weak inversion, and ngspice forgets optran on reset, so each reset repeats it. A 10 us rise lets
* the timer run out by 238 us at every crossing, but stopped the noise bench's power-up at tt in the
* PTAT core (timestep too small at pgp), so the slower rise stays.
.param pustep=100n puend=400u tsup=100u
.csparam pustep={pustep} puend={puend}
vsup sup 0 {vdd}
Rsup sup ramp {tsup / 10n} noisy=0
Csup ramp 0 10n
Esup vdd 0 vol='min(1.05 * v(ramp), {vdd})'
vss vss 0 0
