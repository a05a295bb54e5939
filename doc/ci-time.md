# CI time

Measured in the clean-clone run of `.ci/run` named in the README (commit e2d9ad9, 2026-12-26,
empty HOME): 8 cores, one ngspice thread a run, core extracted from its layout (capacitance only),
the other blocks as schematics. "Wall s a run" is the time from a run's deck being written to the
last file of its folder being closed while eight runs shared the eight cores, so it stands for CPU
time. It was read from the files' times in build/signoff/ccia/spec, not from a profiler, in the
same way as the run of c3adae7 that the last column compares with.

| bench | runs | chop periods a run | power-ups a run | wall s a run (mean) | longest | run-seconds | c3adae7 |
|---|---|---|---|---|---|---|---|
| dc | 51 | 18 a zero-input point, 20 a +-10 mV point: 54 (mismatch), 18 (offset_ss_36), 94 (nominal) | 1 to 3 | 148.4 | 259.3 | 7571 | 9067 |
| duty | 6 | 36 | 2 | 105.3 | 106.5 | 632 | 843 |
| gain | 3 | 315 | 1 | 705.5 | 725.1 | 2116 | 2380 |
| glitch | 3 | 6 | 1 | 33.2 | 33.6 | 100 | 136 |
| ic | 6 | 0 | 2, and one more in each AC sweep | 56.9 | 58.5 | 341 | 535 |
| noise | 3 | 0 | 1, and one more in the noise analysis | 28.9 | 29.3 | 87 | 128 |
| release | 6 | 27 (supply ramp inside the run) | 0 | 59.7 | 61.3 | 358 | - |
| rnoise | 3 | 0 | 0 | 0.1 | 0.1 | 0 | 0 |
| rules | 3 | - | - | 1.9 | 1.9 | 6 | 6 |
| stab | 15 | 0 | 1, and one more in each AC sweep | 77.1 | 88.0 | 1157 | 2172 |
| startup | 3 | 205 (supply ramps inside the run) | 0 | 408.0 | 415.8 | 1224 | 2396 |
| supply | 1 | 10 | 1 | 44.6 | 44.6 | 45 | 54 |
| trim | 39 | 0 | 0 (three 350 us supply ramps of the reference alone) | 18.0 | 18.5 | 703 | 1310 |
| wake | 3 | 0 | 0 | 6.1 | 6.1 | 18 | 22 |
| all | | | | | | 14,357 | 19,048 |

The runs add up to 14,357 run-seconds against 19,048 in the run of c3adae7, a cut of 24.6 %, which
is 71 run-seconds short of a quarter. The wall time of the spec check fell from 2429 s to 1814 s
(25.3 %), the faults check took 247 s, core's configuration about 60 s, and the whole `.ci/run`
35 min 4 s. It stays below the 60 min limit and misses the 30 min aim. The shortfall stands in
signoff/pending.

## Where the time goes

One zero-input dc run at ss_cold on the nominal die took 58.8 s with the 600 us power-up, and its
power-up (optran and op) about 21 s of it, so a third. The rest is the chopping transient, whose
cost follows the number of chop periods more than the step limit: with 100 ns in place of 50 ns
the same run took 9 % less. With KLU the run took seven times longer. These were copies of the dc
deck that signoff wrote for ss_cold, run with ngspice alone, two or three at a time, on 2026-12-26.

Every `ac` and `noise` analysis computes its operating point again, and with optran that is a
whole transient power-up: the log of the stab run at tt shows five transient operating points, one
for its `op` and one for each of its four sweeps, each about 14 s by the times of the files it
wrote, and an ic run has four. Halving
the points of the stab sweeps saved no time, which is how this was found. The figures do not
depend on it, but each of these power-ups is one more chance of a stop, and they are the next cut:
about 700 run-seconds in the stab and ic benches. Both stand in signoff/pending.

## Cuts

Each cut was timed and its figures compared, and a cut was taken only where no figure moved by more
than the bench's own settledness bound (1 uV at the input for dc and duty, 0.1 % for trim):

- Every power-up ends at 400 us in place of 600 us. The hold timer runs out at 330-360 us at
  ss_cold, and before 370 us on each of 12 mismatch dies there. The nominal die's offset moved by
  0.002 uV.
- stab takes its 27 C reference only in the runs of bw_drift (ref27 = 1), and at a 27 C corner from
  its first power-up; ic likewise.
- The start-up bench steps at most 50 ns in place of 20 ns (30 % faster, the same figures within
  0.001 mV and 0.1 us), and records 600 us and 1.45 ms in place of 700 us and 1.6 ms, which still
  show a settling time up to the 500 us limit.
- The trim bench records 350 us in place of 600 us: IMON is settled by 150 us but for a 0.02 % step
  when the hold timer runs out, by 300 us at 27 C.
- release_vg reads the corner runs of the dc bench, in place of two runs of its own.
- The stab sweeps take 25 points a decade in place of 50 (the margins move by at most 0.03 deg),
  which saved no time for the reason above.

Tried and not taken: each dc point settling for 110 us in place of 140 us. Six of the 24 dies at
ss_cold (offset and offset_ss_36) then still moved by 1.43 to 1.62 uV between the two windows, and
the bench failed them.

## Before the budget

One extracted dc run and one extracted start-up run were timed before the earlier cuts were chosen
(`signoff sim` on 2026-12-25, eight to ten ngspice runs sharing the eight cores):

| run | steps at most | wall time |
|---|---|---|
| dc at tt, nominal die, all five points (88 chop periods, 3 power-ups) | 20 ns | 13.4 min |
| start-up at ss_cold and ff_hot, fast ramp only (70 chop periods) | 20 ns | 7.7 and 9.4 min |
| start-up at ss_cold, fast ramp only | 50 ns | 3.8 min |
| dc at tt, mismatch sample 2, mid-rail point only | 20 ns / 50 ns | 157 / 112 s (111 / 85 s of CPU) |
