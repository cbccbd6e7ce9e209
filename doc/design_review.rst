Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and by arithmetic on the ideal response, and ran no circuit
simulation. The table keeps each fault that they could show, with the fix taken and the test or
run that covers it. A second review of the plan added the cases S1 to S4. A review of the landed
circuit (netlists, single-block runs at each corner, the CI run's waveforms, the synthesis against
specifications it was never run on) added T1 to T13, and a review of the changes that followed
added the V cases. The noise change (F-type damping, a quiet OTA, larger capacitor budgets and an
offset-blind self-test) was reviewed in the same way and added N1 to N5. Where the covering run
does not exist yet, the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With the sections in rising-Q order, the high-Q section at the end lifts the noise of
       every section ahead of it near 3.4 kHz, and the output noise reaches about 430 uV rms
       against 400.
     - serious
     - The synthesis ranks all 24 orders by its noise estimate and keeps Q 1.61, 3.47, 0.68,
       11.53, with one multiplier per capacitor group.
     - ``tests/synth.test`` (noise against order); ``output_noise`` on the model (missed, in
       ``signoff/pending``)
   * - R2
     - A Miller OTA's sampled thermal noise goes as kT/Cc whatever its gm, and a small input
       pair adds flicker, so the eight OTAs exceed their share.
     - serious
     - Cc of at least 3 pF and input devices of at least 100 um2 each in ``cells/ota.sch``.
     - OTA .noise in the model bench and ``output_noise`` (missed, in ``signoff/pending``)
   * - R3
     - With its switches on, an integrator's OTA sees only capacitors at DC, so a loop bench
       without a DC path reads the margin of a railed amplifier.
     - serious
     - The loop bench closes the DC loop with 10 Gohm across the integrating capacitor, injects
       by Tian's method in both phases and checks the output against its operating point before
       it reads the margin. Transient decks start every OTA node at vcm by ``.ic``.
     - ``loop`` bench (operating-point check beside ``pm_deg``); ``stopband_tt``
   * - R4
     - On the 1 ms supply ramp the bias settles before the ramp ends, so a time measured from
       the ramp end is negative or missing.
     - serious
     - ``start_us`` is 0 when the current is already within 10% as the ramp ends, the time after
       the ramp end otherwise, and the run length when it never gets there.
     - ``bias_startup`` and ``bias_startup_mismatch``, both ramps, every corner
   * - R5
     - The core's pole radius is 0.984, so 0.1% of radius costs 0.4 dB of ripple, and plain
       rounding of its counts cannot hold the ripple.
     - moderate
     - Joint integer search for the core (radius within 5e-5, angle within 8e-4 of a target
       moved by the pole shift of 75 dB OTAs), core budget 300 units.
     - ``tests/synth.test`` (rounded core inside its targets); ``passband_ripple`` on the model,
       after the drawn core's charge loss entered the synthesis (see the design failures)
   * - R6
     - The first plan's largest OTA load was 8 pF at slow_cold with cap high, where a design set
       for 6 pF loses its margin.
     - moderate
     - Every OTA's load in each phase comes from the capacitor table at cap high, the codec's
       2 pF included.
     - ``loop`` bench with loads from ``design/loads.csv``; ``phase_margin`` at every corner
   * - R7
     - The core's gain capacitor is only 9% above its plain damping capacitor, so positive
       feedback can cut the spread by 8% at most, and below S = 2 it doubles it.
     - moderate
     - S between 2 and 4, and the synthesis prints the plain and the positive-feedback core side
       by side.
     - ``tests/synth.test`` (S = 1 against the chosen S)
   * - R8
     - At about 1.1 to 1.6 s of CPU a clock cycle, the first plan's self-test ran past the
       30-minute limit of a run.
     - moderate
     - Settle A of 160 and settle B of 128 cycles, minutes = 60 on whole-circuit benches,
       planted faults on short benches, CPU time of each bench recorded.
     - README (CPU time of each bench, wall time of CI); ``selftest_time``
   * - R9
     - adc_bridge's default thresholds pass every clk edge through an unknown state, which
       Verilog counts as a second edge, so the sequence ends early and still passes.
     - moderate
     - in_low equal to in_high at vdd/2 on every adc_bridge; the deck checks that done comes
       after exactly 419 whole periods.
     - ``selftest`` bench (``test_cycles`` and ``pass``); ``selftest_time``
   * - R10
     - The comparator latch holds judge A's last decision through settle B, and counting on the
       cmp_en cycles reads it at the first edge of judge B.
     - moderate
     - Each decision is counted on the clk edge after its strobe, while cmp_en still holds that
       cycle's value, and cmp_clr clears the latch in the last settling cycle before each window.
     - ``sequencer`` bench, case ``held_decision`` (latch set high after judge A, checked low
       as each window opens), rows ``sequencer_bench``; planted fault ``cmp_clr_late``;
       ``selftest_model``
   * - S1
     - A bias that never starts settles at its leakage value, so a start-up figure that takes
       the final value from the same run scores 0 us.
     - serious
     - The final value comes from the running operating point at the same corner and sample,
       checked against a fixed window around the design current.
     - ``startup`` bench
   * - S2
     - The model reads ideal unit counts, so wiring capacitance across the core's Cs, which
       moves its pole radius, never reaches the ripple row.
     - moderate
     - The model bench fits the core's charge equations to a transient of its extracted netlist
       at each corner and sample, and the kit's MIM mismatch enters the banks and the core
       through the sample's own simulations.
     - ``model`` bench, ``passband_ripple`` (three corners) and the mismatch samples of
       ``selftest_model_mismatch``
   * - S3
     - A filter that starts railed recovers for milliseconds, longer than settle A, so the
       self-test can fail a good part.
     - moderate
     - Did not hold for this circuit: the self-test started with every integrator output at 0 V
       (vout 12 mV at 2 us, 0.72 V at 1 ms) still passed at tt, in 7.49 ms, so settle A stays at
       160 cycles. The run was made once outside CI; the self-test on transistors is judged at tt
       alone.
     - ``selftest`` deck with the integrators started at 0 V by ``.ic`` (schematic, tt, outside CI)
   * - S4
     - The search could ship a core whose spread or total is larger than the plain design's.
     - moderate
     - Closed. The synthesis now searches E-type, F-type and positive-feedback cores at the
       same core kT/C and the same radius and angle tolerance, and keeps the smallest filter. The
       positive-feedback core at S = 2.5 has 219 units and a spread of 35.5, against 262 and 44.5
       (E type) and 225 and 39.0 (F type). K2 = g(B + Cs) sets a spread floor of about 26 to 28
       that positive feedback lowers by at most 10%, and D or B sets the real spread.
     - ``design/report.txt``; ``tests/synth.test`` (S = 1 against the chosen S)
   * - T1
     - vth had no capacitance on chip and came through 1 kohm. The comparator's input pair kicked
       it at every strobe, so the decision flipped at vout - vth = -55 mV at tt (143 mV of
       movement on vth), against a planned 15 mV.
     - serious
     - vth and vtst decoupled by 1.8 pF on chip, and both comparator inputs through the same
       10 kohm and 0.5 pF. The trip point is -0.3 and +0.6 mV at tt.
     - ``comparator`` bench, rows ``comparator_trip`` (three corners) and
       ``comparator_trip_mismatch`` (five samples)
   * - T2
     - THD at slow_cold was -45.3 dBc. At the start of p1 the discharged load capacitors pull each
       OTA output towards vcm, and the fixed 2 uA pull-up recovered slew-limited with 245 mV of
       overshoot, while falling recoveries were fast, so the error followed the signal's sign.
     - serious
     - The pull-up M7 is mirrored from a diode M9 fed by half the first-stage mirror current
       (M8), so it follows the input pair and doubles while slewing up. THD is -69.2, -68.5 and
       -67.9 dBc at tt, slow_cold and fast_hot.
     - ``tone`` (thd_dbc at every corner); ``section_thd`` and ``ota`` in ``make characterise``
   * - T3
     - The OTA tail had 44 mV of vds - vdsat at slow_cold, with the pfet pair near its
       common-mode limit at vcm = 0.81 V.
     - moderate
     - The pair's bulk is on its tail, which lowers its threshold. The tail margin is 323, 127
       and 528 mV at tt, slow_cold and fast_hot. It was not the cause of T2.
     - ``ota`` bench in ``make characterise``
   * - T4
     - M7 was sized for 5 pF while the largest load reaches 7.97 pF. A 0.45 V rising step
       settled to 36 mV at the half period at slow_cold (0.118 V/us).
     - serious
     - Same fix as T2. Into 8.5 pF at slow_cold the rising slew is 0.289 V/us and the error at
       the half period 0.17 mV. The falling slew, 0.187 V/us, is set by tail current over Cc.
     - ``ota`` bench; ``loop``; ``tone``
   * - T5
     - The bias start-up leg kept drawing 0.09 to 0.24 uA after start, the pfet cascode XM8 was in
       triode at fast_hot, and vbn went to every OTA and was used by none.
     - moderate
     - The start-up leg is gated off once the bias runs (under 0.04 nA after start), the
       cascodes are 8/1, and vbn is removed from the OTA, the sections and the top level. A bias
       that stops while powered is not restarted; this is noted on the schematic.
     - ``startup`` (both ramps, every corner, five samples); ``ota`` bench
   * - T6
     - The phase generator was sized for 60 switch gates a line, the filter has 17 a line, and the
       gap from p1d falling to p2 rising was 17 ns at fast_hot against the planned 20 ns.
     - moderate
     - The non-overlap delay inverters are 9 um long. The gap is 31.2, 43.4 and 25.7 ns at tt,
       slow_cold and fast_hot under 17 gates a line.
     - ``cells`` bench in ``make characterise`` (gap_p1d_p2_ns, gap_p2d_p1_ns)
   * - T7
     - The selftest deck printed only pass and time, so a self-test passing by a few millivolts
       looked the same as one passing by a hundred.
     - moderate
     - The deck writes vout, vth, cmp_en, decision and test_level, and ``benches/selftest.tcl``
       prints the decisions counted in each judge window and vout - vth there. At tt: 22 of 64
       above vth in judge A (8th highest +109.1 mV), none in judge B (highest -122.5 mV).
     - ``selftest`` bench (judge_a_count, judge_a_peak_mv, judge_b_count, judge_b_peak_mv);
       ``tests/selftest.test``
   * - T8
     - vth, vtst and the switch-to-bank nodes of every section had no wire load, and the OTA's
       nulling-resistor label gave its zero as 1 MHz where it sits at 1.2 to 2 MHz.
     - minor
     - Estimated loads on vth and vtst (30 fF) and on the l and r node of every switch set
       (10 fF) of the schematic sections. The drawn core carries its extracted wiring instead.
       The label is corrected.
     - ``tone``, ``stopband``, ``selftest`` (schematic sections, extracted core)
   * - T9
     - The synthesis kept the first capacitor set that held every budget: 1321 units where 1207
       hold at the same kT/C.
     - moderate
     - Ranked search of the split and the multipliers for the smallest total, with the kT/C share
       at 320 uV at fast_hot. 1316 units at 318.5 uV, largest OTA load 7.89 pF.
     - ``tests/synth.test``; ``design/report.txt``
   * - T10
     - The plain core in the report was F type while the other sections are E type, so the
       positive-feedback core was compared with the wrong plain section.
     - moderate
     - The report gives E, F and positive-feedback cores side by side (see S4).
     - ``design/report.txt``; ``tests/synth.test``
   * - T11
     - The smallest-total search lifted integrator outputs to 1.27 times vout, past the OTA's
       swing at 0.8 Vpp out.
     - moderate
     - A node-peak budget of 1.2 in the synthesis.
     - ``tests/synth.test``; ``tone`` (THD)
   * - T12
     - The synthesis tests exercised a function that the synthesis never called, a floor or
       ceiling slip in the rounding and a removed order check passed every test, and three
       garbled specifications gave Tcl's own errors.
     - moderate
     - Tests on the functions the synthesis calls, with a pole off the imaginary axis; the counts
       of one small case pinned; clear refusals for a huge attenuation, a tiny ripple and an
       infinite clock.
     - ``tests/synth.test`` (each slip was tried on a scratch copy and failed it)
   * - T13
     - The output noise had never been estimated with the OTAs' own noise. The estimate from
       .noise is 906 uV rms at fast_hot against 400, set by the OTAs.
     - serious
     - Open, see the design failures. ``output_noise`` stands in ``signoff/pending``.
     - ``make noise`` (``benches/noise.tcl``, ``tests/noise.test``)
   * - V1
     - ``make noise`` still wired vbn to the OTA and the bias after the port was removed, so ngspice
       stopped on a subcircuit with too many parameters.
     - moderate
     - The noise deck follows the new ports.
     - ``make noise``
   * - V2
     - The noise estimate's method, worked by hand on biquad3.ota1 at fast_hot: the plan's
       1.9 beta kT/Cc gives 29.4 uV a sample, the bench 76.5 uV. A hand integral of the input
       noise through the closed loop (101 nV/rtHz rising to 155 nV/rtHz at 1 MHz, 184 kHz
       crossover) gives 62 uV, and a flat tail from the pull-up path brings it to about 71 uV.
       The estimate leaves out the OTA noise at its own output through the integrating capacitor,
       which adds 1.2% on that node and more on the second integrators, so it under-counts the
       total by 1 to 7%.
     - minor
     - Not mended. The model bench runs benches/noise.tcl unchanged, so its estimate still
       leaves this term out, which can only widen the miss.
     - ``make noise``; ``output_noise`` on the model (missed)
   * - V3
     - Output noise at fast_hot is 911 uV against 400. The nfet mirror carries 97% of the input
       flicker power at 1 kHz and 76% of the white power at 100 kHz. With the mirror, M8 and M9
       silent in the estimate, 508 uV are left, with the OTAs at 396 uV. Meeting 360 uV with the
       input pair alone needs Cc about six times larger at the same crossover, which 40 uA cannot
       feed. F-type damping in biquad1 and biquad3 would cut the OTA noise power to 0.46 times.
     - serious
     - Open. The mirror is made larger and slower (see the design failures), and F-type damping
       in the plain sections is left for the next change of the capacitor set.
       ``output_noise`` stands in ``signoff/pending``.
     - ``make noise``
   * - V4
     - Settling into the new loads at slow_cold: the largest load (7.89 pF, beta 0.87) settles to
       1.8e-5 in 6 us, and the slowest loop (biquad3.ota1, beta 0.289, 123 kHz) to 0.19 to 0.63%
       in 8.5 us, which moves the gain at 1.75 kHz by -0.01 to -0.03 dB.
     - holds
     - None needed.
     - ``loop``; ``tone`` at slow_cold
   * - V5
     - Node swing at 1.62 V: the OTA holds its summing node within 0.3 mV from 0.12 to 1.52 V, and
       node peaks of 1.174 times 0.4 V keep every node within 0.34 to 1.28 V.
     - holds
     - None needed.
     - ``tone`` (THD at slow_cold)
   * - V6
     - OTA input offset is 2.54 mV sigma (40 samples at tt). Each first integrator's offset
       reaches vout with DC gains of 10.3, 8.2, 25.8 and 1.9 (RSS 29.1), which gives 74 mV sigma at
       vout against 104.6 mV (judge A) and 125 mV (judge B) of margin, so about 12% of good parts
       would fail the self-test.
     - serious
     - Every plain section is now F type, which cuts the OTAs' offset gains to vout (biquad3's
       first OTA from 26 to 3.3 in the synthesis report), and the quiet OTA's mirror is larger.
       The five-sample tone run and the model's yield record give the offset at vout.
     - ``make mismatch`` (offset_mv); ``selftest_model_mismatch`` (five samples); ``make yield``
       (100 samples of the model, doc/records.rst)
   * - V7
     - The comparator bench read numerical artefacts: with Gear at a 100 ns ceiling, single
       decisions were wrong at +13.4 mV at tt, random within 25 mV in a mismatch sample, and
       wrong at up to 58 of 100 strobes 85 to 138 mV above vth. At a 1 ns ceiling every decision
       was right.
     - serious
     - The comparator bench runs Gear with trtol=1 and a breakpoint before every strobe, and
       holds vout 110 mV above and below vth for ten strobes each, failing if any of those decides
       wrongly. The self-test deck runs Gear with the same breakpoints (trtol=1 there made d_cosim
       report time reversals), and its script fails on any decision against vout - vth more than
       20 mV away.
     - ``comparator`` (rows ``comparator_trip``, ``comparator_trip_mismatch``); ``selftest``;
       ``tests/comparator.test``
   * - V8
     - The selftest deck printed judge A's highest strobe, about 124 mV above vth, while judge A
       passes on its 8th highest, about 105 mV.
     - minor
     - ``benches/selftest.tcl`` prints judge_a_margin_mv from the 8th highest strobe and
       judge_b_margin_mv from the highest.
     - ``selftest``; ``tests/selftest.test``
   * - V9
     - The synthesis counted 0.01 pF for the comparator on vout, which now carries 0.57 pF of input
       network at cap high, so biquad_ppf.ota2's loads were 0.57 pF low.
     - minor
     - comparator_pf = 0.58 in the synthesis specification; the loop deck follows.
     - ``loop``
   * - V10
     - The bias start-up injectors switch off, but the detector chain that gates them still
       draws 0.155 uA at tt and 0.24 uA at fast_hot. The bias draws 1.30 uA at tt in all.
     - minor
     - None in this change: the bias is within its 2 uA and the figure is recorded here.
     - ``startup`` (bias_ua)
   * - N1
     - At a Miller capacitor of 6.1 pF a class-A second stage that slews 0.2 V/us into 10 pF needs
       about 5.2 uA an OTA, 38 to 40 uA for the filter, and the earlier class-A and large-Cc
       attempts lost THD and gain at slow_cold.
     - serious
     - The OTA keeps a fixed 1.4 uA pull-up and adds a step path (M8 to M13) that conducts only
       while M6's current falls below about a quarter of its rest value, so it adds no noise at
       rest. The path is shown on its own: the loop margin with the path held on, the settling of
       a 0.8 V step into the largest load, and the path's current at the end of the phase.
     - project rows ``step_phase_margin`` (``loop_step``), ``step_settling`` and ``step_path_off``
       (``step``) at three corners; ``supply_current``, ``thd_1k75`` (``tone``)
   * - N2
     - A degeneration drop of about 0.21 V in the mirror leaves M4 at the edge of saturation at
       fast_hot, and the first-stage gain, and with it the core's pole radius, can fall tenfold.
     - serious
     - The mirror is nfet_01v8_lvt 48/2 with two 60 um res_high_po in each leg (0.151 V at tt),
       whose lower threshold puts M4's drain level with M6's gate, and the tail is long enough to
       keep its current as the common mode moves.
     - project row ``ota_dc_gain`` (the lowest OTA gain that the model's characterisation reads,
       at least 75 dB at every corner); the core's pole row of N5 is not built yet
   * - N3
     - With a reference sampled from vout, no single step sets judge A between a good part and one
       3 dB low, and a stopband leak enters a reference sampled on the fs/8 tone.
     - serious
     - Not built yet: the present self-test judges against the fixed vth.
     - none yet (``signoff/pending``: selftest_offset_blind)
   * - N4
     - A reference held 5.14 ms on 1.8 pF droops about 171 mV at fast_hot through switch leakage.
     - serious
     - Not built yet, as N3.
     - none yet (``signoff/pending``: selftest_offset_blind)
   * - N5
     - At 3294 Hz a good core reads -0.003 dB against a design value of -0.154 dB, so no gain limit
       near the ripple peak separates a good core from 3.6e-4 of radius error.
     - serious
     - Not built yet: the core's fitted pole radius and angle against targets at each corner's OTA
       gain.
     - none yet (``signoff/pending``: core_pole_row)
   * - D1
     - Ct, switched onto vout at p2d, moves it early in p2; a codec sample there misses the gain
       row.
     - moderate
     - The pin table gives vout valid at the end of p1.
     - ``tone`` reads vout there
   * - D2
     - The core's LVS netlist defined a stripped ``ota``, so file order chose which OTA a deck got.
     - minor
     - The stripped copy is ``ota_lvs``.
     - ``tests/netlists.test``
