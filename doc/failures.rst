Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

kT/C budget out of reach within the planned capacitor limits
-------------------------------------------------------------

The first synthesis run stopped with no capacitor set. The plan gave the switched capacitors
290 uV rms of kT/C at fast_hot (300 Hz to 3.4 kHz) within 1000 units, 8 pF of integrating
capacitor and 6 pF of OTA load. With every switched capacitor charging its integrator with 2kT·C
each clock period, the best split of 1000 units gives 382 uV, and 290 uV needs about 1730 units.
The plan's figure of 287 uV at about 830 units matches a count of kT·C once per period.

Fix: we raised the kT/C share to 350 uV and the limits to 1400 units, 10 pF of integrating
capacitor and 8 pF of OTA load (``design/jorvaf.spec``). The synthesis now gives 336 uV at fast_hot
with 1321 units, 7.0 pF at most per integrating capacitor and 8.0 pF at most of OTA load at cap
high. With the OTAs' planned 165 uV the estimate is 374 uV against the 400 uV limit, which the model
has still to confirm (``output_noise`` stands in ``signoff/pending``). The loop bench takes the new
loads, and the worst margin is 73.3 degrees (fast_hot, schematic).

Straight rounding of the plain sections missed the ripple budget
-----------------------------------------------------------------

Rounding each group of a plain section to its multiplier moved the pole angle by up to 1%, because
in the low-Q section the angle rests on the difference C - E of a few units. The rounded filter
reached 0.56 dB of ripple against the synthesis budget of 0.55 dB. Fix: the synthesis rounds the
second group first, then searches D within 30% and A within 2 units for the set that holds the
ripple, gain and loss budgets. The chosen design has 0.534 dB.

Positive feedback did not shrink the core in the first set
-----------------------------------------------------------

Within the first budgets the smallest positive-feedback core (S = 2.0) had 158 units and a spread
of 29.5, against 156 units and 30.5 for the plain core, whose damping sat around the second
integrator (F type) while the other sections are E type. Fix: the synthesis now builds E-type,
F-type and positive-feedback cores at the same core kT/C and tolerance and keeps the smallest
filter. The chosen core (S = 2.5) has 219 units and a spread of 35.5, against 262 and 44.5 (E) and
225 and 39.0 (F).

Plain switches do not conduct at mid-rail at slow_cold
-------------------------------------------------------

In runs of the switch alone on the schematic, with minimum nfet_01v8 and pfet_01v8 devices, the
switch resistance near vcm at slow_cold (ss,
1.62 V, 0 C) was 790 to 890 kohm, against about 50 kohm needed for a 100 ns time constant with
2 pF. Widening the plain devices 18 times would have loaded the phase lines with 6.7 pF. Fix: the
tgate uses nfet_01v8_lvt (0.42/0.15) and pfet_01v8_lvt (1.26/0.35), with at most 22.4 kohm over
0.3 to 1.32 V at slow_cold and under 60 pA of leakage at fast_hot.

Short devices leaked in the phase generator
--------------------------------------------

In a run of the phase generator alone on the schematic, at L = 0.15 um it drew 0.23 uA of static current at fast_hot. Fix: every short
device is 0.18 um long, which leaves 6 nA.

OTA bandwidth at slow_cold below the planned range
---------------------------------------------------

In runs of the first OTA alone on the schematic, with 5 pF of load, its unity-gain bandwidth was
369 kHz at slow_cold, under the planned 0.4 MHz. The repaired OTA (see below) crosses over at 155
to 774 kHz at slow_cold over its real loads in both phases, with at least 92.6 degrees of margin
(``loop``). The filter's gain error does not show it, so we kept the tail current.

Time reversal in the co-simulated self-test
--------------------------------------------

With the transient step ceiling at one clock period, a self-test run started from integrators
railed low stopped reporting "time reversal in Icarus Shim VPI": ngspice rejected a step after the
sequencer in Icarus had already advanced past it, and d_cosim cannot go back. signoff voids a run
with such an error. Fix: the selftest deck keeps a 1 us step ceiling, with which the run at tt
completes without the error.

Comparator kickback moved the self-test threshold
-------------------------------------------------

With vth fed from the tester through 1 kohm and nothing else on the pin, the StrongARM pair pulled
vth down at every strobe. In the comparator bench (schematic, tt) vth moved by 143 mV over a run
and the decision flipped at vout - vth = -55.4 mV rising and -54.4 mV falling, against a planned
offset of 15 mV. Fix: vth is decoupled on chip by 1.8 pF (vtst likewise), and both comparator
inputs see the same 10 kohm and 0.5 pF (``spice/test_comparator.spice``), so the kick lands as
common mode and vout stays off the codec's input. The same bench then reads -0.3 and +0.6 mV,
with 7.3 mV of movement left on vth.

Trapezoidal integration made the latch alternate
-------------------------------------------------

The first comparator bench runs gave decisions that alternated from strobe to strobe within about
40 mV of the trip point at a 100 ns step ceiling and within about 20 mV at 10 ns, in both
directions of the ramp. The regenerating latch is stiff, and the trapezoidal rule rings on it, so
its state after a strobe depended on the step sequence rather than on the input. Gear alone was not
enough: at a 100 ns ceiling single decisions were still wrong up to 100 mV from vth in mismatch
samples and at fast_hot, because a 1 ns step crossed the regeneration. Fix: the comparator bench
runs Gear with trtol=1 and a breakpoint before every strobe, and fails if a strobe 110 mV from vth
decides wrongly. In the self-test deck trtol=1 made ngspice reject steps that Icarus had already
taken, which d_cosim reports as a time reversal, so that deck keeps the default bound with the same
breakpoints, and its script fails on any decision against vout - vth more than 20 mV away.

Non-overlap gap below the plan at fast_hot
-------------------------------------------

The gap from p1d falling to p2 rising (50% levels), which is what keeps an input-side switch from
overlapping the next phase's OTA-side switch, was 17.0 ns at fast_hot against the planned 20 ns.
The phase generator bench also loaded each phase line with 60 gates, while the filter has 68
switches, so 17 gates a line. Fix: the non-overlap delay inverters are 9 um long instead of 7, and
the bench loads 17 gates a line. The gap is 31.2, 43.4 and 25.7 ns at tt, slow_cold and fast_hot
(schematic, ``make characterise``).

First-fit capacitor set
-----------------------

The synthesis kept the first capacitor set that held every budget, 1321 units, where 1207 units
hold the same kT/C. Fix: a search ranked by total units over the split of the kT/C budget and the
multipliers. With the share tightened to 320 uV at fast_hot the filter has 1316 units. The same
search first lifted integrator outputs to 1.23 to 1.27 times vout, past the OTA's swing at
0.8 Vpp, so a node-peak budget of 1.2 was added. The scaled kT/C estimate was also 40% off for
rounded cores, because the first integrator's charge gain goes as A/(D(B + Cs)), and was mended.

Second harmonic at slow_cold
----------------------------

THD at slow_cold was -45.3 dBc on the tone bench. At the start of p1 the discharged load
capacitors pull each OTA output towards vcm. The pull-up M7 was a fixed source of about 2 uA, so a
rising recovery slewed at 0.14 V/us into 8.5 pF and overshot by 245 mV, while falling recoveries
were fast. The remaining error followed the sign of the signal. The tail's headroom was not the
cause: tying the pair's bulk to its tail barely changed the step. A plain class-A resize within the
current budget reached only -54.8 dBc. Fix: M7 is mirrored from a diode fed by half the first
stage's mirror current, so the pull-up doubles while slewing up. THD is -68.5 dBc at slow_cold.
The OTA now draws about 3.9 uA at tt and the filter 32.45 uA.

Start-up leg that never switched off, then never switched on
------------------------------------------------------------

The bias start-up leg drew 0.09 to 0.24 uA after start. The first gate for it sensed vbp, which
starts at 0 V and so read as running, and cut the leg before the kick: start-up took 266 us at tt
and never finished at slow_cold. With the gate's source moved to vbp, the 1 us ramp at slow_cold
lifted vbp faster than the pfet chain lifted the sense node, and the bias did not start within
301 us. Fix: the sense node is lifted with the supply by 0.2 pF to vdd. Start-up now takes 1.45
to 1.65 us in the worst of five samples, and the leg draws under 0.04 nA after start.

Device currents differed outside signoff
-----------------------------------------

Plain ngspice runs of the OTA without signoff's ``set ngbehavior=hsa`` gave other currents for
multi-finger devices than the sign-off runs. The review's figures of the tail margin, the XM8
margin and the slew came from that plain mode. Every figure in these notes now comes from runs with
hsa.

Output noise estimate twice the limit
-------------------------------------

The first estimate that folds each OTA's .noise to vout (``make noise``, schematic) gives 859,
831 and 906 uV rms at tt, slow_cold and fast_hot against the 400 uV limit. The kT/C part is 276,
245 and 319 uV, and the OTAs give 814, 794 and 848 uV. The nfet mirror M3/M4 (2/4 um) carries
about 93% of the flicker at 1 kHz and 76% of the white noise at 100 kHz, and the white noise held
at each summing node is 2 to 5 times the 1.9 beta kT/Cc of the plan.

We tried to lower the OTAs' share by sizing alone, keeping the topology (noise from ``make noise``,
total at tt, slow_cold and fast_hot; schematic):

- Attempt 1, the mirror M3/M4 at 2/16 um, M6 at 8/16 and M8 at 1/16: flicker fell from 492 to
  168 uV at fast_hot, but the white part rose to 795 uV and the total was 787, 728 and 873 uV,
  with 57.9 degrees of phase margin left at fast_hot.
- Attempt 2, adding a 6.1 pF Miller capacitor and a wider tail device: 759, 705 and 835 uV.
- Attempt 3, adding 12 and then 20 um long pull-up devices M9 and M7: 591, 548 and 653 uV, then
  524, 484 and 581 uV.
- The best set that kept the current within 36 uA (attempt 9 of the run, Cc 6.1 pF, three tail
  fingers) gave 551, 511 and 608 uV at 34.2 uA, but THD fell to -49.7 dBc at tt and -47.1 at
  slow_cold and the gain error rose to 0.38 dB at slow_cold, because the slew rate halved. It was
  not kept.

The reason is the topology and the current. The pull-up path M8, M9, M7 is a second signal path
with a gain of about four that sets the loop bandwidth near crossover and passes mirror and bias
noise to the output, so a larger Miller capacitor alone does little. With that path silent in the
estimate, the input pair at 6.1 pF still gives about 200 uV of white noise and 160 uV of flicker,
against the 241 uV that the OTAs may add at fast_hot within 400 uV. The next change of the
capacitor set should take F-type damping in biquad1 and biquad3, which cuts the OTA noise power
to 0.46 times and biquad3's offset gain from 29.7 to 3.9 (review case V3 and V6). Until then
``output_noise`` stands in ``signoff/pending`` with these figures. nfet_01v8 has no model above
L = 20 um, which bounds the mirror's length.

Drawing the core in Magic
-------------------------

The first runs of ``layout/biquad_ppf.tcl`` met these, each mended in the script:

- Each run drew over the previous run's cells, because Magic's ``load`` reads an existing .mag from
  disk. The script empties build/layout first.
- Coordinates in internal units drifted when Magic refined its grid, so everything is placed in um.
- Instances made by ``magic::gencell`` did not land on the box. Each device is generated once in a
  scratch cell and placed with ``getcell``, and the Miller capacitor by its drawn bounds, since its
  FIXED_BBOX covers only one unit.
- Guard rings of abutting devices broke licon.2 and separate n-wells 0.07 um apart broke nwell.2a.
  Devices are 0.6 um apart, one n-well spans each row's pfets of one body net, and the input pair
  has its own well on its tail.
- Gate bars off the generator's gate pads left metal1 notches, a net that was both a drain and a
  gate lost a track, and stacked via pads 0.55 um apart broke metal3 spacing. The gate bars follow
  the pads, each side of a row has its own track table, and wires are as wide as the pads.
- Coupling onto the top plates reached 20 fF from p1 to ctr and 6.7 fF from ctr to out. The clock
  spines are placed farthest from the array and a vss shield runs on both sides of each top-plate
  channel, which leaves at most 0.25 fF from a clock and 1.8 fF between capacitors.
- The estimated wire loads of the core's schematic and the OTA's ideal capacitors failed LVS. The
  drawn core loses its estimated loads and the LVS netlist drops the ideal capacitors.
- The OTA's new pull-up nets stopped the script ("no riser for net g7"), because it listed the
  OTA's inner nets by hand. The risers are now made for every net of the placed devices.

The drawn core lifted the last ripple peak
------------------------------------------

With the first capacitor set (1316 units) the model bench gave 0.709 dB of passband ripple at tt
against the specification's 0.7 dB (0.666 and 0.677 dB at slow_cold and fast_hot, 0.528 dB by
design). The peak at 3.33 kHz stood 0.18 dB above the design. The transistors with the extracted
core confirmed it within 0.003 dB (``make edge``, 3294 Hz, doc/records.rst), so the model's fit
was not at fault.

We split the rise by recomputing the cascade with the core's fitted coefficients, one group at a
time (tt, model):

- OTAs of 85 dB where the synthesis centres the core on 75 dB: +0.05 dB.
- The core's two hold coefficients (pole radius 0.98404 against 0.98397 with the real OTA gain,
  from the wiring couplings across the loop): +0.03 dB.
- The core's transfer of C, K1 and A, 0.10% to 0.15% below its counts, which put the pole angle
  0.14% low: +0.10 dB.

Attempts, each computed with the synthesis and the fitted deviations of the first core:

- Attempt 1, the core's angle target raised by 0.14%: the search re-balanced the plain sections
  against the shifted core, and the ripple with the fitted deviations stayed at 0.709 dB.
- Attempt 2, the synthesis centred on 85 dB OTAs: no capacitor set held every budget (the largest
  OTA load went above 8 pF).
- Attempt 3, the synthesis ripple budget at 0.50 dB: no capacitor set held every budget.

Fix: the synthesis carries the core's charge loss (``core_charge_loss = 1.4e-3`` in
design/jorvaf.spec, fitted at tt) on C, K1 and A in every response that it computes, the core's
target included, so the plain sections are chosen against the core as drawn. The new set has 1306
units (core D 72, C 31, K1 27, B 59, A 21, K2 2, Cs 4, Ct 2, S 2.0). The model bench gives 0.610,
0.566 and 0.573 dB of ripple at tt, slow_cold and fast_hot. The loss is a fitted figure and not a
derived one. If the OTA or the core's layout changes, it must be fitted again from the model
bench's core fit (``s4_v1_out``, ``s4_v1_in`` and ``s4_out_v1`` against the counts).

Input timing of the core's characterisation
-------------------------------------------

The first core fits moved the input level at the rising clk edge. The fitted pole radius then
moved with the corner (0.98370 at slow_cold to 0.98426 at fast_hot) and K2's coefficient came out
12% low. The extracted core couples ``in`` to the bottom plates of A and Cs by 128 fF each, and p2d
opens 54 to 140 ns after the clk edge, so the input's step reached A while it still sampled v1.
In the filter the core's input moves only in p1, after p2d has opened. Fix: the fit moves the
input 300 ns after the clk edge and checks that p2d has opened by then. Any glitch on biquad3's
output late in p2 would still reach A's sample through this coupling, so the core's input should
be routed away from those bottom plates or shielded the next time the core is drawn.

Time reversal in the co-simulated self-test, second case
--------------------------------------------------------

With the capacitor set of 1306 units, the self-test on transistors at tt ran to its end and passed
(7.494 ms, 419 clock periods), but d_cosim printed nine "time reversal" errors 3 ns after the clk
edge at 964.29 us, so sign-off voided the run. ngspice had retracted its step by 0.99 ns after
Icarus had already advanced to the later time. d_cosim accepts such a retraction when it lies
within one Verilog tick, and the sequencer's 1 ps precision made every tick far shorter than the
retraction. Fix: rtl/sequencer.sv runs on 10 ns ticks (``timescale 10ns / 10ns``). The logic has
no delays and every event follows a 17.86 us clock, so the coarser tick changes no decision, and a
short co-simulation of the sequencer alone gave the same tone timing on both precisions.

A case on a string stopped the sequencer bench in Icarus
--------------------------------------------------------

The first sequencer bench chose its faulty filter with a ``case`` on a ``string``. Icarus 13
compiled it and then stopped at run time ("%load/v error: Net arg not a signal"). Fix: the bench
chooses with an if/else chain.

Synthesis for the whole noise estimate
--------------------------------------

These notes come from runs of ``tclsh design/synth.tcl`` with the OTA noise model that
``make ota-noise`` fits to the .noise of the OTA schematic at fast_hot.

No set held 360 uV with the first OTA
    With the noise model fitted to the OTA of the first design, the quietest set within the other
    budgets estimated 606.7 uV at fast_hot (fold::estimate), at 1907 units with every plain
    section in F form. The OTAs gave 581.6 uV of it and kT/C 173.0 uV. The OTA part hardly falls
    with the capacitor size, because the held charge and the gain from a summing node to vout both
    scale with the capacitors, so more units only reduce the kT/C. With every plain section in E
    form the best set estimated 1138.7 uV. Fix: the quiet OTA below. With its noise model
    (``make ota-noise``) the synthesis keeps 1315 units at 320.4 uV, every plain section in F form,
    and the noise bench gives 309.9 uV at fast_hot on that set (``make noise``, schematic).

A fit linear in beta and load missed the held noise by 24%
    The held noise falls with the load (at beta 0.2 from 69.6 uV at 1 pF to 48.8 uV at 12 pF)
    and grows faster than the square root of beta at light load. A model linear in beta and the
    load was off by up to 24% in rms. Fix: ln(variance) is fitted bilinear in ln(beta) and
    ln(load), within 1.7% over beta 0.2 to 1 and 1 to 12 pF, and the synthesis holds beta and load
    inside that range.

The first noise-aware search did not finish
    Every combination of core and plain picks within the noise budget was listed and sorted by
    units. With the OTA noise the picks differ little in noise, so even a budget 2% above the
    quietest possible admitted tens of thousands of combinations for each core (30 s each).
    Fix: the search minimises quick noise plus a weight times units over the running gain error
    at 1.75 kHz, keeping the cheapest sets of each gain bin, and a ladder of weights gives the
    trade of units against noise.

Rounded sets that the cheap search passed and the full check refused
    The cheapest sets first failed in turn on the integrating capacitor (13.3 pF, because F picks
    bounded B and not B + Cs), on ripple (0.556 to 0.625 dB, with each plain section allowed twice
    its share of the ripple margin), on node peaks (the gain errors of the first sections piled up
    to +1.4 dB ahead of the core) and on the 10 pF load (the next section's K1 and K2 on the
    second OTA). Fix: F picks keep B + Cs within 12 pF, each section gets its even share of the
    margin, and the search checks each node's headroom and each second OTA's load with the next
    section's pick as it goes.

Output noise estimate left out the OTAs' output noise
-----------------------------------------------------

The first estimate counted each OTA's held noise only at its own summing node, times the
capacitance switched off that node. It gave 846 uV at tt. A transient-noise run of biquad3 alone
on transistors (``make noise-check``, schematic, tt) put the second OTA's white noise at 209 uV
at the section output, against 316 uV from a fold through both phases that takes every output
sample at face value, and its flicker at 77 uV against 28 uV. Three terms were missing or
miscounted:

- C, E, Ct and the next section's input capacitors sample the second OTA's output, and A
  samples the first OTA's output in p2. In the E-form biquad3 the p2 sample taken by E is the
  largest term (373 uV at vout at tt), because the section's DC gain from a charge on the first
  node is 1/(C - E) with C - E only 6 units.
- The first OTA follows only 55% (rms) of the output noise that C brings to its summing node,
  so the fold that takes every output sample at face value read 50% high for the second OTA.
- Flicker above fs/2 is held and folds into the band, and what folds in from near 56 kHz
  reaches the p1 and p2 samples with opposite signs, so C and E add it. The fold had counted
  flicker only at its own frequency.

Fix: ``design/fold.tcl`` solves the charge equations of both phases for every section form (E,
F and the core) and carries the residual, the folded flicker and the covariance of each OTA's
two samples, and ``benches/noise.tcl`` holds each OTA at both phases' loads. The estimate rose to
1085.8 / 1045.9 / 1150.6 uV at tt /
slow_cold / fast_hot, against the specification's 400 uV. With the corrections the transient
check agrees within 20% for both OTAs of biquad3 (ratios 0.969 and 0.846 with white and flicker
together, 0.850, 1.009, 0.823 and 1.102 part by part). The white terms still read high, because
the held model reads up to 20% high and C's coupling back to the second OTA is not modelled.

Quiet OTA
---------

The OTA was redrawn within the Miller topology to cut its share of the output noise. Its mirror is
degenerated by res_high_po, its Miller capacitor is 6.9 pF, and the tracking pull-up M8, M9, M7
gave way to a fixed pull-up of 1.4 uA and a step path that adds up to 3.4 to 4.0 uA only while the
pull-up runs short on a large rising step. The notes below are the failures met on the way. Noise
figures come from ``make noise`` on the schematic, loop figures from ``loop``, and the follower gain
from the model's OTA characterisation deck or a copy of it, all on the schematic.

We tried these sizings before the one that was kept:

- Tail of five bias units, pair 40/2.5, M6 2/4, Cc 6.1 pF: the unity-gain frequency under 7.8 pF
  was 0.29 MHz at tt, under the 0.4 MHz floor, and the OTA part was 370 uV at tt.
- Pull-up of five units in place of four: the OTA part rose from 311 to 322 uV at fast_hot,
  because the bias line's noise reaches the output through the pull-up and grows with its gm.
- Nulling resistor cut from 60 to 35 um to quieten it: 3 uV less, but the margin fell to 60
  degrees at fast_hot.
- Tail of seven units, pair 60/1.8, mirror nfet_01v8 12/8, five 26 um plates: 270, 256 and 295 uV
  at tt, slow_cold and fast_hot (thermal 262 and 287 uV, flicker 67 and 66 uV at tt and fast_hot)
  at 3.92 uA an OTA, with at least 75.6 degrees of margin. This was the first cut. Its follower gain
  was only 62 dB at tt, against 82 dB open loop.

The follower gain is what the model's characterisation reads as the OTA's DC gain, because it drives
both inputs together. Two things lowered it. The degenerated mirror held nd 0.24 V above n1, so M1
and M2 ran at different drain voltages and their output conductances no longer cancelled. With an
ideal tail source the follower gain was still 63.6 dB. Once nd and n1 were level, the short tail
(2/4 fingers) took over. Its output current followed the common mode, and at slow_cold, where the
tail keeps only 0.26 V, the follower gain stayed at 67.7 dB.

- Mirror nfet_01v8 24/2 with M6 lengthened to 8 or 16 um to lift n1: nd and n1 came within 60 mV,
  but gm6 fell to 17 uS and the unity-gain frequency to 0.31 to 0.36 MHz at tt.
- Mirror nfet_01v8_lvt 24/2 with a tail of 4/8 fingers: 77 dB at tt but 65.7 dB at slow_cold, and
  no operating point at fast_hot in the follower.

Fix: the mirror is nfet_01v8_lvt 48/2, whose lower Vt puts nd level with n1 (0.547 and 0.574 V at
tt), and the tail is a long device that keeps its current stiff. The pair is 80/1.8 so that the
tail keeps its headroom, and each degeneration leg is 2 x 60 um (about 120 kohm, 0.151 V at tt).

The tail's length then met the bias start-up. Ten fingers of 8/16 gave a follower gain of 80.8 dB
at slow_cold, but their 1280 um2 of gate in each OTA loads vbp, and the bias took 74 us to start
at tt (``startup``, schematic) where it took 1.5 us before. One mismatch sample at fast_hot did not
start within its 1.3 ms run. Nine fingers of 4/8 started within 26.6 us in every sample but kept
only 72.2 dB at slow_cold. We kept nine fingers of 6/12, which start within 47.4 us in every
sample at every corner and keep 81.6, 81.6 and 82.8 dB as a follower at tt, slow_cold and fast_hot
(the follower of the model's characterisation copied with 7.8 pF). The model's characterisation
itself reads 81.8, 81.9 and 83.1 dB. The OTA part is 258, 243 and
283 uV (thermal 252 and 278 uV, flicker 54 uV at tt and fast_hot) at 3.93 uA an OTA at tt.

Note that the step path overshoots on the largest rising step. With the tail of 8/16 and 0.8 V
into the largest load at slow_cold, the output peaked about 90 mV above its final value 4.6 us
after the step and was within 0.5 mV of it at 8.5 us (0.513 mV with the tail kept, ``step``). A pull-up on the switch gate (M11) four times as strong left the
peak at 1.300 V against 1.304 V. A step path of six units in place of eight raised it to 1.353 V and
left 6.4 mV at 8.5 us, so the eight units were kept.

Planted layout fault that no longer bit
---------------------------------------

The layout fault ``ppf_triple_mirror`` gave the mirrored triple of an odd capacitor to the wrong
capacitor. With the core of 372 units every capacitor count is even, so no triple is placed, the
patched script drew the same array, and LVS still matched (``signoff run signoff/biquad_ppf.toml``,
fault stage). Fix: the fault ``ppf_pair_count`` makes the pair count's test off by one, which draws
the last active pair as two spare dummies and one capacitor two units short. LVS catches it.

OTA noise model's deck after the estimate changed
-------------------------------------------------

``make ota-noise`` stopped on "no such vector load_1.0p" once the noise bench's deck took a list of
loads in place of a dictionary of named loads. Fix: the model's generator passes its list of loads.


Planted capacitor-table fault that no longer applied
----------------------------------------------------

The first CI run of the new design (commit c4c579e) met every row of ``signoff/jorvaf.toml`` but
failed in its planted-fault stage, because the patch of ``biquad1_k1_transposed`` edited the line
of the first section's K1 as the old table had it (13 units) and no longer applied. Fix: the patch
makes the same slip on the new table (51 typed for 15).
