Jorvaf datasheet
================

Eighth-order 0.5 dB Chebyshev switched-capacitor low-pass filter, SKY130, 1.8 V, hard block.

Description
-----------

Jorvaf band-limits the voice pickup ahead of an 8 kS/s codec. It passes 0 to 3.4 kHz with at
most 0.59 dB of ripple and rejects 4.7 kHz by 44.95 dB (model, worst corner), with at most 310 uV
rms of output noise from 300 Hz to 3.4 kHz (estimate, worst corner). The filter is clocked at
56 kHz and draws 32.6 uA from one 1.8 V supply at tt. A self-test started by one pin
checks the passband and the stopband with the filter's own comparator in 7.49 ms and reports a
pass bit. The current and the self-test time come from the transistors with the extracted core.
Every figure is from the CI run of the table below.

The filter is four cascaded stray-insensitive two-integrator biquads. Each section's zeros sit at
half the clock rate, formed by its input capacitors, so the response falls steeply above 4 kHz and
has a deep notch at 28 kHz. The three plain sections are damped by a switched capacitor around
their second integrator (F type), chosen for noise, because it keeps the first OTA's summing node
light. The last section (Q 11.5) uses partial positive feedback around its second integrator, and
it is the drawn core of the block. Every capacitor is a whole count of one 5 um by 5 um MIM unit,
1315 units in all. The OTAs are single-ended Miller two-stage amplifiers referred to the mid-rail
input vcm, with a degenerated mirror and a pull-up path that conducts only on large rising
steps.

.. code-block:: text

               vtst  vcm                                                     vth
                 |    |                                                       |
    vin ---[input_mux]---[biquad1]---[biquad2]---[biquad3]---[biquad_ppf]---+---> vout
                 ^        Q 1.61      Q 3.47      Q 0.68      Q 11.5        |
                 |                                                     [comparator]
    test, rst_n  |  test_en, test_level             cmp_en, cmp_clr           | decision
    ------>[sequencer]<--------------------------------------------------------+
    clk ----+   +---> pass, done
            |
       [clock_gen] ---> two non-overlapping phases and their delayed copies to every switch
       [bias] --------> vbp to every OTA

The sequencer is synthesised logic (sky130_fd_sc_hd) that sits beside the analog block. It drives
test_en, test_level, cmp_en and cmp_clr into the analog block and reads decision back.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - analog and sequencer supply, ground
   * - vin
     - analog in
     - vcm +/- 0.4 V
     - signal from the preamplifier, whose pole must remove images near 56 kHz
   * - vout
     - analog out
     - vcm +/- 0.4 V
     - sampled-data output into the codec (2 pF), valid at the end of p1 (the first half of each
       clock period), where the codec samples it. It moves again in the first part of p2, and a
       sample taken there misses the gain at 1.75 kHz.
   * - vcm
     - analog in
     - vdd/2
     - mid-rail reference, from a source of 1 kohm or less
   * - vtst
     - analog in
     - vcm + 0.4 V
     - high level of the self-test's square wave
   * - vth
     - analog in
     - vcm + 0.315 V
     - comparator threshold of the self-test, decoupled by 1.8 pF on chip
   * - clk
     - digital in
     - 56 kHz
     - master clock, 50% duty cycle
   * - rst_n
     - digital in
     -
     - sequencer reset, active low
   * - test
     - digital in
     -
     - a rising edge starts the self-test
   * - pass, done
     - digital out
     -
     - self-test result, held until the next start or reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 56 kHz; the response scales with it
   * - Signal
     - vcm +/- 0.4 V at vin and vout
   * - Load on vout
     - 2 pF (codec input)

We verify at three corners: tt (tt devices, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Crossings of these
ranges and mismatch samples are recorded in ``doc/records.rst``. No trim is needed.

Electrical characteristics
--------------------------

Every figure below comes from the CI run of commit c4c579e (``.ci/run`` on a clean clone, which runs
``signoff run`` on ``signoff/jorvaf.toml`` and ``signoff/biquad_ppf.toml``). The source column says
what was simulated: "model" is the real-number SystemVerilog model with its parameters from
simulations of the blocks at the same corner (the core's from its extracted netlist), "extracted"
is the whole filter on transistors with the drawn core's extracted netlist (capacitance only) and the
other sections on the schematic with estimated wire loads, and "schematic" is a block alone. The
mismatch spreads in brackets come from ``make mismatch`` (five samples of the whole filter at tt,
extracted core) and ``make yield`` (100 samples of the model at tt), both run at the same commit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Source, bench
   * - Gain at 1.75 kHz
     - 0.8 Vpp out
     - -0.153 dB (five mismatch samples -0.147 to -0.166 dB)
     - -0.156 dB
     - -0.153 dB
     - design -0.156 dB +/- 0.6 dB
     - extracted, tone
   * - Gain at DC
     -
     - -0.562 dB
     - -0.549 dB
     - -0.548 dB
     -
     - model
   * - Passband ripple
     - DC to 3.4 kHz
     - 0.585 dB (100 mismatch samples 0.525 to 0.638 dB, sigma 0.021 dB)
     - 0.576 dB
     - 0.559 dB
     - 0.7 dB max
     - model
   * - Loss at 4.7 kHz
     -
     - 44.98 dB (transistors), 44.96 dB (model)
     - 44.95 dB
     - 44.97 dB
     - 38 dB min
     - extracted (stopband, tt), model
   * - Loss at 7 kHz
     -
     - 82.0 dB
     - 82.0 dB
     - 82.0 dB
     -
     - synthesis (design value)
   * - Output noise, 300 Hz to 3.4 kHz
     - estimate
     - 277.8 uV rms
     - 256.7 uV rms
     - 309.9 uV rms
     - 400 uV rms max
     - model (OTA .noise and kT/C)
   * - THD at 1.75 kHz
     - 0.8 Vpp out
     - -64.6 dBc (five mismatch samples -62.2 to -66.1 dBc)
     - -68.1 dBc
     - -60.5 dBc
     - -50 dBc max (at tt)
     - extracted, tone
   * - DC offset at vout
     -
     - +0.19 mV nominal; -13.4 to +2.2 mV over five mismatch samples (extracted); sigma 7.2 mV,
       -13.1 to +21.9 mV over 100 mismatch samples (model)
     - +0.25 mV
     - +0.13 mV
     -
     - extracted, tone; mismatch: make mismatch, make yield
   * - Supply current
     - clocked at 56 kHz
     - 32.6 uA (five mismatch samples 29.1 to 35.1 uA)
     - 28.5 uA
     - 40.1 uA
     - 40 uA max (at tt)
     - extracted, tone
   * - OTA phase margin, worst of 16 loops
     - largest switched load
     - 80.3 deg
     - 87.4 deg
     - 76.4 deg
     - 55 deg min
     - schematic, loop
   * - Bias start-up after the supply ramp
     - 1 us and 1 ms ramps
     - 44.2 us (five mismatch samples up to 47.4 us)
     - 41.8 us
     - 43.7 us
     - 100 us max
     - schematic, startup
   * - Comparator trip, vout - vth
     - rising and falling
     - -0.06 to +0.86 mV (five mismatch samples -5.03 to +2.89 mV)
     - -0.47 to +0.40 mV
     - -0.31 to +0.61 mV
     - +/- 15 mV
     - schematic, comparator
   * - Self-test duration
     - test rising to done
     - 419 clock periods (7.49 ms), a fixed count
     -
     -
     - 15 ms max
     - extracted, selftest
   * - Self-test result, good part
     -
     - pass
     - pass (model)
     - pass (model)
     - pass
     - extracted at tt, model at every corner
   * - Model gain less transistor gain
     - 1.75 kHz, same stimulus
     - +0.0010 dB
     -
     -
     - +/- 0.3 dB
     - agree

The output noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. It folds each OTA's .noise through the charge equations of both clock
phases of its section, counting every capacitor that samples an OTA's output, and adds the kT/C of
every switched capacitor. At fast_hot the OTAs give 239.5 uV and kT/C 196.6 uV. A transient-noise
run of one section on transistors checks the fold (``doc/records.rst``). The spread over mismatch
samples comes from ``make mismatch`` (five samples of the whole filter) and ``make yield`` (100
samples of the model).

The curves below are drawn by ``doc/plots.tcl`` (``make plots``) from the CI run of commit e3b4372,
which is the first design (E-type plain sections, first OTA, 1306 units). They have not been
redrawn for the present design, whose figures are those of the table above. The
frequency response is the model's at each corner, with the transistors' measured points (gain at
1.75 kHz at each corner, loss at 4.7 kHz at tt) on it.

.. image:: response.png

.. image:: passband.png

.. image:: thd_noise.png

Self-test
---------

A rising edge on test, taken through a two-stage synchroniser, starts the sequence. The sequencer
asserts test_en, so the input multiplexer disconnects vin and feeds a square wave between vcm and
vtst. The comparator is strobed once a clock period while cmp_en is asserted, at the rise of p2,
before p2d lets vout move, so it judges vout as it stood at the end of p1 (see vout under Pins),
and the sequencer counts the decisions above vth.

.. list-table::
   :header-rows: 1

   * - Step
     - Tone
     - Clock periods
     - Time
     - Rule
   * - settle A
     - fs/32 (1.75 kHz)
     - 160
     - 2.86 ms
     -
   * - judge A
     - fs/32
     - 64
     - 1.14 ms
     - at least 8 decisions above vth
   * - settle B
     - fs/8 (7 kHz)
     - 128
     - 2.29 ms
     - comparator latch cleared in its last period
   * - judge B
     - fs/8
     - 64
     - 1.14 ms
     - no decision above vth

done rises 419 clock periods (7.49 ms) after the first clock edge that follows test. pass is
asserted with done when both judges hold. Both stay until the next start or reset, test_en drops
and the input returns to vin. Edges on test during a run are ignored, and rst_n low clears pass and
done. In the transistor run at tt (CI run of commit 160aebb), the 8th highest strobe of judge A lay
105.6 mV above vth (20 of 64 above it), and the highest strobe of judge B lay 124.6 mV below vth. On the
model at tt, the 8th highest strobe of judge A lay 103.6 mV above vth (22 of 64 above it), and the
highest strobe of judge B lay 125.8 mV below vth. Over 100
mismatch samples of the model the self-test passed in every one, with at least 87.6 mV left on each
judge. Hold test low while rst_n is low.

.. image:: selftest.png

Integration
-----------

Views delivered:

.. list-table::
   :header-rows: 1

   * - View
     - Where
   * - Leaf cells (ota, tgate, clock_gen, bias, comparator)
     - xschem schematics in ``cells/``, netlisted by ``make netlists``
   * - Sections, switch sets, input multiplexer, top level (``jorvaf``)
     - SPICE in ``spice/``; the capacitor banks are generated by ``design/synth.tcl``
   * - Layout of the core (biquad_ppf)
     - Magic Tcl in ``layout/biquad_ppf.tcl``, built by ``make layout``; 156,207 um2, picture in
       ``biquad_ppf_layout.png``
   * - Real-number model
     - SystemVerilog in ``model/``, top module ``jorvaf_model``, runs in Icarus Verilog 13
   * - Sequencer
     - SystemVerilog in ``rtl/sequencer.sv``; ORFS flow on sky130_fd_sc_hd in ``flow/``

.. image:: biquad_ppf_layout.png

The picture of the core is drawn from the GDS of ``make layout`` by ``layout/plot.py``
(``make layout-png``). The other sections, the bias, the phase generator and the comparator are not
drawn yet, so the block's final area is open, and only the core's layout is extracted in the
results above. The routed sequencer has 273 cells and 2,350 um2 of cell area.

To simulate, ``make`` builds the netlists and runs the whole filter at tt. The SPICE top level
``jorvaf`` has the ports ``vin vout vcm vtst vth clk test_en test_level cmp_en cmp_clr decision vdd
vss``. ``benches/tone.sp`` and ``benches/selftest.sp`` show a complete bench, the latter with the
sequencer co-simulated in Icarus through d_cosim. Transient decks should start every OTA input and
output at vcm by .ic, because a railed start takes milliseconds to recover. ``signoff sim
signoff/jorvaf.toml BENCH --corner CORNER`` runs one bench. The model is driven the same way as the
transistors, by reals on vin, vtst and vth and the sequencer's four outputs. Its parameter file is
written by ``model/characterise.tcl`` from simulations at the chosen corner.

Open items
----------

- Only the core (biquad_ppf) is drawn. The other sections, the bias, the phase generator, the
  input multiplexer and the comparator have no layout yet, so the block's area and its full
  extracted figures are open.
- The synthesis counts a charge loss of 0.14% in the drawn core (C, K1 and A), fitted from the
  core's extracted transient at tt on the earlier core. It has not been derived again for the
  present core and OTA.
- The self-test judges vout against the fixed vth, so the DC offset at vout takes from one judge's
  margin what it gives the other. With the present design this leaves at least 87.6 mV on each
  judge over 100 model samples. A test that judges the swing against the output's own mean is
  not built yet.
- The core's input couples into the bottom plates of A and Cs. It is harmless while the input
  moves only in p1, but it should be routed away or shielded.
- test must be held low while rst_n is low. A test pin that is high when reset is released is
  taken as a rising edge and starts a run.
- The bias takes up to 47 us to start after the supply ramp (schematic, five mismatch samples at
  every corner), where the first OTA let it start in 1.6 us, because the OTAs' long tail devices
  load vbp.
