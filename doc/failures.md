# Design failures

Each failure met while bringing up the first transistor-level cut, with its cause and its fix.

## Virtual nodes 0.4 V off their bias in the operating point
Cause: the first bias network was a pair of back-to-back PMOS pseudo-resistors, teraohms near zero
bias. In the DC operating point the virtual nodes then sat wherever femtoampere residues put them
(each cap_cmim unit contributes one through its 55 mOhm series resistor, 200 units a node), 0.37 V
above vcmi in the first run. Convergence aids that add a shunt (rshunt = 1e12) pulled them to 0.23 V,
where the input pair's tail left saturation and the AC benches read a loop gain 60 dB short.
Fix: the bias element is now a PMOS in weak inversion near zero Vds whose gate comes from a
replica carrying 52 nA (coupling, ota1): about 250 MOhm, so every residue or leakage moves the
virtual nodes by well under 1 mV, while the noise stays far below its share at 100 kHz.

## Operating point of the whole amplifier falls back to a transient one
Cause: Newton, gmin stepping and source stepping all fail on the whole amplifier, and ngspice
quietly starts a 10 us transient operating point in which the hold timer has not run, so every AC
bench saw the virtual nodes shorted to vcmi by the power-up switch. Reduced decks (run by hand at tt,
27 C) place the cause at the bias element: ota1, the coupling network and ota2 with ideal bias
currents fail the same way, converge at once with a linear 250 MOhm resistor in place of each
weak-inversion PMOS, and still fail with that resistor beside the PMOS. The element carries at most
about 90 pA (a few UT over 250 MOhm), far below what gmin stepping asks of it, so the virtual nodes
jump between iterations. The reference on its own needs 500 iterations at ss_cold.
Fix: every bench that needs an operating point runs ngspice's transient operating point on purpose
(optran: 1 ms from zero with the sources at their t = 0 values, the clock held), which is the
chip's own power-up with the hold timer run out, and fails if hold is still high. The trim bench
keeps a true DC point of the reference alone (itl1 = 500) and fails if ngspice falls back.

## A supply shunt moved the virtual nodes 0.3 V
Cause: the option rshunt = 1e12 puts 1 TOhm on every node, the internal node of each of the 101
cap_cmim units on a virtual node included: about 80 pA in all, which the weak-inversion bias element
(at most about 90 pA) cannot carry, so vgp sat 0.3 V under vcmi with the element saturated and
nearly open (3.6e-13 S), and the AC benches read a bias network of teraohms.
Fix: no rshunt. With the transient operating point the virtual nodes sit 0.1-0.5 mV under vcmi
(printed by the stab and ic benches as op_vgp_minus_vcmi_mv).

## Transient operating point stopped at -55 C with a step on the supply
Cause: a supply that steps from 0 to 3.0 V at t = 0 stops the transient at 10 ns with 'timestep
too small' at the PTAT core's gate node at ss_cold and ff_hot; optran's own ramp option did not
help, and a PWL supply is held at its t = 0 value (0 V) during optran.
Fix: the benches feed VDD from an ideal voltage follower of a 10 us RC rise (10 kOhm noiseless,
1 nF), a rise that any supply has, with no drop. A first try with 1 Ohm and 10 uF on VDD itself
stopped the 3.4 ms gain run at 310 us with 'timestep too small' on VDD: the truncation error of
33 uC of charge is lost in rounding at sub-nanosecond steps.

## The 27 C half of the temperature benches ran at the corner's temperature
Cause: `option temp=27` followed by `reset` is undone by the deck's .temp line, so bw_drift and
ic_drift compared the corner with itself (0.16 % at -55 C).
Fix: reset first, then the option. bw_drift now reads -6.3 % at -55 C and +2.4 % at 125 C (tt).

## Whole-amplifier transient five times slower than the analog blocks alone
Cause: clkgen's delay lines (24 inverter, rppd and MIM stages) and its 0.15 ns output edges forced
picosecond steps at every chop edge: 54 s CPU for 150 us against 20 s with ideal phases.
Fix: clkgen rebuilt with fewer, MOS-only delay stages and edges of about 1 ns (see clkgen).

## Larger time steps stopped the long transients at a chop edge
Cause: a 100 ns step limit (in place of 20 ns) cut the dc bench's CPU time by a third with the
same figures, but the gain and start-up runs then stopped at a chop edge after a long run of full
steps ('timestep too small' at the PTAT core's gate node, at 270 us and 310 us at tt); 50 ns saved
nothing on the start-up run.
Fix: every chopping transient keeps the 20 ns limit.

## The transient operating point stopped now and then, and reset dropped it
Cause: with 1 us steps the transient operating point stopped at the PTAT core's gate node ('timestep
too small') in about one run in six of the first whole run (mostly ss_cold and mismatch dies, also
tt at -55 C and ff_hot at 125 C); and `reset`, which the dc, duty, ic and stab benches use between
points, silently restores ngspice's default 10 us transient operating point, after which the hold
timer had not run.
Fix: optran with 100 ns steps over 600 us, after a 100 us supply rise clamped at the corner's supply;
optran is given again after every reset, and each bench fails a run whose hold is high. Eight runs of
the first whole run (41 operating points, most of them among those that had failed) were re-run by
hand with 100 ns steps over 600 us after a 100 us rise, without the clamp: none failed.
The dc bench now takes its +-10 mV points as steps in the mid-rail run, so it needs three operating
points in place of five.

## The start-up fault was not counted as caught
Cause: with the start-up injectors wired off (fault 1) the reference stays dead and IMON reads 0 uA,
but post_startup also found that the output never settles and exited non-zero, which voids the run:
signoff saw an error under startup_iref, not a failed figure, and the clean-clone CI run failed its
faults check.
Fix: "never settles" is a measured result, so post_startup now prints IMON, leaves settle_us out
(its row then fails as not measured) and exits 0; a missing or garbled record still exits non-zero.

## The layout picture overran its size with the kit's stipples
Cause: a dense layout of random metal rectangles, 200 um a side, rendered 800 px wide in the kit's
layer colours and stipple patterns, gave a 380 kB PNG, because the stipples leave PNG's compression
little to find.
Fix: layout/render.py tries the stipples first, then outlines, then 600 px, and keeps the first
picture under 300 kB. The committed picture is replaced only when one fits.

## The core's layout script found no room for a gate stub
Cause: in the first floorplan the gate bar of a one-finger device was only as long as its poly, so on
the feedback chopper's 2u/0.4u PMOS the gate stub and the drain stub could not both keep the Metal2
spacing, and layout/core.py stopped with "no room for a stub of p2b".
Fix: every gate bar runs 0.7 um past the outer fingers on Metal1, and devices in a row sit 1.8 um
apart, so a gate stub can always start beside the drain strip.

## NW.e1 on every ntap row of the core
Cause: the ntap rows sat 0.5 um inside their NWell, and inside ThickGateOx the kit asks 0.62 um of
NWell round an ntap (23 markers).
Fix: each well now reaches 0.8 um beyond its ntap row on every side.

## Via3 without an endcap at the ends of the array's Metal3 lines
Cause: the Metal3 lines that carry the feedback units and the inner dummy units out of the capacitor
array ended at the centre of their end vias, which V3.c1 refuses (8 markers).
Fix: both ends of each line carry a 0.4 um Metal3 pad round the via.

## Two stubs of one net made a wrong Via2 and a Metal2 notch
Cause: the stub placement let stubs of the same net sit at any distance, so two vias 0.05 um apart
merged into one cut that is not 0.19 um square (V2.a), and two stubs 0.45 um apart left a 0.15 um
notch (M2.b).
Fix: stubs of one net in a channel either share the same position and via or keep 0.55 um apart.

## The extracted virtual nodes coupled unequally to hold and the fold nodes
Cause: in the first extraction vgp had 16 fF to hold and vgn almost none, the fold nodes coupled
8.5 fF to vgp and 4.8 fF to vgn, and the first stage's output o1p 3.3 fF to vgp. The pair's gates
and drains left the pair rows into one channel, vgp's track lay beside hold's, and Metal4 trunks of
other nets ran beside the virtual nodes' trunks.
Fix: the pair's drains leave on the other side of each row from its gates (the lower pair row is
mirrored), every virtual-node track lies between vss shields with a gap to the other tracks, and
no other trunk but vss runs within 3 um of a virtual node's trunk. The extraction then gives
fa 3.7 fF to vgp and 3.4 fF to vgn, fb 3.5 and 3.6 fF, hold 0.8 and 1.7 fF, o1p 1.9 fF to vgp.

## The cold offset was the tail of a saturated power-up
Cause: every chopping bench powers up with CLK held, and the first cut left the output saturated at
release (-1.67 V on one die at -55 C). Its recovery through Cfb left 11-16 mV between vgp and vgn
that the bias network drains over milliseconds, so the 100-150 us window at -55 C read -64.6 to
+46.6 uV over 12 dies (3 sigma 83.4 uV), and 0.1 % of duty turned the leftover ripple into 30-50 uV
on the duty rows. This is the first attempt on rows offset, offset_duty_lo and offset_duty_hi.
Fix: with hold high, core now shorts o1p to o1n and outp to outn, so release leaves no charge on
Cfb and the output starts within 101 times ota1's offset (56-69 mV on dies 3 and 11 at ss_cold,
schematic). Each dc and duty point settles for 140 us, then two windows of two chop periods; the
figure is the later window, and the run fails if the two differ by more than 1 uV at the input.
Dies 1 and 2 at ss_cold then read -1.5 and +3.2 uV (`signoff sim signoff/ccia.toml dc --corner
ss_cold --samples 2`, schematic, 2026-12-25).

## The drawn core read -12.7 uV of offset with no mismatch
Cause: in the first extraction the demodulator's clock d1 coupled 0.08 fF to vgn and nothing to vgp,
at the end of a clock track beside vgn's Metal4 trunk. Each demodulator edge then put its charge on
one virtual node only. Scratch runs of the dc bench's zero-input point at tt on copies of the
extracted netlist located it: making the clock couplings of ip/in, of the fold nodes or of fp/fn
equal moved the offset by less than 0.3 uV, making those of vgp and vgn equal moved it to +0.03 uV.
This is the second attempt on row offset.
Fix: the virtual nodes' trunks are placed last, in a column that no clock or hold track reaches
within 3 um, and the two virtual-node tracks of a channel span the same length. The extraction then
shows no clock coupling to vgp or vgn above 0.001 fF, and hold couples 0.83 and 0.92 fF.

## The drift check stopped a settled run
Cause: in ngspice's control language `let moving = a > b` writes the value of `let moving = a` to a
file named b, so the dc bench's first drift check stopped a settled run.
Fix: the comparisons sit in the `if` line itself, with `gt`.

## Two power-ups and one trim point stopped at the PTAT core
Cause: in the clean-clone CI run of 49dec5d, three of some 150 mismatch runs ended with "timestep
too small" at the PTAT core's gate (pgp in iref): the transient operating point of the dc bench's
+0.5 V common-mode point at ss_cold sample 7, that of the mid-rail point at ss, -55 C and 3.6 V
sample 9, and the trim bench's DC operating point at code 24 at ss_cold sample 6, after Newton, gmin
stepping, source stepping and the transient fallback had all failed. Both dc power-ups finish with
50, 70, 150 or 200 ns steps in place of 100 ns (scratch runs of the two decks, 2026-12-25), and a
20 us supply ramp started the trim point's reference to 12.1 uA, so nothing shows that these dies
fail to start; with about one power-up in 80 stopping, any single step size may stop another die.
Fix: the trim bench now reads IMON after a supply ramp, over two windows that must agree within
0.1 %, in place of a DC operating point. The dc bench keeps its 100 ns power-up steps, because no
other step was tried on every die; the two voided runs stand in signoff/pending under offset, cmrr
and offset_ss_36.

## The release kept the bridge signal on the virtual nodes
Cause: with the clock running and 10 mV on the bridge, the power-up switch released the virtual
nodes while Cin held the chopped input of that instant, 8.0 mV after the start-up bench's 1 us ramp
at tt, draining with about 3.6 ms. A first short across Cin's bottom plates (ip to in) inside core
was drawn once; its route put 2.1 fF of p2 beside ip alone, and the offset at tt moved from -0.4 to
-6.8 uV, so it was taken out.
Fix: the bridge inputs are shorted at the top level (inp to inn, two halves with drain and source
swapped), and the short opens with core's output clamps on holdi, which iref lets fall about 1 us
after hold has let the virtual nodes float. With 2 x 50u/0.45u the short left 1.08 mV on the virtual
nodes in the first chop period after release at ss_cold (start-up bench, a whole sign-off run made
before this fix, extracted core), against 0.66 mV at tt; its width was doubled, and the row
release_signal holds the figure to 1 mV. With 2 x 100u/0.45u the run of 497ee8f reads 0.63 mV at
ff_hot, and the fast ramps of its tt and ss_cold runs read 0.76 and 0.70 mV.

## Output clamps moved out of core put a demodulator clock beside vgp
Cause: with the two output clamps moved from core to the top level, the redrawn core's virtual-node
trunks found another column, and the extraction coupled 0.017 fF of d2b to vgp alone. The offset of
the nominal die at tt moved from -0.37 to +2.51 uV (`signoff sim` of the dc bench at tt, zero
input, extracted core, on the uncommitted tree of 2026-12-25).
Fix: the clamps stay in core, on a new port holdi, in their old places, and holdi is kept as far from
the virtual nodes' trunks as hold. The nominal die reads -0.37 uV at tt again (the same command on the
redrawn core), and no clock couples to vgp or vgn in the extraction.

## Two layouts drawn at once broke each other
Cause: signoff builds the two layout faults in parallel, and the kit's PCell library writes a file of
fixed name (bondpad_code_pre.py) in the temporary folder while it loads and removes it afterwards, so
one klayout found the file gone and the fault cfb_two_units counted as a failed build.
Fix: `make layout` gives every klayout its own temporary folder (TMPDIR).

## Power-ups stopped by a square root of a negative number in the kit's MOS model
Cause: about one simulation in 100 stops with "timestep too small" at pgp, and these stops are
numerical. With ngspice's debug output the first node that fails to converge is already NaN, and
every node is NaN from then on, so no smaller step, gmin stepping or source stepping recovers; pgp is
only the first node of iref in ngspice's order. The stops sit on a knife edge: the deck of ss_cold
sample 7 stops, and seven copies whose supply RC differs by 0.1 to 0.9 % complete; the reference's
DC point at sf, 27 C and code 24 stops at 3.0000 V and converges at 3.0001 V. Run under gdb with
floating-point exceptions enabled, that DC point shows where the NaN starts: inside the kit's PSP
103 model (psp103.osdi) a square root is taken of -2.7e-9, a quantity that rounding has pushed
below zero. The same model also takes logarithms of negative numbers, which converging runs
discard. The kit's model is not changed here, and ngspice keeps a NaN once it is in the solution.
Any change to a netlist or a bench moves the stops to other runs.

Attempts:

1. Power-up steps of 50, 70, 150 and 200 ns in place of 100 ns. Each of the two dies stopped in the
   CI run of d7721fe then completes, but no step was free of stops on every die.
2. Other solver settings on 120 perturbed DC points of the reference at sf and 27 C: 2 stopped with
   the project's settings, 1 with KLU and 10 with rshunt = 1e13 (rshunt = 1e12 moves the virtual
   nodes, see above). None was taken. The trim bench had already replaced its DC point by a supply
   ramp.
3. A gentler release: the amplifier's loop and inputs are now released by holdi, which ramps down
   over about 1 us after hold. A variant whose hold itself fell slowly completed 16 of 16 perturbed
   decks of the two stopped dies, against 14 of 16 before.
4. The start-up bench's stops all came 0.1 to 0.4 us after a chop edge while the 1 ms supply ramp
   stood near 1.0 V (tt, ss_cold and sf_cold at 290, 340 and 360 us, and tt at 400 us on an
   earlier netlist), so the clock was gated by hold in clkgen (the input inverter made a NOR with
   hold). The dc bench's power-up then stopped at tt at -55 C, 27 C and 125 C alike, and the gate
   was taken out again.

Result: in the whole sign-off run of 497ee8f, seven runs stopped: the stab bench at tt and the two
tt points of bw_drift, in the same 27 C power-up at tt that each of them runs, the start-up bench's
slow ramp at tt and at ss_cold (at 290 and 340 us), the trim bench's code 24 on tt sample 3, and
the dc bench's power-up of ss_cold sample 9 at 3.6 V. Their rows stand in signoff/pending with the figures of the other runs.
The crossing run of the same tree stopped the start-up bench's slow ramp at sf_cold again.

## The input short did not conduct at the top of the common-mode range
Cause: the power-up short across INP and INN was NMOS only with its gates on holdi, so at an input
common mode of VDD - 0.3 V it had about 0.3 V of gate drive. With 10 mV on the bridge there, Cin
kept the signal at release, and the start-up bench's fast ramp left 8.23, 8.34 and 8.25 mV between
vgp and vgn at tt, ss_cold and ff_hot, draining with about 4 ms.
Fix: the short is a transmission gate. PMOS halves of the NMOS halves' size sit beside them, gated by
holdi inverted at the top level. While the short is closed the bridge's 10 mV reads 0.03-0.06 mV
across INP and INN at an input common mode of 0.3 V and 0.14-0.23 mV at VDD - 0.3 V. The new row
release_signal_cm holds both ends at every corner. In the first chop period after release it reads
0.58-0.94 mV, and 0.21-0.51 mV in the second (`signoff sim crossings/ccia.toml release --corner
tt,ss_cold,ff_hot,ss_hot_wcs`, extracted core, 2026-12-26). Halving from one period to the next is
the loop settling the 10 mV step that appears at release, because the chopped error at the virtual
nodes decays within each period at the loop's bandwidth. Charge left on Cin would stay for
milliseconds instead.

## Runs that ngspice stopped, trapped
Cause: the stops of the section above are the kit model's, not the circuit's. On f61c977 the same
seven runs stopped on every rerun. The stab deck of tt completed with other power-up steps or with
reltol = 1e-4 and read the same margins within 0.002 deg.
Fix: fewer power-ups. The stab bench takes its 27 C reference only where bw_drift asks for it
(ref27 = 1), and from its first power-up at a 27 C corner, and the ic bench does the same. Since
4a6e7d8 no bench runs an operating point of its own before an ac or noise analysis, which solves
its own (a stab run still powers up once for each of its four loops, doc/ci-time.md). Every power-up now ends at 400 us, and the start-up bench steps at most 50 ns.
In the final CI run (the clean-clone run of e2d9ad9 named in the README), as in the whole
`signoff run signoff/ccia.toml` of 9aef24a before it, the stab runs at tt, the slow ramps at tt and
ss_cold and die 9 of offset_ss_36 completed. One run stopped in both:

| run | stop | VDD | state at the last accepted point | first device (nantrap) | explained by the circuit |
|---|---|---|---|---|---|
| trim, tt sample 3, code 24 | 197.17 us | 3.3 V | reference settled (pg 2.17 V, ng 0.96 V), hold timer tripping (tc 2.45 V, h1 falling), hold high, no node beyond a rail, every node finite | iref's XPD, the PMOS mirror diode carrying 2.5 uA: a square root of a negative number in psp103.osdi | no |

The trim die stops at the same 197.17 us with 50 ns steps on every rerun, and completes with 45 ns
steps at +0.401 % (code 14, 10.040 uA), from `signoff sim signoff/ccia.toml trim --corner tt
--samples 3 --at tstep=45n` (2026-12-26, schematic of iref). Its row stays in signoff/pending with
a 'tool:' reason. The crossings stopped five more runs, all outside CI (doc/crossings.md):

| run | stop | VDD | state at the last accepted point | first device (nantrap) | explained by the circuit |
|---|---|---|---|---|---|
| startup, ss_cold_36, slow ramp | 305.16 us | 1.10 V | hold high, reference starting (pgp 1.03 V), clock running, lowest node a clkgen node at -0.15 V, every node finite | clkgen's XGD2 XMNZ (NMOS of the d-phase gate's output inverter) | no |
| startup, fs_cold, slow ramp | 345.17 us | 1.04 V | hold high, reference starting (pgp 0.98 V), lowest node a clkgen node at -0.22 V within the last 2 us, every node finite | clkgen's XGD2 XMPB (PMOS of the d-phase NAND) | no |
| startup, ss_cold_bcs, slow ramp | 500.05 us | 1.50 V | hold high, reference starting (pgp 1.10 V), lowest node a clkgen node at -0.27 V within the last 2 us, every node finite | iref's XDR, the start-up diode | no |
| stab, fs at 3.0 V, 27 C power-up of bw_drift (fs_cold and fs_hot) | in the transient operating point | ramping | not recorded by ngspice | core's extracted X225, a demodulator PMOS (lb to qa, gate d2b) | not known |
| stab, ff at 3.0 V with wcs, 27 C power-up of bw_drift (ff_hot_wcs) | in the transient operating point | ramping | not recorded by ngspice | core's extracted X135, an input-chopper NMOS finger (inn to ip, gate p2, held off) | not known |

The state of the start-up runs was read from a copy of each deck that runs the slow ramp alone and
writes every node, which stops at the same time. ngspice keeps nothing of a transient operating
point, so the state of the two stab stops was not read. Each stopped run was rerun with another
step (45 ns in place of 50 ns for the start-up runs, 90 ns in place of 100 ns for the power-ups of
stab), and doc/crossings.md gives those figures. fs_cold stopped again with 45 ns steps, at
485.05 us, and completed with 40 ns.

## The release figure took in the opening of the input short
Cause: the release benches took the first whole chop period after hold fell, but holdi, which opens
the input short and the output clamps, reaches 10 % of VDD 2.4 to 7.8 us after hold. When that
period began before holdi had fallen, it held the first half period of the chopped 10 mV step
alone, so its mean was a fraction of the step and not charge on Cin: 3.24 mV at ss_cold_36 with the
bridge at 0.3 V, where the next period read 0.75 mV (`make crossings` on 0abb8b8).
Fix: release ends when holdi has fallen to 10 % of VDD, in the release bench and in post_startup,
with a known-answer test of a window that straddles the short's opening. The same run then reads
0.75 mV. Three crossings still miss the 1 mV bound, because the first whole period can begin within a
microsecond of the opening, while the loop is still settling the step: release_signal_cm at fs_hot
with the bridge at VDD - 0.3 V reads 1.21 mV (0.71 mV in the next period), and release_signal reads
1.14 mV at fs_hot and 1.01 mV at ss_cold_bcs (doc/crossings.md). These misses are listed in
signoff/pending.

## The clock generator's delay taps swung beyond both rails
Cause: each stage of clkgen's two delay lines was a 5.5-9 um long inverter loaded only by the next
stage's gate. A long channel that turns off under a fast gate edge puts half its charge on the drain,
and a light load cannot absorb it, so at every chop edge the taps dipped 0.41-0.60 V below VSS and
rose 0.24-0.76 V above VDD at tt, ss_cold and ff_hot (clkgen alone with its phase loads, a study
deck under build/, 2026-12-26). The same taps read -0.56 V at ss, -55 C and 3.6 V in the whole
amplifier, so the clkgen node that the crossings' stopped start-up runs found 0.15-0.27 V below VSS
at low supply was a real undershoot of the circuit, not the simulator's.
Fix: each stage drives a 12 um x 12 um cap_cmim of its own, with channels of 1.9-2.8 um for the same
delay. The taps now stay within 0.11 V of the rails at the three corners, the chopper dead time reads
23.0-23.5 ns and the demodulator overlap 7.2-7.5 ns (21.1-28.3 ns and 8.0-10.6 ns before), and the
demodulator's switching still sits in the middle of the dead time. The NAND's stack node still dips
0.2 V below VSS when CLK falls while the stack's lower device is off, short of a junction's
conduction.

## The output common mode fell with the signal
Cause: CMFB2 sensed each output with a gate-sensing pair that steers fully at about +-0.35 V, while
each output swings +-0.5 V at full scale. At ss_cold the output common mode read 1.160 V at +-1 V
differential against VDD/2 = 1.5 V (`signoff sim signoff/ccia.toml dc --corner ss_cold`, nominal
die, 2026-12-26), and the low output came within 0.22 V of its driver's saturation.
Fix: CMFB2 senses the average of the outputs through two strings of 24 rhigh segments (about
21 MOhm a side at tt) with 1 pF feed-forward capacitors, into one 20u/2u pair against vmid. A first
sizing with a 4u/4u pair left 42-68 mV of common-mode error, because CMFB1 holds o1 about 60 mV
above vref1 and the drivers then carry about 1 uA more than the load replica; the wider pair holds
the error to 17-28 mV. Without the feed-forward capacitors pm_cmfb2 fell to about 33 deg at ff_hot.

## Opening the input short slowly delayed the start-up at the ends of the common-mode range
Cause: the input short's gates were ramped by 1/32 of the bias unit into 70 um capacitors, so that
the bridge signal reached Cin gradually. A linear gate ramp turns the short off where the gate
passes the input common mode plus a threshold, which is 30 % of the ramp at mid-rail but 70 % at
0.3 V and at VDD - 0.3 V, and the ramp itself took 200 us at ff_hot and 630 us at ss_cold. At
ss_cold with the bridge at 0.3 V or VDD - 0.3 V the signal reached the pins 540-590 us after the
1 us supply ramp, beyond the start-up time of 500 us, and the mid-rail start-up time grew from 294 us
to 424 us. The release rows then read a chop period before the signal arrived.
Fix: the short is driven by holdi again, so the bridge signal reaches Cin as a step when the clamps
open. The first chop period after release still holds the loop's settling of that step
(signoff/pending).

## The bridge signal left across the input short stayed on the virtual nodes
Cause: the short's resistance leaves a fraction of the 10 mV on the bridge between INP and INN, and
the chopper puts that fraction on Cin when hold opens. At VDD - 0.3 V only the PMOS halves conduct,
and with 2 x 100u/0.45u the residual of 0.15 mV left -0.10 mV between vgp and vgn at tt, which
drained by only 10 % in 0.9 ms (`signoff sim signoff/ccia.toml release --at cmpos=1 --at
tstop=1.5m`, settled level of the decay fit).
Fix: PMOS halves of 2 x 300u/0.45u. The fitted level reads 0.004-0.030 mV at either end of the
common-mode range at tt, ss_cold and ff_hot (row release_charge_cm of the crossings).

## A faster power-up ramp stopped a bench in the PTAT core
Cause: with a 10 us supply rise the hold timer runs out by 238 us at every crossing, so the transient
operating point could end at 280 us in place of 400 us, about 4 s less for every power-up. The
noise bench's power-up at tt then stopped with 'timestep too small' at iref's pgp, and completed
with 90 ns steps or with the 100 us rise, both reading 22.48 nV/rtHz.
Fix: the 100 us rise and 400 us stay.

## A stopped clock steps the output before any detector can act
Cause (on 44462bc, which held the clock-loss detector): with CLK static the choppers stay in one phase, and ota1's own offset reaches the output
through the noise gain 1 + Cin/Cfb (about 107) within the loop's settling, with a time constant of
about 15 us, before it drifts on through the bias network. The clock-loss detector's clamps stop
the drift but not this step. On four mismatch dies at tt (`signoff sim signoff/ccia.toml clock_stop
--corner tt --samples 4`, 2026-12-26, 1 ms stops for the shorter timeouts) the largest excursion
read:

| timer capacitor | timeout | stop_walk_mv, dies 1-4 | stop_return_mv |
|---|---|---|---|
| 22u x 22u | 185-208 us | 248.0, 76.8, 128.7, (stopped) | 0.011-0.021 |
| 7u x 7u | 28.4-28.7 us | 196.8, 60.7, (stopped), 133.9 | 0.002-0.003 |
| 4u x 4u | 13.3-14.9 us | 135.5, 42.1, 71.1, 93.2 | 0.001-0.003 |

A timeout short enough to catch the step (below 5 us) would trip on every low half of a 100 kHz
clock. Die 1's 248 mV is the noise gain times about 2.3 mV of ota1 offset, so 100 mV holds only on
dies below about 0.9 mV.
Fix: none in clkgen. The shorter timeouts miss the row too, and would trip on a clock slowed to
17-33 kHz. The ripple-reduction loop, which nulls ota1's offset at the fold nodes and keeps its
correction while the clock is static, is the fix; the detector itself was then taken out again
(next entry), so clock loss stands in signoff/pending.

## The mended tree's power-ups stopped in CI
Cause: not found yet. The clean-clone run of `.ci/run` on 44462bc (2026-12-26, empty HOME) stopped
runs that had all completed on 4976b12:

| run | what stopped |
|---|---|
| dc, mismatch dies 1, 3, 6, 8, 9, 11 at tt, 1, 3, 4, 12 at ss_cold, 1, 3, 4 at ff_hot | the transient operating point, at its first point ('timestep too small', iref's pgp, cs or vrh named) |
| dc, ss_cold dies 7 and 8 | hold still at 3.006 V as the second point's transient began, after its power-up |
| dc, ss_cold nominal | 'timestep too small' at 310 us, iref's pgp named |
| gain, ss_cold | 'timestep too small' at 2.17 ms |
| noise, ss_cold | the power-up clamps closed at the operating point (no gain at 100 kHz) |
| release, tt, bridge at VDD - 0.3 V | 'timestep too small' at 184 us |
| stab, tt, power-up of bw_drift at -55 C | the transient operating point |

So offset, cmrr, function, release_vg, out_cm, fold_glitch_fs, gain, noise, release_signal_cm and
bw_drift have no figure at one corner or more. The same twelve tt dies of 4976b12's dc bench all
completed their power-up on this machine the same day (`signoff sim signoff/ccia.toml dc --corner
tt --samples 12 --at full=0 --at cmpoints=0` on a copy of that commit), so the cause lies in what
changed in the tree: the delay line's capacitors, CMFB2's resistor strings, the wider input short and the
clock-loss detector are the candidates, and the two held-high cases at ss_cold point at the path
from iref's power-up hold through the detector's logic to hold. Mismatch draws follow the netlist's
instance order, so every change draws other dies. On the same machine the dc bench's first eight tt
dies of b9d8c1e, the tree just before the clock-loss detector with HEAD's power-up, all completed
their power-up (`signoff sim signoff/ccia.toml dc --corner tt --samples 8`), against four of eight
stopped on 44462bc, so the detector is the cause as far as this test reaches.
Fix: the detector is taken out again (a revert of its commit, with the clock_stop bench and rows),
and clock loss stands in signoff/pending. No clean-clone CI run of the tree without it was made.
After the detector was taken out (7e72368, 2026-12-26, `signoff sim` on the same machine): the
noise bench at ss_cold opened its clamps again (20.87 dB of gain at 100 kHz, 19.93 nV/rtHz), the
glitch bench read 68.09 and 55.14 mV at tt and ss_cold, and dc tt dies 1-4 powered up with the full
deck, of which dies 1 and 3 had stopped on 44462bc. Of four ss_cold dies run with `--at full=0 --at
cmpoints=0`, die 3 still stopped in the transient operating point at its first point (iref's pgp
named), so the power-up is not shown robust without the detector either.
On 7e72368 the full dc deck at ss_cold stopped die 3 in the transient operating point of its
second point with 100 ns power-up steps and of its third with 90 ns (`signoff sim
signoff/ccia.toml dc --corner ss_cold --samples 4 --at pustep=90n`), at the first point of the
ramp, where every node is near 0 V; nantrap names a square root of a negative number in the kit's
psp103.osdi at core's X382, a finger of ota1's PMOS load (la, gate cmfb1_i), which carries no
current there. Nothing of the circuit explains it. Its mid-rail offset read -0.956 uV with 90 ns
steps; dies 1, 2 and 4 completed.
The clean-clone runs of 58fd040 and of 6b2621c stopped tt die 8 too, in the transient operating
point of its third point (common mode VDD/2 + 0.5 V), at its first step. A copy of that run's deck
that runs the third point's power-up alone stopped in the same way, and nantrap names a square root
of a negative number in psp103.osdi at iref's XPH1, the first 100 um PMOS of the power-up timer,
which carries no current at that point (ngspice alone on copies of the deck `signoff sim` wrote,
2026-12-26). A transient copy of that power-up later showed the timer's chain nodes far below VSS
("The hold timer's chain nodes swung far below VSS in a power-up"), so this stop has a cause in
the circuit.

The clean-clone run of `.ci/run` on 6b2621c (2026-12-26, empty HOME, 107 min), whose netlists and
benches are those of 7e72368, stopped four runs, each trapped with nantrap on a copy of its deck:

| run | where it stopped | first device (nantrap) | the same run with another step |
|---|---|---|---|
| dc, ss_cold die 3 | second point's power-up, first step | core's X382, ota1's load | 90 ns: -0.956 uV, third point stopped; 80 ns: -0.956 uV, 160.7 dB |
| dc, tt die 8 | third point's power-up, first step | iref's XPH1, the power-up timer | 90 ns: -1.155 uV, 148.9 dB |
| trim, tt die 3, code 24 | 197.17 us, as on 4976b12 (the same iref) | iref's XPD, the PMOS mirror diode | 45 ns: +0.401 % (on 4976b12) |
| stab, ss_cold, reference's loop at code 31 | its transient operating point | iref's XPD | 90 ns: 72.028 deg |

The dc stops come at the first step of a power-up, where every node is near 0 V (tt die 8's has a
cause in the circuit, below); the trim stop's
state is given in "Runs that ngspice stopped, trapped"; ngspice keeps nothing of the stab run's
transient operating point. The rows stand in signoff/pending with 'tool:' reasons and these
figures. The other 50 dc runs, 35 trim dies and 14
stab runs completed, and every other row was met.

The stops of 44462bc were trapped afterwards on a copy of that commit (`signoff sim
signoff/ccia.toml dc --corner tt --samples 12 --at full=0 --at cmpoints=0`, and ss_cold with
`--samples 4`, 2026-12-27; nantrap and the reruns with ngspice alone on copies of the decks it
wrote). Five runs stopped at the first step of the transient operating point:

| die | first device (nantrap) | 90 ns steps | 37 fF from each chain node to VDD |
|---|---|---|---|
| tt 3 | clkgen's XQP2, the detector's hold gate | -0.712 uV | -0.715 uV |
| tt 6 | clkgen's XTH.XIp, the detector timer's source | 0.649 uV | 0.646 uV |
| tt 11 | core's X355, ota1 | 0.237 uV | completed, hold at 3.30 V through the run |
| tt 6, 3.6 V | clkgen's XQP4, the detector's hold gate | 0.428 uV | 0.430 uV |
| ss_cold 4 | clkgen's XGD2.XMPB, a demodulator NOR | 0.578 uV | 0.577 uV |

The chain capacitors were plain capacitors, which draw no mismatch, so each copy holds the same die.
In a transient copy of tt die 3's power-up the hold timer's chain nodes reached -4.19 V, so the
circuit leaves a floating node in these power-ups and the stops are not shown to be the simulator's
alone. Holding those nodes let tt die 11 power up with the detector keeping hold high, as the two
ss_cold dies did in CI, so the detector's path to hold has a fault of its own. Both stay open in
signoff/pending (clock_loss, timer_chain).

## The hold timer's chain nodes swung far below VSS in a power-up
Cause: iref's hold timer charges tc through four 0.5u x 100u PMOS in series (XPH1-XPH4, gates on
VSS). The three nodes between them, th1-th3, carry nothing but those devices' own charge, and a p+
node in the n-well at VDD has no junction that holds it above VSS. In a transient copy of the dc
bench's power-up of tt die 8 (the 100 us supply ramp from zero, `tran 100n 60u uic` in place of the
transient operating point, with the bridge at VDD/2 + 0.5 V) th1, th2 and th3 fell to -2.90, -3.95
and -4.11 V at 24-39 us, and in a copy of the release deck at sf_cold (1 us ramp, bridge at VDD -
0.3 V, 1 us record) th1 reached -12.5 V 0.28 us into the ramp. nantrap named XPH1 at the stop of tt
die 8's third power-up in CI, and core's X8 at the stop of that release run at 0.21 us of its own
record (`make crossings`), so at least the first of these stops has a cause in the circuit, not in
the kit's model alone. Whether the other stops share it is not known.
Fix: not built yet. A 5u x 5u cap_cmim from each of th1-th3 to VDD kept all three within the rails
(least 1.7 uV) in the same copy of the dc power-up (ngspice alone, 2026-12-27); its effect on the
hold time has not been run. It stands in signoff/pending (timer_chain), and every bench must be run
again once it is in.

## The datasheet said the power-up timer waits for the supply
Cause: the hold timer charges its capacitor from the moment the reference is ready and has no
input from the supply, so on a slow supply ramp (1 ms) it releases before the supply has settled;
the start-up post-processing already said so, the datasheet's "Operation" did not.
Fix: "Operation" now says the timer holds for a time set by its own current and capacitor and does
not sense the supply.

## A negative IMON reading in exponent form exited 2
Cause: the trim procedure's command-line parser took a value that begins with a minus sign and
carries an exponent (--imon-a -8.2619e-6) for an option, reported the value missing and exited 2,
not 1 as the exit table says for a refused reading. No code was printed.
Fix: each value option is joined to the token after it before parsing, so the reading reaches the
procedure and is refused with exit 1; tests/test_trim.py passes such a record in both orders.
