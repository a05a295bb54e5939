Design review
=============

The review table of ccia. R1-R16 were found by reading the plan before any circuit existed, S1-S4 by
a second reading of the plan and the specification, R17-R22 and R28-R29 in the first transistor cut,
R23-R27 by reading the layout and model plan, L1 in the first extraction of the drawn core, R30-R35
in a clean-clone run, reruns and crossings of the drawn core, R36-R53 and R59 in a review of the
first release, R60 in the traps of the CI run of 6b2621c, R61 in a reading of the datasheet and the
trim command line, and R54-R58 in a reading of the plan's ripple-reduction loop, programmable gain,
clock loss and output common mode. Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and its state today.

"CI run" is the clean-clone run of ``.ci/run`` at commit c3adae7 (2026-12-25), on the extracted
core with the other blocks as schematics, "run of 497ee8f" the whole sign-off run of that commit,
"final CI run" the clean-clone run of 4976b12, and "CI run of 44462bc" the clean-clone run of that
commit, and "CI run of 6b2621c" the clean-clone run of that commit named in the README (the present
netlists and benches), which the rows from R36 on read. "Study" is a run made once
outside CI with ``signoff sim`` on the schematic (2026-12-25); its deck or cell copy was a scratch
copy and is not kept, so the row says what was changed and what it read. The rows up to L1 keep the
figures of the run they name.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 20 16

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - R1
     - Loops with no break point: CMFB1, CMFB2 and the reference's regulation closed inside one
       leaf, so their margins could not be probed.
     - serious
     - Each loop crosses its cell's boundary at a port pair (cmfb1_o/i, cmfb2_o/i, reg_o/i) joined
       in ccia.spice; the stab bench builds the amplifier from the leaves with a probe in each
       pair.
     - Rows pm_loop, pm_cmfb1, pm_cmfb2, pm_ref (CI run). Study: 5 pF and 20 pF from cmfb1_o to vdd
       in an ota1 copy, stab bench at tt.
     - Margins: pm_loop 94.98-95.48 deg, pm_cmfb1 126.27-126.66, pm_cmfb2 139.63-141.5, pm_ref
       66.15-70.04 over tt, ss_cold and ff_hot (CI run). Study: pm_loop and pm_ref do not move;
       pm_cmfb1 falls 6.5 and 24.4 deg and pm_cmfb2 falls with it (3.3 and 14.3 deg), because
       ota2's drivers take o1's common mode, so CMFB2's loop contains CMFB1. Every margin stays
       above 100 deg; a change to either loop reruns both rows.
   * - R2
     - The drawn core had no configuration in which DRC, LVS and extraction could judge it.
     - serious
     - signoff/core.toml (kind analog) includes the locked core.limits.toml and lists core with its
       layout.
     - signoff run signoff/core.toml (CI run).
     - Fixed: zero DRC errors, LVS match (265 devices, 25 ports), extraction, and noise_core
       19.93-25.56 nV/rtHz; its last line SIGNOFF PASS in the CI run.
   * - R3
     - The layout fault could not trip LU.b: the input pair is PMOS, so removing its ties moves no
       N+.
     - serious
     - The planted layout fault removes the ties beside the NMOS sinks and cascodes.
     - Fault core_no_ties against rule_lub; tests/test_rules.py (ties at 19 and 21 um, both
       orders).
     - Fixed: rule_lub reads 9 um on the drawn core and 70 um with the fault, which the faults
       check catches (CI run).
   * - R4
     - The ripple comparison had no cause at the nominal corners.
     - serious
     - A known square-wave current locked to CLK drives model and transistors alike.
     - Row model_ripple (final CI run); study: the model bench at tt with the current doubled
       (``signoff sim signoff/ccia.toml model --corner tt --samples 0 --at inject=2``, 2026-12-26).
     - Met: ripple_err_pct +4.1 % to +6.1 % at the three corners, with the ripple 31.8 to 56.7
       times the ripple before the injection starts (the bench fails below 20). Doubling the current
       read 48.79 mV from the model against 24.40 mV, 45.61 mV from the transistors against 23.02
       mV, and 0.494 mV before the injection both times.
   * - R5
     - The ic bench opened CMFB1, so Gm read wrong at one end of the temperature range.
     - serious
     - CMFB1 stays closed; a 0 V source between o1p and o1n takes the differential current; Gm over
       v(vgp, vgn) on labelled nets.
     - Row ic_drift (CI run). Study: a copy of the ic bench printing the pair's own gm and ids at
       tt, ss_cold and ff_hot, -55 C and 125 C, and with o1's common mode moved 50 mV.
     - Met: the bench reads 1.25-1.53 % below the devices' own gm at all six points (2 % allowed);
       a 50 mV move changes it by under 0.001 %. ic_drift 2.30-5.05 % at -55 C and 125 C (CI run).
   * - R6
     - Logic without a planted fault.
     - serious
     - Fault demod_bbm: the demodulator's phases made break-before-make.
     - Row fold_glitch and its fault (CI run).
     - Fixed: fold_glitch 55.6-87.5 mV as built, 314.5-653.0 mV with the fault, caught (CI run).
   * - R7
     - The start-up bench passed a dead macro.
     - serious
     - Settling is judged against a final value that must lie within 40 +- 0.5 dB of the input;
       IMON at the end; start-up released on the regulator's output.
     - Rows startup_iref, startup_time, wake_iref (CI run). Study: 24 output and bias nodes held at
       vdd, at 0, or split until 10 us, 1 us ramp, at ss_cold, ff_hot and ff at 125 C and 3.0 V.
     - Met: all nine study cases settle in 94-314 us with IMON as in an ordinary start and the
       final mean at 39.94-39.96 dB. With every node low the hold is skipped (0.6 us), because the
       timer's PTAT source shares pgp; the output still settles. Rows: startup_iref at least 6.32
       uA, startup_time at most 284.1 us, wake_iref at least 6.32 uA, and the start-up fault caught
       on wake_iref (CI run).
   * - R8
     - A common-mode step landed on the input pair and the CMRR figure was not DC.
     - serious
     - CMRR from two settled points, each from its own power-up; gate common mode and tail VSD
       printed.
     - Row cmrr (CI run). Study: die 11 at tt, the two-point figure against a +1 V step held 10 ms
       with chopping.
     - Met: 110.24 dB two-point against 109.73 dB after the long step, 0.52 dB apart (2 dB
       allowed). cmrr at least 123.9 dB on 36 of 36 dies (run of 497ee8f). The locked row's text says the two common modes lie 0.5 V apart; the bench
       puts them 1.0 V apart and divides by 1.0 V. A 0.5 V downward step costs under 0.2 uV (study).
       A 1 V downward step leaves the virtual nodes near 0.12 V for about 0.1 s, and die 11
       carries 0.44 mV at the input meanwhile (study), so the README's pin table limits
       common-mode steps to 0.5 V and states the recovery of a 1 V step.
   * - R9
     - Offset and CMRR under mismatch were judged at tt only.
     - serious
     - The lock lists tt, ss_cold and ff_hot for offset, cmrr and offset_stretch, 12 dies each.
     - Rows offset, cmrr, offset_stretch (CI run).
     - Fixed: figures per corner in the report of the CI run.
   * - R10
     - pm_loop could read the first, rising 0 dB crossing of the band-pass loop.
     - serious
     - Margin at the last falling crossing; crossover and gain margin printed; no falling crossing
       fails; known-answer tests.
     - tests/test_measure.py; row pm_loop. Study: Cc doubled to 40 pF a side, stab bench at tt.
     - Met: the crossover falls from 11.47 to 5.86 kHz (x 0.511, as gm1/(2 pi Cc) predicts) and
       pm_loop rises from 95.64 to 95.94 deg.
   * - R11
     - The offset split left out the cascodes.
     - serious
     - Cascodes 32u x 10u; the pair's Cgd neutralised by half-width copies held off.
     - Offset rows under mismatch at three corners (CI run).
     - Fixed: offset absolute mean plus 3 sigma 5.09 uV at tt, 4.63 at ss_cold, 5.85 at ff_hot over 12 dies
       each (35 of the 36 runs complete), and 5.92, 5.61 and 6.82 uV over all 36 after the release
       was changed (R29, run of 497ee8f).
   * - R12
     - The noise split did not close at 125 C.
     - serious
     - Input gates about 200 Ohm, bias network a weak-inversion PMOS of about 250 MOhm, small
       feedback chopper.
     - Row noise (CI run). Study: per-device shares from .noise at tt, ss_cold, ff_hot and ff at
       125 C and 3.0 V.
     - Met: 25.35 nV/rtHz at ff, 125 C, 3.0 V. Shares: pair 47 %, NMOS sinks 28-31 %, ota2 10-14 %,
       bridge 6-7 %, input chopper up to 1.8 %, bias network up to 0.9 %. noise 19.93-25.56 nV/rtHz
       (CI run).
   * - R13
     - CI time, and the gain fit over part of a 100 Hz period.
     - serious
     - Sine fit over 3 ms of chop-period means; make gain-full for the whole period.
     - tests/test_measure.py; study: make gain-full at tt against the gain bench.
     - Met: 39.95132 dB over the whole period against 39.95128 dB over the CI's 3 ms (0.4-3.4 ms
       record of that day), 0.00004 dB apart. CI time: see R20.
   * - R14
     - The schedule overloaded one step.
     - serious
     - Steps split; every part not built stands in signoff/pending.
     - signoff/pending at each landing.
     - Held: the pending list names every open row and part; the model and the datasheet are built.
   * - R15
     - The reference's regulation loop had no crossover.
     - serious
     - An error amplifier with one dominant pole drives the replica's tail.
     - Rows pm_ref, pm_ref_code0, pm_ref_code31; margin tests.
     - Met: 66.15-70.04 deg at code 16, 62.96-67.09 at code 0, 68.59-72.04 at code 31 (CI run).
   * - R16
     - The bias element loads the virtual nodes and a long poly resistor is a noisy line.
     - serious
     - A 0.4u/20u PMOS per side, no poly resistor; rnoise bench checks that the kit's rppd makes
       its noise.
     - Row rppd_noise. Study: AC probe of each virtual node's capacitance besides Cin and Cfb, at
       the three corners.
     - Met on the schematic: Cp at most 0.328 pF (1.35 pF allowed), (Cin+Cfb+Cp)/Cin at most 1.047;
       the bias element adds under 2 fF and its noise stays under 2.4 nV/rtHz. The extracted core
       adds about 0.34 pF of wiring to each virtual node, 0.16 pF of it to vss shields.
   * - S1
     - The chop duty is the user's clock duty, and ota1's offset demodulates to Vos (2D - 1).
     - serious
     - CLK duty is specified at the pin as 50 +- 0.1 %; the term is in the offset budget.
     - Rows offset_duty_lo and offset_duty_hi (CI run).
     - Met: -1.24 .. +2.90 uV at 49.9 % and -4.46 .. +4.86 uV at 50.1 % over six dies at tt (CI
       run); the 30-50 uV of the first cut was the power-up tail (R29).
   * - S2
     - Mismatch could use up the reference's trim range.
     - serious
     - Replica pair, comparison mirror and PTAT pair enlarged.
     - Row iref_trim_mismatch (CI run).
     - Met: -1.39 .. +1.09 % over 12 dies at each process corner (CI run).
   * - S3
     - The cascodes' mismatch reaches the virtual nodes through the pair's Cgd too.
     - serious
     - Cgd neutralised by half-width copies of the pair devices, held off; cascodes 32u x 10u.
     - Offset rows (CI run).
     - Fixed; see R11.
   * - S4
     - The closed-loop bandwidth could move 4:1 over temperature without failing any row.
     - moderate
     - Project row holding the main loop's crossover at -55 C and 125 C within 25 % of its 27 C
       value.
     - Row bw_drift (CI run).
     - Met: -6.75 .. +2.25 % (CI run).
   * - R17
     - The cold corner multiplied the offset: 3 sigma 83.4 uV at ss_cold against 25 uV.
     - serious
     - Mechanism separated (R28, R29): a settling tail of the benches' power-up, not mismatch;
       power-up clamps and settled windows.
     - Rows offset at three corners and offset_ss_36 (CI run).
     - Fixed: the 12 dies at ss_cold read -2.41 .. +2.31 uV (absolute mean plus 3 sigma 4.63 uV), and 4.22 uV
       at ss, -55 C and 3.6 V over 11 dies; one run of each row stopped in its power-up at the PTAT
       core and is void, so offset, cmrr and offset_ss_36 stand in signoff/pending with these
       figures (CI run).
   * - R18
     - A spike drives ota1 out of its linear range at every chop edge.
     - moderate
     - No circuit change: the spike is printed beside the figures it could spoil, which are
       measured with it. Its own share of offset and gain error was not separated from the rest.
     - dc bench prints spike_mv (+10 mV in) and spike0_mv (zero input) at each corner (CI run).
     - Printed: spike_mv 89.8 mV at tt, 105.5 at ss_cold, 75.8 at ff_hot with +10 mV in (extracted
       core; 162 mV on the schematic at tt), spike0_mv 1.4-4.0 mV at zero input over the mismatch
       dies; the offsets of the completed runs and the full-scale gain (39.95-39.96 dB) lie inside their limits with it (CI run).
   * - R19
     - iref held two 85 um x 85 um cap_cmim, above the kit's largest MIM device.
     - serious
     - XCX and XCT are two 60.1 um x 60.1 um units each.
     - tests/test_cells.py holds every cap_cmim of cells/ to 5625 um2 (MIM.g), with a known answer
       and a garbled case.
     - Fixed; iref itself is not drawn.
   * - R20
     - CI time: 46 min on 8 cores against a 30 min aim.
     - moderate
     - Mismatch runs take only the zero-input points; plateaus follow the measured settling;
       chopping steps at most 50 ns; the start-up fault sits on the wake bench (seconds).
     - doc/ci-time.md from the CI run.
     - Below the limit, above the aim: the whole CI took 47 min 5 s on 8 cores with the extracted
       core (doc/ci-time.md, CI run).
   * - R21
     - The README's table came from a run whose last line was SIGNOFF FAIL.
     - minor
     - Tables come from one whole run whose last line is OPEN or PASS, named.
     - The CI run.
     - Fixed: the README names its run.
   * - R22
     - The review table was split over two files.
     - minor
     - This table.
     - Reading it.
     - Fixed.
   * - R23
     - The capacitor array at MIM spacing shorts its plates.
     - serious
     - The pitch (11.0 um) follows the Metal5 and TopMetal1 spacing of the plates.
     - DRC and LVS of core; rule_wide_space (CI run).
     - DRC clean, LVS match, rule_wide_space margin 0.16 um (CI run).
   * - R24
     - The pair and its neutralisers cannot share a well as netlisted.
     - serious
     - The neutralisers' bulk moves to the tail; they share the pair's NWell and stay off.
     - LVS of core; row fold_glitch (CI run).
     - LVS match; fold_glitch 55.6-87.5 mV (CI run).
   * - R25
     - A probe inside ota1 is lost on the extracted core.
     - serious
     - The tail is a port of ota1 and a labelled net of core; no bench probes a path inside ota1.
     - dc bench on the extracted core at every corner (CI run).
     - Fixed: every dc run reads v(xdut.xcore.tail) on the extracted core (tail VSD 1.11 V at
       ss_cold, 1.49 V at tt, 1.86 V at ff_hot at the low common mode, CI run).
   * - R26
     - Fault 2 vanishes once core is extracted.
     - serious
     - Its patch changes layout/core.py as well, and its build key redraws the GDS; fault 3 the
       same.
     - Faults check (CI run).
     - Fixed: the faults check builds the faulted layout and catches it at 33.93 dB (CI run).
   * - R27
     - CI time with the extracted core.
     - moderate
     - One extracted dc run and one start-up run timed before setting the budget; start-up fault on
       the wake bench.
     - doc/ci-time.md.
     - Measured: the extracted dc run at tt took 13.4 min with 20 ns steps and a start-up fast ramp
       7.7-9.4 min; with the cuts the whole CI took 47 min 5 s, and the faults check 332 s (doc/ci-
       time.md).
   * - R28
     - The cold offset is a settling tail of the power-up.
     - serious
     - A figure is taken once settled and the bench shows it: each point settles 140 us, then two
       windows; the run fails if they differ by more than 1 uV at the input.
     - Rows offset, offset_ss_36 (CI run).
     - Fixed: every dc and duty run prints its drift between windows, and every run that completed
       stayed within 1 uV at the input (a run that does not fails); the worst case found is kept as
       the project row offset_ss_36 (CI run).
   * - R29
     - Power-up leaves charge on the virtual nodes.
     - serious
     - While hold is high the virtual nodes sit at vcmi; core shorts o1p to o1n and outp to outn,
       and a short joins INP and INN, until holdi falls about 1 us after hold, so the virtual
       nodes float before Cin or Cfb can take charge, with or without a bridge signal.
     - Row release_vg (dc bench, tt at -55 C and 125 C); row release_signal (start-up bench, clock
       running, 10 mV in, fast and slow ramps, every corner); rows offset_duty_lo and
       offset_duty_hi.
     - Fixed: release_vg reads 0.030-0.032 mV at -55 C and 125 C. With 10 mV in, release_signal
       reads 0.63 mV at ff_hot, and the fast ramps of the tt and ss_cold runs 0.76 and 0.70 mV
       (run of 497ee8f, extracted core), where 8.0 mV was left before. ngspice stopped the slow
       ramps at tt and ss_cold (signoff/pending).
   * - R30
     - ngspice stops the same runs on every rerun (stab at tt and the 27 C power-ups of bw_drift,
       the slow start-up ramps at tt and ss_cold, trim die 3 at tt, offset_ss_36 die 9), so ten
       rows have no figure at some corner.
     - serious
     - Fewer power-ups: stab takes the 27 C reference only for bw_drift (ref27 = 1) and from its
       first power-up at a 27 C corner, ic likewise, and no bench runs an operating point of its
       own before an ac or noise analysis, which solves its own (4a6e7d8), and a stab run measures
       only the loops its row reads (3d02766). Each run
       that still stops is trapped with nantrap and recorded in doc/failures.md. A stop that the
       circuit does not explain keeps a 'tool:' line in signoff/pending, with the same bench and
       another step standing in: a project row at that corner, or for a mismatch die a rerun by
       ``signoff sim``.
     - Final CI run; doc/failures.md ("Runs that ngspice stopped, trapped").
     - Partly fixed: in the final CI run the stab runs at tt, the slow ramps and die 9 of
       offset_ss_36 complete, and every locked row has a figure at every corner. The one run that
       stops, trim die 3 at tt (code 24, 197.17 us), is trapped to iref's XPD, which the circuit
       does not explain. It reads +0.401 % with 45 ns steps, and its row stays in signoff/pending
       under 'tool:'. ic and noise now power up once an operating point, and the stab runs of
       bw_drift and pm_ref_code* once for each loop their row reads. The stab run at a corner still
       powers up once for each of its four loops, because ngspice solves the operating point again
       before each ac; that is a choice of bench, recorded in doc/ci-time.md (R50).
   * - R31
     - The spec check's runs add up to 19,048 run-seconds, and the CI took 44-60 min.
     - moderate
     - Power-ups of 400 us in place of 600 us, one 27 C reference a stab run only where bw_drift
       needs it, 25 points a decade in the stab sweeps, 50 ns start-up steps, shorter start-up,
       trim and release records, release_vg on the corner runs. Settling of 110 us in place of
       140 us was tried and not taken (6 of the 24 dies at ss_cold still moved 1.4-1.6 uV). No
       separate operating point before an ac or noise analysis, and the stab runs of bw_drift and
       pm_ref_code* limited to the loops their rows read.
     - Final CI run; doc/ci-time.md.
     - Fixed: 13,781 run-seconds in the final CI run with the model bench (324) counted in, 27.7 %
       below 19,048, and 13,457 without it (29.4 %); the whole ``.ci/run`` took 33 min 32 s. A
       clean-clone run of 68fecc3 ran the untouched benches 5 % slower, so one run's total is good
       to about that much.
   * - R32
     - doc/crossings.md described an earlier tree, and its start-up run at sf_cold had stopped.
     - moderate
     - ``make crossings`` run again on the tree of the final CI run, stops handled as under R30.
     - make crossings (doc/crossings.md).
     - Done: ``make crossings`` on 3d02766, whose netlists and benches are those of the final CI
       run; five stopped runs were trapped and rerun with another step, and three release figures
       above 1 mV at fs_hot and ss_cold_bcs stand in signoff/pending (doc/crossings.md).
   * - R33
     - At ss, 3.0 V, 125 C with res, cap and hbt wcs the slow ramp read 1.21 mV for
       release_signal against its 1 mV bound.
     - moderate
     - The transmission-gate input short of R34; the corner joins the crossings as ss_hot_wcs.
     - Start-up and release benches at ss_hot_wcs (make crossings).
     - Fixed: release_signal reads 0.73 mV there and release_signal_cm 0.58-0.79 mV
       (doc/crossings.md).
   * - R34
     - The NMOS-only input short does not conduct at an input common mode of VDD - 0.3 V, so
       8.2-8.3 mV of bridge signal stay on the virtual nodes after release.
     - serious
     - The short is a transmission gate (PMOS halves gated by holdi inverted at the top level).
     - Row release_signal_cm (release bench, 10 mV at 0.3 V and VDD - 0.3 V, every corner).
     - Fixed at tt, ss_cold and ff_hot: 0.51-0.94 mV in the first whole chop period after the
       short opens and 0.21-0.47 mV in the second (final CI run); at fs_hot with the bridge at
       VDD - 0.3 V the crossings read 1.21 mV (signoff/pending).
   * - R35
     - ``make sim`` fails as a fresh clone's first command, because it does not draw core.
     - moderate
     - sim and gain-full depend on layout.
     - ``make sim`` in a fresh clone with an empty HOME.
     - Fixed: as the first command of a fresh clone of 0abb8b8 with an empty HOME, ``make sim``
       drew core and printed function_tt 39.957 dB, exit 0 in 4 min 44 s.
   * - R36
     - At ss_cold the output common mode fell from 1.444 V at zero input to 1.160 V at +-1 V
       differential, because CMFB2's gate-sensing pairs steer fully at about +-0.35 V; the low
       output neared its driver's triode edge. No row read the common mode.
     - serious
     - CMFB2 senses the outputs' average through two strings of 24 rhigh segments (about 21 MOhm a
       side at tt) with 1 pF feed-forward capacitors, into one 20u/2u pair against vmid
       (doc/failures.md, "The output common mode fell with the signal").
     - Rows out_cm and fold_glitch_fs on the dc bench's full-scale points, every corner; the dc
       bench prints out_margin_mv; pm_cmfb2 (CI run of 44462bc).
     - Fixed: out_cm reads 17.14-28.18 mV at tt, ss_cold and ff_hot (CI run of 6b2621c), against
       340 mV at ss_cold before; fold_glitch_fs 71.9-95.3 mV and pm_cmfb2 110.0-111.5 deg in the
       same run; the low driver's margin read 450-537 mV (CI run of 44462bc and ``signoff sim`` of
       the dc bench at ss_cold, 2026-12-26).
   * - R37
     - With CLK static the output moves to ota1's offset times the noise gain and then drifts;
       the datasheet called it a continuous-time amplifier.
     - serious
     - A clock-loss detector in clkgen: two timers, one a clock level, reset by every edge; an arm
       latch set by the first edges after the power-up hold; about 200 us without an edge raises
       hold and holdi, which the returning clock releases in the power-up order. The datasheet's
       operation section says what the output does.
     - Rows clock_stop and clock_stop_return (clock_stop bench, 5 ms stop, four mismatch dies at
       tt, CI run of 44462bc), taken out with the detector.
     - Open: on 44462bc the detector tripped 185-208 us after the last edge on dies 1-3,
       released hold at the first returning edge and holdi 2.0-2.3 us later, and the output's mean
       came back within 0.012-0.021 mV; but the output's step before it trips, the noise gain times
       ota1's offset, read 248.0, 76.8 and 128.7 mV (CI run of 44462bc), and timeouts of 28 us and
       15 us read 196.8 and 135.5 mV on the worst die (doc/failures.md). The same run stopped the
       power-up of 15 of 36 dc dies and kept hold high after two power-ups at ss_cold, which the tree
       just before the detector did not show on eight tt dies, so the detector was taken out again
       and stands in signoff/pending (clock_loss) with its rows. Traps on a copy of 44462bc
       (2026-12-27) named five first-step stops, four in clkgen; all five completed with 90 ns
       steps, and with the timer's chain nodes held tt die 11 kept hold high (doc/failures.md). The
       datasheet's operation section now says what a stopped clock does.
   * - R38
     - The release rows read the loop's settling of the 10 mV step, so release_signal passed or
       failed by where the timer's trip fell in the chop period; no row bounded the charge that
       stays.
     - moderate
     - Row release_charge: the settled level B of a fit A r^k + B to 12 chop-period means
       (python/ccia/measure.py, with known-answer tests). The input short's PMOS halves are three
       times wider, so the bridge signal left across the short no longer stays on Cin at VDD -
       0.3 V. Opening the short slowly was built and taken out, because it delayed the signal
       beyond the start-up time at the ends of the common-mode range (doc/failures.md).
     - Rows release_charge (start-up bench, every corner), release_signal and release_signal_cm
       (CI run of 6b2621c); release_charge_cm and the release rows of make crossings.
     - Partly fixed: release_charge reads 0.030 to 0.055 mV at tt, ss_cold and ff_hot,
       release_signal 0.75-0.84 mV and release_signal_cm 0.51-0.95 mV (CI run of 6b2621c); release_charge_cm read 0.0035-0.030 mV at
       either end of the common-mode range at tt, ss_cold and ff_hot (``signoff sim
       crossings/ccia.toml release``, 2026-12-26). The first period is not below 1 mV at every
       crossing, because the slow opening was taken out: ``make crossings`` on 6b2621c read
       release_signal 1.130 mV at fs_hot and 1.017 mV at ss_cold_bcs, release_signal_cm 1.103 mV
       at fs_hot, and release_charge 0.108 mV at fs_hot and sf_hot (doc/crossings.md,
       signoff/pending).
   * - R39
     - CLK's duty is specified at 50 +- 0.1 %, which a customer cannot hold at a pin.
     - moderate
     - The ripple-reduction loop of the architecture and budgets, section "Ripple-reduction loop".
     - Row offset_duty_1pct at 49 % and 51 %.
     - Not built yet: the loop is the next step (signoff/pending, rrl).
   * - R40
     - The model reads 39.9995 dB at tt against the transistors' 39.956 dB: the bridge's loading
       by the chopped Cin and the feedback chopper's charge sharing with the load are missing.
     - moderate
     - Both terms as equations in python/ccia/model.py.
     - A row holding the model's gain to a transistor gain from the same bench within 0.01 dB.
     - Not built yet (signoff/pending, model_gain_error).
   * - R41
     - model_ripple tests ota2 alone and its transistor figure carries the native ripple.
     - moderate
     - The quiet phasor subtracted; the native ripple of mismatch dies predicted from their own
       ota1 offset.
     - model_ripple after the subtraction; a row on the native ripple.
     - Not built yet (signoff/pending, model_native_ripple).
   * - R42
     - make model-long compares the model's offset spread at a duty of 50 +- 0.1 % with
       independent draws, while the offset row runs at 50 % on whole dies.
     - moderate
     - Compare at the transistors' own conditions, resample whole dies, name the unchopped term.
     - make model-long's table against the offset and duty rows.
     - Not built yet (signoff/pending, model_offset_spread).
   * - R43
     - The model's chopper charges come from schematic switches and are labelled extracted; c_load
       leaves out the output's own capacitance.
     - moderate
     - Charges read on the extracted core's labelled nets, or labelled schematic.
     - The model bench's table.
     - Not built yet (signoff/pending, model_views).
   * - R44
     - The trim procedure cannot tell a wrongly applied code: TRIM3 stuck at 0 on the tester gives
       code 24 and IMON 18.5 % high with exit 0; a negative reading exits 2 where the README says
       1; --target is unchecked.
     - serious
     - A verify read at the chosen code with a +-3 % acceptance band and its own exit code; x16
       bounds from the design's spread; stuck-bit cases in tests/cases.
     - tests/test_trim.py.
     - Not built yet (signoff/pending, trim_verify).
   * - R45
     - The datasheet's min and max cover three corners while its conditions claim the whole range.
     - moderate
     - Min and max over every corner run, the corner named, or the conditions narrowed.
     - The datasheet's table against doc/crossings.md.
     - Not built yet (signoff/pending, datasheet_corners).
   * - R46
     - The datasheet lacks output ripple from the transistors, input impedance, supply current at
       each corner, PSRR, swing, slew and settling, 0.1-10 Hz noise, drift, input requirements and
       absolute maximum ratings.
     - moderate
     - Each added with its run and view, or listed under "Not measured".
     - The datasheet; a PSRR bench and row.
     - Not built yet (signoff/pending, datasheet_figures and psrr).
   * - R47
     - ``make sim`` prints one line of about 40 raw measures without units.
     - minor
     - A short table of the headline figures with units and view.
     - ``make sim``.
     - Not built yet (signoff/pending, main_job_table).
   * - R48
     - offset_duty_lo and offset_duty_hi reported the raw extremes of six dies while every other
       offset row reports mean +- 3 sigma.
     - moderate
     - Both rows carry statistic = "3sigma".
     - Rows offset_duty_lo and offset_duty_hi (CI run of 6b2621c).
     - Fixed: offset_duty_lo reads -8.87 to 6.79 uV and offset_duty_hi -4.32 to 4.37 uV as mean
       -+ 3 sigma over six dies (CI run of 6b2621c).
   * - R49
     - Only core is drawn, while README and datasheet say "hard macro".
     - moderate
     - The documents say what is drawn; the remaining blocks are drawn in a later step.
     - README and datasheet.
     - Not built yet: the datasheet's layout section says that core alone is drawn; the other
       blocks' layouts stand in signoff/pending (layout_blocks).
   * - R50
     - signoff/pending listed repeated_power_ups under 'tool:', although four power-ups in one stab
       run are the project's choice of bench.
     - minor
     - Its text moved to doc/ci-time.md.
     - signoff/pending and doc/ci-time.md.
     - Fixed: signoff/pending no longer lists it.
   * - R51
     - At the last accepted point of the crossings' stopped start-up runs clkgen nodes lay
       0.15-0.27 V below VSS, so the 'tool:' reasons were not established.
     - moderate
     - The delay line's stages are loaded by their own capacitor with 2-3 um channels, so a long
       channel turning off under a fast gate edge no longer dumps its charge on a light tap
       (doc/failures.md, "The clock generator's delay taps swung beyond both rails"). Each stop is
       trapped with nantrap.
     - Study: clkgen alone with its loads at tt, ss_cold and ff_hot (2026-12-26), the taps' extremes
       against the rails; make crossings (doc/crossings.md).
     - Partly fixed: the taps stay within 0.11 V of the rails (study); the NAND stack node still
       reaches -0.15 V, and a timer's output 0.21 V above VDD for a few ns as the clock returns
       (a reset ramp's edge through the threshold inverter's overlap), both short of a junction's
       conduction. ``make crossings`` on 6b2621c stopped three runs, each trapped
       (doc/crossings.md): at the two start-up stops only clkgen's stack nodes lay beyond a rail,
       by 0.11-0.16 V, and a copy of the stopped release run showed the hold timer's chain nodes
       far below VSS (R60).
   * - R52
     - test_misses_as_flagged in tests/test_trim.py looped over an empty list and could not fail.
     - minor
     - Removed.
     - tests/test_trim.py.
     - Fixed.
   * - R53
     - The model's output records apply the 100 Hz gain at every frequency.
     - moderate
     - The closed-loop transfer applied to the record.
     - make model-long's spectra.
     - Not built yet (signoff/pending, model_views).
   * - R54
     - The plan's injector of the ripple-reduction loop covered about 1 sigma of ota1's offset.
     - serious
     - +-7 mV of Vos1 with Gm3 <= gm1/100 by degeneration (the architecture and budgets).
     - Row ripple_rrl on every die.
     - Not built yet (signoff/pending, rrl).
   * - R55
     - A gain change in the plan moved the virtual nodes by about 1 V.
     - serious
     - Each unselected group split half to ip and half to in (the architecture and budgets).
     - Row gain_step at both ends of the common-mode range.
     - Not built yet (signoff/pending, pga).
   * - R56
     - The plan's injected square could not test the closed ripple loop, its edges being exact half
       periods while the d phases lag CLK.
     - moderate
     - A DC current step into fa/fb through the kit's rppd.
     - Rows rrl_step and model_ripple_rrl.
     - Not built yet (signoff/pending, rrl).
   * - R57
     - The ripple loop's convergence would break the dc bench's settling check.
     - moderate
     - f_u between 3 and 10 kHz at every corner, and each chopping bench's settling covering the
       loop's convergence.
     - The dc and duty benches' drift figures.
     - Not built yet (signoff/pending, rrl).
   * - R58
     - The modes' rows as planned would take CI to 49-52 min.
     - moderate
     - The new rows read the dc and duty benches' own dies; what does not fit becomes a recorded
       make target.
     - doc/ci-time.md.
     - Not met: the CI run of 6b2621c took 107 min and that of 44462bc 110 min against 35 min
       (doc/ci-time.md), on a machine that ran 4976b12's glitch bench in 67 s against 33 s in that
       commit's own record; signoff/pending lists it (ci_time).
   * - R59
     - Each chop edge dips the output about 27 mV and spikes the virtual nodes +-70 mV for about
       5 ns at +1 V out; linearity has not been simulated.
     - moderate
     - The charge-sharing term in the model's gain; a linearity row on the transistors.
     - The model's gain row; a linearity row over nine DC inputs.
     - Not built yet (signoff/pending, model_gain_error and linearity).
   * - R60
     - The three nodes between the hold timer's four 0.5u x 100u PMOS (th1-th3) carry only those
       devices' own charge and swing below VSS in a power-up: -2.90 to -4.11 V in a transient copy
       of the dc bench's power-up of tt die 8, -12.5 V on th1 in a copy of the release deck's 1 us
       ramp; nantrap named XPH1 at that die's stop in the CI run of 6b2621c.
     - serious
     - A 5u x 5u cap_cmim from each node to VDD (study: the same copy stayed within the rails).
     - Every bench's power-up; the dc bench's mismatch dies.
     - Not built yet (signoff/pending, timer_chain).
   * - R61
     - The datasheet said the power-up timer waits for the supply; it never senses it. A negative
       IMON written -8.2e-6 exited 2, not 1.
     - minor
     - Text corrected; such values are joined to their option.
     - tests/test_trim.py.
     - Fixed.
   * - L1
     - The drawn core read -12.7 uV of offset at tt with no mismatch.
     - serious
     - The demodulator clock d1 coupled 0.08 fF to vgn alone; the virtual nodes' trunks are placed
       last, 3 um clear of every clock and hold track, and the two virtual-node tracks of a channel
       span the same length.
     - Scratch runs of the dc bench's zero-input point on copies of the extracted netlist with each
       group of clock couplings made equal; offset rows (CI run).
     - Fixed: the extraction shows no clock coupling to vgp or vgn above 0.001 fF; the offsets of
       R17 are measured on this layout.
