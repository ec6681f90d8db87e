Design review
=============

The plan was reviewed before design work against the specification and the locked limits (findings 1
to 8), and again after the first landing, with short runs on the landed circuit (findings 9 to 16).
The design work added one case of its own, start-up under amplifier offset (D1). Each is kept below
with the run or test that covers it. Figures of findings 1 to 8 and D1 come from the schematic of the
whole reference, and figures of findings 9 to 16 say whether they come from the schematic or the
extracted core and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The common R2 makes the emitters follow the base, so amplifier noise and offset reach VREF
       multiplied by about 1.5 to 2.8, not divided. A pair sized for the old gain gives over
       100 uVrms.
     - blocking
     - IC·RC raised to 0.33 V (RC of 650 kOhm rhigh), and ``make size`` takes the noise gain G from
       the typical operating point (G = 1.46), giving a 212 um² pair and a 250 um² mirror.
     - noise bench at every corner (``noise_lp``); ``tests/test_flicker_size.py`` checks G against
       a hand-worked case.
   * - 2
     - R2 of 500 kOhm puts 14 to 27% too much PTAT into VB, 120 to 280 ppm/C at the best code.
     - serious
     - R2/R1 centred on the zero-TC point of the first typical sweep (VB of 1.040 V); the trim unit is
       0.53% of R2 and the divider is always present.
     - trim bench, which reports ``tc_ppm``, the chosen ``code`` and ``end_code`` (``tc_trimmed``).
   * - 3
     - A 200 kOhm divider draws more than the second-stage pull-up gives at the slow corner, so the
       nMOS cuts off and VREF settles near 0.81 V.
     - blocking
     - Divider Thevenin of 470 kOhm (0.29 uA), pull-up of 15 units at 1.5 uA in low-power mode.
     - dc bench at every process and supply (``vref_untrimmed``), function bench at slow
       (``function``).
   * - 4
     - Separate cascodes put their gate noise across the pair's inputs, 37 to 49 uVrms at VREF.
     - serious
     - The two cascodes share their source node S, and RC1 and RC2 run from S, so cascode and VCAS
       noise are common mode.
     - noise bench (``noise_lp``); the contribution listing of ngspice's noise analysis is not
       printed by the bench.
   * - 5
     - One Q1 and eight Q2 instances spread the PTAT term by 5.2% (one sigma) against a ±4% trim,
       and the worst of 30 samples exceeds 100 ppm/C with a probability near 83%.
     - blocking
     - Four npn13G2 units on each of the nine sites (Q1 of 4, Q2 of 32), each its own instance.
     - ``tc_mismatch`` over 30 fixed-seed samples; the trim bench prints ``end_code`` for each.
   * - 6
     - The collector pole stays near 0.5 MHz while GBW rises about 8.5 times into fast mode at the
       fast corner, leaving about 20 degrees with a Cc sized in low-power mode.
     - serious
     - Cc of 5 pF and a 103 kOhm nulling resistor, sized with the loop bench in both modes at every
       corner.
     - loop bench (``pm_lp``, ``pm_fast``) with a known-answer test of its Tian probe
       (``tests/test_benches.py``); ``psrr_lp`` at slow.
   * - 7
     - Switching only the current sources moves the second-stage gate by n·VT·ln 5, which steps VREF
       by 30 to 55 mV for up to 9 us.
     - serious
     - The bias scales IBT and IBO by five, and the amplifier switches its mirror and second-stage
       units with the same LP, at their sources. The peak step is 19 mV at typical and 31 mV at
       the fast corner, so the case is still open (see the note on the mode step).
     - function bench, which prints ``step_mv`` and ``settle_us`` of each change; the remaining
       step is listed in ``signoff/pending``.
   * - 8
     - A failed operating point silently becomes a short transient, so .noise and .ac can run on an
       unbiased core, and a start-up that settles wrong passes its own settling test.
     - serious
     - The dc, noise, psrr and loop benches print VREF and the start-up current at their operating
       point and void the run outside 1.200 V ±2% or above 50 nA. The trim bench, whose codes and
       mismatch move VREF by several percent, voids a sweep outside 1.0 to 1.4 V or above 50 nA.
       Start-up is judged against its settled value, which is held to 1.200 V ±2%, and quiescent
       current is taken from a transient.
     - checks in the dc, noise, psrr, loop and trim benches, and in the startup, iq and function
       transients; ``tests/test_benches.py`` shows that a voided run fails.
   * - D1
     - With the core off, the amplifier sees only its own offset. An offset that raises OUTB lets the
       output nMOS sink tens of uA, so a kick of a few uA on VREF alone leaves VREF at 0 V on about
       half of all dies.
     - blocking
     - The start-up senses core current through a cascoded npn13G2 unit beside Q1 (SENSE), and until
       it flows it pulls OUTB low as well as lifting VREF and the bias.
     - startup bench cases with +3 mV and -3 mV forced on the amplifier's mirror, 3.6 to 3.8 mV at
       the input (rows ``startup_offset_pos`` and ``startup_offset_neg`` of our own configuration).
