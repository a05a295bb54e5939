# ccia datasheet

ccia is a chopper-stabilized, capacitively coupled instrumentation amplifier, delivered as a hard
macro for strain and thermal bridges on the 3.3 V sg13_hv devices of IHP SG13G2. Its gain of 40 dB
is the ratio of two cap_cmim capacitors (Cin/Cfb = 100). The bridge signal is chopped at 100 kHz
ahead of Cin and brought back to baseband at the first stage's fold and load nodes, so the offset
and 1/f noise of every device ahead of the demodulator are moved to the chop frequency. The feedback
chopper keeps the gain at Cin/Cfb down to DC. The bias comes from a trimmed
constant-inversion-coefficient reference, which holds the input pair's inversion level, and with it
noise, slew and headroom, from -55 C to 125 C. The macro runs from 3.0 V to 3.6 V.

## Block diagram

```
          CLK --> [clkgen] --p1/p2 (break before make)---+-----------------+
                           --d1/d2 (make before break)---|--------+        |
                                                         v        v        v
 INP --1k--+--> [chopper in] --Cin--+ vgp   [ota1: PMOS pair, folded cascode, CMFB1]
 INN --1k--+--> [chopper in] --Cin--+ vgn        |  fold/load nodes  [demod]  |
                 bias network (250 MOhm) + power-up switch to vcmi             v o1p/o1n
                                    +--Cfb--[chopper fb]<--OUTP/OUTN<--[ota2: class A, Miller, CMFB2]
 TRIM4..0 --> [iref: PTAT -> rppd R2 trim -> gm/ID regulator -> mirrors] --> bias currents, hold, IMON
```

| block | function |
|---|---|
| iref | constant-IC reference with start-up and power-up timer, 5-bit rppd trim, IMON copy |
| clkgen | two-phase chop clock from CLK, the macro's only logic |
| core | input and feedback choppers, Cin and Cfb, bias network, first stage (ota1) and demodulator, drawn from the kit's PCells |
| ota2 | class-A output stage a side, Miller compensation with rppd nulling resistor, CMFB2 |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V, 0 V |
| INP, INN | input | bridge input, common mode 0.3 V to VDD - 0.3 V, common-mode steps of at most 0.5 V |
| OUTP, OUTN | output | differential output, common mode VDD/2, full scale +-1 V differential, at most 10 pF each |
| CLK | input | chop clock, 100 kHz, 0/VDD, duty 50 +- 0.1 % |
| TRIM4..TRIM0 | input | 5-bit binary trim of the reference, static levels, code 16 nominal |
| IMON | output | copy of the reference current, sourced into the pin, which must be held between 0.5 V and VDD - 1 V at wafer sort and tied to VSS in use |

## Layout

core is drawn from the kit's PCells and measures 175.6 um x 406.2 um. iref, clkgen and ota2 are
schematics and have no layout, so the macro has no outline. The picture is rendered from the drawn
GDS by layout/render.py.

![core](core_layout.png)

## Operation

At power-up the reference starts, and its power-up timer holds the amplifier for a time set by its
own current and capacitor after the reference is ready. The timer does not sense the supply: with
the slow supply ramp of the start-up rows (1 ms) it releases before the supply has settled. While
the timer runs, the virtual nodes (vgp, vgn) are switched to their bias vcmi, o1p is shorted to o1n,
OUTP to OUTN, and INP to INN by a transmission gate that conducts over the whole input common-mode
range. The timer releases hold first and holdi about 1 us later, so the virtual nodes float before
the clamps and the input short open. With either supply ramp (1 us or 1 ms) the output then settles
within the start-up time of the table below.

In operation CLK drives clkgen, whose p phases (break before make) switch the input and feedback
choppers and whose d phases (make before break) switch the demodulator, so no fold node is ever left
open. The output carries the demodulated offset of the first stage as a triangle at 100 kHz on top
of the signal, and a following converter should average over whole chop periods. ota2's CMFB2
senses the average of OUTP and OUTN through two strings of the kit's rhigh (about 21 MOhm a side at
tt) with 1 pF feed-forward capacitors, so the output common mode stays at VDD/2 over the whole
swing: the common mode at +-1 V differential lay 17.14 to 28.18 mV from VDD/2 at tt, ss_cold and
ff_hot in the clean-clone CI run of 6b2621c (extracted core, nominal die).

If CLK stops, the choppers stay in one phase and the amplifier becomes a continuous-time amplifier
whose input carries ota1's own offset: within about 30 us the output moves by the noise gain
(1 + Cin/Cfb, about 107) times that offset, and then it drifts at about Vos1/(R_b Cfb), 25 V/s for
a 0.6 mV die, until it reaches a rail; recovery from a rail leaves charge on the virtual nodes that
drains over milliseconds. The step read 248.0, 76.8 and 128.7 mV on three mismatch dies at tt in
the clock_stop bench of the clean-clone CI run of 44462bc (extracted core, the other blocks as
schematics). That tree held a clock-loss detector that clamped the amplifier about 200 us after the
last edge; it made the power-up fail in the simulator and was taken out, so the macro has no
clock-loss protection (signoff/pending, clock_loss). A system must keep CLK running.

The duty of CLK enters the offset, because ota1's own offset is demodulated to Vos (2D - 1). This
is why the duty is specified to 50 +- 0.1 %.

## Electrical characteristics

VDD 3.0 V to 3.6 V, -55 C to 125 C, 1 kOhm source resistance each side, 10 pF on each output, CLK
100 kHz at 50 % duty, trim code 16, unless the conditions say otherwise. The corners are tt (3.3 V,
27 C), ss_cold (ss, 3.0 V, -55 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs).
Mismatch rows draw 12 dies at each corner.

Every figure of the table comes from the CI run of 6b2621c, the clean-clone run of `.ci/run` at
commit 6b2621c on 2026-12-26 with an empty HOME and a whole `signoff run` of signoff/ccia.toml,
whose netlists are the present ones. In that run ngspice stopped four runs with a NaN from the kit's
MOS model (doc/failures.md): two dc dies, one trim die and the stab run of the reference loop at
code 31 at ss_cold; their rows give the dies that completed, and the same runs with another step
are named in the README. The rows of IMON
after trim simulate the reference alone as a schematic. Every other row simulates the whole
amplifier, in which core is the netlist extracted from its layout (capacitance only) and iref,
clkgen and ota2 are schematics. No figure of this table comes from the model, whose figures follow
in their own tables. The last column names the row of signoff/ccia.toml whose values in that run's
spec/values.csv give the figures, or the printed figure and bench where no row holds it. Min and max
are the least and greatest over the corners, conditions and dies of that row, and typ is the tt
value.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| closed-loop gain | 100 Hz sine of 5 mV, chopping | 39.948 | 39.953 | 39.957 | dB | gain |
| full-scale gain | DC, +-10 mV, chopping | 39.948 | 39.953 | 39.956 | dB | function |
| closed-loop bandwidth | main-loop crossover, CLK held | 9.08 | 11.16 | 13.19 | kHz | fc_loop_hz of the stab bench |
| bandwidth against 27 C | -55 C and 125 C, same process | -6.72 | | 2.17 | % | bw_drift |
| residual input offset | mean -+ 3 sigma over the dies (34 of 36) | -7.36 | -6.81, 4.22 | 4.54 | uV | offset |
| residual input offset | ss_cold at 3.6 V, mean -+ 3 sigma | -5.82 | | 3.30 | uV | offset_ss_36 |
| residual input offset | CLK duty 49.9 % and 50.1 %, 6 dies at tt, mean -+ 3 sigma | -8.87 | | 6.79 | uV | offset_duty_lo, offset_duty_hi |
| DC CMRR | input common mode moved by 0.5 V, each die (34 of 36) | 128.9 | | | dB | cmrr |
| input noise density | 100 kHz, CLK held, bridge resistors included, an estimate from .noise | 19.9 | 22.5 | 25.6 | nV/rtHz | noise |
| supply current | 3.3 V, tt, chopping | | 103.9 | | uA | supply |
| phase margin, main loop | CLK held | 94.6 | 95.2 | | deg | pm_loop |
| phase margin, CMFB1 | | 128.2 | 130.0 | | deg | pm_cmfb1 |
| phase margin, CMFB2 | | 110.0 | 110.1 | | deg | pm_cmfb2 |
| phase margin, reference loop | codes 0, 16 and 31 (code 31 at tt and ff_hot) | 62.9 | 69.2 | | deg | pm_ref, pm_ref_code0, pm_ref_code31 |
| gm UT/ID of the input pair | 27 C | | 0.394 | | | gm_ut_id_27 of the ic bench |
| gm UT/ID against 27 C | -55 C and 125 C | | | 5.05 | % | ic_drift |
| IMON after trim | 27 C, each process corner | -0.71 | 0.00 | 0.59 | % | iref_trim |
| IMON after trim | 27 C, 12 dies at each corner | -1.39 | | 1.09 | % | iref_trim_mismatch (35 of 36 dies) |
| IMON at the end of start-up | code 16, untrimmed, 1 us and 1 ms ramps | 6.32 | 10.02 | 15.13 | uA | startup_iref |
| start-up time | supply at 90 % until the output stays within 1 %, 10 mV input | 224 | 254 | 294 | us | startup_time |

The offset is untrimmed. The specification's limits are 25 uV of offset, 40 +- 0.5 dB of gain, 40
nV/rtHz of noise, 5 % of IMON after trim, 15 % of inversion-level drift, 90 dB of CMRR and 300 uA of
supply current, and the table of results in the README states each row's state.

### Error model

python/ccia/model.py describes the amplifier by its equations. The closed-loop gain follows from
Cin, Cfb, the rest of the virtual node's capacitance (Cp) and the open-loop gain. The chop ripple is
a square current at o1p and o1n integrated by ota2's Miller stage, with its nulling zero and load
pole. The residual offset sums the charge per edge of each chopper, ota1's offset times (2D - 1) and
the fold cascodes, and the chopped noise density is the held density with its 1/f part moved to the
odd harmonics of the chop frequency. The model bench simulates every parameter at the corner being
judged: the whole amplifier with CLK held, core alone biased from the whole amplifier's currents,
ota2 alone, and the three choppers alone.

The bench also drives a square current locked to CLK, about 100 nA from a floating source through
two strings of the kit's rppd, into o1p and out of o1n. The model predicts the 100 kHz fundamental of
OUTP - OUTN from that current, and a transient of the whole amplifier measures it. Row model_ripple
holds the model within 20 % of the transistors, and row model_gain holds the model's gain to 40 +-
0.5 dB. The table comes from the model bench of the CI run of 4976b12. In the view column,
"extracted core" is a run with core extracted from its layout and the other blocks as schematics,
and "model" is an equation of python/ccia/model.py on those parameters.

| quantity | tt | ss_cold | ff_hot | unit | view |
|---|---|---|---|---|---|
| Cin, a side | 9.794 | 10.75 | 8.837 | pF | extracted core |
| Cfb, a side | 97.94 | 107.5 | 88.37 | fF | extracted core |
| Cp, rest of the virtual node | 0.567 | 0.557 | 0.581 | pF | extracted core |
| gm1, one input device | 156.1 | 138.2 | 169.1 | uS | extracted core |
| conductance at a fold node | 0.466 | 0.360 | 0.595 | uS | extracted core |
| open-loop gain at 100 Hz, CLK held | 81.90 | 80.02 | 83.50 | dB | extracted core |
| gm2, one driver | 15.61 | 14.02 | 15.70 | uS | ota2 schematic |
| Cc, Miller capacitor | 19.83 | 21.78 | 17.87 | pF | ota2 schematic |
| nulling resistor | 127.4 | 138.6 | 117.0 | kOhm | ota2 schematic |
| closed-loop gain (model_gain) | 39.9995 | 39.9994 | 39.9996 | dB | model |
| white noise, fitted from 20 kHz to 200 kHz | 20.75 | 18.82 | 23.39 | nV/rtHz | model |
| 1/f corner, same fit | 19.1 | 13.5 | 22.1 | kHz | model |
| injected square current | 101.0 | 92.51 | 110.3 | nA | injection path alone (kit rppd) |
| ripple, 100 kHz fundamental of OUTP - OUTN | 23.02 | 20.13 | 26.00 | mV | extracted core |
| ripple, 100 kHz fundamental of OUTP - OUTN | 24.40 | 21.36 | 27.08 | mV | model |
| model against transistors (model_ripple) | +6.00 | +6.12 | +4.12 | % | model against extracted core |

The model's gain lies 0.04 dB above the closed-loop gain that the transistors read in the table of
electrical characteristics (39.956 dB at tt).

### Long records of the model

`make model-long` runs the model bench on the nominal die and on six mismatch dies at each corner,
outside CI. From these runs the model writes a one-second output record with seeded noise at each
corner, its spectrum, and the residual offset of 2000 seeded dies. Each seeded die draws the chopper
charges, ota1's offset and the cascode thresholds from normal distributions with the spread of the
six mismatch dies, and its clock duty uniformly within 50 +- 0.1 %. The offset 3 sigma is the
absolute mean plus three standard deviations, and the ripple is the 100 kHz fundamental of OUTP -
OUTN that ota1's offset of the record's die produces. Every figure of the table is the model's, from
make model-long on 4976b12.

| corner | gain (dB) | white (nV/rtHz) | 1/f corner (kHz) | chopped at 100 Hz (nV/rtHz) | record 10 Hz to 1 kHz (nV/rtHz) | offset sigma (uV) | offset 3 sigma (uV) | largest of 2000 dies (uV) | ripple of the record's die (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40.000 | 20.75 | 19.1 | 22.38 | 22.81 | 1.796 | 5.393 | 7.822 | 17.64 |
| ss_cold | 39.999 | 18.82 | 13.5 | 19.87 | 20.14 | 1.720 | 5.198 | 8.314 | 21.98 |
| ff_hot | 40.000 | 23.39 | 22.1 | 25.50 | 25.61 | 1.968 | 5.964 | 7.829 | 18.16 |

The transistors' offset row reads 5.93 uV, 5.61 uV and 6.82 uV on the larger side of mean -+ 3 sigma
at tt, ss_cold and ff_hot, and the model's 3 sigma lies 7 % to 13 % below these. The model's spread
rests on six dies a corner and is rough. ota1's own offset, through the clock duty, and the cascodes
dominate it, while the chopper charges are negligible.

## Production trim

The reference current follows the design's own trim law

    I(code) = A x (x - 2),  x = x16 (144 + code) / 160

where A carries the die's process spread and x16 its resistor and device ratio errors (x16 = 3.24
nominal). IMON is measured at codes 8 and 24 at 27 C. The two currents fix A and x16, and the code
whose predicted current is nearest 10.0 uA is programmed.

At wafer sort, each die is powered at 3.3 V and 27 C with the code applied on TRIM4..TRIM0, and IMON
is held between 0.5 V and VDD - 1 V (the benches hold it at 1.0 V). IMON settles within 300 us of
the supply ramp, so the trim bench powers the die up afresh at each code and reads the mean current
from 300 us to 350 us. The two readings, in amperes, are passed to the procedure. For example, the
nominal tt die of the CI run of 4976b12 read 8.2619 uA at code 8 and 11.8507 uA at code 24:

    PYTHONPATH=python python3 -m ccia.trim --code-a 8 --imon-a 8.2619e-6 --code-b 24 --imon-b 1.18507e-5

It prints the code on standard output and the fitted die on standard error:

    code = 16
    x16 = 3.25641, A = 2.4421e-06 A, predicted 9.9916 uA

The trim bench then read 10.0002 uA at code 16.

| exit | meaning | standard output |
|---|---|---|
| 0 | trimmed | code = N |
| 3 | 10 uA lies outside the die's reachable range, code clamped to 0 or 31, range printed | code = N |
| 1 | measurement refused, reason on standard error | nothing |
| 2 | measurement missing on the command line | nothing |

A die with exit 3 is out of the trim range and must be treated as a reject. A refused measurement
gives no code. For example, a current written with its unit:

    $ PYTHONPATH=python python3 -m ccia.trim --code-a 8 --imon-a 8.2619e-6 --code-b 24 --imon-b "11.8507 uA"
    trim: imon b: not a number: '11.8507 uA'

Missing, non-numeric, non-finite, zero or negative currents, equal codes, codes outside 0 to 31,
currents that do not rise from code 8 to code 24, and ratios that no x16 between 2.22 and 10 can
give are refused in the same way; a negative current is refused whether it follows its option as a
separate argument (--imon-a -8.2619e-6) or joined to it (--imon-a=-8.2619e-6). A current outside 1
uA to 100 uA is refused as well, because it is no reading of this reference in amperes. This catches
a record written in microamperes or with decimal commas:

    $ PYTHONPATH=python python3 -m ccia.trim --code-a 8 --imon-a 8.2619 --code-b 24 --imon-b 11.8507
    trim: imon at code 8 is 8.262 A: outside 1e-06..0.0001 A, not a reading of this reference in amperes

The 32 codes span 0.665 to 1.362 times the current at code 16 (x16 nominal), so a die can be trimmed
when its untrimmed IMON at code 16 lies between 7.34 uA and 15.0 uA. One code moves the current by
1.9 % to 2.9 % (x16 nominal), so the trimmed current lies within 1.5 % of 10.0 uA before measurement
error. The procedure's test cases draw seeded noise on both readings (200 draws a die). With 0.3 %
rms the trimmed current stays within 2 % of 10.0 uA on every die, but a die within one code of
either end of the range is now and then flagged as out of range. With 1 % rms the error reaches 2.3
% at mid-range and 4.6 % next to code 0, so the tester must read IMON to 0.3 % or better. Near the
procedure's upper bound of x16 the ratio of the two currents hardly moves, so a die with x16 near 9
is refused when its two readings are skewed by 0.2 %. Such a die lies far outside the spread of
this design. In the CI run of 4976b12, the dies of the three corners took codes 9 to 21 and fitted
x16 from 3.13 to 3.44.

## Application

| item | connection |
|---|---|
| bridge | INP and INN to the bridge's outputs, at most 1 kOhm each side, common mode 0.3 V to VDD - 0.3 V |
| clock | CLK from a 0/VDD source at 100 kHz, 50 +- 0.1 % duty (characterized through 1 kOhm with 5 ns edges) |
| load | OUTP and OUTN to a differential converter, at most 10 pF each, read as chop-period means |
| trim | TRIM4..TRIM0 to static levels, the code from wafer sort |
| IMON | held between 0.5 V and VDD - 1 V by the tester at wafer sort, tied to VSS in use |

The input is coupled through Cin, and the virtual nodes take their DC only from the 250 MOhm bias
network, so a common-mode step of the bridge couples onto them and recovers through that network.
Steps of at most 0.5 V keep the input pair in range. A 1 V downward step leaves the virtual nodes
near 0.12 V for about 0.1 s.

## Typical curves

Each curve names its run and whether it comes from the extracted core, a schematic or the model. The
curves are drawn by `python3 -m ccia.curves` (python/ccia), which `make curves` runs after its own
sweeps at tt into build/curves. The sweeps use the benches of curves/ccia.toml and the ic bench of
signoff/ccia.toml. The other curves are read from the run folders of the CI run of 4976b12.

![closed-loop gain](gain.png)

Closed-loop gain, |v(OUTP, OUTN)| over the bridge voltage, from the transfer that the .noise
analysis of the sweep bench reports with CLK held (`make curves` on 4976b12, extracted core). The
bias network's high-pass lies below 0.1 Hz, the lower end of the sweep.

![input noise](noise.png)

Input-referred noise density with CLK held, from the same .noise analysis (`make curves` on
4976b12, extracted core). At 100 kHz it reads the noise row's typical value. Below about 30 kHz the
held density is the bias network's noise integrated on the virtual nodes, and below 1 kHz it rises
about tenfold a decade. The demodulator moves it to the chop frequency when CLK runs. The second
line is the model's chopped density, whose white level and 1/f corner are fitted to the held density
from 20 kHz to 200 kHz, the band that the demodulator brings to baseband. Both lines are estimates.

![offset](offset.png)

Residual input offset of every mismatch die at each corner, at ss_cold with 3.6 V, and at the two
duty limits, with mean -+ 3 sigma (CI run of 4976b12, dc and duty benches, extracted core). The
dashed lines are the specification's 25 uV.

![temperature](temperature.png)

gm UT/ID of the input pair (ic bench, whole amplifier, extracted core) and IMON at code 16 (imon
bench, reference alone, schematic) against temperature at tt (`make curves` on 4976b12). IMON
follows the constant-IC bias, which rises with temperature, while gm UT/ID stays within the
ic_drift figure of the table.

![trim code](trim_code.png)

IMON against trim code at 27 C (imon bench, reference alone, schematic, `make curves` on 4976b12),
with the trim law that the procedure fits to codes 8 and 24.

![start-up](startup.png)

Supply, differential output and IMON after supply ramps of 1 us and 1 ms with 10 mV on the bridge
(CI run of 4976b12, startup bench at tt, extracted core).

![chop ripple](ripple.png)

Chop ripple of the model against the transistors (CI run of 4976b12, model bench at each corner,
extracted core and model). The upper plot is OUTP - OUTN of the whole amplifier, chopping, before
and after the bench's square current starts to flow into o1p and out of o1n. The lower plot compares
the 100 kHz fundamental of that record over its last two chop periods, which is shaded above, with
the model's at the same current, and the bars mark the 20 % of row model_ripple about the
transistors' value. The model lies 4.1 % to 6.1 % above the transistors.

## Logic

clkgen is the macro's only logic. It is built from sg13_hv transistors on the 3.3 V supply, because
the kit's standard cells are 1.2 V thin-oxide devices and would need a second supply and level
shifters inside the macro. Nothing is synthesised, so the Icarus reset test and the OpenROAD flow of
the check have nothing to judge. clkgen is simulated as transistors in every chopping bench, and the
row fold_glitch holds its make-before-break demodulator phases.

## Not measured

- Noise with the choppers running. ngspice has no periodic noise analysis, so the noise row and the
  noise curve are .noise with CLK held, and the chopped density is the model's estimate only. Below
  about 30 kHz the held density is the bias network's, so the model's white level and 1/f corner
  are fitted from 20 kHz to 200 kHz, and the fitted corner is mostly the tail of that network's
  noise.
- The model's residual offset and chopped noise are held to no transistor run. Only its gain
  (model_gain) and its chop ripple (model_ripple) are rows, and its offset spread rests on six
  mismatch dies a corner.
- iref_trim_mismatch covers 35 of its 36 dies, because ngspice stopped one die in the kit's MOS
  model (Design failures, "Runs that ngspice stopped, trapped"). The same die with 45 ns steps reads
  +0.401 %.
- The release of the input short misses the project's 1 mV bound at two crossings outside the
  sign-off corners (fs_hot and ss_cold_bcs), which signoff/pending lists.
- Gain linearity between zero and the +-10 mV points, and power-supply rejection, were not
  simulated.
