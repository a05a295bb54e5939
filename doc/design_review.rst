Design review of the plan: second round
=======================================

Four cases found by reading the plan and the specification. Each was checked with the shortest
simulation that shows it, on the schematic at the typical corner unless stated; the table gives
the failing case, its severity, the fix or the reason for none, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The chop duty is the user's clock duty, and ota1's offset demodulates to Vos (2D - 1).
       One mismatch die (ota1 offset about 0.4 mV) moved from 5.0 uV to 9.2 uV and 0.8 uV
       input-referred at a duty of 49.5 % and 50.5 % (a scratch run by hand, outside CI and not
       kept: ideal-source reference in place of iref, transistor clkgen).
       With 3 mV of ota1 offset at 3 sigma, a 45/55 clock gives 300 uV.
     - serious
     - CLK duty is specified at the pin as 50 +- 0.1 % (a divide-by-two of a faster system clock
       gives it). The term Vos (2D - 1) is in the offset budget: 3 mV x 0.2 % = 6 uV at the duty
       limits. clkgen's own rise/fall path skew is below 0.6 ns, 0.006 % of the period, and adds
       under 0.5 uV.
     - rows offset_duty_lo and offset_duty_hi (duty bench, 49.9 % and 50.1 %, six dies at tt).
       The whole run shows the case is worse than this estimate: six dies read -26.5 .. +54.1 uV
       at 49.9 % and -41.6 .. +23.1 uV at 50.1 %, so both rows are not met and stand in
       signoff/pending; the mechanism beyond Vos (2D - 1) is not yet separated.
   * - Mismatch can use up the reference's trim range. The first cut of iref showed an IMON
       spread of 7.9 % (1 sigma, 20 dies at tt), almost all from the replica pair's offset,
       against a range of -34 % .. +36 %, and only +30 % upward at ss: about 2.7 sigma.
     - serious
     - Replica pair doubled to w = 42u l = 1u ng = 6 at the same current density as the input
       pair, comparison mirror and PTAT pair enlarged: 5.25 % (1 sigma, 20 dies at tt), so the
       range covers 3.6 sigma on its short side at ss, 4.3 sigma at ff and 5.0 sigma at tt
       (scratch block runs of iref by hand, outside CI and not kept). The trim law R2(code) = R_lsb (144 + code) is unchanged.
     - row iref_trim_mismatch (trim bench, 12 dies at each process corner, 27 C)
   * - The cascodes' mismatch reaches the virtual nodes through the input pair's Cgd as well as
       through the fold-node conductance. With one NMOS cascode gate moved 5 mV the offset moved
       by 23.9 uV (14.5 uV expected from g_fold / gm1 and 7.3 uV from Cgd / Cin with the pair's
       14 fF overlap).
     - serious
     - Cgd neutralised by a half-width copy of each pair device, held off, whose drain and
       source sit on the opposite fold node; cascodes enlarged to 32u x 10u. The same 5 mV
       step now moves the offset by 19 uV, and the cascodes' 3-sigma mismatch of 1.7 mV gives
       about 6 uV. The term dVth_c (g_fold / gm1 + Cgd / Cin) replaces the cascode line of the
       offset budget.
     - offset rows under mismatch at tt, ss_cold and ff_hot; the 5 mV study is a scratch run
       outside CI. The offset row is not met at ss_cold (3 sigma 83.4 uV over 12 dies in the whole
       run); its cause is not yet separated, and the row stands in
       signoff/pending.
   * - The closed-loop bandwidth may move 4:1 over temperature without failing any row, although
       constant inversion should hold it within about 1.35:1.
     - moderate
     - A project row holds the main loop's crossover (choppers held) at -55 C and 125 C within
       25 % of its 27 C value at the same process corner; the stab bench reruns the main loop at
       27 C in the same deck.
     - row bw_drift (stab bench). `signoff sim` of the stab bench on the schematic: -6.7 % to
       +2.4 % at -55 C and 125 C against 27 C at tt, ss_cold and ff_hot.
