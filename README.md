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
| matis_bias | vdd vss trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq | two beta-multiplier cores with start-up, rppd conductance DAC on core T, whose reference device is a replica of the biquad's unit |
| matis_buffer | vdd vss inp inn outp outn ibias | NMOS source followers into 0.5 pF per side, with a start-up boost on their re-bias |

The biquad's transconductors are all built from one 5 um NMOS finger at one current density. Its damping is two fingers against the integrators' fourteen, biased from the same tail reference, and C2/C1 is a ratio of cap_cmim arrays, so Q and H0 are ratios of like elements. Every bias that sets a V_DS in its stack comes from a replica fed with a copy of the design current, and the stack keeps 47 to 134 mV over saturation on every device at slow_cold, 1.08 V and 1.35 times the design current, so its f0 at a fixed current moves by 1.1 to 1.8 % over the supply range (2.9 % at slow_cold and 1.35 times the current) instead of 5 to 15 %, still over the 1 % the project row asks. doc/biquad.md gives the sizes, the headroom, the supply and Q budgets and what is left of each. The biquad is drawn (layout/matis_biquad.tcl, picture in doc/layout_matis_biquad.png) with its nodes brought to the capacitors on the top metals, and the chain simulates its extracted netlist.

## Results

doc/datasheet.md holds every row of the specification with its limit, minimum, typical and maximum over the corners, the mismatch spread, the trimmed code at each corner, the source of each figure, the model's parameters, the area and the plots. sim/datasheet.tcl generated it (`make datasheet`) from the clean-clone CI run (`.ci/run`) of commit 3a04339, and the table below gives the main figures of the same run. The source column says which netlist each figure comes from: "extracted" is the chain with the drawn biquad's extracted netlist and the schematics of the other three blocks, and "model" is the real-number model (doc/model.md) against that chain. Gain is taken from the preamplifier's differential input to the buffer output, after the trim search at each corner.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| trimmed code | | 15 | 31 | 0 | extracted |
| peak of the response (ac f_peak_mhz) | | 199.5 MHz | 195.2 MHz | 199.4 MHz | extracted |
| chain Q (q_window) | 18.5 to 27 | 23.3 | 21.1 | 19.5 | extracted |
| function (tran, high range) | at least 34 dB | 43.9 | 38.9 | 43.8 | extracted |
| function_low (tran) | 16 to 22 dB | 20.2 | 15.3 | 20.4 | extracted |
| gain_high (ac) | at least 34 dB | 44.4 | 39.2 | 44.1 | extracted |
| gain_low (ac) | 16 to 22 dB | 20.7 | 15.7 | 20.8 | extracted |
| gain_high over 10 mismatch samples | at least 34 dB | 44.1 to 45.4 | | | extracted, folded |
| q_mismatch, 10 samples | 18.5 to 27 | 22.6 to 24.9 | | | extracted, folded |
| noise_high | at most 2 nV/rtHz | 1.37 | 1.41 | 1.38 | extracted |
| drop at 197.5 / 202.5 MHz, high range | at most 3 dB | 0.84 / 1.75 | 0.99 / 5.40 | 0.55 / 1.37 | extracted |
| rejection at 170 / 230 MHz, high range | at least 14 dB | 17.37 / 16.78 | 15.28 / 17.23 | 15.85 / 15.29 | extracted |
| rejection at 170 / 230 MHz, low range | at least 14 dB | 17.31 / 16.83 | 15.23 / 17.29 | 15.80 / 15.35 | extracted |
| hd3_low at 100 mVpp, low range | at most -35 dBc | -51.4 | -50.6 | -53.1 | extracted |
| power | at most 25 mW | 20.2 | | | extracted |
| trim span / largest step | 170 to 230 MHz / 2 MHz | 169.9 to 230.3 / 1.989 | 144.3 to 195.2 | 199.4 to 264.1 | extracted; slow_cold and fast_hot from `signoff sim signoff/matis.toml trim` at commit 3a04339, not CI |
| CMFB phase margin, node 1 / node 2 | at least 45 deg | 77.1 / 77.8 | 74.3 / 62.6 | 78.6 / 86.9 | extracted, loop opened in a copy of the cell |
| start-up settling | at most 500 ns | 165.2 | 228.4 | 106.3 | extracted |
| idle swing / common-mode swing after the kick | 1 / 2 mVpp | 0.012 / 0.10 | 0.027 / 0.25 | 0.001 / 0.015 | extracted |
| bias start-up on a 1 ms ramp | at least 90 % | 100 | 100 | 100 | schematic (matis_bias alone) |
| biquad_q, biquad alone over 10 mismatch samples at 0.75, 1, 1.35 times the design current | 18.5 to 27 | 19.6 to 25.3 | | | extracted, flat |
| q_corners (project row), the same nominal at every corner | 18.5 to 27 | 21.6 to 23.7 | 18.3 to 23.1 | 16.1 to 20.9 | extracted, flat |
| q_temperature (project row), biquad alone at 0 and 70 C | 18.5 to 27 | 26.1 / 20.1 | | | extracted, flat |
| f0_supply (project row), f0 shift from 1.08 to 1.32 V at 0.75, 1, 1.35 times the design current | at most 1 % | 1.14 to 1.75 | 1.14 to 2.89 | 1.19 to 1.32 | extracted, flat |
| model_high / model_low, model minus transistors at 200 MHz | -1 to 1 dB | -0.003 / -0.003 | -0.010 / -0.010 | -0.002 / -0.002 | model against extracted |
| matis_biquad DRC / LVS | zero / match | 0 / match | | | drawn layout |
| matis_biquad area | | 91,415 um2 | | | drawn layout (signoff) |

"folded" means the extracted netlist with each device's fingers folded into m=N, which the chain simulates for speed: its nominal figures equal the flat netlist's, and its mismatch spread is wider (doc/biquad.md, "Extracted netlist"). "flat" is Magic's netlist as extracted. signoff extracts capacitance only; the estimated resistance of the node wiring (0.26 Ohm effective) is in none of these figures (doc/biquad.md).

At tt every row is met, trim_step included. High range now holds at every corner (39.2 dB at slow_cold), and every row at fast_hot is met, where code 0 peaks at 199.4 MHz. At slow_cold code 31 reaches only 195.2 MHz (the review's DR-1), which leaves low range at 15.7 dB and the 202.5 MHz drop at 5.4 dB in both ranges. The biquad's own project rows f0_supply (2.89 % at worst against 1 %) and q_corners (16.1 at fast_hot with 1.35 times the design current) are open after three recorded attempts each, and q_temperature is met. Every open row is listed with its figure in signoff/pending, which CI prints, and doc/failures.md records the attempts. The crossing corners in doc/crossings.md were run on the biquad before this redesign and not run again.

`.ci/run` on a clean clone of commit 3a04339 took 555 s of wall time on this 8-core machine (signoff's spec check 290 s for the chain and 141 s for the biquad, the chain's faults 88 s), and both configurations ended SIGNOFF OPEN.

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
| `make blocks` | the block benches in bench/blocks, outside sign-off, on the schematics: at tt, and the biquad's headroom at slow_cold, 1.08 V and 1.35 times its design current |
| `make datasheet DATASHEET_LABEL="..."` | doc/datasheet.md and its plots from a whole sign-off run (build/signoff, or DATASHEET_RUN=folder), the label naming that run; it runs model/sweep.tcl for the model's response at every code, about 13 minutes of CPU time on four processes |
| `tclsh model/sweep.tcl PARAMS OUT` | the model's high-range gain at every code over 150 to 250 MHz, from a model.params file that the model bench wrote in its run folder |
| `make crossings` | outside CI, each block's shortest bench and the chain's ac, noise and tran benches at the four crossing corners of sim/crossings.toml; writes doc/crossings.md |

`make crossings` sends the chain benches through `signoff sim sim/crossings.toml BENCH --corner NAME` (with the extracted biquad, as in CI) and the block benches through ngspice with the corner headers of sim/corner.tcl (schematics). `make crossings CROSSINGS="-corner slow_hot -bench noise"` narrows the run. A run that fails makes the target fail, and a figure outside its row is listed in the report.

## Layout of the repository

| folder | content |
|---|---|
| design/ | the four blocks and matis_top |
| layout/ | the biquad's Magic script, the resistor marks, the finger fold and the picture script |
| bench/ | chain benches: coil model and fixture, ac, noise, tran, hd3, trim, cmfb, startup, bias_startup, model; biquad_ac and biquad_supply for the biquad alone |
| bench/blocks/ | block benches |
| sim/ | corner headers for the block benches, the crossing corners and their runner, the datasheet generator and its gnuplot script |
| model/ | the real-number model of the channel, its tone bench and the every-code sweep |
| tcl/matis/ | measurement package: raw reader, deck runner, trim search, response, spectrum, start-up, worst picks, the model's parameters and runs |
| tests/ | tcltest suite, its cases in tests/cases and the planted faults in tests/faults |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet and its plots, biquad and model notes, crossing corners, design review table, design failures and the layout picture |

The planted faults are patches that the sign-off applies to a copy: tests/faults/msb_half_units.patch draws the trim DAC's MSB branch with half its units, which trim_high catches, tests/faults/trim_msb_lsb_swapped.patch swaps trim4 and trim0 where matis_top wires the bias block, which model_high catches (doc/model.md), and tests/faults/gm_f_gate_on_outn.patch straps one gate of the drawn gm_f pair to the wrong node in layout/matis_biquad.tcl, which LVS catches.
