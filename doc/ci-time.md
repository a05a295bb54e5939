# CI time

Measured in the clean-clone run of `.ci/run` on 2026-12-25 (8 cores, one ngspice thread a run,
schematic netlists). "Wall s a run" is the time from a run's deck being written to its log being
closed while eight runs shared the eight cores, so it stands for CPU time; it was read from the
files' times in build/signoff/ccia/spec, not from a profiler.

| bench | runs | chop periods a run | operating points a run | wall s a run (mean) | run-seconds in all |
|---|---|---|---|---|---|
| dc | 39 | 75 | 3 | 212 | 8273 |
| duty | 6 | 30 | 2 | 92 | 550 |
| gain | 3 | 340 | 1 | 730 | 2189 |
| glitch | 3 | 6 | 1 | 28 | 84 |
| ic | 6 | 0 | 4 | 56 | 338 |
| noise | 3 | 0 | 2 | 29 | 86 |
| rnoise | 3 | 0 | - | 0 | 1 |
| stab | 15 | 0 | 6 | 89 | 1335 |
| startup | 3 | 230 | 0 | 474 | 1422 |
| supply | 1 | 10 | 1 | 35 | 35 |

(trim runs are the project's own command, 39 runs of a few seconds each, not timed here.)

- Operating point: about 14 s a run (the noise bench's two transient operating points take 29 s).
- Chopping transient: (212 - 3 x 14) / 75 = 2.3 s per chop period in the dc bench, 2.1 s in the gain
  bench and 2.1 s in the start-up bench: above the 0.5-1.5 s the plan assumed.
- The spec check took 1844 s (31 min) of wall time; the three planted faults add their reruns
  (function_tt at tt, fold_glitch and the start-up bench at three corners) and the Python tests take
  seconds. The whole `.ci/run` took 45 min 39 s of wall time (265 min of user CPU), so it misses the
  30 min aim.
- A second clean-clone run of `.ci/run` on 2026-12-25, with core's own configuration added, took
  46 min 28 s of wall time (256 min of user CPU): ccia's spec check 1731 s, its faults check 1014 s
  (the three faults run side by side, and the start-up fault's three start-up runs set its length,
  read from the files' times in build/signoff/ccia/faults), core's noise row 38 s.
- A third clean-clone run, at commit 935e09d (comments of the cells only changed, netlists and
  figures the same), took 51 min 58 s of wall time (303 min of user CPU): ccia's spec check 2090 s,
  its faults check 985 s, core's noise row 38 s. Wall time thus varied by about 12 % between
  identical runs on this machine.

What would shorten it, not done: a step limit above 20 ns during chopping (100 ns cut the dc bench by
a third but stopped the gain and start-up runs at a chop edge, doc/failures.md); shorter dc
plateaus (the 100 us settling is seven loop time constants).
