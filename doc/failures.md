# Design failures

Each entry gives what was seen, the cause and the fix. Figures are from block benches at tt or from `signoff sim signoff/matis.toml BENCH --corner CORNER`.

## Biquad common mode oscillated (first cut)

The first biquad used cascoded NMOS pairs, one shared PMOS head device per node, and a CMFB with a capacitive fast path onto the head gate. At tt the small-signal figures were met (201.9 MHz, Q 23.0), but after power-up the two nodes swung between two latched common-mode states with a period near 380 ns and never settled (bench/blocks/biquad_tran.spice). The head device sat near triode, so the fast path gave less common-mode conductance than the cross-wired loop needs (more than gm at each node, at every frequency the loop has gain).

Fix: each node now carries NMOS diode and cross-coupled loads. Their common-mode conductance (g_d + g_x, about 1.2 gm) acts at device speed, and their difference g_d - g_x is the node's damping, set by simulation for Q 23. The CMFB is a slow resistive-sense loop on the cascoded PMOS load gates. After the fix the kick rings down with a 39 ns time constant, the common mode settles within 2.3 mV of the replica level, and the CMFB margins are 54.8 and 52.9 degrees at tt (cmfb bench).

## Preamplifier gain split

S1 and S2 reached only about 12.8 dB each instead of 14 and 16 dB. With a 0.43 V load drop the stage gain is set by gm/Id, and the 0.13 um PMOS stops near 16. S3 was given the difference (11.5 dB). A fixed 0.2 V input level pushed the S1 pair to the edge of saturation at fast_hot (6 dB loss), so the input reference now sits one replica VSG below an rsil-based 0.7 V level.

## Low-range gain above 22 dB in the chain

With the first biquad at +4.9 dB of peak gain the chain gave 23.5 dB in low range (ac bench, tt), and S2's degeneration resistor went from 1.5 to 2.6 kOhm. The new biquad gives about +9.9 dB, so the resistor went to 3.9 and then 4.4 kOhm (rsil, so it tracks the loads). Low range is 21.6 dB and high range 44.7 dB at tt (ac bench).

## Trim span and step (trim_step)

The first chain sweep gave 161.6 to 231.9 MHz with a largest step of 2.38 MHz. The steps fall along the code because f0 grows slower than the DAC conductance.

- Attempt 1 (first cut): core T narrowed for a straighter law, Gu and G0 re-centred. 168.9 to 230.3 MHz, largest step 2.05 MHz.
- Attempt 2: core T's reference device became a replica of the biquad's unit, with XT2's drain held by a cascode from a ground-referenced level and every PMOS branch cascoded, so that core T's gm is linear in the code within 0.1 % (bias_op block bench). On the first-cut biquad the trim bench gave 169.8 to 230.3 MHz and 1.995 MHz, so the row was met. Variants tried on the way (plain cascode reference, K = 6, stronger drain drift, core P current into XT1) straightened the law by less than 1 %.
- Attempt 3: the same core re-centred on the new biquad (design current 80 uA, G0 2.1 kOhm, unit 192 kOhm). 169.8 to 230.3 MHz with a largest step of 2.045 MHz (trim bench, tt). The new biquad's f0/gm falls by about 3.5 % over the span (its MOS capacitance and the pairs' moderate inversion), so the steps run from 2.05 down to about 1.85 MHz, and the span the two end rows need cannot be had with every step under 2.0 MHz.

trim_step stays open. A node capacitance dominated by cap_cmim would straighten the law.

## Core T did not start at slow_cold on a 200 ns ramp

With the cascoded mirror the old start-up branch lifted ngt to about 0.3 V during the ramp, the sensing device then turned the start-up off before the loop held itself, and ib_bq reached only 1.3 uA after 1 us at slow_cold. XT11 now pulls the PMOS gates to ground and XT14 the cascode gate while the start-up node is high. The start-up bench's dead-core floor for core T moved from 0.08 to 0.04 V, because the replica core sits at 0.077 V across its resistor at slow_cold and code 0, against a few millivolts when it is dead.

## Start-up settling held back by the buffer re-bias

The start-up bench first never settled: the buffer's gates were re-biased through 200 kOhm from 2.35 pF, and the output common mode was still 0.1 V low at 1 us. The coupling then became 1.2 pF with 100 kOhm, which gave 404 ns at tt and 524 ns at slow_cold, still over 500 ns. There rhigh measures 147 kOhm in series with the shared reference's 19 kOhm output resistance (256 ns).

- Anti-parallel diode-connected PMOS across each re-bias resistor gave 525 ns. The gate error never exceeds 0.3 V, where such a diode carries 12 nA at slow_cold, and one wide enough to matter would leak about a thousand times more at fast_hot and damp node 1.
- A vref replica five times stiffer gave 432 ns.

Fix: a start-up boost in matis_buffer. A PMOS comparator compares the output common mode with a replica follower. While the outputs sit more than about 20 mV low, up to 20 uA are pushed into each gate. At the operating point the injectors carry 0.55 nA at tt and 13 nA at fast_hot and stay off over 25 mismatch samples at each corner. settle_ns became 87.9 ns at tt and 132.4 ns at slow_cold with the first-cut biquad (startup bench).

## Corners outside the trim's reach (DR-1)

At slow_cold the top code could not reach 200 MHz, and at fast_hot the bottom code stayed above it. Peaks below are code 0 / code 31 in MHz from the trim deck at each corner, and row figures from the ac bench. Attempts 1 to 3 were made on the first-cut biquad with the replica core, the last row is the present design.

| design | tt | slow_cold | fast_hot | largest step at tt |
|---|---|---|---|---|
| first cut | 168.9 / 230.3 | 130.5 / 178.4 | 218.3 / 291.2 | 2.051 |
| replica core | 169.8 / 230.3 | 141.3 / 191.1 | 203.3 / 274.3 | 1.995 |
| attempt 1, widest span the tt rows allow | 169.95 / 230.5 | 141.4 / 191.3 | 203.5 / 274.6 | 1.998 |
| attempt 2, K = 6 | 169.95 / 230.3 | 141.6 / 191.5 | 202.9 / 273.4 | 1.998 |
| attempt 3, G0 in 17 series segments | 169.8 / 230.2 | 143.5 / 193.0 | 200.6 / 271.7 | 1.992 |
| new biquad, tail reference at the tails' V_DS | 169.8 / 230.3 | 140.5 / 186.9 | 204.8 / 280.1 | 2.045 |

| design | corner | gain_high | gain_low | drop 197.5 / 202.5 | rej 170 / 230 | Q |
|---|---|---|---|---|---|---|
| replica core | slow_cold | 31.36 | 11.81 | 6.10 / 10.24 | 15.78 / 20.18 | 26.3 |
| replica core | fast_hot | 35.05 | 15.38 | 1.79 / 0.04 | 13.00 / 10.29 | 12.4 |
| attempt 3 | slow_cold | 33.05 | 13.51 | 3.74 / 8.45 | 16.12 / 19.33 | 25.3 |
| attempt 3 | fast_hot | 35.69 | 16.01 | 0.58 / 0.24 | 12.34 / 11.13 | 12.3 |
| new biquad | slow_cold | 32.13 | 9.09 | 9.27 / 12.29 | 13.50 / 20.60 | 24.6 |
| new biquad | fast_hot | 41.11 | 18.21 | 5.25 / 0.90 | 17.86 / 14.16 | 21.2 |

- Attempt 1 gains 0.2 MHz: the step profile, not the centring, limits the span.
- Attempt 2 bent the law slightly more and moved the peaks by well under 1 MHz.
- Attempt 3 drew G0 as 17 segments, so that the end resistance, which the model holds at its nominal value in every res corner, carries a quarter of G0. It gains 1.9 MHz at slow_cold and improves both passive-against-transistor crossings, but it rests on that model property and gives G0 a temperature coefficient of about -110 ppm/K against +170 ppm/K for the units, so it was not kept.
- A variant that pushed XT2 towards triode reached 199.0 MHz at fast_hot only by compressing gm there. The crossings got worse, so it does not count as an attempt.
- The first cut of the new biquad reached only 128.9 / 176.4 MHz at slow_cold and 219.3 / 292.3 MHz at fast_hot, because its tail reference ran at V_DS = V_GS while the tails run near 0.13 V, and the ratio error moved with the corner. The reference now sits at the tails' own V_DS behind a unit device on the common-mode reference, which also raised the current 16 %, so the design current came down to 80 uA.

The arithmetic of DR-1 stands: with code 0 at or below 170 MHz and steps of at most 2 MHz the top code cannot exceed about 232 MHz at tt, which is about 192 MHz at slow_cold. gain_high, function and the 170 MHz rejection at slow_cold, the 197.5 MHz passband rows at both corners and low range at slow_cold stay open.

## Biquad Q not a ratio (first cut)

The first cut set its damping as the difference between cross-coupled negative conductance and the nodes' output conductance. In CI its chain Q was 23.3 at tt, 32.9 at slow_cold and 12.4 at fast_hot, and 16.6 to 29.6 over ten mismatch samples. The redesign below keeps the damping as a ratio of like devices and brings the uncontrolled conductance down, but the rows biquad_q, q_window and q_mismatch stay open after three attempts. Q figures are of the biquad alone (biquad_ac, or the same deck before it was committed) at tt, slow_cold and fast_hot and at 0.75, 1 and 1.35 times I_U.

- Attempt 1, pseudo-differential pairs with NMOS cascodes, common-mode devices of 8 units a side with their gates on an RC-averaged sense point, and a diode for damping. Q was 27.1, 26.7, 24.4 (tt), 27.5, 24.4, 16.5 (slow_cold) and 20.9, 20.3, 18.8 (fast_hot). The node sits at the unit's V_GS, which leaves only V_T (0.24 V at fast_hot) for the pair's and the cascode's saturation voltages, and the common-mode devices doubled the branch current, its output conductance and the load noise (the review's BQ-2 and BQ-5). The cascode also adds 1.3 to 1.5 degrees of excess phase per integrator, so 2 phi is larger than 1/Q (BQ-3). PMOS load fingers of 30 um had 0.13 V more threshold than 10 um fingers, which ate the slow_cold headroom until the fingers were cut to 10 um.
- Attempt 2, tailed pairs (no common-mode devices) with the CMFB trimming only an eighth of each load. The operating point at tt latched with node 1 at 1.18 V and node 2 at 0.14 V: a pair whose gates sit low carries no current, and a CMFB with limited authority cannot pull the other node down.
- Attempt 3, tailed pairs with one tail finger a unit finger and a CMFB on the whole load. biquad_q was met on the schematic (18.8 to 26.0 over all 90 values), but the tails sat in triode, the cross-wired loop kept its common-mode gain, and the start-up run showed the node common mode swinging rail to rail with an 80 ns period at every corner. The CMFB loop had two integrator-like poles (the node and the load gates) and read 343 degrees of margin.
- Present design: four tail fingers a unit finger at about 0.13 V, a one-finger common-mode conductance on each sense point, a degenerated CMFB pair and Q centred by C1/C2. The CMFB margins are 60 to 87 degrees and start-up is clean, but Q runs 17.7 to 26.5 nominal (slow_cold at 1.35 times I_U is the low end) and spreads by 1 to 3 units over the mismatch samples, so biquad_q misses at 22 of 90 values. Enlarging the bias replicas four times did not change that spread.

Cause: the five stacked devices (tail, pair, cascode and two PMOS) do not fit in 1.08 V at 1.35 times I_U with margin, and the two uncontrolled terms (cascode output conductance and excess phase) are each about 60 % of 1/Q. Q tracks their difference, which moves with headroom.

## Biquad peak moves with the signal level

With the tailed pairs the chain's transient at tt gave 43.3 dB and a phase 32 degrees from the AC phase at 75 mVpp output, and the transient bench refused it. At 10 mVpp it agreed with AC within 0.2 dB. The pairs run near 10 uA/um, so a differential swing of 46 mV at their gates already compresses gm by a few percent and lowers f0 by about 1 %, which on the skirt of a Q of 26 costs gain at 200 MHz. HD3 stays low (-54 dBc at 100 mVpp in low range), because the effect is a shift of the peak, not clipping.

Fix: none in the circuit yet. The transient bench drives the EMF for about 40 mVpp again (12 uV high, 180 uV low), as its comment intends, and the HD3 bench takes a third secant step on the drive when the second lands more than 2 % off 100 mVpp. The large-signal shift is listed in the biquad notes.

## Q rose by 40 % on the extracted biquad

The first drawn biquad (DRC clean, LVS matched) gave Q 41.8 at tt on its extracted netlist against 29.5 on the schematic without wire loads (biquad_ac at ib_scale 1). Removing groups of extracted capacitors showed the cause: capacitance across the NMOS cascodes (drain to source) and on their source nodes adds excess phase to both integrators. With all wiring capacitance removed the extracted Q was 30.1. Drawing the source and drain stripes over only half of each finger halved the worst coupling (outp to the cascode source, 129 to 63 fF) and brought tt from 59 to 41.8.

Fix: C1/C2 re-sized on the extracted netlist (node-1 ground units 26 by 12.5 um, node-2 units 26 by 25.5 um), which gives Q 17.6 to 26.7 over the three corners and 0.75 to 1.35 times I_U on the extracted netlist with the tail reference of the present schematic. The wiring capacitance also lowered f0 by about 3 %, which the trim takes up.

## Bench facts met on the way

- The bias cores leave their zero-current state on their own in simulation, because PSP's subthreshold current gives each core a loop gain of K at zero current. The bias start-up bench therefore puts 10 MOhm shunts on the core diode nodes, so that only the start-up branch can start a core on a 1 ms ramp.
- With SPICE_USERINIT_DIR set, ngspice looks up a relative `.include` from that folder first. Block benches are run from the project root, where both resolve to the same files.
- signoff requires a deck to instantiate each listed cell by name. The CMFB loop-gain bench instantiates the biquad's core so that a loop can be opened, so it runs as a command bench (bench/cmfb.tcl) that feeds bench/cmfb.spice the corner and the cells.
- The transient bench first refused slow_cold as a swapped pair, because far from the peak the phase at 200 MHz is far from zero. It now checks the polarity at the AC peak and holds the transient's phase to the AC phase at 200 MHz.
