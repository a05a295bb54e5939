# CI time

Measured in the clean-clone run of `.ci/run` named in the README (commit c3adae7, 2026-12-25, empty HOME): 8 cores, one ngspice
thread a run, core extracted from its layout (capacitance only), the other blocks as schematics.
"Wall s a run" is the time from a run's deck being written to its last log being closed while
eight runs shared the eight cores, so it stands for CPU time; it was read from the files' times in
build/signoff/ccia/spec, not from a profiler.

| bench | runs | chop periods a run | power-ups a run | wall s a run (mean) | longest | run-seconds in all |
|---|---|---|---|---|---|---|
| dc | 53 | 18 a zero-input point, 20 a +-10 mV point: 54 (mismatch), 18 (offset_ss_36, release_vg), 94 (nominal) | 1 to 3 | 171 | 312 | 9067 |
| duty | 6 | 36 | 2 | 140 | 146 | 843 |
| gain | 3 | 315 | 1 | 793 | 814 | 2380 |
| glitch | 3 | 6 | 1 | 45 | 48 | 136 |
| ic | 6 | 0 | 2 | 89 | 92 | 535 |
| noise | 3 | 0 | 1 | 43 | 45 | 128 |
| rnoise | 3 | 0 | 0 | 0 | 0 | 0 |
| rules | 3 | - | - | 2 | 2 | 6 |
| stab | 15 | 0 | 2 | 145 | 154 | 2172 |
| startup | 3 | 230 | 0 (supply ramps inside the run) | 799 | 813 | 2396 |
| supply | 1 | 10 | 1 | 54 | 54 | 54 |
| trim | 39 | 0 | 0 (three supply ramps of the reference alone) | 34 | 42 | 1310 |
| wake | 3 | 0 | 0 | 7 | 8 | 22 |

The whole `.ci/run` took 47 min 5 s of wall time: ccia's spec check 2429 s, its faults check 332 s
(four faults side by side; the start-up fault now sits on the wake bench and fails within 30 s),
core's configuration about 65 s, and the Python tests seconds. It stays below the 60 min limit and
misses the 30 min aim. The clean-clone run of 7c1ceac took 43 min 54 s: spec 2282 s and faults
296 s, with seven runs stopped early by ngspice (doc/failures.md).

## Before the budget

One extracted dc run and one extracted start-up run were timed before the cuts below were chosen
(`signoff sim` on 2026-12-25, eight to ten ngspice runs sharing the eight cores):

| run | steps at most | wall time |
|---|---|---|
| dc at tt, nominal die, all five points (88 chop periods, 3 power-ups) | 20 ns | 13.4 min |
| start-up at ss_cold and ff_hot, fast ramp only (70 chop periods) | 20 ns | 7.7 and 9.4 min |
| start-up at ss_cold, fast ramp only | 50 ns | 3.8 min |
| dc at tt, mismatch sample 2, mid-rail point only | 20 ns / 50 ns | 157 / 112 s (111 / 85 s of CPU) |

The extracted core made every chopping run about 1.5 to 3 times slower than the schematic of the
first cut (2.1 to 2.3 CPU-s a chop period), part of it from the load on the machine. Without cuts
the whole CI would have taken well over an hour.

## Cuts

- The mismatch samples after the first run only the zero-input points of the dc bench (the gain
  needs no mismatch), and the project row offset_ss_36 and the release row leave out its two
  common-mode points (`cmpoints = 0`).
- Each dc and duty point settles for 140 us, then two windows of 20 us (a power-up now ends within
  101 times ota1's offset of the output, 56-69 mV, in place of a saturated output), against 100 us
  of settling and one 50 us window before.
- Chopping transients after the benches' power-up step at most 50 ns in the dc, duty and gain
  benches. The start-up bench keeps 20 ns, because with 50 ns its ramp stopped at the PTAT core.
- The gain bench fits 0.15-3.15 ms in place of 0.4-3.4 ms.
- The start-up fault runs the wake bench (the reference alone, 150 us) in place of the start-up bench
  at three corners.

The runs add up to 317 min of run time (19,048 run-seconds), spread over eight cores during the
40 min of the spec check. The gain and start-up runs take about 13 min each, so the spec
check cannot end sooner than they do, wherever they are placed.
