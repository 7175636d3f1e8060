# MATIS

MATIS is the receive channel of an MRI microspectroscopy chip on IHP SG13G2. It amplifies the echo of an on-chip planar microcoil tuned to 200 MHz and band-limits it with a Gm-C biquad before an ADC driver. Every circuit uses sg13_lv devices from one 1.2 V supply.

```
 coil tank    matis_preamp                         matis_biquad                       matis_buffer
 inp/inn --> S1 =C= S2 (range) =C= S3 =C=> gm_in -> node 1 <-> node 2 (Tow-Thomas) =C=> followers --> outp/outn
             matis_bias: core P (rsil) -> preamplifier, buffer;  core T (rppd DAC, trim4..trim0) -> biquad
```

`=C=` is an AC coupling (cap_cmim in series, rhigh re-bias) owned by the block on its right. Each block is one SPICE subcircuit in design/, and design/matis_top.spice wires them.

| block | ports | content |
|---|---|---|
| matis_preamp | vdd vss inp inn outp outn range ibias | three PMOS pairs with rsil loads, range pin steering S2 to a degenerated pair |
| matis_biquad | vdd vss inp inn outp outn ibias | Gm-C Tow-Thomas bandpass of tailed, cascoded NMOS pairs with cascoded PMOS loads, damping pair, CMFB per node; drawn in Magic |
| matis_bias | vdd vss trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq | two beta-multiplier cores with start-up, rppd conductance DAC on core T, whose reference device is a replica of the biquad's unit |
| matis_buffer | vdd vss inp inn outp outn ibias | NMOS source followers into 0.5 pF per side, with a start-up boost on their re-bias |

The biquad's transconductors are all built from one 5 um NMOS finger at one current density. Its damping is one finger against the integrators' fourteen, biased from the same tail reference, so Q and H0 are ratios of like devices; doc/biquad.md gives the sizes, the Q budget and what is left of 1/Q. The biquad is drawn (layout/matis_biquad.tcl, picture in doc/layout_matis_biquad.png), and the chain simulates its extracted netlist.

## Results

doc/datasheet.md holds every row of the specification with its limit, minimum, typical and maximum over the corners, the mismatch spread, the trimmed code at each corner, the source of each figure, the model's parameters, the area and the plots. sim/datasheet.tcl generated it (`make datasheet`) from the clean-clone CI run (`.ci/run`) of commit b1df33e, and the table below gives the main figures of the same run (the runs at 1d0e149 and aede726 printed the same figures). Earlier runs of single benches with `signoff sim` (commit b1b5f9e, and the low-range rows again after S2's degeneration went from 4.4 to 4.8 kOhm, doc/failures.md "Low-range gain above 22 dB in the chain") printed the same figures for every chain row. The source column says which netlist each figure comes from: "extracted" is the chain with the drawn biquad's extracted netlist and the schematics of the other three blocks, and "model" is the real-number model (doc/model.md) against that chain. Gain is taken from the preamplifier's differential input to the buffer output, after the trim search at each corner.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| trimmed code | | 15 | 31 | 0 | extracted |
| peak of the response (ac f_peak_mhz) | | 200.2 MHz | 186.6 MHz | 203.9 MHz | extracted |
| chain Q (q_window) | 18.5 to 27 | 24.4 | 21.7 | 19.9 | extracted |
| function (tran, high range) | at least 34 dB | 45.0 | 32.9 | 43.0 | extracted |
| function_low (tran) | 16 to 22 dB | 21.4 | 9.3 | 19.6 | extracted |
| gain_high (ac) | at least 34 dB | 45.2 | 33.0 | 42.6 | extracted |
| gain_low (ac) | 16 to 22 dB | 21.5 | 9.4 | 19.2 | extracted |
| gain_high over 10 mismatch samples | at least 34 dB | 44.3 to 46.1 | | | extracted, folded |
| q_mismatch, 10 samples | 18.5 to 27 | 20.2 to 26.4 | | | extracted, folded |
| noise_high | at most 2 nV/rtHz | 1.38 | 1.43 | 1.40 | extracted |
| drop at 197.5 / 202.5 MHz, high range | at most 3 dB | 1.63 / 1.14 | 8.55 / 11.43 | 4.12 / 0.30 | extracted |
| rejection at 170 / 230 MHz, high range | at least 14 dB | 17.98 / 16.93 | 12.30 / 19.59 | 17.13 / 13.99 | extracted |
| rejection at 170 / 230 MHz, low range | at least 14 dB | 17.93 / 16.98 | 12.27 / 19.67 | 17.07 / 14.04 | extracted |
| hd3_low at 100 mVpp, low range | at most -35 dBc | -58.1 | -55.0 | -56.7 | extracted |
| power | at most 25 mW | 18.9 | 13.8 | 24.9 | extracted |
| trim span / largest step | 170 to 230 MHz / 2 MHz | 169.6 to 230.3 / 2.085 | 140.7 to 186.6 | 203.9 to 279.5 | extracted |
| CMFB phase margin, node 1 / node 2 | at least 45 deg | 84.2 / 84.0 | 84.6 / 68.0 | 84.4 / 85.1 | extracted, loop opened in a copy of the cell |
| start-up settling | at most 500 ns | 138.9 | 190.4 | 123.5 | extracted |
| idle swing / common-mode swing after the kick | 1 / 2 mVpp | 0.014 / 0.009 | 0.026 / 0.042 | 0.002 / 0.002 | extracted |
| bias start-up on a 1 ms ramp | at least 90 % | 100 | 100 | 100 | schematic (matis_bias alone) |
| biquad_q, biquad alone over 10 mismatch samples at 0.75, 1, 1.35 times the design current | 18.5 to 27 | 21.1 to 25.8 | | | extracted, flat |
| q_corners (project row), the same nominal at every corner | 18.5 to 27 | 23.2 to 24.4 | 16.6 to 24.0 | 18.9 to 20.0 | extracted, flat |
| model_high / model_low, model minus transistors at 200 MHz | -1 to 1 dB | +0.001 / +0.001 | -0.006 / -0.006 | +0.009 / +0.009 | model against extracted |
| matis_biquad DRC / LVS | zero / match | 0 / match | | | drawn layout |
| matis_biquad area | | 98,119 um2 | | | drawn layout (signoff) |

"folded" means the extracted netlist with each device's fingers folded into m=N, which the chain simulates for speed: its nominal figures equal the flat netlist's, and its mismatch spread is wider (doc/biquad.md, "Extracted netlist"). "flat" is Magic's netlist as extracted. The CMFB margins come from a copy of the extracted cell in which the CMFB amplifiers' gates are brought out (bench/cmfb.tcl), as CI runs them since commit 270ce42 (the bench used the schematic core before, 83.3 to 83.9 degrees); the start-up bench's common-mode swing also checks the extracted biquad's closed loop.

At tt every row is met but trim_step (2.085 MHz against 2). At slow_cold and fast_hot the trim cannot bring the peak to 200 MHz (the review's DR-1): code 31 peaks at 186.6 MHz at slow_cold and code 0 at 203.9 MHz at fast_hot, so gain, function, passband and 170 MHz rejection miss at slow_cold, and the 197.5 MHz passband and the 230 MHz rejection in high range (by 0.01 dB) at fast_hot. biquad_q, which signoff judges at tt over its mismatch samples, is met; the project row q_corners holds its window at the other corners and misses at slow_cold with 1.35 times the design current, where the stacked devices leave saturation. Every open row is listed with its figure in signoff/pending, which CI prints, and doc/failures.md records the three attempts behind each. The crossing corners are in doc/crossings.md: noise is met at all four, and at three of them gain, passband or rejection rows miss because Q leaves its window or the peak stays at 165.9 MHz (slow transistors at 70 C); those misses are listed in signoff/pending too.

Run alone at tt on one thread each, the chain benches took: noise 60 s, trim 70 s, model 99 s, startup 112 s, ac 158 s (with its 10 mismatch samples on four threads), tran 172 s and hd3 295 s. The flat extracted netlist is about seven times slower, which put the tran and hd3 benches over signoff's 30 minutes in the CI run before the fold. `.ci/run` on a clean clone of commit b1df33e took 1045 s of wall time on this 8-core machine (signoff's spec check 667 s for the chain and 172 s for the biquad, the chain's faults 161 s), and both configurations ended SIGNOFF OPEN; the runs at 1d0e149 and aede726 took 1019 and 1056 s. The run at 270ce42, before the model bench, took 806 s.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, Magic, KLayout, Icarus Verilog (iverilog and vvp, for the model), the IHP SG13G2 kit under `$PDK_ROOT` and Tcl 8.6 with tcllib. `make datasheet` also needs gnuplot (Debian's gnuplot-nox). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make chain` | the main job: the chain at tt, transient and AC through the coil model, printing its figures |
| `make test` | the tests: the tcltest suite, then `signoff run` on every configuration in signoff/ (the chain, signoff/matis.toml, and the drawn biquad, signoff/matis_biquad.toml) |

`.ci/run` installs the Debian packages it uses and runs `make test`. Other targets:

| command | what it does |
|---|---|
| `make layout` | draws the biquad in Magic from the kit's generators (layout/matis_biquad.tcl) and adds the resistor marks in KLayout; writes build/layout/matis_biquad.gds |
| `make extracted` | signoff's extraction of the drawn biquad, then its fingers folded into m=N (layout/merge_fingers.tcl) for the chain; writes build/extracted/ |
| `make picture` | the layout picture doc/layout_matis_biquad.png |
| `make blocks` | the block benches in bench/blocks at tt, outside sign-off, on the schematics |
| `make datasheet DATASHEET_LABEL="..."` | doc/datasheet.md and its plots from a whole sign-off run (build/signoff, or DATASHEET_RUN=folder), the label naming that run; it runs model/sweep.tcl for the model's response at every code, about 13 minutes of CPU time on four processes |
| `tclsh model/sweep.tcl PARAMS OUT` | the model's high-range gain at every code over 150 to 250 MHz, from a model.params file that the model bench wrote in its run folder |
| `make crossings` | outside CI, each block's shortest bench and the chain's ac, noise and tran benches at the four crossing corners of sim/crossings.toml; writes doc/crossings.md |

`make crossings` sends the chain benches through `signoff sim sim/crossings.toml BENCH --corner NAME` (with the extracted biquad, as in CI) and the block benches through ngspice with the corner headers of sim/corner.tcl (schematics). `make crossings CROSSINGS="-corner slow_hot -bench noise"` narrows the run. A run that fails makes the target fail, and a figure outside its row is listed in the report.

## Layout of the repository

| folder | content |
|---|---|
| design/ | the four blocks and matis_top |
| layout/ | the biquad's Magic script, the resistor marks, the finger fold and the picture script |
| bench/ | chain benches: coil model and fixture, ac, noise, tran, hd3, trim, cmfb, startup, bias_startup, model; biquad_ac for the biquad alone |
| bench/blocks/ | block benches |
| sim/ | corner headers for the block benches, the crossing corners and their runner, the datasheet generator and its gnuplot script |
| model/ | the real-number model of the channel, its tone bench and the every-code sweep |
| tcl/matis/ | measurement package: raw reader, deck runner, trim search, response, spectrum, start-up, worst picks, the model's parameters and runs |
| tests/ | tcltest suite, its cases in tests/cases and the planted faults in tests/faults |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet and its plots, biquad and model notes, crossing corners, design review table, design failures and the layout picture |

The planted faults are patches that the sign-off applies to a copy: tests/faults/msb_half_units.patch draws the trim DAC's MSB branch with half its units, which trim_high catches, tests/faults/trim_msb_lsb_swapped.patch swaps trim4 and trim0 where matis_top wires the bias block, which model_high catches (doc/model.md), and tests/faults/gm_f_gate_on_outn.patch straps one gate of the drawn gm_f pair to the wrong node in layout/matis_biquad.tcl, which LVS catches.
