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
| matis_biquad | vdd vss inp inn outp outn ibias | Gm-C Tow-Thomas bandpass of tailed, cascoded NMOS pairs with cascoded PMOS loads, damping pair, CMFB per node, bias from replicas; drawn in Magic |
| matis_bias | vdd vss trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq | two beta-multiplier cores with start-up, rppd conductance DAC on core T, whose reference device is made of the biquad's unit fingers; ib_bq is twice the biquad's unit current |
| matis_buffer | vdd vss inp inn outp outn ibias | NMOS source followers into 0.5 pF per side, with a start-up boost on their re-bias |

The biquad's transconductors are all built from one 5 um NMOS finger at one current density. Its damping is two fingers against the integrators' fourteen, biased from the same tail reference, and C2/C1 is a ratio of cap_cmim arrays, so Q and H0 are ratios of like elements. Every bias that sets a V_DS in its stack comes from a replica fed with a copy of the design current, referred to ground or to the common-mode reference: the PMOS load cascodes take their gate and their own n-well from a load-density replica hung from the common-mode reference, so nothing on a node sees the supply, and f0 at a fixed current moves by 0.48 to 0.64 % over the supply range (1.04 % at slow_cold and 1.35 times the current). Core T's reference device is made of the biquad's unit fingers at the pairs' own V_DS and source potential, so the biquad's gm follows the DAC conductance over the code and the supply with no correcting element. Core T runs at twice the unit current with a density ratio K of 16, and the biquad's tail reference has sixteen fingers, because their threshold mismatch sets f0's spread over dies: f0 at a fixed code spreads by about 1.8 % (one sigma) at slow_cold over 20 seeds (scratch decks outside the project, doc/failures.md). With K = 16, f0 at a fixed code falls by about 230 ppm/K. The preamplifier's three PMOS pairs give their gain as gm over the rsil load plus the pair's own gds; S2 and S3 run wide, at low current density, so that the high range keeps 34 dB at 200 MHz on a slow die whose peak the top code leaves near 186 MHz, and every coupling capacitor stays at least 20 times the next stage's input. In the low range S2 is a degenerated pair whose gain is the ratio of its rsil loads to an rsil degeneration, with a capacitor across the degeneration for a zero against the pole of S2's output node, which moves with rsil's corner and temperature. doc/biquad.md gives the sizes, the headroom, the supply, temperature and Q budgets and what is left of each. The biquad is drawn (layout/matis_biquad.tcl, picture in doc/layout_matis_biquad.png) with its nodes brought to the capacitors on the top metals and a ground plane under its tails, and the chain simulates its extracted netlist.

## Results

The table gives the main figures of the clean-clone CI run (`.ci/run`) of commit 4eeef49. The source column says which netlist each figure comes from: "extracted" is the chain with the drawn biquad's extracted netlist and the schematics of the other three blocks, and "model" is the real-number model (doc/model.md) against that chain. Gain is taken from the preamplifier's differential input to the buffer output, after the trim search at each corner. doc/datasheet.md holds every row with its limit, minimum, typical and maximum over the corners, the mismatch spread, the trimmed code at each corner, the source of each figure, the model's parameters, the area and the plots; sim/datasheet.tcl generated it (`make datasheet`) from the same run.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| trimmed code | | 15 | 31 | 1 | extracted |
| peak of the response (ac f_peak_mhz) | | 199.3 MHz | 197.4 MHz | 200.8 MHz | extracted |
| chain Q (q_window) | 18.5 to 27 | 22.4 | 21.6 | 19.3 | extracted |
| function (tran, high range, EMF of 8 uV amplitude, near 33 mVpp out at tt) | at least 34 dB | 45.1 | 42.6 | 45.2 | extracted |
| function_low (tran, EMF of 180 uV amplitude, near 38 mVpp out at tt) | 16 to 22 dB | 19.3 | 17.0 | 19.5 | extracted |
| gain_high (ac) | at least 34 dB | 45.4 | 43.0 | 45.2 | extracted |
| gain_low (ac) | 16 to 22 dB | 19.8 | 17.5 | 19.5 | extracted |
| gain_high_mismatch, 10 samples each trimmed | at least 34 dB | 44.3 to 46.4 | 38.1 to 44.4 | 43.5 to 45.5 | extracted, folded |
| gain_high_mismatch_20 (project row), 20 samples each trimmed | at least 34 dB | | 34.3 to 44.7 | | extracted, folded |
| q_mismatch, 10 samples | 18.5 to 27 | 20.8 to 25.2 | | | extracted, folded |
| noise_high | at most 2 nV/rtHz | 1.30 | 1.32 | 1.33 | extracted |
| drop at 197.5 / 202.5 MHz, high range | at most 3 dB | 0.67 / 1.79 | 0.00 / 3.46 | 1.45 / 0.46 | extracted |
| rejection at 170 / 230 MHz, high range | at least 14 dB | 16.80 / 16.74 | 15.94 / 17.06 | 15.91 / 14.96 | extracted |
| rejection at 170 / 230 MHz, low range | at least 14 dB | 16.67 / 16.85 | 15.83 / 17.16 | 15.77 / 15.07 | extracted |
| hd3_low at 100 mVpp, low range | at most -35 dBc | -49.1 | -48.5 | -51.3 | extracted |
| power | at most 25 mW | 20.7 | | | extracted |
| trim span / largest step (trim deck) | 170 to 230 MHz / 2 MHz | 169.8 to 230.6 / 1.985 | 145.8 to 197.4 | 198.4 to 269.2 | extracted |
| reach_high / reach_low (project rows), code 31 and code 0 | at least 198.8 / at most 201.2 MHz | | 197.4 | 198.4 | extracted |
| reach_low_cold (project row), code 0 at ff and 0 C, 1.08 / 1.32 V | at most 201.2 MHz | | | 201.2 / 201.7 | extracted |
| reach_high_supply (project row), code 31 at ss and 1.32 V, 0 / 70 C | at least 198.8 MHz | | 197.7 / 195.2 | | extracted |
| gain_low_hot_high_supply (project row), ss, 70 C, 1.32 V, R, C and HBT wcs | 16 to 22 dB | | 16.15 | | extracted |
| reject_170_high_hot_high_supply / reject_170_low_hot_high_supply (project rows), the same crossing | at least 14 dB | | 14.01 / 13.93 (low range missed) | | extracted |
| f0_supply_chain (project row), f0 at codes 0, 16, 31 from 1.08 to 1.32 V | at most 1 % | 0.36 | 0.37 | 0.39 | extracted |
| f0_temperature (project row), the same from 0 to 70 C | at most 1.5 % | 1.90 | 2.18 | 1.61 | extracted |
| CMFB phase margin, node 1 / node 2 | at least 45 deg | 72.4 / 84.2 | 72.1 / 65.7 | 71.8 / 89.5 | extracted, loop opened in a copy of the cell |
| bias currents and common modes settled after a 200 ns supply ramp | at most 500 ns | 368.3 | 387.5 | 262.3 | extracted |
| idle swing / common-mode swing after the kick | 1 / 2 mVpp | 0.008 / 0.13 | 0.015 / 1.16 | 0.001 / 0.03 | extracted |
| bias start-up on a 1 ms ramp | at least 90 % | 100 | 100 | 100 | schematic (matis_bias alone) |
| biquad_q, biquad alone over 10 mismatch samples at 0.75, 1, 1.35 times the design current | 18.5 to 27 | 18.5 to 24.8 | | | extracted, flat |
| q_corners (project row), the same nominal at every corner | 18.5 to 27 | 21.7 to 22.5 | 19.8 to 22.7 | 18.0 to 19.5 | extracted, flat |
| q_temperature (project row), biquad alone at 0 / 70 C | 18.5 to 27 | 24.3 / 19.5 | 22.2 / 19.0 | 26.9 / 19.5 | extracted, flat |
| f0_supply (project row), biquad alone at 0.75, 1, 1.35 times the design current | at most 1 % | 0.48 to 0.57 | 0.48 to 1.04 | 0.52 to 0.64 | extracted, flat |
| model_high / model_low, model minus transistors at 200 MHz | -1 to 1 dB | -0.003 / -0.003 | -0.008 / -0.008 | 0.003 / 0.003 | model against extracted |
| matis_biquad DRC / LVS | zero / match | 0 / match | | | drawn layout |
| matis_biquad area | | 92,052 um2 | | | drawn layout (signoff) |

"folded" means the extracted netlist with each device's fingers folded into m=N, which the chain simulates for speed: its nominal figures equal the flat netlist's, and its mismatch spread is wider (doc/biquad.md, "Extracted netlist"). "flat" is Magic's netlist as extracted. signoff extracts capacitance only. One RC extraction of the final drawing at tt puts f0 4.7 % lower (175.8 against 184.4 MHz for the biquad alone at its design current) and Q at 25.79 against 22.52; that shift is in none of the figures above (doc/biquad.md, "Extracted netlist").

Every locked row is met at tt and at fast_hot, gain_high_mismatch holds over the ten samples at all three corners, and the project row gain_high_mismatch_20 holds over twenty at slow_cold (34.3 dB worst, sample 18). At slow_cold code 31 reaches 197.4 MHz (the review's DR-1), which leaves the 202.5 MHz drop at 3.5 dB in both ranges. The spread of f0 at a fixed code over process, supply and temperature is wider than 32 codes of at most 2 MHz can cover: code 0 peaks at 201.7 MHz at ff, 0 C and 1.32 V, and code 31 at 195.2 MHz at ss, 70 C and 1.32 V, so reach_low_cold, reach_high_supply and reach_high are open, and the crossing runs at those corners miss the 197.5 MHz drop (3.5 dB at ff, 0 C, 1.32 V) and the 202.5 MHz drop (3.5 and 4.8 dB at ss, 1.32 V). f0_temperature (1.61 to 2.18 %), the biquad's f0_supply (1.04 % at slow_cold and 1.35 times the current) and q_corners (18.0 at fast_hot) are open, as are the 50 mV headroom rule at both ends of the current span (and, in the preamplifier, for the low range's split tails at ff, 70 C and 1.08 V, 38 mV over vdss) and the RC shift. Every open item is listed with its figure in signoff/pending, which CI prints, and doc/failures.md records the attempts. doc/crossings.md was run on this design (`make crossings`), and its misses are listed. At ss, 70 C, 1.32 V with R, C and HBT wcs, which project rows judge in CI, the low range gives 16.15 dB and the high range's 170 MHz rejection 14.01 dB, both met, but the low range's 170 MHz rejection misses at 13.93 dB: the low range's response falls across the band, and flattening it further takes the 230 MHz rejection at ff, 70 C, 1.32 V, wcs, already missed at Q 11.2, lower still (doc/failures.md, "Low range and 170 MHz rejection at ss, 70 C, 1.32 V"). The low range also misses at ss, 70 C, 1.08 V (12.18 dB) and at ff, 70 C, 1.32 V, wcs (14.63 dB), where the biquad's Q falls, and the transient's low range gives 15.89 dB at ss, 70 C, 1.32 V and 22.20 dB at ff, 0 C, 1.32 V.

`.ci/run` on a clean clone of commit 4eeef49 took 922 s of wall time on this 8-core machine (signoff's spec check 548 s for the chain and 226 s for the biquad, the chain's faults 100 s), and both configurations ended SIGNOFF OPEN.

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
| `make blocks` | the block benches in bench/blocks, outside sign-off, on the schematics: at tt, and the biquad's headroom at slow_cold, 1.08 V and 1.35 times its design current and at fast_hot, 1.32 V and 0.75 times |
| `make datasheet DATASHEET_LABEL="..."` | doc/datasheet.md and its plots from a whole sign-off run (build/signoff, or DATASHEET_RUN=folder), the label naming that run; it runs model/sweep.tcl for the model's response at every code, about 13 minutes of CPU time on four processes |
| `tclsh model/sweep.tcl PARAMS OUT` | the model's high-range gain at every code over 150 to 250 MHz, from a model.params file that the model bench wrote in its run folder |
| `make crossings` | outside CI, each block's shortest bench and the chain's ac, noise and tran benches at the four crossing corners of sim/crossings.toml; writes doc/crossings.md |

`make crossings` sends the chain benches through `signoff sim sim/crossings.toml BENCH --corner NAME` (with the extracted biquad, as in CI) and the block benches through ngspice with the corner headers of sim/corner.tcl (schematics). `make crossings CROSSINGS="-corner slow_hot -bench noise"` narrows the run. A run that fails makes the target fail, and a figure outside its row is listed in the report.

## Layout of the repository

| folder | content |
|---|---|
| design/ | the four blocks and matis_top |
| layout/ | the biquad's Magic script, the resistor marks, the finger fold and the picture script |
| bench/ | chain benches: coil model and fixture, ac, noise, tran, hd3, trim, drift (f0 at fixed codes over the supply and temperature), cmfb, startup, bias_startup, model; biquad_ac and biquad_supply for the biquad alone |
| bench/blocks/ | block benches |
| sim/ | corner headers for the block benches, the crossing corners and their runner, the datasheet generator and its gnuplot script |
| model/ | the real-number model of the channel, its tone bench and the every-code sweep |
| tcl/matis/ | measurement package: raw reader, deck runner, trim search, response, spectrum, start-up, worst picks, the model's parameters and runs |
| tests/ | tcltest suite, its cases in tests/cases and the planted faults in tests/faults |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet and its plots, biquad and model notes, crossing corners, design review table, design failures and the layout picture |

The planted faults are patches that the sign-off applies to a copy: tests/faults/msb_half_units.patch draws the trim DAC's MSB branch with half its units, which trim_high catches, tests/faults/trim_msb_lsb_swapped.patch swaps trim4 and trim0 where matis_top wires the bias block, which model_high catches (doc/model.md), and tests/faults/gm_f_gate_on_outn.patch straps one gate of the drawn gm_f pair to the wrong node in layout/matis_biquad.tcl, which LVS catches.
