# Jorvaf

Jorvaf is the band-limiting filter of a wearable's voice pickup, placed ahead of its 8 kS/s codec.
It is an eighth-order 0.5 dB Chebyshev switched-capacitor low-pass in SKY130: flat to 3.4 kHz, at
least 38 dB down at 4.7 kHz, clocked at 56 kHz from one 1.8 V supply, with a self-test that a
production tester runs in under 15 ms. It is delivered as a hard block.

The filter is four cascaded stray-insensitive two-integrator biquads with single-ended Miller OTAs
referred to vcm. The highest-Q section (Q 11.5) uses partial positive feedback around its second
integrator, and it is drawn: `layout/biquad_ppf.tcl` places its two OTAs, its 20 switches and a
common-centroid array of 219 MIM units in Magic, and every whole-filter bench simulates its extracted
netlist. A SystemVerilog sequencer runs the self-test through an input multiplexer and a StrongARM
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
which ran `signoff run` on both configurations. `signoff/jorvaf.toml` ended SIGNOFF OPEN: every row
on transistors was met at every corner, and the rows whose bench is not built yet (the model, the
agreement bench, the sequencer's bench and flow) stand in `signoff/pending`. `signoff/biquad_ppf.toml`
ended SIGNOFF PASS. Sources: "extracted" means the whole filter with the drawn core's extracted
netlist (C only) and the other sections on the schematic with junction areas and estimated wire
loads; "schematic" means a block bench without the core. The margin is the distance to the limit
at the worst corner.

| row | limit | tt / slow_cold / fast_hot | margin | source, bench |
|---|---|---|---|---|
| gain_1k75 (gain at 1.75 kHz less its design value) | within 0.6 dB | +0.032 / +0.037 / +0.034 dB | 0.563 dB | extracted, `tone` |
| stopband_tt (loss at 4.7 kHz) | at least 38 dB | 45.04 dB (tt only) | 7.04 dB | extracted, `stopband` |
| supply_current | at most 40 uA | 33.34 uA (tt only; 29.47 and 39.71 uA at slow_cold and fast_hot) | 6.66 uA | extracted, `tone` |
| thd_1k75 (stretch, gated at tt) | at most -50 dBc | -72.7 / -67.8 / -66.5 dBc | 16.5 dB | extracted, `tone` |
| phase_margin (8 OTAs, both phases) | at least 55 deg | 98.2 / 107.9 / 92.3 deg | 37.3 deg | schematic, `loop` |
| bias_startup (1 us and 1 ms ramps) | at most 100 us | 1.48 / 1.52 / 1.45 us | 98.5 us | schematic, `startup` |
| bias_startup_mismatch (5 samples, tt) | at most 100 us | 1.60 us (sample 2) | 98.4 us | schematic, `startup` |
| comparator_trip (project's own row) | within 15 mV | -0.48 to +0.44 / -0.37 to +0.34 / -0.46 to +0.46 mV | 14.5 mV | schematic, `comparator` |
| comparator_trip_mismatch (5 samples, tt) | within 15 mV | -1.82 to +5.14 mV | 9.9 mV | schematic, `comparator` |
| selftest_transistors | pass = 1 | 1 (tt only) | | extracted, `selftest` with the sequencer RTL through d_cosim |
| selftest_time | at most 15 ms | 7.49 ms, 419 clock periods (tt only) | 7.51 ms | extracted, `selftest` |
| section_gain_1k75 (the core alone, `signoff/biquad_ppf.toml`) | within 0.6 dB | +0.0068 / +0.0041 / +0.0058 dB | 0.593 dB | extracted core alone, `section` |

In the self-test at tt, judge A counted 22 of 64 decisions above vth, and its 8th highest strobe
sat 109.1 mV above vth; judge B counted none, with its highest strobe 122.5 mV below vth. The
drawn core has zero DRC errors (KLayout and Magic), matches its schematic (283 devices, 14 ports)
and covers 76,155 um2, with 5,401 fF of extracted wiring capacitance. Its picture is
`doc/biquad_ppf_layout.png`. The planted faults were caught: `ota_cc_fifth` (the OTA's Miller
capacitor at a fifth) by `phase_margin`, and `ppf_triple_mirror` (a group of core units wired to
the wrong capacitor in the layout script) by LVS.

The rows on the model come from `signoff sim signoff/jorvaf.toml model` and `... agree` runs on
this branch, not from the CI run above. The model's plain sections take their banks and OTAs from
schematic simulations at the run's corner, and its core is fitted to a transient of the extracted
core. Its loss at 4.7 kHz is 45.06, 45.05 and 45.07 dB at tt, slow_cold and fast_hot. Its passband
ripple is 0.709, 0.666 and 0.677 dB, which misses the 0.7 dB limit at tt because the drawn core
peaks higher than designed (`doc/records.rst`, `signoff/pending`). The output noise
estimate is 859, 830 and 905 uV rms against the 400 uV limit, set by the OTAs and not by kT/C
(`doc/failures.rst`). The self-test on the model passes at every corner and in the five mismatch
samples, but in only 88 of 99 samples of the longer `make yield` record, because the OTAs'
offsets move vout by 71 mV rms. At tt the model's gain at 1.75 kHz lies 0.0003 dB above that of
the transistors (-0.0991 against -0.0994 dB). The
crossings, the mismatch samples of the whole filter, the phase generator's timing and the
model's records are in `doc/records.rst`.

The design values come from the synthesis (`design/report.txt`, rounded counts with 75 dB OTAs, no
simulation): -0.132 dB at 1.75 kHz, 0.528 dB of ripple, 45.03 dB of loss at 4.7 kHz and 82.0 dB at
7 kHz, with 1316 capacitor units, and 1.407 dB for biquad_ppf alone at 1.75 kHz. Its kT/C estimate
is 318.5 uV rms at fast_hot, 300 Hz to 3.4 kHz.

## Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and the Icarus d_cosim
interface, xschem, Magic, Icarus Verilog, Tcl 8.6 with tcllib, and `signoff`, the sign-off command of
this machine (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | synthesis, leaf-cell netlists, the sequencer, then the whole filter at tt (tone and stopband) |
| `make check` | the test command: checks the generated files against their generators, builds everything, runs the tcltests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make characterise` | the switch, phase generator, comparator, OTA and bias under full load, and the distortion of the first section, at each corner (`benches/characterise.toml`), outside sign-off |
| `make layout` | draws the core in Magic (build/layout) and writes its LVS netlist; `make layout-png` redraws `doc/biquad_ppf_layout.png` |
| `make crossings` | each block's shortest bench at the four crossings of the supply, temperature, process and passive ranges (`benches/crossings.toml`), outside sign-off |
| `make mismatch` | the whole filter at tt over five fixed-seed mismatch samples (`benches/mismatch.toml`), outside sign-off |
| `make noise` | the output noise estimate at each corner: OTA .noise folded to vout with each OTA's noise gain, plus the kT/C of every switched capacitor, outside sign-off |
| `make response` | the model bench at each corner, keeping the model's response from DC to 28 kHz in `build/records/response_CORNER.csv`, outside sign-off |
| `make yield` | the self-test on the model over 100 fixed-seed mismatch samples at tt (`benches/records.toml`), outside sign-off |
| `make edge` | the model and the transistors on one stimulus at fs/17 (3294 Hz), near the passband's last peak, outside sign-off |

## Repository

| folder | contents |
|---|---|
| design/ | synthesis script (`synth.tcl`), its specification file and its generated capacitor table, loads, report and design values |
| cells/ | xschem leaf cells: ota, tgate, clock_gen, bias, comparator |
| spice/ | sections, switch sets, input_mux, top level, generated capacitor banks |
| rtl/ | self-test sequencer |
| model/ | real-number SystemVerilog model, its testbenches (`model/tb`), the characterisation that feeds it, and the model, agree and record benches |
| benches/ | ngspice decks and their Tcl measurement scripts |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tcltest suites, test inputs (cases/), planted faults (faults/) |
| layout/ | Magic script of the drawn core and its picture script |
| doc/ | design review, design failures, records outside sign-off, layout picture |

## Run time

Each ngspice run is single-threaded, and signoff runs them side by side. The times below are the
elapsed time of each run in the CI run above, from the deck's creation to the last write of its
`run.log`, which stands for its CPU time on a core of its own.

| bench | runs | time per run |
|---|---|---|
| tone | tt, slow_cold, fast_hot | 298, 287, 283 s |
| stopband | tt | 317 s |
| selftest | tt | 1514 s |
| comparator | three corners and five mismatch samples at tt | 105 to 115 s |
| loop | tt, slow_cold, fast_hot | 9 to 14 s |
| startup | tt, slow_cold, fast_hot, five mismatch samples | 2 to 4 s |
| section (`signoff/biquad_ppf.toml`) | tt, slow_cold, fast_hot | 125 to 127 s |

The whole of CI (`.ci/run`, package installation included) took 1809 s of wall time on 8 cores.
The self-test sets its length: it keeps a 1 us step ceiling for the co-simulation and a breakpoint
before every comparator strobe (see `doc/failures.rst`). The tcltests end in 97 passed and 0
failed, with one listed miss (synth-order-3, `tests/misses`).
