# CI time

## The run of ecc73bc

The clean-clone run of `.ci/run` at commit ecc73bc (2026-12-27, empty HOME, 8 cores, nothing else
running on the machine) took 56 min: spec check 2880 s, faults check 406 s, the 217 unit tests 23 s.
Its netlists and benches are those of 6b2621c below, so the difference is the load beside that run.
The 35 min bound is not met (signoff/pending, ci_time).

## The run of 6b2621c

The clean-clone run of `.ci/run` at commit 6b2621c (2026-12-26, empty HOME, 8 cores) took 107 min
against the 35 min bound of the architecture and budgets (section "CI time of the modes"), which is not met and stands in
signoff/pending as ci_time. Its spec check took 5686 s of wall time and its faults check 666 s. One
to three other ngspice runs (the traps and reruns of doc/failures.md) shared the eight cores for
most of it, so the figures below run high by up to about a third. Its netlists and benches are those
of 7e72368, the tree without the clock-loss detector. The run-seconds were read from the files'
times in build/signoff/ccia/spec, from a run's deck (or command) being written to the last file of
its folder being closed; a run that ngspice stopped counts up to its stop.

| bench | runs | wall s a run (mean) | longest | run-seconds |
|---|---|---|---|---|
| dc | 51 | 491.8 | 861.4 | 25,082 |
| duty | 6 | 358.6 | 406.8 | 2151 |
| gain | 3 | 2259.3 | 2330.3 | 6777 |
| glitch | 3 | 101.6 | 119.0 | 304 |
| ic | 6 | 89.0 | 92.7 | 533 |
| model | 6 | 192.3 | 331.6 | 1154 |
| noise | 3 | 47.9 | 48.2 | 143 |
| release | 6 | 159.5 | 173.3 | 957 |
| rnoise | 3 | 0.4 | 0.5 | 1 |
| rules | 3 | 5.2 | 5.3 | 15 |
| stab | 15 | 93.9 | 184.0 | 1408 |
| startup | 3 | 1535.8 | 1655.3 | 4607 |
| supply | 1 | 125.7 | 125.7 | 126 |
| trim | 39 | 49.1 | 60.7 | 1915 |
| wake | 3 | 16.0 | 18.0 | 47 |
| all | | | | 45,227 |

The dc bench holds more than half of it, and the gain and start-up benches, three runs each, set the
longest single runs (39 and 28 min). No cut has been made since the run of 4976b12 below.

## The run of 44462bc

The clean-clone run of `.ci/run` at commit 44462bc (2026-12-26, empty HOME, 8 cores) took 6628 s,
110 min 28 s, against the 35 min bound, and failed (doc/failures.md, "The mended tree's power-ups
stopped in CI"). Its spec check took 5516 s of wall time and its faults check 1034 s. The run-seconds
below were read from the files' times in build/signoff/ccia/spec as before; a run that ngspice
stopped counts up to its stop. trim and model write no run folder there and are not counted.

| bench | runs | wall s a run (mean) | longest | run-seconds |
|---|---|---|---|---|
| clock_stop | 4 | 585.8 | 636.4 | 2343 |
| dc | 51 | 424.1 | 707.7 | 21627 |
| duty | 6 | 335.5 | 465.9 | 2013 |
| gain | 3 | 1810.3 | 1940.7 | 5431 |
| glitch | 3 | 85.1 | 85.6 | 255 |
| ic | 6 | 110.0 | 121.3 | 660 |
| noise | 3 | 46.0 | 51.0 | 138 |
| release | 6 | 138.5 | 152.8 | 831 |
| rnoise | 3 | 0.2 | 0.2 | 1 |
| stab | 15 | 98.1 | 256.1 | 1472 |
| startup | 3 | 1376.8 | 1576.9 | 4130 |
| supply | 1 | 125.6 | 125.6 | 126 |
| wake | 3 | 9.4 | 9.5 | 28 |
| all | | | | 39,056 |

Two things add up to this. The machine of this run was slower: 4976b12's glitch bench at tt, run
alone on it the same day, took 67 s against 33.3 s a run in that commit's own CI run below, and
the tree of 44462bc took 81 s in the same test, 21 % more (the delay line's capacitors, CMFB2's
resistor strings, the wider input short and the clock-loss detector). The clock_stop bench added
four runs of about 10 min; it was taken out with the clock-loss detector after this run. The bound of the architecture and budgets (section "CI time of the modes"), at most 35 min,
is therefore not met here, and this run cannot be set against the record below without a run of
the old tree on the same machine.

## The run of 4976b12

Measured in the clean-clone run of `.ci/run` named in the README (commit 4976b12, 2026-12-26,
empty HOME): 8 cores, one ngspice thread a run, core extracted from its layout (capacitance only),
the other blocks as schematics. "Wall s a run" is the time from a run's deck being written to the
last file of its folder being closed while eight runs shared the eight cores, so it stands for CPU
time. It was read from the files' times in build/signoff/ccia/spec, not from a profiler, in the
same way as the run of c3adae7 that the last column compares with.

| bench | runs | chop periods a run | power-ups a run | wall s a run (mean) | longest | run-seconds | c3adae7 |
|---|---|---|---|---|---|---|---|
| dc | 51 | 18 a zero-input point, 20 a +-10 mV point: 54 (mismatch), 18 (offset_ss_36), 94 (nominal) | 1 to 3 | 148.8 | 260.3 | 7587 | 9067 |
| duty | 6 | 36 | 2 | 105.4 | 106.8 | 632 | 843 |
| gain | 3 | 315 | 1 | 705.6 | 727.6 | 2117 | 2380 |
| glitch | 3 | 6 | 1 | 33.3 | 34.0 | 100 | 136 |
| ic | 6 | 0 | 2 (the corner's temperature and 27 C) | 28.8 | 29.2 | 173 | 535 |
| model | 6 | 11 in the ripple transient | 3 (ac, noise, ripple transient), 1 for model_gain | 54.0 | 84.1 | 324 | - |
| noise | 3 | 0 | 1 | 14.6 | 14.8 | 44 | 128 |
| release | 6 | 27 (supply ramp inside the run) | 0 | 59.7 | 61.6 | 358 | - |
| rnoise | 3 | 0 | 0 | 0.1 | 0.1 | 0 | 0 |
| rules | 3 | - | - | 2.0 | 2.0 | 6 | 6 |
| stab | 15 | 0 | 4 (the corner, one a loop), 2 (bw_drift), 1 (pm_ref_code0, pm_ref_code31) | 29.3 | 58.9 | 440 | 2172 |
| startup | 3 | 205 (supply ramps inside the run) | 0 | 411.6 | 418.9 | 1235 | 2396 |
| supply | 1 | 10 | 1 | 44.8 | 44.8 | 45 | 54 |
| trim | 39 | 0 | 0 (three 350 us supply ramps of the reference alone) | 18.0 | 18.9 | 702 | 1310 |
| wake | 3 | 0 | 0 | 6.1 | 6.1 | 18 | 22 |
| all | | | | | | 13,781 | 19,048 |

The runs add up to 13,781 run-seconds against 19,048 in the run of c3adae7, a cut of 27.7 %, with
the model bench, which came later, counted in. Without it they add up to 13,457 run-seconds, a cut
of 29.4 %. The spec check's wall time was 1733 s against 2429 s (28.7 %), the faults check took
252 s, core's configuration about 30 s, and the whole `.ci/run` 33 min 32 s. It stays below the 60
min limit and misses the 30 min aim.

The benches that no cut touched ran about 5 % slower in the clean-clone run of 68fecc3 than in
this one and in the run of e2d9ad9 (dc 7961 run-seconds against 7587 and 7571), on the same
machine with the same decks, so a single run's total is good to about that much.

## Where the time goes

One zero-input dc run at ss_cold on the nominal die took 58.8 s with the 600 us power-up, and its
power-up (optran and op) about 21 s of it, so a third. The rest is the chopping transient, whose
cost follows the number of chop periods more than the step limit: with 100 ns in place of 50 ns
the same run took 9 % less. With KLU the run took seven times longer. These were copies of the dc
deck that signoff wrote for ss_cold, run with ngspice alone, two or three at a time, on 2026-12-26.
Power-up steps of 200 ns in place of 100 ns made the dc bench at tt with two mismatch dies only 6 %
faster (`signoff sim signoff/ccia.toml dc --corner tt --samples 2 --at pustep=200n`, 4 min 10 s
against 4 min 25 s for its runs, both sets at once), so the power-up step was left alone.

Every `ac` and `noise` analysis of ngspice solves its operating point again, and with optran that
is a whole transient power-up of about 14 s at tt. An ac solution overwrites the last operating
point, and ngspice's noopac option serves linear circuits only. A Newton operating point started
from the last one (`optran 1 0 0`) and one started from .nodeset lines written by `wrnodev` both
turned NaN at their first iteration. So each analysis keeps the point it solves (`option
keepopinfo` writes it as op1, op2, ...), and the benches read their checks there in place of a
separate `op` before it: a stab run at a corner powers up four times, once for each loop, and an
ic run once at each temperature. The stab runs of bw_drift measure the main loop alone and those of
pm_ref_code0 and pm_ref_code31 the reference's loop alone. Before these two cuts a stab run powered
up five or six times, an ic run four and a noise run twice. The four power-ups of a stab run at a
corner, about 14 s each at tt, are the price of one deck for four loops, and the bench keeps them.
They are a choice of bench, not an open item.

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
  which saved no time, because the power-ups dominate.
- stab, ic and noise run no `op` of their own before an ac or noise analysis, and read the analysis'
  own operating point (4a6e7d8). Every figure at tt stayed the same to the last printed digit.
- A stab run measures only the loops its row reads (3d02766). The margins and bw_drift at tt and at
  the nine crossings stayed the same to the last printed digit.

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
