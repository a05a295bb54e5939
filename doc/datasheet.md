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

At power-up the reference starts, and its power-up timer holds the amplifier until the supply and
the bias have settled. While the timer runs, the virtual nodes (vgp, vgn) are switched to their bias
vcmi, o1p is shorted to o1n, OUTP to OUTN, and INP to INN by a transmission gate that conducts over
the whole input common-mode range. The timer releases hold first and holdi about 1 us later, so the
virtual nodes float before the clamps and the input short open. The output then settles within the
start-up time of the table below.

In operation CLK drives clkgen, whose p phases (break before make) switch the input and feedback
choppers and whose d phases (make before break) switch the demodulator, so no fold node is ever left
open. The output carries the demodulated offset of the first stage as a triangle at 100 kHz on top
of the signal, and a following converter should average over whole chop periods. With CLK held
static the choppers stay in one phase and the amplifier is a continuous-time amplifier with the
offset of its first stage.

The duty of CLK enters the offset, because ota1's own offset is demodulated to Vos (2D - 1). This
is why the duty is specified to 50 +- 0.1 %.

## Electrical characteristics

VDD 3.0 V to 3.6 V, -55 C to 125 C, 1 kOhm source resistance each side, 10 pF on each output, CLK
100 kHz at 50 % duty, trim code 16, unless the conditions say otherwise. The corners are tt (3.3 V,
27 C), ss_cold (ss, 3.0 V, -55 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs).
Mismatch rows draw 12 dies at each corner.

Every figure comes from the CI run of 68fecc3, the clean-clone run of `.ci/run` on 2026-12-26 with a
whole `signoff run` of signoff/ccia.toml. core is simulated from the netlist extracted from its
layout (capacitance only), and iref, clkgen and ota2 are schematics. No figure of the table comes
from the model. The last column names the row of signoff/ccia.toml whose values in that run's
spec/values.csv give the figures, or the printed figure and bench where no row holds it. Min and max
are the least and greatest over the corners, conditions and dies of that row, and typ is the tt
value.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| closed-loop gain | 100 Hz sine of 5 mV, chopping | 39.951 | 39.956 | 39.959 | dB | gain |
| full-scale gain | DC, +-10 mV, chopping | 39.952 | 39.957 | 39.959 | dB | function |
| closed-loop bandwidth | main-loop crossover, CLK held | 9.10 | 11.19 | 13.24 | kHz | fc_loop_hz of the stab bench |
| bandwidth against 27 C | -55 C and 125 C, same process | -6.74 | | 2.23 | % | bw_drift |
| residual input offset | mean -+ 3 sigma over the dies | -6.82 | -5.93, 5.64 | 6.64 | uV | offset |
| residual input offset | ss_cold at 3.6 V, mean -+ 3 sigma | -5.53 | | 5.04 | uV | offset_ss_36 |
| residual input offset | CLK duty 49.9 % and 50.1 %, 6 dies at tt | -4.32 | | 2.79 | uV | offset_duty_lo, offset_duty_hi |
| DC CMRR | input common mode moved by 0.5 V, each die | 123.3 | | | dB | cmrr |
| input noise density | 100 kHz, CLK held, bridge resistors included, an estimate from .noise | 19.9 | 22.5 | 25.5 | nV/rtHz | noise |
| supply current | 3.3 V, tt, chopping | | 103.5 | | uA | supply |
| phase margin, main loop | CLK held | 95.0 | 95.5 | | deg | pm_loop |
| phase margin, CMFB1 | | 126.3 | 126.5 | | deg | pm_cmfb1 |
| phase margin, CMFB2 | | 139.6 | 141.5 | | deg | pm_cmfb2 |
| phase margin, reference loop | codes 0, 16 and 31 | 62.9 | 69.2 | | deg | pm_ref, pm_ref_code0, pm_ref_code31 |
| gm UT/ID of the input pair | 27 C | | 0.394 | | | gm_ut_id_27 of the ic bench |
| gm UT/ID against 27 C | -55 C and 125 C | | | 5.05 | % | ic_drift |
| IMON after trim | 27 C, each process corner | -0.71 | 0.00 | 0.59 | % | iref_trim |
| IMON after trim | 27 C, 12 dies at each corner | -1.39 | | 1.08 | % | iref_trim_mismatch (35 of 36 dies) |
| IMON at the end of start-up | code 16, untrimmed, 1 us and 1 ms ramps | 6.32 | 10.02 | 15.13 | uA | startup_iref |
| start-up time | supply at 90 % until the output stays within 1 %, 10 mV input | 224 | 254 | 294 | us | startup_time |

The offset is untrimmed. The specification's limits are 25 uV of offset, 40 +- 0.5 dB of gain, 40
nV/rtHz of noise, 5 % of IMON after trim, 15 % of inversion-level drift, 90 dB of CMRR and 300 uA of
supply current, and the table of results in the README states each row's state.

## Production trim

The reference current follows the design's own trim law

    I(code) = A x (x - 2),  x = x16 (144 + code) / 160

where A carries the die's process spread and x16 its resistor and device ratio errors (x16 = 3.24
nominal). IMON is measured at codes 8 and 24 at 27 C. The two currents fix A and x16, and the code
whose predicted current is nearest 10.0 uA is programmed.

At wafer sort, each die is powered at 3.3 V and 27 C with the code applied on TRIM4..TRIM0, and IMON
is held between 0.5 V and VDD - 1 V (the benches hold it at 1.0 V). IMON settles within 300 us of
the supply ramp, so the trim bench powers the die up afresh at each code and reads the mean current
from 300 us to 350 us. The two readings, in amperes, are passed to the procedure:

    PYTHONPATH=python python3 -m ccia.trim --code-a 8 --imon-a 8.25887e-6 --code-b 24 --imon-b 1.18718e-5

It prints the code on standard output and the fitted die on standard error:

    code = 16
    x16 = 3.23998, A = 2.4891e-06 A, predicted 10.0000 uA

| exit | meaning | standard output |
|---|---|---|
| 0 | trimmed | code = N |
| 3 | 10 uA lies outside the die's reachable range, code clamped to 0 or 31, range printed | code = N |
| 1 | measurement refused, reason on standard error | nothing |
| 2 | measurement missing on the command line | nothing |

A die with exit 3 is out of the trim range and must be treated as a reject. A refused measurement
gives no code. For example, a current written with its unit:

    $ PYTHONPATH=python python3 -m ccia.trim --code-a 8 --imon-a 8.25887e-6 --code-b 24 --imon-b "11.8718 uA"
    trim: imon b: not a number: '11.8718 uA'

Missing, non-numeric, non-finite, zero or negative currents, equal codes, codes outside 0 to 31,
currents that do not rise from code 8 to code 24, and ratios that no x16 between 2.22 and 10 can
give are refused in the same way.

The 32 codes span 0.665 to 1.362 times the current at code 16 (x16 nominal), so a die can be trimmed
when its untrimmed IMON at code 16 lies between 7.34 uA and 15.0 uA. One code moves the current by
1.9 % to 2.9 % (x16 nominal), so the trimmed current lies within 1.5 % of 10.0 uA before measurement
error. The procedure's test cases draw seeded noise on both readings (200 draws a die). With 0.3 %
rms the trimmed current stays within 2 % of 10.0 uA on every die, but a die within one code of
either end of the range is now and then flagged as out of range. With 1 % rms the error reaches 2.3
% at mid-range and 4.6 % next to code 0, so the tester must read IMON to 0.3 % or better. Currents
must be given in amperes, because a record in microamperes is not refused but flagged as out of
range at code 0. In the run of the table, the dies of the three corners took codes 9 to 21 and
fitted x16 from 3.13 to 3.44.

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
signoff/ccia.toml.

![closed-loop gain](gain.png)

Closed-loop gain, |v(OUTP, OUTN)| over the bridge voltage, from the transfer that the .noise
analysis of the sweep bench reports with CLK held (`make curves` on the cells of 68fecc3, extracted
core). The bias network's high-pass lies below 0.1 Hz, the lower end of the sweep.

![input noise](noise.png)

Input-referred noise density with CLK held, from the same .noise analysis (`make curves` on the
cells of 68fecc3, extracted core). At 100 kHz it reads the noise row's typical value. Below about 30
kHz the held density rises about tenfold a decade, which the demodulator moves to the chop frequency
when CLK runs. The second line is the model's chopped density (python/ccia/model.py), whose white
level and 1/f corner are fitted to the held density from 20 kHz to 200 kHz, the band that the
demodulator brings to baseband. Both lines are estimates.

![offset](offset.png)

Residual input offset of every mismatch die at each corner, at ss_cold with 3.6 V, and at the two
duty limits, with mean -+ 3 sigma (CI run of 68fecc3, dc and duty benches, extracted core). The
dashed lines are the specification's 25 uV.

![temperature](temperature.png)

gm UT/ID of the input pair (ic bench, whole amplifier, extracted core) and IMON at code 16 (imon
bench, reference alone, schematic) against temperature at tt (`make curves` on the cells of
68fecc3). IMON follows the constant-IC bias, which rises with temperature, while gm UT/ID stays
within the ic_drift figure of the table.

![trim code](trim_code.png)

IMON against trim code at 27 C (imon bench, reference alone, schematic, `make curves` on the cells
of 68fecc3), with the trim law that the procedure fits to codes 8 and 24.

![start-up](startup.png)

Supply, differential output and IMON after supply ramps of 1 us and 1 ms with 10 mV on the bridge
(CI run of 68fecc3, startup bench at tt, extracted core).

## Logic

clkgen is the macro's only logic. It is built from sg13_hv transistors on the 3.3 V supply, because
the kit's standard cells are 1.2 V thin-oxide devices and would need a second supply and level
shifters inside the macro. Nothing is synthesised, so the Icarus reset test and the OpenROAD flow of
the check have nothing to judge. clkgen is simulated as transistors in every chopping bench, and the
row fold_glitch holds its make-before-break demodulator phases.

## Not measured

- Noise with the choppers running. ngspice has no periodic noise analysis, so the noise row and the
  noise curve are .noise with CLK held, and the chopped density is the model's.
- The model's output ripple against the transistors (row model_ripple), which was not built in the
  run of the table and stands in signoff/pending, so no figure of the model is in the table.
- iref_trim_mismatch covers 35 of its 36 dies, because ngspice stopped one die in the kit's MOS
  model (Design failures, "Runs that ngspice stopped, trapped"). The same die with 45 ns steps reads
  +0.401 %.
- The release of the input short misses the project's 1 mV bound at two crossings outside the
  sign-off corners (fs_hot and ss_cold_bcs), which signoff/pending lists.
- Gain linearity between zero and the +-10 mV points, and power-supply rejection, were not
  simulated.
