# Real-number model

model/matis.sv is a real-number SystemVerilog model of the channel with the IP's pins. It keeps what the datasheet rows need around the 200 MHz band: the preamplifier's gain in each range, the biquad as a second-order bandpass whose f0 follows the trim code, and the buffer's gain.

    vd = inp - inn
    H(s) = H0 (w0/Q) s / (s^2 + (w0/Q) s + w0^2),  w0 = 2 pi F0_BY_CODE[code]
    outp - outn = GAIN_BUFFER * H * GAIN_HIGH (or GAIN_LOW) * vd
    outp + outn = 2 OUT_CM

The code is trim4 down to trim0. A trim or range pin that reads X or Z stops the run, as does a parameter that is missing, not a number or not positive.

## Parameters

Every parameter is a module parameter, so one file serves every corner. The model bench (bench/model.tcl) measures them at its corner and writes them to model.params in its run folder.

| parameter | unit | from |
|---|---|---|
| GAIN_HIGH, GAIN_LOW | V/V | preamplifier at 200 MHz in each range, with the biquad and the buffer as its load |
| F0_BY_CODE | Hz | the biquad's f0 at each of the 32 codes, its current from matis_bias at that code |
| Q, H0 | -, V/V | the biquad at the trimmed code |
| GAIN_BUFFER | V/V | buffer at 200 MHz from its pins, 0.5 pF a side |
| OUT_CM | V | buffer output common mode |

The biquad bench drives the biquad from the preamplifier's output common mode through S3's rsil loads and loads it with the buffer; its operating point at the trimmed code gives the buffer bench its input common mode. Its f0 is the geometric mean of the -3 dB points of a 0.5 MHz sweep from 100 to 340 MHz, Q is f0 over their distance and H0 the peak gain. Q and H0 are taken at the trimmed code alone, so the model's response at other codes keeps the trimmed code's Q.

## Time step

The model advances every 20 ps and its biquad is the bilinear transform of H(s). The transform warps the frequency axis by tan(wT/2)/(wT/2), which is 10.5 kHz at 200 MHz. Worked out from the slope of a second-order response, the gain at 200 MHz moves by at most 0.011 dB from it, at Q 24 with 200 MHz on the flank of the response. At f0 the tone bench reads H0 times the stage gains within 0.02 dB (model-gain-at-f0 in tests/model.test). The coupling high-pass poles, worked out by hand from the nominal coupling capacitors and re-bias resistors (the preamplifier's at 15 and 24 kHz, the biquad input's at 1.6 MHz and the buffer input's at 1.2 MHz), change the gain at 200 MHz by under 0.001 dB, so the model has none. The preamplifier's and the buffer's roll-off across the band is not modelled either, so the model's response away from 200 MHz is the biquad's shape alone.

model/matis_tone.sv drives the model with a tone of 1 mV and fits a sine and a cosine at the tone to 200 ns of output after 12 time constants of the biquad's envelope. It prints one line a tone.

## Agreement with the transistors

The model bench finds the trimmed code with the chain's own trim search, takes the chain's AC gain at 200 MHz at that code in both ranges, runs the block benches on the same netlists (the drawn biquad's extracted netlist and the schematics of the other blocks), and then the model in Icarus. err_high_db and err_low_db are the model's gain minus the chain's. These figures come from the model bench in the clean-clone CI run (`.ci/run`) of commit 4eeef49.

| corner | code | preamplifier high / low (dB) | f0 (MHz) | Q | H0 (dB) | buffer (dB) | chain high / low (dB) | error high / low (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 38.85 / 13.21 | 199.3 | 22.35 | 8.51 | -1.832 | 45.44 / 19.80 | -0.003 / -0.003 |
| slow_cold | 31 | 37.72 / 12.24 | 197.5 | 21.55 | 8.25 | -1.812 | 43.02 / 17.54 | -0.008 / -0.008 |
| fast_hot | 1 | 39.95 / 14.28 | 200.8 | 19.22 | 7.15 | -1.837 | 45.16 / 19.49 | +0.003 / +0.003 |

The error is small because every block bench carries the real neighbours of its block as source and load, so the product of the three gains is the chain's gain but for the biquad's second-order fit. What the comparison checks is therefore the model's form and the code: the fit at 200 MHz, the f0 of the code the chain picked, and the range gains. It says nothing about the preamplifier's or the buffer's shape away from 200 MHz.

The planted fault tests/faults/trim_msb_lsb_swapped.patch swaps trim4 and trim0 where matis_top wires the bias block. The chain's trim search then picks code 30 at tt, whose bias code is 15, and every ac row keeps its figure (gain_high 45.15 dB, Q 24.42). The block benches wire the bias block directly, so the model puts code 30 at 228.6 MHz and reads 28.74 dB at 200 MHz: err_high_db is -16.41 dB and model_high fails (`signoff sim` of the model and ac benches at tt on a patched copy of the tree).

## Records from the model

model/sweep.tcl runs the model at every code over 150 to 250 MHz in 2 MHz steps from a model.params file. It took 10 and 13 minutes of CPU time on four processes in two runs, too long for CI, and feeds the datasheet's plot of the response at every code.
