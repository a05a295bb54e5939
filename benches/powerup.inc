* supply and power-up of every chopping bench
* An ideal follower of a 10 us RC rise, clamped at the corner's supply once the rise passes 95 %
* (about 30 us), so the transient operating point (optran 0 0 0 pustep puend 0) powers the chip up
* from zero with the clock held until the hold timer has run out (207-210 us at ss_cold on each of
* 12 mismatch dies, and by 238 us at the crossings). Newton alone does not converge on the bias
* element's weak inversion, and ngspice forgets optran on reset, so each reset repeats it.
.param pustep=100n puend=280u tsup=10u
.csparam pustep={pustep} puend={puend}
vsup sup 0 {vdd}
Rsup sup ramp {tsup / 10n} noisy=0
Csup ramp 0 10n
Esup vdd 0 vol='min(1.05 * v(ramp), {vdd})'
vss vss 0 0
