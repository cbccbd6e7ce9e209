# Jorvaf

Jorvaf is the band-limiting filter of a wearable's voice pickup, placed ahead of its 8 kS/s codec.
It is an eighth-order 0.5 dB Chebyshev switched-capacitor low-pass in SKY130: flat to 3.4 kHz, at
least 38 dB down at 4.7 kHz, clocked at 56 kHz from one 1.8 V supply, with a self-test that a
production tester runs in under 15 ms. It is delivered as a hard block.

The filter is four cascaded stray-insensitive two-integrator biquads with single-ended Miller OTAs
referred to vcm. The three plain sections are damped around their second integrator (F type), which
keeps each first OTA's summing node light and so its noise and offset gain low. The OTA has a
degenerated mirror, a 6.9 pF Miller capacitor and a pull-up path that conducts only on large rising
steps. The highest-Q section (Q 11.5) uses partial positive feedback around its second integrator,
and it is drawn: `layout/biquad_ppf.tcl` places its two OTAs, its 20 switches and a common-centroid
array of 372 MIM units in Magic, and every whole-filter bench simulates its extracted netlist. A SystemVerilog sequencer runs the self-test through an input multiplexer and a StrongARM
comparator, whose inputs see matched 10 kohm and 0.5 pF networks and whose threshold is decoupled on
chip.

```
            vtst  vcm                                                     vth
              |    |                                                       |
 vin ---[input_mux]---[biquad1]---[biquad2]---[biquad3]---[biquad_ppf]---+---> vout
              ^        Q 1.61      Q 3.47      Q 0.68      Q 11.5        |
              |                                                     [comparator]
 test, rst_n  |  test_en, test_level             cmp_en, cmp_clr           | decision
 ------>[sequencer]<--------------------------------------------------------+
 clk ----+   +---> pass, done
         |
    [clock_gen] ---> p1 p1d p2 p2d and complements to every switch, p2 strobes the comparator
    [bias] --------> vbp to every OTA
```

## Results

Every figure below comes from one `.ci/run` (`make check`) on a clean clone with an empty HOME,
which ran `signoff run` on both configurations at commit e3b4372. `signoff/jorvaf.toml` ended
SIGNOFF OPEN: every row was met except output_noise, which stands in `signoff/pending` with its
reason. `signoff/biquad_ppf.toml` ended SIGNOFF PASS. Sources: "extracted" means the whole filter
with the drawn core's extracted netlist (C only) and the other sections on the schematic with
junction areas and estimated wire loads; "schematic" means a block bench without the core; "model"
means the real-number SystemVerilog model, whose plain sections take their banks and OTAs from
schematic simulations at the run's corner and sample and whose core is fitted to a transient of
the extracted core in the same run; "RTL" and "routed" are the sequencer's bench and flow. The
margin is the distance to the limit at the worst corner.

| row | limit | tt / slow_cold / fast_hot | margin | source, bench |
|---|---|---|---|---|
| gain_1k75 (gain at 1.75 kHz less its design value) | within 0.6 dB | +0.024 / +0.027 / +0.029 dB | 0.571 dB | extracted, `tone` |
| stopband_tt (loss at 4.7 kHz) | at least 38 dB | 44.97 dB (tt only) | 6.97 dB | extracted, `stopband` |
| supply_current | at most 40 uA | 33.34 uA (tt only; 29.47 and 39.71 uA at slow_cold and fast_hot) | 6.66 uA | extracted, `tone` |
| thd_1k75 (stretch, gated at tt) | at most -50 dBc | -70.4 / -72.2 / -74.7 dBc | 20.4 dB | extracted, `tone` |
| phase_margin (8 OTAs, both phases) | at least 55 deg | 98.3 / 108.0 / 92.4 deg | 37.4 deg | schematic, `loop` |
| bias_startup (1 us and 1 ms ramps) | at most 100 us | 1.48 / 1.52 / 1.45 us | 98.5 us | schematic, `startup` |
| bias_startup_mismatch (5 samples, tt) | at most 100 us | 1.60 us (sample 2) | 98.4 us | schematic, `startup` |
| comparator_trip (project's own row) | within 15 mV | -0.48 to +0.44 / -0.37 to +0.34 / -0.46 to +0.46 mV | 14.5 mV | schematic, `comparator` |
| comparator_trip_mismatch (5 samples, tt) | within 15 mV | -1.82 to +5.14 mV | 9.9 mV | schematic, `comparator` |
| selftest_transistors | pass = 1 | 1 (tt only) | | extracted, `selftest` with the sequencer RTL through d_cosim |
| selftest_time | at most 15 ms | 7.494 ms, 419 clock periods (tt only) | 7.51 ms | extracted, `selftest` |
| attenuation_4k7 | at least 38 dB | 44.975 / 44.975 / 44.989 dB | 6.97 dB | model, `model` |
| attenuation_4k7_stretch | at least 43 dB | as above | 1.97 dB | model, `model` |
| passband_ripple | at most 0.7 dB | 0.610 / 0.566 / 0.573 dB | 0.090 dB | model, `model` |
| output_noise (estimate) | at most 400 uV | **846 / 818 / 892 uV, unmet** | -492 uV | model, `model` (OTA .noise and kT/C) |
| selftest_model | pass = 1 | 1 / 1 / 1 | | model with the sequencer RTL, `model` |
| selftest_model_mismatch (5 samples, tt) | pass = 1 | 1 in every sample | | model, `model` |
| model_agreement (tt) | within 0.3 dB | +0.0016 dB (model -0.1670, transistors -0.1686) | 0.298 dB | model against extracted, `agree` |
| sequencer_bench | 0 failures | 0 (10 cases, 30,030 checks) | | RTL around the model, `sequencer` |
| sequencer_reset | 0 unknowns | 0 | | RTL in Icarus, `sequencer` |
| sequencer_setup (slow and fast, 5% derate) | at least 0 ns | 8033.5 ns at 56 kHz (6.79 ns at a 20 ns clock) | 8033.5 ns | routed, `flow` |
| sequencer_hold | at least 0 ns | 0.106 ns (fast; 0.322 ns slow) | 0.106 ns | routed, `flow` |
| sequencer_route | 0 violations | 0 | | routed, `flow` |
| section_gain_1k75 (the core alone, `signoff/biquad_ppf.toml`) | within 0.6 dB | -0.0007 / -0.0034 / -0.0008 dB | 0.597 dB | extracted core alone, `section` |

The output noise is the one open row. Its estimate folds each OTA's .noise to vout and adds the
kT/C of every switched capacitor, because ngspice has no periodic noise analysis. The OTAs give
801 to 835 uV of it and kT/C 241 to 314 uV. The sizing attempts and the change that is left
(F-type damping in biquad1 and biquad3 with a quieter OTA mirror) are in `doc/failures.rst`.
Those figures come from the first fold, which left out the noise that other capacitors take from
each OTA's output. The corrected fold gives 1085.8 / 1045.9 / 1150.6 uV at tt / slow_cold /
fast_hot (`make noise`, schematic OTA and bias, not yet through the model bench), and a
transient-noise run of biquad3 alone agrees with it within 20% for both OTAs
(`doc/records.rst`).

In the self-test on transistors at tt, judge A counted 22 of 64 decisions above vth, with its 8th highest strobe 106.2 mV above vth, and judge B counted none, with its highest strobe 123.5 mV below vth. On the model the nominal margins are 102 and
126 mV at tt and 75 and 155 mV at fast_hot, and the smallest margin in the five mismatch samples is
0.5 mV (judge A with 9 decisions where 8 are needed). Over 100 mismatch samples of the model
(`make yield`) the self-test fails 13 of 99 good parts, because the OTAs' offsets move vout by
about 75 mV rms (`doc/records.rst`, review case V6). The model agrees with the transistors within
0.007 dB at 3294 Hz, near the last ripple peak (`make edge`).

The drawn core has zero DRC errors (KLayout and Magic), matches its schematic and covers
76,155 um2, with 5,401 fF of extracted wiring capacitance. Its picture is
`doc/biquad_ppf_layout.png`. The routed sequencer has 273 cells and 2,350 um2 of cell area on
sky130_fd_sc_hd. The planted faults were caught: `ota_cc_fifth` (the OTA's Miller capacitor at a
fifth) by `phase_margin`, `biquad1_k1_transposed` (a digit swap in the capacitor table) by
`attenuation_4k7`, `cmp_clr_late` (the comparator latch cleared a cycle late) by
`sequencer_bench`, and `ppf_triple_mirror` (a group of core units wired to the wrong capacitor in
the layout script) by LVS. The crossings, the mismatch samples of the whole filter, the phase
generator's timing and the model's records are in `doc/records.rst`. The datasheet for the SoC
team is `doc/datasheet.rst`.

The design values come from the synthesis (`design/report.txt`, rounded counts with 75 dB OTAs and
the drawn core's charge loss, no simulation): -0.193 dB at 1.75 kHz, 0.548 dB of ripple, 45.00 dB
of loss at 4.7 kHz and 81.9 dB at 7 kHz, with 1306 capacitor units, and 1.366 dB for biquad_ppf
alone at 1.75 kHz. Its kT/C estimate is 316.0 uV rms at fast_hot, 300 Hz to 3.4 kHz.

## Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and the Icarus d_cosim
interface, xschem, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, and `signoff`, the sign-off command of this machine
(`signoff help`). `make plots` also needs gnuplot, which CI does not use. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | synthesis, leaf-cell netlists, the sequencer, then the whole filter at tt (tone and stopband) |
| `make check` | the test command: checks the generated files against their generators, builds everything, runs the tcltests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make characterise` | the switch, phase generator, comparator, OTA and bias under full load, and the distortion of the first section, at each corner (`benches/characterise.toml`), outside sign-off |
| `make layout` | draws the core in Magic (build/layout) and writes its LVS netlist; `make layout-png` redraws `doc/biquad_ppf_layout.png` |
| `make crossings` | each block's shortest bench at the four crossings of the supply, temperature, process and passive ranges (`benches/crossings.toml`), outside sign-off |
| `make mismatch` | the whole filter at tt over five fixed-seed mismatch samples (`benches/mismatch.toml`), outside sign-off |
| `make noise` | the output noise estimate at each corner: OTA .noise folded to vout through the charge equations of both phases (`design/fold.tcl`), plus the kT/C of every switched capacitor, outside sign-off |
| `make ota-noise` | the OTA noise model that the synthesis reads (`design/ota_noise.txt`), fitted to the OTA's .noise at fast_hot |
| `make noise-check SECTION=biquad3` | one section alone on transistors with seeded noise in series with each OTA input, against the estimate of the same case, at `CORNER=tt`; nine runs of about 19 minutes, three at a time, outside sign-off |
| `make response` | the model bench at each corner, keeping the model's response from DC to 28 kHz in `build/records/response_CORNER.csv`, outside sign-off |
| `make yield` | the self-test on the model over 100 fixed-seed mismatch samples at tt (`benches/records.toml`), outside sign-off |
| `make edge` | the model and the transistors on one stimulus at fs/17 (3294 Hz), near the passband's last peak, outside sign-off |
| `make plots` | the datasheet's curves from a finished `signoff run signoff/jorvaf.toml` (`RUN=` its folder, `LABEL=` the run's name) |

## Repository

| folder | contents |
|---|---|
| design/ | synthesis (`synth.tcl`, which sources its stages in `design/synth/`), its specification file, the OTA noise model it reads, the check of each section netlist's form, and its generated capacitor table, loads, report and design values |
| cells/ | xschem leaf cells: ota, tgate, clock_gen, bias, comparator |
| spice/ | sections, switch sets, input_mux, top level, generated capacitor banks |
| rtl/ | self-test sequencer, its self-checking bench around the model and the bench's script |
| flow/ | ORFS configuration, constraints and the flow script of the sequencer on sky130_fd_sc_hd |
| model/ | real-number SystemVerilog model, its testbenches (`model/tb`), the characterisation that feeds it, and the model, agree and record benches |
| benches/ | ngspice decks and their Tcl measurement scripts |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tcltest suites, test inputs (cases/), planted faults (faults/) |
| layout/ | Magic script of the drawn core and its picture script |
| doc/ | datasheet and its plot script, design review, design failures, records outside sign-off, layout picture |

## Run time

Each ngspice run is single-threaded, and signoff runs them side by side. The times below are the
elapsed time of each run in the CI run above, from the creation of the run's deck or command to
the last write of its log, which stands for its CPU time on a core of its own. The flow runs ORFS
on every core for its own part.

| bench | runs | time per run |
|---|---|---|
| tone | tt, slow_cold, fast_hot | 301, 289, 288 s |
| stopband | tt | 306 s |
| selftest | tt | 1308 s |
| comparator | three corners and five mismatch samples at tt | 93 to 101 s |
| loop | tt, slow_cold, fast_hot | 9 to 13 s |
| startup | tt, slow_cold, fast_hot, five mismatch samples | 2 to 3 s |
| model | three corners and five mismatch samples at tt | 148 to 163 s (characterisation about 140 s, of which the comparator bench about 100 s; Icarus under 3 s) |
| agree | tt | 392 s |
| sequencer | once | 1 s |
| flow | once | 98 s |
| section (`signoff/biquad_ppf.toml`) | tt, slow_cold, fast_hot | 129 to 143 s |

The whole of CI (`.ci/run`, package installation included) took 2479 s (41 min 19 s) of wall time on 8 cores.
The self-test sets its length: it keeps a 1 us step ceiling for the co-simulation and a breakpoint
before every comparator strobe (see `doc/failures.rst`). The planted faults took 316 s (ota_cc_fifth, biquad1_k1_transposed and cmp_clr_late, each rerunning its row at every corner). The
tcltests end in 218 passed and 0 failed, with one listed miss (synth-order-3, `tests/misses`).
