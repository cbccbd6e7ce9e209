Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and by arithmetic on the ideal response, and ran no circuit
simulation. The table keeps each fault that they could show, with the fix taken and the test or
run that covers it. A second review of the plan added the cases S1 to S4. Where the covering
run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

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
     - ``tests/synth.test`` (noise against order); ``output_noise`` on the model (not built yet)
   * - R2
     - A Miller OTA's sampled thermal noise goes as kT/Cc whatever its gm, and a small input
       pair adds flicker, so the eight OTAs exceed their share.
     - serious
     - Cc of at least 3 pF and input devices of at least 100 um2 each in ``cells/ota.sch``.
     - OTA .noise in the model bench and ``output_noise`` (not built yet)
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
     - ``tests/synth.test`` (rounded core inside its targets); ``passband_ripple`` on the model
       (not built yet)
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
     - Sequencer bench case with the decision preloaded high (not built yet); ``selftest_model``
       (not built yet)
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
     - The model is to take effective capacitor ratios from simulation of the core at each
       corner, and ripple is to run with fixed-seed capacitor mismatch.
     - Model and ``passband_ripple`` (not built yet)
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
     - Open. The synthesis looks for a positive-feedback set below the plain core in both spread
       and total, and reports when there is none. In the chosen budgets there is none (S 2.0:
       158 units and a spread of 29.5, against 156 and 30.5), because the kT/C share sets the
       core's counts. It keeps the smallest set and the item stands in ``signoff/pending``.
     - ``design/report.txt``; ``tests/synth.test`` (S = 1 against the chosen S)
