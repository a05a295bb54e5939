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

Every figure below comes from one run: the clean-clone run of `.ci/run` at commit 935e09d on
2026-12-25 with an empty HOME (`signoff run` on signoff/ccia.toml and on signoff/core.toml, whole), on the schematic
netlists (transistors, no layout, no extraction, no model). "Worst" is the worst figure over the
corners tt, ss_cold and ff_hot, the listed temperatures and the mismatch dies of the row; a 3sigma
entry is about the mean of 12 dies. The last line of both configurations was SIGNOFF OPEN: the
faults check caught all three planted faults, and every row not met stands in signoff/pending
with its reason. Nothing here is signed off. Rows after "project rows" are the project's own;
noise_core is core's own row, run on the schematic until core is drawn.

| row | limit | worst | where | least .. greatest | state |
|---|---|---|---|---|---|
| offset | at least -25, at most 25 uV | 83.401 | ss_cold, 3sigma of 12 samples | -78.79 .. 83.401 | missed on the schematic |
| gain | at least 39.5, at most 40.5 dB | 39.947 | ss_cold | 39.947 .. 39.951 | met on the schematic |
| noise | at most 40 nV/rtHz | 25.108 | ff_hot | 19.632 .. 25.108 | met on the schematic |
| iref_trim | at least -5, at most 5 % | -0.7102 | ff_hot temp=27 | -0.7102 .. 0.586 | met on the schematic |
| ic_drift | at most 15 % | 5.0471 | ff_hot temp=125 | 2.3035 .. 5.0471 | met on the schematic |
| cmrr | at least 90 dB | 95.832 | ss_cold sample 11 | 95.832 .. 145.7 | met on the schematic |
| supply | at most 300 uA | 103.5 | tt | 103.5 .. 103.5 | met on the schematic |
| offset_stretch | at least -5, at most 5 uV | 83.401 | ss_cold, 3sigma of 12 samples | -78.79 .. 83.401 | missed on the schematic (stretch) |
| ic_drift_stretch | at most 8 % | 5.0471 | ff_hot temp=125 | 2.3035 .. 5.0471 | met on the schematic (stretch) |
| function_tt | at least 39.5, at most 40.5 dB | 39.949 | tt | 39.949 .. 39.949 | met on the schematic |
| function | at least 39.5, at most 40.5 dB | 39.937 | ss_cold | 39.937 .. 39.952 | met on the schematic |
| pm_loop | at least 45 deg | 95.143 | ff_hot | 95.143 .. 95.628 | met on the schematic |
| pm_cmfb1 | at least 45 deg | 126.35 | ss_cold | 126.35 .. 126.76 | met on the schematic |
| pm_cmfb2 | at least 45 deg | 139.67 | ff_hot | 139.67 .. 141.54 | met on the schematic |
| pm_ref | at least 45 deg | 66.137 | ff_hot | 66.137 .. 70.034 | met on the schematic |
| startup_iref | at least 5 uA | 6.3241 | ss_cold | 6.3241 .. 15.128 | met on the schematic |
| startup_time | at most 500 us | 284.1 | ss_cold | 214.1 .. 284.1 | met on the schematic |
| model_ripple | at least -20, at most 20 % | - | - | - | not built (pending) |
| rule_lub | at most 20 um | - | - | - | not built (pending) |
| rule_wide_space | at least 0 um | - | - | - | not built (pending) |
| **project rows** | | | | | |
| offset_duty_lo | at least -25, at most 25 uV | 54.065 | tt sample 1 | -26.461 .. 54.065 | missed on the schematic |
| offset_duty_hi | at least -25, at most 25 uV | -41.601 | tt sample 1 | -41.601 .. 23.122 | missed on the schematic |
| iref_trim_mismatch | at least -5, at most 5 % | -1.349 | tt temp=27 sample 9 | -1.349 .. 1.15 | met on the schematic |
| bw_drift | at least -25, at most 25 % | -6.759 | ss_cold temp=-55 | -6.759 .. 2.237 | met on the schematic |
| pm_ref_code0 | at least 45 deg | 62.944 | ff_hot code4=0 | 62.944 .. 67.077 | met on the schematic |
| pm_ref_code31 | at least 45 deg | 68.578 | ff_hot code0=1 code1=1 code2=1 code3=1 code4=1 | 68.578 .. 72.037 | met on the schematic |
| fold_glitch | at most 150 mV | 95.474 | ff_hot | 60.129 .. 95.474 | met on the schematic |
| rppd_noise | at least -2, at most 2 % | 0.94608 | ss_cold | 0.43897 .. 0.94608 | met |
| **core** | | | | | |
| noise_core | at most 40 nV/rtHz | 25.108 | ff_hot | 19.632 .. 25.108 | met on the schematic; pending until core is drawn and extracted |

## Pins

| pin | function |
|---|---|
| VDD, VSS | 3.0-3.6 V, 0 V |
| INP, INN | bridge input, common mode 0.3 V to VDD - 0.3 V |
| OUTP, OUTN | differential output, common mode VDD/2, +-1 V full scale, 10 pF each |
| CLK | chop clock, 100 kHz, 0/VDD, duty 50 +- 0.1 % (held static, it holds the choppers) |
| TRIM4..TRIM0 | 5-bit trim of the reference, code 16 nominal |
| IMON | copy of the reference current, sourced into the pin (tester holds 0.5 V to VDD - 1 V); tied to VSS in use |

The duty of CLK is part of the offset budget: the demodulated mean of ota1's own offset is
Vos (2D - 1), which the budget puts at about 6 uV at 3 sigma at the duty limits; the first
cut reads up to 54 uV on six dies at tt (rows offset_duty_lo and offset_duty_hi, pending).

## Blocks

Each block is one hand-written subcircuit in cells/ (coupling.spice is written by cells/coupling.py).
The currents are the budget of each block from VDD at 3.3 V, typical; the supply row measures the
whole macro at 103.5 uA against a budget of 150 uA and the specification's 300 uA.

| cell | job | budget | sizing constraint |
|---|---|---|---|
| iref | constant-IC reference: PTAT core, trimmed rppd R2, gm/ID regulator with loop break reg_o/reg_i, mirrors, start-up, power-up hold | 34 uA (own branches 16.5, IMON 10, three 2.5 uA sources) | IMON 10.0 uA at code 16 after trim |
| clkgen | two-phase chop clock from CLK: p phases break before make, d phases make before break | 10 uA at 100 kHz | dead time three slow stages, overlap the middle one |
| chopper | four CMOS transmission gates, straight on p1, crossed on p2 | none static | input use wn=14u wp=24u (about 200 Ohm at mid-rail, at most 300 Ohm at ss_cold and ff_hot), feedback use wn=1u wp=2u |
| coupling | Cin (100 units) and Cfb (1 unit) a side of one 8u x 8u cap_cmim, bias network, power-up switch | none static | Cin/Cfb = 100, unit about 97 fF |
| ota1 | PMOS-input folded cascode with continuous-time CMFB1 (loop break cmfb1_o/cmfb1_i) and its bias | 50 uA (tail 20, loads 5, CMFB1 7.5, vcmi 2.5) | input pair at IC about 1 |
| demod | demodulating chopper at ota1's fold and load nodes, both current-source sets chopped | none static | no fold or load node ever left open |
| core | input and feedback choppers, coupling, ota1, demod: the block that is drawn | 50 uA (ota1) | |
| ota2 | class-A output stage a side, Miller compensation with rppd nulling resistor, CMFB2 (loop break cmfb2_o/cmfb2_i) | 40 uA (drivers 10, CMFB2 5, vref1 5, divider 2) | 10 pF load a side plus Cfb and the feedback chopper |
| ccia | the top level: iref, clkgen, core and ota2 with the loop-break pairs joined and estimated wire loads | 150 uA (margin 20) | |

## Files

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: iref, clkgen, chopper, coupling, ota1, demod, core, ota2, ccia; coupling.spice is written by cells/coupling.py |
| benches/ | plain ngspice decks, one a bench, and the Python that reduces their records |
| python/ccia/ | measurements (chop-period means, sine fit, loop margins, settling, drift) and the production trim |
| signoff/ | ccia.toml (benches, rows of the project, faults), core.toml (core alone, kind analog, its noise row; no layout yet), ccia.limits.toml and core.limits.toml (the locked rows), pending (every unmet row and unbuilt part) |
| tests/ | unit tests of the Python; tests/cases holds synthetic inputs, tests/faults the planted bugs |
| doc/ | review table, design failures, CI time |
| doc/design_review.rst | the second review of the plan |

## Setting up and running

The project needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (OSDI models compiled), Python 3
with NumPy, and `signoff`, the sign-off command installed on the machine, which runs every bench at
every corner and holds each figure to its locked row. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that what failed stands in signoff/pending.

    make sim     # the whole amplifier at typical: dc bench, its figures printed
    make test    # what CI runs: signoff run on each configuration in signoff/, whole, then the Python tests

`.ci/run` installs what is missing, calls `make test` and prints signoff/pending. signoff notes for each
bench that its operating point came from ngspice's transient operating point: the benches ask for
it on purpose (a 600 us power-up with the clock held; Newton does not converge on the bias
element, doc/failures.md), and each fails a run whose power-up switch is still closed.

## Production trim

IMON is measured at codes 8 and 24 at 27 C. The trim law of the reference is
I(code) = A x (x - 2) with x = x16 (144 + code)/160, where A carries the die's process and x16 its
ratio errors; the two measurements fix both, and the code nearest 10.0 uA is chosen
(`python3 -m ccia.trim --code-a 8 --imon-a ... --code-b 24 --imon-b ...` with PYTHONPATH=python).
Missing, non-numeric, negative or non-monotonic measurements are refused.
