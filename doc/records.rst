Records outside sign-off
========================

These runs are too long for CI or sit outside the specification's three corners. Each was run
once on the schematic sections with the drawn core extracted (where a bench includes it), from
the tree that this note lands with, and its command is given. Failures are kept here too.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the specification's
ranges that the sign-off corners do not reach (``benches/crossings.toml``), with the sign-off rows
applied to every crossing. Every row held at every crossing; nothing had to be mended.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ss, 1.98 V, 0 C, res and cap high
     - ff, 1.62 V, 70 C, res and cap low
     - ss, 1.62 V, 0 C, res and cap low
     - ff, 1.98 V, 70 C, res and cap high
   * - Gain error at 1.75 kHz (``tone``)
     - +0.032 dB
     - +0.034 dB
     - +0.034 dB
     - +0.033 dB
   * - THD at 0.8 Vpp (``tone``)
     - -67.2 dBc
     - -73.0 dBc
     - -70.0 dBc
     - -60.2 dBc
   * - Supply current (``tone``)
     - 30.7 uA
     - 38.9 uA
     - 39.9 uA
     - 29.2 uA
   * - DC offset at vout (``tone``)
     - 0.75 mV
     - 0.99 mV
     - 0.92 mV
     - 0.45 mV
   * - Worst phase margin, 16 loops (``loop``)
     - 101.8 deg
     - 93.9 deg
     - 102.2 deg
     - 96.3 deg
   * - Bias start-up, worst of both ramps and five samples (``startup``)
     - 1.54 us
     - 1.63 us
     - 1.39 us
     - 1.91 us
   * - Comparator trip point, nominal and five samples (``comparator``)
     - -2.79 to +5.00 mV
     - -1.88 to +6.13 mV
     - -2.64 to +3.99 mV
     - -1.81 to +7.16 mV
   * - Gap from p1d falling to p2 rising (``cells``)
     - 28.7 ns
     - 35.8 ns
     - 43.4 ns
     - 25.7 ns

The supply current reaches 39.9 uA with ss devices and low resistors at 1.62 V, because the bias
current rises as its resistor falls. The specification bounds the current at the typical corner
only, where it is 33.3 uA, but an integrator should expect up to 40 uA over the ranges.

Mismatch
--------

``make mismatch`` runs the tone bench at tt with five fixed-seed mismatch samples
(``benches/mismatch.toml``). The comparator's five samples run in sign-off (row
``comparator_trip_mismatch``); their figures are repeated here from ``signoff sim
signoff/jorvaf.toml comparator --corner tt --samples 5``.

.. list-table::
   :header-rows: 1

   * - Sample
     - nominal
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Gain error at 1.75 kHz
     - +0.032 dB
     - +0.032 dB
     - +0.034 dB
     - +0.040 dB
     - +0.038 dB
     - +0.030 dB
   * - DC offset at vout
     - +0.7 mV
     - +19.1 mV
     - -14.2 mV
     - -28.8 mV
     - +42.4 mV
     - +0.7 mV
   * - THD at 0.8 Vpp
     - -72.7 dBc
     - -57.0 dBc
     - -57.9 dBc
     - -55.8 dBc
     - -60.4 dBc
     - -56.7 dBc
   * - Supply current
     - 33.3 uA
     - 30.5 uA
     - 31.2 uA
     - 33.9 uA
     - 35.9 uA
     - 35.4 uA
   * - Comparator trip point, rising and falling
     - +0.44, -0.48 mV
     - +1.27, +0.36 mV
     - +5.01, +4.09 mV
     - +0.39, -0.52 mV
     - -0.91, -1.82 mV
     - +5.14, +4.23 mV

The self-test's judge A passes on 8 of 64 strobes above vth, with 109.1 mV of margin on the
nominal transistors (``signoff sim signoff/jorvaf.toml selftest --corner tt``, judge_a_margin_mv),
and judge B on none, with 122.5 mV. The worst samples take 28.8 mV (offset, against judge A) or
42.4 mV (offset, against judge B) and 5.1 mV (trip point) from them, which leaves 75 mV for each
judge. Five samples say little about the tails: the design review (case
V6) estimates 74 mV sigma of offset at vout from 2.54 mV sigma of OTA offset, against 27.9 mV sigma
in these five samples. The self-test's yield over many samples is a record of the model.

With the quiet OTA and the F-type set of 1315 units, the same five samples
(``make mismatch``, extracted core, run of commit c4c579e) give:

.. list-table::
   :header-rows: 1

   * - Sample
     - nominal
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Gain error at 1.75 kHz
     - +0.003 dB
     - -0.009 dB
     - +0.001 dB
     - -0.001 dB
     - +0.006 dB
     - +0.010 dB
   * - DC offset at vout
     - +0.2 mV
     - +1.1 mV
     - -7.5 mV
     - -13.4 mV
     - +2.2 mV
     - +1.3 mV
   * - THD at 0.8 Vpp
     - -64.6 dBc
     - -62.4 dBc
     - -66.1 dBc
     - -65.6 dBc
     - -62.7 dBc
     - -62.2 dBc
   * - Supply current
     - 32.6 uA
     - 29.1 uA
     - 30.0 uA
     - 32.7 uA
     - 35.1 uA
     - 34.9 uA

The offset at vout has a sample sigma of 6.9 mV over these five samples (-13.4 to +2.2 mV), against
27.9 mV before. F-type damping cut the OTAs' offset gains to vout, most in biquad3, and the quiet
OTA's mirror is larger. The sigma over 100 samples of the model is in "Self-test yield on the
model".

Phase generator
---------------

``make characterise`` (bench ``cells``), 17 switch gates on each phase line:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - fast_hot
   * - Gap from p1d falling to p2 rising
     - 31.2 ns
     - 43.4 ns
     - 25.7 ns
   * - Delay from p1 to p1d
     - 19.9 ns
     - 30.0 ns
     - 15.0 ns
   * - Current at 56 kHz
     - 0.21 uA
     - 0.19 uA
     - 0.25 uA

Output noise estimate
---------------------

``make noise`` (``benches/noise.tcl``) folds each OTA's .noise to vout and adds the kT/C of every
switched capacitor, 300 Hz to 3.4 kHz. ngspice has no periodic noise analysis and its devices are
silent in transient, so this is an estimate.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - fast_hot
   * - kT/C
     - 275.7 uV
     - 244.6 uV
     - 318.6 uV
   * - OTAs, sampled white
     - 636.8 uV
     - 602.1 uV
     - 690.4 uV
   * - OTAs, flicker
     - 505.7 uV
     - 516.9 uV
     - 491.6 uV
   * - Total
     - 858.6 uV
     - 830.4 uV
     - 905.4 uV

These figures are those of the first design (set of 1306 units, first OTA), and the total missed
the specification's 400 uV. The attempts to lower it and the reason are in the design failures.
They come from the first fold, which counted each OTA only at its
summing node. The corrected fold and its transient check follow under "Output noise, corrected
fold and transient check".

Model response
--------------

``make response`` runs the model bench at each corner without mismatch. Each run characterises
the blocks at its corner (the plain sections' banks and OTAs on the schematic, the core fitted
from a transient of its extracted netlist) and takes the model's response from its impulse
response, with the zero-input run subtracted. The responses are kept in
``build/records/response_CORNER.csv`` from DC to 28 kHz in 10 Hz steps. The figures below are
those of the capacitor set of 1306 units, from the same command run one corner at a time
(``signoff sim signoff/jorvaf.toml model --corner CORNER --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - fast_hot
   * - Gain at DC
     - -0.597 dB
     - -0.598 dB
     - -0.595 dB
   * - Gain at 1.75 kHz
     - -0.167 dB
     - -0.169 dB
     - -0.163 dB
   * - Highest passband gain
     - +0.013 dB (3340 Hz)
     - -0.033 dB (3340 Hz)
     - -0.021 dB (3330 Hz)
   * - Passband ripple, DC to 3.4 kHz
     - 0.610 dB
     - 0.566 dB
     - 0.573 dB
   * - Loss at 4.7 kHz
     - 44.98 dB
     - 44.97 dB
     - 44.99 dB
   * - Loss at 7 kHz
     - 81.9 dB
     - 81.9 dB
     - 81.9 dB
   * - Fitted core pole radius (design 0.98389)
     - 0.98402
     - 0.98393
     - 0.98388

The loss above 4.7 kHz never falls below its value at 4.7 kHz. The synthesis gives 0.548 dB of
ripple with 75 dB OTAs.

The first capacitor set (1316 units) gave 0.709, 0.666 and 0.677 dB of ripple on the same bench,
and missed the specification's 0.7 dB at tt. The cause and the fix are in the design failures.
The MIM units of the extracted core carry a plate-to-plate parasitic of 2.7 fF each, the same on
every capacitor, so it leaves the ratios alone. The extracted core also couples v1 to x2 by
2.16 fF and out to x1 by 2.11 fF, which act as unswitched capacitors across the loop. Added to
the first core's charge equations with the tt OTA gain, the v1 to x2 coupling alone moves the
pole radius from 0.98397 to 0.98411, and both couplings together to 0.98402, against the fitted
0.98404. This was computed from the equations, and no layout change was tried.

Model against the transistors near the band edge
------------------------------------------------

``make edge`` runs the agreement bench with the tone at fs/17 (3294 Hz) and a window of 68
samples (four periods), near the passband's last peak, where the core's Q shows. Both runs see
the same stimulus (their vin samples differ by at most 0.16 mV).

.. list-table::
   :header-rows: 1

   * - Gain at 3294 Hz, tt
     - First set (1316 units)
     - Set of 1306 units
   * - Design (synthesis, 75 dB OTAs)
     - -0.123 dB
     - -0.154 dB
   * - Transistors, drawn core extracted
     - +0.165 dB
     - -0.003 dB
   * - Model
     - +0.168 dB
     - +0.004 dB

With the first set the transistors stood 0.29 dB above the design there, so the raised peak near
3.3 kHz was a property of the drawn core and not of the model's fit. With the set of 1306 units
they stand 0.15 dB above the design, most of which is the 85 dB gain of the OTAs against the
75 dB that the synthesis assumes. The model agrees with the transistors within 0.007 dB at this
frequency.

Self-test yield on the model
----------------------------

``make yield`` runs the self-test on the model over 100 fixed-seed mismatch samples at tt
(``benches/records.toml``, bench ``yield``). Each sample characterises the plain sections' banks
and OTAs and fits the core from its extracted transient, so these carry the kit's mismatch of
that sample. The comparator's own bench takes two minutes a run, so its trip point was not
simulated. It was drawn from a normal distribution with a mean of 0 and a sigma of 3.1 mV (the
figure of 24 mismatch samples of the comparator at tt), seeded by the sample's seed.

.. list-table::
   :header-rows: 1

   * - Outcome
     - First set (1316 units)
     - Set of 1306 units
   * - Pass
     - 88
     - 86
   * - Fail, judge A below 8 decisions (vout low)
     - 6 (samples 18, 45, 47, 66, 80, 86)
     - 9 (samples 14, 17, 42, 45, 51, 57, 79, 90, 91)
   * - Fail, judge B counted decisions (vout high)
     - 5 (samples 24, 26, 29, 58, 77)
     - 4 (samples 10, 49, 84, 89)
   * - Not characterised (core fit outside its bound)
     - 1 (sample 72)
     - 1 (sample 72)

With the set of 1306 units the self-test passes in 86 of the 99 samples that ran (88 of 99 with
the first set). Every failure comes from the DC offset at vout, which moves both judges' margins
in opposite directions. Half the difference of the two margins, which follows that offset, has a
sigma of 75 mV over the 99 samples, against nominal margins of 102 mV (judge A) and 126 mV
(judge B), so the self-test fails about one good part in eight. The design review estimated
74 mV from the OTAs' offset (case V6). In sample 72 the characterisation stopped both times
because the fitted core's pole radius came out at 0.98597, 2.1e-3 above the design's, which is
outside the fit's bound of 1e-3. Its cause was not examined.

With the quiet OTA and the F-type set of 1315 units (``make yield``, run of commit c4c579e),
every one of the 100 samples was characterised, the core fit held its bounds in each, and the
self-test passed in all 100. Over the 100 samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - Range
     - Sigma
   * - DC offset at vout, model
     - -13.1 to +21.9 mV
     - 7.2 mV
   * - OTA input offset, each of the six plain OTAs
     - -4.0 to +4.4 mV
     - 1.2 to 1.4 mV
   * - Passband ripple, model
     - 0.525 to 0.638 dB
     - 0.021 dB
   * - Judge A, 8th highest strobe above vth
     - 87.6 to 126.7 mV
     - 7.6 mV
   * - Judge B, highest strobe below vth
     - 103.0 to 141.9 mV
     - 7.6 mV
   * - Judge A decisions above vth
     - 18 to 22 of 64
     -

The offset sigma of 7.2 mV is within the 15 mV aim, and the smallest judge margin is 87.6 mV, so
the offset no longer costs yield. The comparator's trip point was drawn as before (3.1 mV sigma).

Output noise, corrected fold and transient check
-------------------------------------------------

The estimate (``make noise``) now folds every OTA through the charge equations of both phases of
its section (``design/fold.tcl``). Each OTA's white noise is held at its summing node at the end
of p1 and of p2, under that phase's load from ``design/loads.csv``. The fold counts the charge
that the switched capacitors leave on the integrating capacitor, and every capacitor that samples
an OTA's output: A takes the first OTA's output in p2, C takes the second OTA's output in p1, E
and Ct take it in p2, and the next section's K1 and K2 take it as its input. Two effects found
with the transient check below are counted as well:

- The first OTA follows only part of the output noise that C (or the next section's K1) brings
  to its summing node, because its loop is slower than the second OTA's. The rest moves the
  summing node and never reaches D. In biquad3 at tt the first OTA follows 55% (rms) of the
  second OTA's output noise.
- OTA flicker above fs/2 is held and folds into the band like the thermal part. At tt the
  flicker density equals the thermal one at 18 kHz, so the flicker between 28 kHz and a few
  hundred kHz is not negligible.
- What folds in from near an odd harmonic of fs reaches the p1 and p2 samples half a turn
  apart, and from near an even one in step. The fold carries the resulting covariance of each
  OTA's two samples (``held_cross``). Near 56 kHz it makes the samples that C and E take from the
  second OTA add, where uncorrelated samples would add in power.

.. list-table:: Estimate of the whole filter, schematic OTA and bias, ``make noise``
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - fast_hot
   * - kT/C
     - 273.6 uV
     - 242.7 uV
     - 316.1 uV
   * - OTAs, held white (flicker above fs/2 included)
     - 919.6 uV
     - 874.5 uV
     - 989.8 uV
   * - OTAs, flicker at its own frequency
     - 508.4 uV
     - 519.8 uV
     - 494.3 uV
   * - Total
     - 1085.8 uV
     - 1045.9 uV
     - 1150.6 uV

The largest terms at tt are the second OTAs' p2 samples taken by E (biquad3.ota2 373 uV at vout,
biquad1.ota2 225 uV) and the first OTAs' p1 samples on the large switched sums C + E + K1
(biquad3.ota1 401 uV). The earlier figure of 846 uV at tt left out the output terms. The table
above is the first design (set of 1306 units, E-type plain sections, first OTA).

.. list-table:: Estimate of the design as built (1315 units, F-type plain sections, quiet OTA), model bench of the CI run
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - fast_hot
   * - kT/C
     - 170.1 uV
     - 150.9 uV
     - 196.6 uV
   * - OTAs, white and flicker
     - 219.6 uV
     - 207.6 uV
     - 239.5 uV
   * - Total
     - 277.8 uV
     - 256.7 uV
     - 309.9 uV

Transient check
~~~~~~~~~~~~~~~

``make noise-check SECTION=biquad3`` (bench ``noise_check`` of ``benches/characterise.toml``) runs
one section alone on transistors: the schematic section with its banks and switches, the OTA,
bias and phase generator cells, and its real next-stage load. For a plain section that load is
the next section's K1 with its switch and its K2, onto summing nodes held at vcm. After the last
section it is the codec's 2 pF and the idle comparator. The section input is held at vcm. A
voltage source in series with each OTA's non-inverting input carries seeded noise. Its densities
come from the OTA's .noise at the run's corner: the thermal density at 100 kHz and the flicker
density at 1 kHz, taken as K/f.

- White points every 50 ns, of variance S/(2 dt), are interpolated linearly by an XSPICE
  filesource.
- Flicker points every 1 us are the sum of 16 first-order processes with poles from 3 Hz to
  300 kHz, three a decade, each of variance K ln(10^(1/3)).
- Each run is seeded on its own (seed 1000 s + 10 n + p, for base seed s, OTA n and part p,
  with p = 1 for flicker), with Tcl's generator.

The section output (out against vcm) is read at the end of every p1, 100 ns before p1 falls,
where the next stage takes it. The run settles for 1.5 ms and then keeps 1680 samples (30 ms) at
a 50 ns step. The band power is the Hann-windowed periodogram of the detrended samples, summed
from 300 Hz to 3.4 kHz, with the floor of a run with both sources off subtracted in quadrature.
The estimate it is compared with is ``fold::section_estimate`` of the same case: the same
densities (with the sinc^4 shaping of the linear interpolation), the same OTA gains under the
section's loads, at the section output alone.
The check uses nothing of the fold. Both summing nodes are read at the end of each phase too,
which gives the held variances directly.

Each source was checked alone through a 10 kHz RC low-pass, sampled the same way over 40 ms. The
white one gave 6.12 uV against 5.73 uV expected (ratio 1.068) and the flicker one 20.67 uV
against 20.74 uV (ratio 0.997).

.. list-table:: biquad3 alone, schematic, tt, base seeds 1 and 2, capacitor set of 1306 units
   :header-rows: 1

   * - OTA, part
     - Seeds
     - Measured
     - Spread between seeds
     - Estimate
     - Measured / estimate
   * - ota1, white
     - 1010, 2010
     - 224.4 uV
     - 13.7%
     - 264.1 uV
     - 0.850
   * - ota1, flicker
     - 1011, 2011
     - 439.8 uV
     - 18.1%
     - 435.9 uV
     - 1.009
   * - ota1, both
     -
     - 493.7 uV
     -
     - 509.7 uV
     - 0.969
   * - ota2, white
     - 1020, 2020
     - 208.9 uV
     - 1.7%
     - 253.7 uV
     - 0.823
   * - ota2, flicker
     - 1021, 2021
     - 77.4 uV
     - 13.9%
     - 70.2 uV
     - 1.102
   * - ota2, both
     -
     - 222.8 uV
     -
     - 263.3 uV
     - 0.846

The floor with both sources off was 0.1 uV. The measured figure is the rms of the two seeds, and
the spread is their difference over that rms. Both OTAs agree within 20% with white and flicker
together, and so does each part. Before the corrections above, the second OTA's white estimate
was 316.4 uV (ratio 0.660) and its flicker 28.1 uV (ratio 2.757). Without the covariance of
the two samples its flicker was 60.4 uV (ratio 1.281).

A shorter run (``NOISE_PARTS="ota1_white ota2_white" NOISE_MS=8``, 448 samples, same seeds) read
the held variances at the summing nodes.

.. list-table:: Held noise at the summing nodes, biquad3 alone, schematic, tt
   :header-rows: 1

   * - Node, phase end, source
     - Measured
     - Model
     - Ratio
   * - x1, p1, ota1
     - 52.7 uV
     - 53.2 uV
     - 0.990
   * - x1, p2, ota1
     - 102.2 uV
     - 122.9 uV
     - 0.832
   * - x2, p1, ota2
     - 80.9 uV
     - 89.0 uV
     - 0.909
   * - x2, p2, ota2
     - 86.5 uV
     - 103.8 uV
     - 0.834
   * - x1, p1, ota2 (what OTA1 does not follow)
     - 24.6 uV
     - 28.3 uV
     - 0.869

The held model (OTA gain under a lumped load at cap high, closed at the feedback factor of the
capacitor counts) reads 10 to 20% high at x2 and at x1 in p2, where the loop is closed at unity,
and within 1% at x1 in p1. The second OTA's white ratio of 0.823 follows from the x2 figures. The
first OTA's white term gives 0.850 although its p1 sample agrees. We expect that the second OTA,
which drives the other plate of C, follows part of the first OTA's noise too, so C takes less
than the fold counts. That coupling is not modelled, so the estimate errs on the high side.

Each 31.5 ms run took 1063 to 1143 s with three ngspice processes at once on the shared machine
(the floor 763 s). The nine runs and the two source checks took 3286 s of wall time. The spread
between seeds stayed within 10% only for the second OTA's white noise. Halving it would need runs
four times as long. ``NOISE_MS``, ``NOISE_STEP_NS``, ``NOISE_SEEDS``, ``NOISE_PARTS`` and
``NOISE_JOBS`` (at most 3) set the runs, and ``NOISE_REUSE=1`` analyses a finished folder again.
The check was run on biquad3 only, at tt only.

Transient check of the F-type set with the quiet OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same check ran on the design as built (``make noise-check SECTION=biquad3``, commit c4c579e,
schematic, tt, base seeds 1 and 2, 1680 samples from 1.51 ms at a 50 ns step). biquad3 is F type
now (D 114, C 8, K1 22, B 103, A 21, K2 1, Cs 19) and its next-stage load is the core's K1 and K2.
The sources from the quiet OTA's .noise are 39.9 nV/rtHz white and 47 nV/rtHz of flicker at 1 kHz.
Each source alone through the RC low-pass read 1.065 (white) and 0.997 (flicker) of its expected
value, and the floor with both sources off was 0.1 uV.

.. list-table:: biquad3 alone, schematic, tt, capacitor set of 1315 units, quiet OTA
   :header-rows: 1

   * - OTA, part
     - Seeds
     - Measured
     - Spread between seeds
     - Estimate
     - Measured / estimate
   * - ota1, white
     - 1010, 2010
     - 21.7 uV
     - 20.2%
     - 23.7 uV
     - 0.915
   * - ota1, flicker
     - 1011, 2011
     - 6.8 uV
     - 18.1%
     - 6.4 uV
     - 1.056
   * - ota1, both
     -
     - 22.7 uV
     -
     - 24.5 uV
     - 0.925
   * - ota2, white
     - 1020, 2020
     - 16.2 uV
     - 4.9%
     - 19.0 uV
     - 0.853
   * - ota2, flicker
     - 1021, 2021
     - 4.4 uV
     - 4.0%
     - 4.3 uV
     - 1.025
   * - ota2, both
     -
     - 16.8 uV
     -
     - 19.4 uV
     - 0.862

Both OTAs agree within 20%, white and flicker together and each part on its own, and the white
parts read high as before. The held noise at the summing nodes read 0.84 to 0.92 of the model's at
x1 and x2. The nine runs took 791 to 1998 s each, three at a time, 4308 s of wall time on a machine
shared with other runs, so the run times say little about the bench alone.

