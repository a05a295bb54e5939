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

RESULTS_TABLE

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
Vos (2D - 1), about 6 uV at 3 sigma at the duty limits.

## Files

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: iref, clkgen, chopper, coupling, ota1, demod, core, ota2, ccia; coupling.spice is written by cells/coupling.py |
| benches/ | plain ngspice decks, one a bench, and the Python that reduces their records |
| python/ccia/ | measurements (chop-period means, sine fit, loop margins, settling, drift) and the production trim |
| signoff/ | ccia.toml (benches, rows of the project, faults), ccia.limits.toml (the locked rows), pending (every unmet row and unbuilt part) |
| tests/ | unit tests of the Python; tests/cases holds synthetic inputs, tests/faults the planted bugs |
| docs/ | review table, design failures, CI time |
| doc/design_review.rst | the second review of the plan |

## Setting up and running

The project needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (OSDI models compiled), Python 3
with NumPy, and `signoff`, the sign-off command installed on the machine, which runs every bench at
every corner and holds each figure to its locked row. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that what failed stands in signoff/pending.

    make sim     # the whole amplifier at typical: dc bench, its figures printed
    make test    # what CI runs: signoff run on signoff/ccia.toml, whole, then the Python tests

`.ci/run` installs what is missing, calls `make test` and prints signoff/pending.

## Production trim

IMON is measured at codes 8 and 24 at 27 C. The trim law of the reference is
I(code) = A x (x - 2) with x = x16 (144 + code)/160, where A carries the die's process and x16 its
ratio errors; the two measurements fix both, and the code nearest 10.0 uA is chosen
(`python3 -m ccia.trim --code-a 8 --imon-a ... --code-b 24 --imon-b ...` with PYTHONPATH=python).
Missing, non-numeric, negative or non-monotonic measurements are refused.
