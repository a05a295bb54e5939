# ccia

ccia is a chopper-stabilized, capacitively coupled instrumentation amplifier, a hard macro for the
sensor interface of a deep-space probe. It reads strain and thermal bridges at a closed-loop gain
of 40 dB (Cin/Cfb = 100), chopped at 100 kHz, on the 3.3 V sg13_hv devices of IHP SG13G2, from
3.0 V to 3.6 V and -55 C to 125 C. Its bias comes from a trimmed constant-inversion-coefficient
reference, so the input pair keeps its inversion level, and with it the balance of noise, slew and
headroom, over the whole temperature range.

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

The input chopper moves the bridge signal to 100 kHz ahead of Cin; the demodulator at ota1's
low-impedance fold and load nodes brings it back and moves the offset and 1/f noise of every
device ahead of it to 100 kHz; the feedback chopper remodulates the output before Cfb, so the gain
is Cin/Cfb down to DC.

## Results

Every figure below comes from one run: the clean-clone run of `.ci/run` at commit e2d9ad9 on
2026-12-26 with an empty HOME (`signoff run`, whole, on signoff/ccia.toml and signoff/core.toml),
which took 35 min 4 s on 8 cores. core is simulated from the netlist extracted from its drawn
layout (capacitance only); iref, clkgen and ota2 are schematics, which is what signoff's words "on
the schematic" refer to in its own table. No figure comes from a model. "Worst" is the worst figure
over the corners tt, ss_cold and ff_hot, the listed conditions and the mismatch dies of the row; a
3 sigma entry is the absolute mean plus three standard deviations over the dies.

ccia's last line was SIGNOFF OPEN: every row that failed stands in signoff/pending, and the faults
check caught all four planted faults (function_tt 33.93 dB with Cfb doubled, fold_glitch 650 mV
with break-before-make demodulator phases, wake_iref 0 uA with the start-up injectors off, rule_lub
70 um with the ties beside the NMOS sinks and cascodes left out). core's last line was SIGNOFF PASS: zero DRC
errors, an LVS match, extraction and its noise row. Nothing of ccia is signed off. Two rows are
open. model_ripple waits for the model, and iref_trim_mismatch lacks one of its 36 dies, because
ngspice stopped that die (doc/failures.md). The same die with 45 ns in place of 50 ns steps reads
+0.401 %, from `signoff sim signoff/ccia.toml trim --corner tt --samples 3 --at tstep=45n`.

| row | limit | worst | where | least .. greatest | state |
|---|---|---|---|---|---|
| offset | at least -25, at most 25 uV | -6.8219 uV | ff_hot, 3sigma of 12 samples | -6.8219 .. 6.6396 | met |
| gain | at least 39.5, at most 40.5 dB | 39.951 dB | ss_cold | 39.951 .. 39.959 | met |
| noise | at most 40 nV/rtHz | 25.549 nV/rtHz | ff_hot | 19.926 .. 25.549 | met |
| iref_trim | at least -5, at most 5 % | -0.7102 % | ff_hot temp=27 | -0.7102 .. 0.586 | met |
| ic_drift | at most 15 % | 5.0483 % | ff_hot temp=125 | 2.303 .. 5.0483 | met |
| cmrr | at least 90 dB | 123.34 dB | tt sample 1 | 123.34 .. 161.64 | met |
| supply | at most 300 uA | 103.5 uA | tt | 103.5 .. 103.5 | met |
| offset_stretch | at least -5, at most 5 uV | -6.8219 uV | ff_hot, 3sigma of 12 samples | -6.8219 .. 6.6396 | missed (stretch) |
| ic_drift_stretch | at most 8 % | 5.0483 % | ff_hot temp=125 | 2.303 .. 5.0483 | met (stretch) |
| function_tt | at least 39.5, at most 40.5 dB | 39.957 dB | tt | 39.957 .. 39.957 | met |
| function | at least 39.5, at most 40.5 dB | 39.952 dB | ss_cold | 39.952 .. 39.959 | met |
| pm_loop | at least 45 deg | 94.991 deg | ff_hot | 94.991 .. 95.487 | met |
| pm_cmfb1 | at least 45 deg | 126.3 deg | ss_cold | 126.3 .. 126.67 | met |
| pm_cmfb2 | at least 45 deg | 139.61 deg | ff_hot | 139.61 .. 141.5 | met |
| pm_ref | at least 45 deg | 66.136 deg | ff_hot | 66.136 .. 70.039 | met |
| startup_iref | at least 5 uA | 6.3241 uA | ss_cold | 6.3241 .. 15.128 | met |
| startup_time | at most 500 us | 294.1 us | ss_cold | 224.1 .. 294.1 | met |
| model_ripple | at least -20, at most 20 % | - | - | - | not built (pending) |
| rule_lub | at most 20 um | 9 um | tt | 9 .. 9 | met |
| rule_wide_space | at least 0 um | 0.16 um | tt | 0.16 .. 0.16 | met |
| **project rows** | | | | | |
| offset_duty_lo | at least -25, at most 25 uV | 2.6577 uV | tt sample 1 | -0.88936 .. 2.6577 | met |
| offset_duty_hi | at least -25, at most 25 uV | -4.3229 uV | tt sample 1 | -4.3229 .. 2.7944 | met |
| offset_ss_36 | at least -25, at most 25 uV | -5.528 uV | ss_cold vdd=3.6, 3sigma of 12 samples | -5.528 .. 5.0404 | met |
| release_vg | at least -1, at most 1 mV | 0.044849 mV | ff_hot | 0.024818 .. 0.044849 | met |
| release_signal | at most 1 mV | 0.8103 mV | tt | 0.6692 .. 0.8103 | met |
| release_signal_cm | at most 1 mV | 0.93994 mV | tt cmpos=0 | 0.51044 .. 0.93994 | met |
| iref_trim_mismatch | at least -5, at most 5 % | -1.3899 % (35 dies) | ss_cold temp=27 sample 3 | -1.3899 .. 1.085; tt die 3 rerun with 45 ns steps +0.401 | not measured: one die stopped (pending, tool:) |
| bw_drift | at least -25, at most 25 % | -6.743 % | ss_cold ref27=1 temp=-55 | -6.743 .. 2.234 | met |
| pm_ref_code0 | at least 45 deg | 62.934 deg | ff_hot code4=0 | 62.934 .. 67.075 | met |
| pm_ref_code31 | at least 45 deg | 68.584 deg | ff_hot code0=1 code1=1 code2=1 code3=1 code4=1 | 68.584 .. 72.028 | met |
| fold_glitch | at most 150 mV | 87.453 mV | ff_hot | 55.418 .. 87.453 | met |
| wake_iref | at least 5 uA | 6.3227 uA | ss_cold | 6.3227 .. 15.126 | met |
| rppd_noise | at least -2, at most 2 % | 0.94608 % | ss_cold | 0.43897 .. 0.94608 | met |
| **core** | | | | | |
| noise_core | at most 40 nV/rtHz | 25.549 nV/rtHz | ff_hot | 19.926 .. 25.549 | met (extracted core) |

The release rows read the virtual-node differential in the first whole chop period after holdi has
opened the input short. With 10 mV on the bridge that mean is mostly the loop settling the step
that reaches Cin at that moment, and the next period reads about half of it. Nine more corners
were run outside CI (doc/crossings.md). There, release_signal reads 1.14 mV at fs_hot and 1.01 mV
at ss_cold_bcs, and release_signal_cm 1.21 mV at fs_hot with the bridge at VDD - 0.3 V, against the
project's 1 mV bound, and signoff/pending lists them.

## Pins

| pin | function |
|---|---|
| VDD, VSS | 3.0-3.6 V, 0 V |
| INP, INN | bridge input, common mode 0.3 V to VDD - 0.3 V, steps of at most 0.5 V (a 1 V downward step leaves the virtual nodes near 0.12 V for about 0.1 s); shorted to each other while the macro powers up, by a transmission gate that conducts over the whole common-mode range |
| OUTP, OUTN | differential output, common mode VDD/2, +-1 V full scale, 10 pF each |
| CLK | chop clock, 100 kHz, 0/VDD, duty 50 +- 0.1 % (held static, it holds the choppers) |
| TRIM4..TRIM0 | 5-bit trim of the reference, code 16 nominal |
| IMON | copy of the reference current, sourced into the pin (tester holds 0.5 V to VDD - 1 V); tied to VSS in use |

The duty of CLK is part of the offset budget: the demodulated mean of ota1's own offset is
Vos (2D - 1), about 6 uV at 3 sigma at the duty limits by the budget; rows offset_duty_lo and
offset_duty_hi hold the whole amplifier to 25 uV at 49.9 % and 50.1 %.

## Blocks

Each block is one hand-written subcircuit in cells/ (coupling.spice is written by cells/coupling.py).
The currents are the budget of each block from VDD at 3.3 V, typical; the supply row measures the
whole macro at 103.5 uA against a budget of 150 uA and the specification's 300 uA.

| cell | job | budget | sizing constraint |
|---|---|---|---|
| iref | constant-IC reference: PTAT core, trimmed rppd R2, gm/ID regulator with loop break reg_o/reg_i, mirrors, start-up, power-up timer with its two releases (hold, then holdi about 1 us later) | 34 uA (own branches 16.5, IMON 10, three 2.5 uA sources) | IMON 10.0 uA at code 16 after trim |
| clkgen | two-phase chop clock from CLK: p phases break before make, d phases make before break | 10 uA at 100 kHz | dead time three slow stages, overlap the middle one |
| chopper | four CMOS transmission gates, straight on p1, crossed on p2 | none static | input use wn=14u wp=24u (about 200 Ohm at mid-rail, at most 300 Ohm at ss_cold and ff_hot), feedback use wn=1u wp=2u |
| coupling | Cin (100 units) and Cfb (1 unit) a side of one 8u x 8u cap_cmim, bias network, power-up switch | none static | Cin/Cfb = 100, unit about 97 fF |
| ota1 | PMOS-input folded cascode with continuous-time CMFB1 (loop break cmfb1_o/cmfb1_i) and its bias | 50 uA (tail 20, loads 5, CMFB1 7.5, vcmi 2.5) | input pair at IC about 1 |
| demod | demodulating chopper at ota1's fold and load nodes, both current-source sets chopped | none static | no fold or load node ever left open |
| core | input and feedback choppers, coupling, ota1, demod, and the power-up clamps that short o1p to o1n and outp to outn until holdi falls: the block that is drawn (layout/core.py) | 50 uA (ota1) | no clock, hold or holdi track within 3 um of a virtual node's trunk |
| ota2 | class-A output stage a side, Miller compensation with rppd nulling resistor, CMFB2 (loop break cmfb2_o/cmfb2_i) | 40 uA (drivers 10, CMFB2 5, vref1 5, divider 2) | 10 pF load a side plus Cfb and the feedback chopper |
| ccia | the top level: iref, clkgen, core and ota2 with the loop-break pairs joined, the power-up short across INP and INN (a transmission gate opened by holdi and its inverse), and estimated wire loads between the blocks | 150 uA (margin 20) | |

## Layout of core

layout/core.py draws core from the kit's PCells (SG13_dev: pmosHV, nmosHV, cmim, ptap1, ntap1) with
every wire a straight segment that the script places; it reads every size from the netlists in
cells/ and stops if the netlist and the drawing disagree. The block is 175.6 um x 406.2 um.

| region | content |
|---|---|
| capacitor array | 200 Cin units and 2 Cfb units of 8 um x 8 um in 14 x 19 places at 11.0 um pitch (the Metal5 and TopMetal1 plates' own spacing), Cin columns interleaved on one centroid, the two Cfb units at the centre beside a dummy each, a ring of dummy units with their plates on vss |
| input pair | ABBA over BAAB with dummy fingers at the row ends, in one NWell on the tail together with the Cgd-neutralising devices |
| fold and loads | sinks and cascodes interdigitated with row-end dummies, PMOS loads and cascodes, CMFB1 |
| choppers | input and feedback choppers and the demodulator, every gate drawn alike |
| ties | a ptap row under every NMOS row, a ring round the block, an ntap in every well |

The virtual nodes run between vss shields, and their Metal4 trunks are placed last, in a column
that no clock, hold or holdi track reaches within 3 um. Every port and every net a bench reads (vgp, vgn,
vcmi, fa, fb, tail, ip, in, fp, fn) is labelled on Metal3 in the top cell. The benches of
signoff/ccia.toml simulate core's extraction (capacitance only) with the other blocks as schematics.

![core](doc/core_layout.png)

## Files

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: iref, clkgen, chopper, coupling, ota1, demod, core, ota2, ccia; coupling.spice is written by cells/coupling.py |
| layout/ | core.py draws core from the kit's PCells (build/gds/core.gds, never committed); render.py draws doc/core_layout.png from it |
| benches/ | plain ngspice decks, one a bench, powerup.inc shared by the chopping benches, and the Python that reduces their records; rules.py measures two layout rules on the GDS |
| python/ccia/ | measurements (chop-period means, sine fit, loop margins, settling, drift, layout rules) and the production trim |
| signoff/ | ccia.toml (benches, rows of the project, faults), core.toml (core alone, kind analog: DRC, LVS, extraction and its noise row), the locked ccia.limits.toml and core.limits.toml, pending (every unmet row and unbuilt part) |
| crossings/ | a configuration with eight more corners for `make crossings`, outside CI |
| tests/ | unit tests of the Python; tests/cases holds synthetic inputs, tests/faults the planted bugs |
| doc/ | design_review.rst (the review table), failures.md (design failures), ci-time.md, crossings.md, core_layout.png |

## Setting up and running

The project needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (OSDI models compiled), KLayout
with its Python module, Python 3 with NumPy, and `signoff`, the sign-off command installed on the
machine, which runs every bench at every corner and holds each figure to its locked row. Only a
last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that what failed
stands in signoff/pending.

    make sim     # the main job: the whole amplifier at typical, dc bench, its figures printed
    make test    # what CI runs: draws core, signoff run on each configuration in signoff/, then the Python tests

`.ci/run` installs what is missing, calls `make test` and prints signoff/pending. Both `make sim`
and `make test` draw core first, because every ccia bench simulates core's extraction. Other
targets: `make layout` draws build/gds/core.gds, `make crossings` runs each block's shortest bench
at nine more corners (doc/crossings.md), and `make gain-full` fits the gain over a whole 100 Hz
period.

Every chopping bench powers the chip up in ngspice's transient operating point (a 400 us ramp with
the clock held, benches/powerup.inc), because Newton does not converge on the bias element
(doc/failures.md). Each run fails if the power-up switch is still closed. The dc and duty benches
take a figure only once it has settled: each point settles for 140 us and is then read over two
windows of two chop periods, and a run whose two windows differ by more than 1 uV at the input
fails. Now and then ngspice stops a run, because the kit's MOS model takes the square root of a
slightly negative number at some bias points and ngspice cannot leave the NaN again
(doc/failures.md). Such a run is void, and its row stays in signoff/pending with a reason that
starts with 'tool:'. A stopped corner run gets a project row with the same bench, limit and corner
but another power-up or time step, and a stopped mismatch die is rerun alone with another step and
recorded in doc/failures.md. In the final CI run only one trim die stopped, so no stand-in row is
needed.

## Production trim

IMON is measured at codes 8 and 24 at 27 C. The trim law of the reference is
I(code) = A x (x - 2) with x = x16 (144 + code)/160, where A carries the die's process and x16 its
ratio errors; the two measurements fix both, and the code nearest 10.0 uA is chosen
(`python3 -m ccia.trim --code-a 8 --imon-a ... --code-b 24 --imon-b ...` with PYTHONPATH=python).
Missing, non-numeric, negative or non-monotonic measurements are refused.
