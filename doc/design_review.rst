Design review
=============

The plan was reviewed before design work against the specification and the locked limits (findings 1
to 8), again after the first landing, with short runs on the landed circuit (findings 9 to 16), and a
third time for the whole IP drawn and the chopped fast mode (findings 17 to 28). Findings 18 to 21
concern the chopped fast mode and 22 to 25 the core's rework for the assembly of the whole IP; neither
is built yet, so they have no row below and stand in ``signoff/pending`` with the top cell.
The design work added three cases of its own, start-up under amplifier offset (D1), the stretch
noise at the fast corner (D2) and the start-up's release below 10 pF (D3). Each is kept below with the run or test that covers it. Figures of
findings 1 to 8 and D1 come from the schematic of the whole reference, and figures of findings 9 to
16 and D2 say whether they come from the schematic or the extracted core and name their run.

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
       the typical operating point (G = 1.556 with the 16-unit core), giving a 240 um² pair and a
       280 um² mirror.
     - noise bench at every corner (``noise_lp``); ``tests/test_flicker_size.py`` checks G against
       a hand-worked case.
   * - 2
     - R2 of 500 kOhm puts 14 to 27% too much PTAT into VB, 120 to 280 ppm/C at the best code.
     - serious
     - R2/R1 centred on the zero-TC point of the first typical sweep (VB of 1.040 V); the trim unit is
       0.53% of R2 and the divider is always present.
     - trim bench, which reports ``tc_ppm``, the chosen ``code`` and ``end_code`` (``tc_trimmed``);
       the model bench's fitted trim span (row ``model_trim_span`` of our own, 6 to 11% of the PTAT
       term), with the planted fault ``core_trim_unit_length`` (bit 3's units at twice their
       length), which that row catches.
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
     - noise bench (``noise_lp``). The bench prints no contribution listing; a copy of its deck that
       integrates each device's spectrum put the cascodes under 0.02 uVrms at tt and fast (extracted
       core, note on the stretch noise).
   * - 5
     - One Q1 and eight Q2 instances spread the PTAT term by 5.2% (one sigma) against a ±4% trim,
       and the worst of 30 samples exceeds 100 ppm/C with a probability near 83%.
     - blocking
     - Four npn13G2 units on each of the nine sites (Q1 of 4, Q2 of 32), each its own instance,
       then 16 a site after finding 9.
     - ``tc_mismatch`` over 30 fixed-seed samples; the trim bench prints ``end_code`` for each.
   * - 6
     - The collector pole stays near 0.5 MHz while GBW rises about 8.5 times into fast mode at the
       fast corner, leaving about 20 degrees with a Cc sized in low-power mode.
     - serious
     - Cc of 5 pF and a 103 kOhm nulling resistor, sized with the loop bench in both modes at every
       corner, then 8.4 pF after finding 11.
     - loop bench (``pm_lp``, ``pm_fast``) with a known-answer test of its Tian probe
       (``tests/test_benches.py``); ``psrr_lp`` at slow; the planted fault ``amp_rz_length`` (the
       strips of Rz typed a tenth of their length, on the drawn amplifier), which ``pm_fast``
       catches. The fault typed Cc a hundredth of its area until the amplifier was drawn; the
       layout script does not draw MIMs that small.
   * - 7
     - Switching only the current sources moves the second-stage gate by n·VT·ln 5, which steps VREF
       by 30 to 55 mV for up to 9 us.
     - serious
     - The bias currents stay put across a mode change, and the amplifier switches the extra units
       of every stage (tail, mirror, second stage and its load) at their sources from matched
       ramps. The remaining step is finding 15.
     - function bench, which prints ``step_mv`` and ``settle_us`` of each change (row
       ``mode_step`` of our own).
   * - 8
     - A failed operating point silently becomes a short transient, so .noise and .ac can run on an
       unbiased core, and a start-up that settles wrong passes its own settling test.
     - serious
     - The dc, noise, psrr and loop benches print VREF and the start-up current at their operating
       point and void the run outside 1.200 V ±2% or above 50 nA. The trim bench, whose codes and
       mismatch move VREF by several percent, voids a sweep outside 1.0 to 1.4 V or with the
       start-up's ENABLE high at any of its temperatures.
       Start-up is judged against its settled value, which is held to 1.200 V ±2%, and quiescent
       current is taken from a transient.
     - checks in the dc, noise, psrr, loop and trim benches, and in the startup, iq and function
       transients; ``tests/test_benches.py`` shows that a voided run fails.
   * - 9
     - The first core (four npn units a site) left the PTAT term spread at 2.6% (one sigma). In
       CI's ``tc_mismatch`` run the 30 samples chose codes over all of 0 to 15, and 7 took an end
       code, six of them at 21 to 46 ppm/C.
     - serious
     - A short split on the trim bench (npn mismatch alone against MOS and resistor mismatch alone,
       seeds 1 to 10) put the spread on the npn area draw: 4.1 codes against 0.9 codes one sigma.
       Each site now holds 16 units (Q1 16, Q2 128). Over the 30 samples the codes run from 1 to
       14 with no end code (schematic, ``signoff sim signoff/vref.toml trim --samples 30``). On
       the extracted core, with the trim sweep in steps of 3.2 C (10 C steps had lost two samples
       to a failed operating point, see the note on the trim sweep), the samples chose codes 3 to
       15, and one took end code 15 at 14.1 ppm/C. Centring the range (XR2P 72.0 um) left one
       sample at code 15, because the samples' flattest points spanned about 13.5 of the 16 codes.
       The trim unit then grew by 15% to 10.8 um (0.62% of R2): the 30 samples choose codes 1 to
       13 with no end code, at 6.3 to 8.9 ppm/C (CI run of ``signoff run signoff/vref.toml``,
       extracted core, with the mirror's degeneration of D2). Figures in the note on the zero-TC point and in the README.
     - ``tc_mismatch`` over 30 fixed-seed samples on the extracted core, whose trim bench prints
       ``code`` and ``end_code`` for each sample; the note on npn mismatch keeps the split.
   * - 10
     - With the 16-unit core the sense unit carries 31 nA, and four pull-up copies no longer beat
       the kick-inflated threshold. RUN stays at 0.13 V, the kicks stay on and the supply draws
       11.9 uA at typical.
     - blocking
     - Sixteen copies of the sense diode. RUN then settles at VDD, the kicks carry under 1 pA and
       the supply draws 3.78 uA (schematic, typical).
     - startup bench with every start-up row at every corner, ``iq_lp`` and ``iq_fast``; the
       block start-up bench runs with the 31 nA sense current.
   * - 11
     - The 128 Q2 units and their straps load C2 and VB, taking fast-mode margin at the slow
       corner to 43.6 deg with the landed 5 pF Cc and estimated array loads.
     - serious
     - Cc of 8.4 pF with Rz of 103 kOhm, sized with the loop bench in fast mode at the slow corner on
       estimated loads. The Q2 collector rows run at minimum width on Metal3 and the straps on
       Metal4, and the extraction gives 181 fF of wiring on C2 and 161 fF on VB. On the extracted
       core the loop bench gives 67.7 and 69.3 deg at the slow corner (low-power, fast; CI run, with
       the mirror's degeneration of D2, which took about 6 and 3.5 deg).
     - loop bench on the extracted core at every corner (``pm_lp``, ``pm_fast``).
   * - 12
     - The 16-unit core runs each npn at a quarter of the current density, so with the old R2 the
       dc bench gave 1.118 V at code 8 and the trim search ran to code 15 at 70 ppm/C.
     - minor
     - R2 grows 18% (15 units of 104.8 um plus a centring strip, now 72.0 um), the trim unit
       grows with it (now 10.8 um, 0.62% of R2), and the divider stays. On the extracted core the
       trim bench chooses codes 7, 4 and 8 at tt, slow and fast at 6.6 to 8.0 ppm/C (CI run).
     - trim bench (``tc_trimmed``) and dc bench (``vref_untrimmed``) on the extracted core.
   * - 13
     - The core bench with SENSE open saturates the sense unit, moving the balance at code 8 from
       1.198 V to 1.182 V and the chosen code to 14.
     - minor
     - The core bench feeds SENSE through a copy of the start-up's sense diode. Its balance at
       code 8 then lies within 0.2 mV of the dc bench at all three corners (schematic).
     - ``core_tc`` of ``signoff/vref_core.toml`` on the extracted core, with a known-answer test of
       the core bench's measurement (``tests/test_benches.py``).
   * - 14
     - VDD from 3.6 to 2.7 V in 1 us in low-power mode at the slow corner took VREF to 0.759 V
       with 1 fF on VREF and 91 mV low with 10 pF, because IBO lagged VDD.
     - serious
     - IBT and IBO now feed one sink each, and PG, IBT and IBO run between VDD shields, which
       removes the collapse (76.6, 90.4 and 71.3 mV at tt, slow and fast). pMOS gate capacitance
       to VDD then holds PG, IBT and IBO through the step, and a 1.35 pF MIM cap across xrs holds
       VCAS. The worst deviation is 15.0, 21.5 and 15.2 mV at tt, slow and fast, back within 0.5%
       in 3.0 to 5.6 us (extracted core, CI run, with the mirror's degeneration of D2; 18.7, 23.6
       and 18.5 mV before it). The note on the line step keeps the split of the dip and the
       attempts.
     - line bench in both modes with 1 fF and 10 pF at every corner (rows ``line_dip`` and
       ``line_recover`` of our own), with a known-answer test of its measurement.
   * - 15
     - A mode change at the fast corner took VREF to 1.2260 and 1.1696 V for 0.08 and 0.25 us,
       outside 1.200 V ±2%.
     - serious
     - The amplifier switches every stage's extra units at their sources from two current-starved
       ramps, and the clamp of the pMOS ramp (XIDD1) sits in its own well, so that the nMOS and pMOS
       units turn on and off together at every corner. The bias's hold caps for finding 14 took the
       step at the fast corner past 12 mV, so both ramps got 1.2 pF instead of 0.8 pF. With the
       mirror's degeneration of D2 the fast units' switches are 3 um wide, and the step is 7.2, 6.9
       and 10.0 mV at tt, slow and fast (extracted core, CI run).
     - function bench at every corner (row ``mode_step`` of our own, 12 mV).
   * - 16
     - The bench tests were marked to skip where ngspice is missing, so CI could pass with no
       bench measurement tested.
     - minor
     - A missing ngspice now fails each bench test with a clear message.
     - ``tests/test_benches.py``, which also checks that a missing simulator fails a run.
   * - 17
     - Benches summed the kick current from named start-up devices and forced the start-up's offset
       with ``alter`` on the amplifier's mirror device. Extraction renumbers devices, so every such
       run fails once those blocks are drawn, and the Miller cap fault patched a schematic that is
       no longer simulated.
     - blocking
     - The operating-point benches judge the start-up from its labelled nets ENABLE (below 10% of
       VDD) and RUN (above 90%). The offset cases force 50 nA into or out of OUTA, a port. The
       amplifier's fault rebuilds its layout and extraction (``build = "make layout extracted"``).
     - ``tests/test_probes.py``, which fails on any ``@`` probe of a deck that signoff or the
       model and curve tools run whose device is missing from an extracted leaf, with known-answer
       cases; the fault ``amp_rz_length``, whose build redraws and extracts the amplifier.
   * - 26
     - Fast-mode start-up at the slow corner took 39.1 us nominal and 37 to 46 us over 20 mismatch
       samples. The mode ramps waited for IBT, so fast mode started as the low-power amplifier, and
       the VREF kick ran until RUN, taking VREF 13% over.
     - serious
     - The amplifier presets both ramps to fast mode while the supply ramps, until the bias runs
       (note on the power-up preset). With the core, amplifier and bias extracted, fast-mode
       start-up at slow takes 37.5 us and over 20 samples 34.0 to 43.9 us, 3 over 40 us, and VREF
       overshoots by up to 11.9% at tt and 7.8% at slow (``tools/bench.py startup``,
       ``signoff sim ... --samples 20``). The VREF kick still runs until RUN while the bias comes
       up, so the row and the overshoot rows stand open in ``signoff/pending``; the start-up is
       not drawn yet.
     - own rows ``startup_fast_mismatch`` (20 samples at slow, the fast-mode case alone),
       ``startup_overshoot_lp`` and ``startup_overshoot_fast`` at every corner, and the locked
       ``startup_fast``.
   * - 27
     - The mode step exceeded 12 mV on 12 of 20 mismatch samples at fast and 10 of 20 at slow (up to
       31 mV), because mismatch moves the pMOS fast units against the mirror's.
     - serious
     - A skew either way raises the step, so no designed order helps (note on the mode step's
       skew). The ramps are twice as slow and their sources have four times the area, which
       leaves the nominal step at 5 to 9 mV, but 10 of 20 samples still exceed 12 mV (4.6 to 21.6
       mV at slow and fast, extracted core, amplifier and bias), so the row stands open in
       ``signoff/pending``.
     - own row ``mode_step_mismatch`` (10 samples at slow and fast) beside ``mode_step``.
   * - 28
     - The supply step exceeded 24 mV on 4 of 20 mismatch samples at slow (up to 27.3 mV).
     - minor
     - The drawn amplifier and bias first doubled the nominal figure (52.4 and 32.9 mV at slow),
       through wiring from IBO to the floating source node FL and from PG to nets other than VDD.
       IBT and IBO now run between VDD shields in the amplifier and PG's coupling to other nets
       fell from 27.2 to 8.1 fF in the bias (notes on the amplifier's and the bias's coupling).
       The nominal figure is 24.3 mV at slow with all three leaves extracted, 0.3 mV over the
       row, and both rows stand open in ``signoff/pending``.
     - own row ``line_dip_mismatch`` (10 samples at slow and fast) beside ``line_dip``.
   * - C1
     - The loop bench gave no figure at slow, -40 C, 3.6 V and at slow with bcs passives, because
       its operating point fell back to ngspice's 10 us transient and ended off the running
       reference or at a kicking point.
     - minor
     - The loop bench guesses the amplifier's mode ramps and the start-up's nets too, and where the
       operating point still does not converge, ngspice's transient operating point runs 300 us
       from that guess with the supply held. Every crossing now gives its figures (``doc/crossings.md``),
       and the startup bench's 10 us and 10 ms ramps start the reference at both crossings.
     - ``doc/crossings.md``; ``tests/test_benches.py`` checks that a transient operating point
       passes only in a deck that sets it.
   * - D1
     - With the core off, the amplifier sees only its own offset. An offset that raises OUTB lets the
       output nMOS sink tens of uA, so a kick of a few uA on VREF alone leaves VREF at 0 V on about
       half of all dies.
     - blocking
     - The start-up senses core current through a cascoded npn13G2 unit beside Q1 (SENSE), and until
       it flows it pulls OUTB low as well as lifting VREF and the bias.
     - startup bench cases with 50 nA forced into and out of OUTA, which moves VREF as far as 4.8 to
       10.5 mV at the pair's input would (rows ``startup_offset_pos`` and ``startup_offset_neg`` of
       our own configuration). The offset went on the mirror's device before, as 3.7 to 4.2 mV at
       the input, until finding 17.
   * - D2
     - The stretch rows (15 uVrms) were missed at the fast corner, 17.0 uVrms in low-power mode and
       15.4 uVrms in fast mode (extracted core, CI run). Each device's spectrum, integrated from 0.1
       to 10 Hz, put 92% of the power in the pair and the mirror, both grown 1.5 times from tt by
       the noise gain G.
     - minor (stretch)
     - Each mirror unit gets rhigh source degeneration (135 kOhm, gm·R of 1.12 to 1.27 over the
       corners), which divides the mirror's flicker current by about 2.2. The worst stretch figure
       is 13.8 uVrms (fast mode, fast corner), and the low-power supply current stays 3.89 uA (CI
       run). The note on the stretch noise keeps the ranking and the attempts.
     - noise bench at every corner (``noise_lp`` and the stretch rows).
   * - D3
     - Kicks ended before the amplifier's bias ran: below 10 pF fast start-up took 42.2 us and npn VCE
       reached 1.94 V.
     - blocking
     - An eighth of each IBT and IBO sink mirrors KICK.
     - rows ``startup_load_*`` and ``npn_vce*``.
