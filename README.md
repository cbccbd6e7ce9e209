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
which ran `signoff run` on both configurations at commit c4c579e. `signoff/biquad_ppf.toml` ended
SIGNOFF PASS. In `signoff/jorvaf.toml` every row was met (26 of 26), and the run ended SIGNOFF FAIL
in its planted-fault stage only, because the patch of `biquad1_k1_transposed` no longer applied to
the new capacitor table. The patch was remade for the new table (commit 160aebb), and CI was
started again on that commit: exit 0, tcltests 286 passed and 0 failed, `signoff/biquad_ppf.toml`
SIGNOFF PASS and `signoff/jorvaf.toml` SIGNOFF PASS, with every planted fault caught. `signoff/pending` holds no missed row, only the two
parts not built yet (the core's pole row and the offset-blind self-test).
Sources: "extracted" means the whole filter with the drawn core's extracted netlist (C only) and
the other sections on the schematic with junction areas and estimated wire loads; "schematic"
means a block bench without the core; "model" means the real-number SystemVerilog model, whose
plain sections take their banks and OTAs from schematic simulations at the run's corner and sample
and whose core is fitted to a transient of the extracted core in the same run; "RTL" and "routed"
are the sequencer's bench and flow. The margin is the distance to the limit at the worst corner.

| row | limit | tt / slow_cold / fast_hot | margin | source, bench |
|---|---|---|---|---|
| gain_1k75 (gain at 1.75 kHz less its design value) | within 0.6 dB | +0.003 / -0.000 / +0.003 dB | 0.597 dB | extracted, `tone` |
| stopband_tt (loss at 4.7 kHz) | at least 38 dB | 44.98 dB (tt only) | 6.98 dB | extracted, `stopband` |
| supply_current | at most 40 uA | 32.61 uA (tt only; 28.46 and 40.10 uA at slow_cold and fast_hot) | 7.39 uA | extracted, `tone` |
| thd_1k75 (stretch, gated at tt) | at most -50 dBc | -64.6 / -68.1 / -60.5 dBc | 14.6 dB | extracted, `tone` |
| phase_margin (8 OTAs, both phases) | at least 55 deg | 80.3 / 87.4 / 76.4 deg | 21.4 deg | schematic, `loop` |
| step_phase_margin (project's own row, step path held on) | at least 55 deg | 112.3 / 118.8 / 109.5 deg | 54.5 deg | schematic, `loop_step` |
| step_settling (project's own row, 0.8 V step into 7.8 pF, error at 8.5 us) | within 1 mV | 0.068 / 0.513 / 0.035 mV (rising, the larger) | 0.487 mV | schematic, `step` |
| step_path_off (project's own row, step path current at 8.5 us) | at most 0.1% of its peak | 0.00014 / 0.0000011 / 0.0125% | 0.0875% | schematic, `step` |
| ota_dc_gain (project's own row, lowest of the six plain OTAs) | at least 75 dB | 81.8 / 81.9 / 83.1 dB | 6.8 dB | schematic, `model` (characterisation) |
| bias_startup (1 us and 1 ms ramps) | at most 100 us | 44.2 / 41.8 / 43.7 us | 55.8 us | schematic, `startup` |
| bias_startup_mismatch (5 samples, tt) | at most 100 us | 47.4 us (sample 2) | 52.6 us | schematic, `startup` |
| comparator_trip (project's own row) | within 15 mV | -0.06 to +0.86 / -0.47 to +0.40 / -0.31 to +0.61 mV | 14.1 mV | schematic, `comparator` |
| comparator_trip_mismatch (5 samples, tt) | within 15 mV | -5.03 to +2.89 mV | 10.0 mV | schematic, `comparator` |
| selftest_transistors | pass = 1 | 1 (tt only) | | extracted, `selftest` with the sequencer RTL through d_cosim |
| selftest_time | at most 15 ms | 7.494 ms, 419 clock periods (tt only; second run) | 7.51 ms | extracted, `selftest` |
| attenuation_4k7 | at least 38 dB | 44.959 / 44.953 / 44.968 dB | 6.95 dB | model, `model` |
| attenuation_4k7_stretch | at least 43 dB | as above | 1.95 dB | model, `model` |
| passband_ripple | at most 0.7 dB | 0.585 / 0.576 / 0.559 dB | 0.115 dB | model, `model` |
| passband_ripple_mismatch (5 samples, tt) | at most 0.7 dB | 0.532 to 0.591 dB | 0.109 dB | model, `model` |
| output_noise (estimate) | at most 400 uV | 277.8 / 256.7 / 309.9 uV | 90.1 uV | model, `model` (OTA .noise and kT/C) |
| selftest_model | pass = 1 | 1 / 1 / 1 | | model with the sequencer RTL, `model` |
| selftest_model_mismatch (5 samples, tt) | pass = 1 | 1 in every sample | | model, `model` |
| model_agreement (tt) | within 0.3 dB | +0.0010 dB (model -0.1523, transistors -0.1533) | 0.299 dB | model against extracted, `agree` |
| sequencer_bench | 0 failures | 0 (10 cases, 30,030 checks) | | RTL around the model, `sequencer` |
| sequencer_reset | 0 unknowns | 0 | | RTL in Icarus, `sequencer` |
| sequencer_setup (slow and fast, 5% derate) | at least 0 ns | 8033.5 ns at 56 kHz (6.79 ns at a 20 ns clock) | 8033.5 ns | routed, `flow` |
| sequencer_hold | at least 0 ns | 0.106 ns (fast; 0.322 ns slow) | 0.106 ns | routed, `flow` |
| sequencer_route | 0 violations | 0 | | routed, `flow` |
| section_gain_1k75 (the core alone, `signoff/biquad_ppf.toml`) | within 0.6 dB | +0.0014 to -0.006 (worst at slow_cold) dB | 0.594 dB | extracted core alone, `section` |

The output noise is an estimate, because ngspice has no periodic noise analysis. It folds each
OTA's .noise through the charge equations of both phases of its section (`design/fold.tcl`), with
every capacitor that samples an OTA's output, and adds the kT/C of every switched capacitor. At
fast_hot kT/C gives 196.6 uV and the OTAs 239.5 uV. The first design estimated 1085.8 to 1150.6 uV
with this fold (846 to 892 uV with the first fold, which left out the output terms). Two changes
closed it: every plain section is F type, which cuts the switched capacitance on each first OTA's
summing node (biquad3 from 177 to 30 units), and the quiet OTA holds about a third of the old
OTA's noise. A transient-noise run of biquad3 alone on transistors checks the fold without using
it, each OTA and part on its own (`make noise-check`, `doc/records.rst`).

| OTA (fast_hot, `make noise`) | switched units | white at vout | flicker at vout | kT/C at vout |
|---|---|---|---|---|
| biquad1.ota1 | 37 | 88.0 uV | 6.2 uV | 60.1 uV |
| biquad1.ota2 | 45 | 54.0 uV | 5.6 uV | 56.4 uV |
| biquad2.ota1 | 66 | 105.1 uV | 9.1 uV | 76.0 uV |
| biquad2.ota2 | 51 | 57.1 uV | 6.1 uV | 57.7 uV |
| biquad3.ota1 | 30 | 92.1 uV | 6.2 uV | 57.1 uV |
| biquad3.ota2 | 40 | 63.1 uV | 7.1 uV | 72.1 uV |
| biquad_ppf.ota1 | 90 | 127.0 uV | 10.7 uV | 97.1 uV |
| biquad_ppf.ota2 | 56 | 58.0 uV | 7.3 uV | 69.6 uV |

The DC offset at vout over five mismatch samples of the transistors at tt is -13.4 to +2.2 mV
(`make mismatch`, nominal +0.2 mV), and its sigma over 100 samples of the model is 7.2 mV
(`make yield`), against 75 mV with the first design. The self-test passed in all 100 model
samples, with at least 87.6 mV left on each judge. In the self-test on transistors at tt (second
CI run), judge A counted 20 of 64 decisions above vth, with its 8th highest strobe 105.6 mV above
vth, and judge B counted none, with its highest strobe 124.6 mV below vth. On the model the nominal margins are 103.6
and 125.8 mV at tt.

The drawn core has zero DRC errors (KLayout and Magic), matches its schematic and covers
156,207 um2, with 9,814 fF of extracted wiring capacitance. Its picture is
`doc/biquad_ppf_layout.png`. The routed sequencer has 273 cells and 2,350 um2 of cell area on
sky130_fd_sc_hd. The planted faults were caught: `ota_cc_fifth` (the OTA's Miller capacitor at a
fifth) by `phase_margin`, `biquad1_k1_transposed` (a digit swap in the capacitor table) by
`attenuation_4k7`, `cmp_clr_late` (the comparator latch cleared a cycle late) by
`sequencer_bench`, and `ppf_pair_count` (the layout script's pair count off by one, so a core
capacitor is drawn two units short) by LVS. The crossings, the mismatch samples of the whole
filter, the phase generator's timing and the model's records are in `doc/records.rst`. The
crossings were run with the first OTA and have not been run again. The datasheet for the SoC team
is `doc/datasheet.rst`.

The design values come from the synthesis (`design/report.txt`, rounded counts with 75 dB OTAs and
the drawn core's charge loss, no simulation): -0.156 dB at 1.75 kHz, 0.533 dB of ripple, 44.99 dB
of loss at 4.7 kHz and 82.0 dB at 7 kHz, with 1315 capacitor units, and 1.401 dB for biquad_ppf
alone at 1.75 kHz. Its whole noise estimate, with the OTA noise model fitted to the OTA's .noise at
fast_hot, is 320.4 uV at fast_hot, of which kT/C is 196.9 uV. The synthesis keeps the smallest
set within 360 uV and reports the trade of units against noise.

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

Each ngspice run is single-threaded, and signoff runs them side by side. In the CI run above the
sign-off of `signoff/jorvaf.toml` took 3164 s for its benches and that of `signoff/biquad_ppf.toml`
227 s for its section bench, and the whole of `.ci/run` took about 62 minutes of wall time on
8 cores. That run shared the machine with a transient-noise check and the 100-sample yield record,
so its times are long, and the time of each bench was not kept. The self-test sets the length: it
keeps a 1 us step ceiling for the co-simulation and a breakpoint before every comparator strobe
(see `doc/failures.rst`), and the drawn core now has 372 units. The tcltests of that run ended in
286 passed and 0 failed, with one listed miss (synth-order-3, `tests/misses`). `make`, the first command, took
12 min 44 s on a fresh clone with an empty HOME.
