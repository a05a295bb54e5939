# Review table

One line for each finding R1-R16 of the plan's design review (the review of the architecture before
any circuit existed). "Run" names the bench or test that shows the finding gone; "state" is what
that run says on the schematic today. Figures marked "sim" come from `signoff sim` runs of one bench
on 2026-12-25 (schematic, no layout); the rows' figures at every corner are in the README's table
of results, from the whole `signoff run`. Study runs the review asks for that have not been run are
said so here and stand in signoff/pending under keys named review_R*.

| finding | subject | run | state |
|---|---|---|---|
| R1 | loops with no break point | stab bench builds ccia from its leaves with an injection in reg_o/reg_i, cmfb1_o/cmfb1_i, cmfb2_o/cmfb2_i and at OUTP/OUTN | four margins at every corner (sim: pm_loop 95.1-95.6 deg, pm_cmfb1 126.4-126.8, pm_cmfb2 139.7-141.5, pm_ref 66.1-70.0 over tt, ss_cold, ff_hot); the study that changes CMFB1's compensation was not run |
| R2 | drawn core has no configuration | none yet | open: core is not drawn (core_layout pending) |
| R3 | layout fault cannot trip LU.b | none yet | open: layout and rule script not built (rule_lub and fault_layout_ties pending) |
| R4 | ripple comparison has no cause | none yet | open: model not built (model_ripple pending) |
| R5 | ic bench opened CMFB1 | ic bench: CMFB1 closed, 0 V source between o1p and o1n, Gm over v(vgp, vgn) on labelled nets, o1 common mode and CMFB1's control printed | built (sim: o1 common mode 1.22-1.64 V, ic_drift 2.3-5.1 % at ss_cold and ff_hot); the 2 % agreement with the pair's own gm/ID and the 50 mV operating-point test were not run |
| R6 | logic without a planted fault | fault 4 planted: tests/faults/demod_bbm.patch (demod phases break before make) against the project row fold_glitch (glitch bench, post_glitch.py with tests) | sim: fold-node peak-to-peak 60-96 mV as built, 262-577 mV with the fault, limit 150 mV |
| R7 | start-up bench passed a dead macro | startup bench: settling of the one-chop-period mean against a final value that must lie in 40 +- 0.5 dB of the input; IMON at the end of both ramps; post_startup tests; fault 1 planted (tests/faults/startup_no_inject.patch) | built (sim at tt: settle 244 us fast ramp, 105 us slow, IMON 10.02 uA); the cases with outputs and bias gates forced to each rail were not run |
| R8 | common-mode step landed on the input pair | dc bench: two settled points 0.5 V either side of mid-rail, each from its own power-up (alterparam, reset), gate common mode and tail VSD printed | built (sim at ss_cold: gate common mode 1.09 V at every input common mode, tail VSD 1.11 V); the comparison with a long-settled step was not run |
| R9 | mismatch only at tt | offset, cmrr and offset_stretch run 12 samples at tt, ss_cold and ff_hot | built in the lock; figures per corner in the report |
| R10 | pm_loop reads the wrong crossing | post_stab takes the last falling 0 dB crossing, prints crossover and gain margin, fails without a falling crossing; known-answer tests in tests/test_measure.py | built (sim: crossover 9.3-13.6 kHz at the three corners, inside 5-20 kHz); doubling Cc was not run |
| R11 | cascode offset term | cascodes 32u/10u with the pair's Cgd neutralised; offset rows under mismatch at three corners | a scratch study at tt (one NMOS cascode gate moved 5 mV) moved the offset 19 uV; see the offset row |
| R12 | noise split at 125 C | input gates about 200 Ohm (chopper cell), bias network a weak-inversion PMOS of about 250 MOhm, feedback chopper small; noise bench at every corner | see the noise row; per-device shares and the run at 125 C and 3.0 V were not run |
| R13 | CI time | gain from a sine fit over 3 ms of chop-period means (post_gain, tests); settled dc points; 12 samples; doc/ci-time.md | measured CI time is in doc/ci-time.md and misses the 30 min aim; the full-period gain run (make gain-full) was not run |
| R14 | schedule overloaded step 2 | signoff/pending at each landing | the pending list holds every unbuilt part |
| R15 | regulation loop had no crossover | error amplifier with one dominant pole drives the replica's tail; stab bench pm_ref, pm_ref_code0, pm_ref_code31; margin tests (60 deg two-pole loop, loop that never reaches 0 dB) | sim: 62.9-72.0 deg at codes 0, 16 and 31 at the three corners |
| R16 | bias element loads the virtual nodes | bias element is a 0.4u/20u PMOS per side (a few fF), no poly resistor; rnoise bench checks that the kit's rppd makes its thermal noise (row rppd_noise) | sim: rppd noise within 0.4-0.9 % of sqrt(4kTR) at the three corners; the AC probe of each virtual node's capacitance and the per-element noise shares were not run |
