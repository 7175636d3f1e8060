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
| matis_biquad | vdd vss inp inn outp outn ibias | pseudo-differential Gm-C bandpass, diode and cross-coupled node loads, CMFB per node |
| matis_bias | vdd vss trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq | two beta-multiplier cores with start-up, rppd conductance DAC on core T |
| matis_buffer | vdd vss inp inn outp outn ibias | NMOS source followers into 0.5 pF per side |

The biquad's nodes carry NMOS diode and cross-coupled loads. Their sum gives each node a common-mode conductance of about 1.2 gm at device speed, which keeps the cross-wired loop stable for common mode, and their difference sets the damping for Q 23.

## Results

All figures come from one run of `.ci/run` on a clean clone (`signoff run signoff/matis.toml`, verdict SIGNOFF OPEN), on the schematic netlists with estimated wire loads. No figure comes from an extracted layout or from the model yet. Gain is taken from the preamplifier's differential input to the buffer output, after the trim search at each corner.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function (tran, high range) | at least 34 dB | 39.2 | 23.9 | 28.2 |
| function_low (tran) | 16 to 22 dB | 19.5 | 4.4 | 8.5 |
| gain_high (ac) | at least 34 dB | 39.8 | 23.9 | 28.2 |
| gain_low (ac) | 16 to 22 dB | 20.0 | 4.4 | 8.5 |
| gain_high over 10 mismatch samples | at least 34 dB | 37.3 to 41.6 | | |
| noise_high | at most 2 nV/rtHz | 1.80 | 1.87 | 1.80 |
| drop at 197.5 / 202.5 MHz, high range | at most 3 dB | 0.74 / 1.87 | 16.8 / 18.7 | 8.5 / 6.4 |
| rejection at 170 / 230 MHz, high range | at least 14 dB | 17.3 / 16.8 | 10.4 / 25.0 | 15.8 / 4.4 |
| hd3_low at 100 mVpp, low range | at most -35 dBc | -68.1 | -64.6 | -67.7 |
| power | at most 25 mW | 22.2 | | |
| trim span / largest step | 170 to 230 MHz / 2 MHz | 168.9 to 230.3 / 2.05 | | |
| CMFB phase margin, node 1 / node 2 | at least 45 deg | 54.8 / 52.9 | 62.8 / 58.7 | 59.7 / 58.5 |
| start-up settling | at most 500 ns | 404 | 524 | 275 |
| idle swing after the kick | at most 1 mVpp | 0.006 | 0.40 | 0.0001 |

The typical corner meets every row but trim_step. At slow_cold and fast_hot the trim cannot bring the peak to 200 MHz (the review's DR-1), so the gain, passband and rejection rows fail there. Every open row is listed with its figure in signoff/pending, which CI prints. The model rows are not built yet.

The CI run took 172 s of wall time on 8 cores. Run alone at tt with `signoff sim` (four at a time), the benches took: trim 10 s, ac 24 s (with the 10 mismatch samples), cmfb 4 s, bias_startup 2 s, noise 14 s, startup 29 s, tran 88 s and hd3 115 s.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Tcl 8.6 with tcllib. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make chain` | the main job: the chain at tt, transient and AC through the coil model, printing its figures |
| `make test` | the tests: the tcltest suite of the measurement package, then `signoff run` on every configuration in signoff/ |

`make blocks` runs the block benches in bench/blocks at tt outside sign-off. `.ci/run` installs the Debian packages it uses and runs `make test`.

`make crossings` runs, outside CI, each block's shortest bench and the chain's ac, noise and tran benches at the four crossing corners of sim/crossings.toml, and writes doc/crossings.md. The chain benches go through `signoff sim sim/crossings.toml BENCH --corner NAME`, and the block benches through ngspice with the corner headers of sim/corner.tcl. `make crossings CROSSINGS="-corner slow_hot -bench noise"` narrows the run. A run that fails makes the target fail, and a figure outside its row is listed in the report.

## Layout of the repository

| folder | content |
|---|---|
| design/ | the four blocks and matis_top |
| bench/ | chain benches: coil model and fixture, ac, noise, tran, hd3, trim, cmfb, startup, bias_startup |
| bench/blocks/ | block benches |
| sim/ | corner headers for the block benches, the crossing corners and their runner |
| tcl/matis/ | measurement package: raw reader, deck runner, trim search, response, spectrum, start-up, worst picks |
| tests/ | tcltest suite, its cases in tests/cases and the planted fault in tests/faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and design failures |

The planted fault (tests/faults/msb_half_units.patch) draws the trim DAC's MSB branch with half its units, which trim_high catches.
