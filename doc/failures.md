# Design failures

Each entry gives what was seen, the cause and the fix. Figures are from block benches at tt or from `signoff sim signoff/matis.toml BENCH --corner CORNER`.

## Biquad common mode oscillated (first cut)

The first biquad used cascoded NMOS pairs, one shared PMOS head device per node, and a CMFB with a capacitive fast path onto the head gate. At tt the small-signal figures were met (201.9 MHz, Q 23.0), but after power-up the two nodes swung between two latched common-mode states with a period near 380 ns and never settled (bench/blocks/biquad_tran.spice). The head device sat near triode, so the fast path gave less common-mode conductance than the cross-wired loop needs (more than gm at each node, at every frequency the loop has gain).

Fix: each node now carries NMOS diode and cross-coupled loads. Their common-mode conductance (g_d + g_x, about 1.2 gm) acts at device speed, and their difference g_d - g_x is the node's damping, set by simulation for Q 23. The CMFB is a slow resistive-sense loop on the cascoded PMOS load gates. After the fix the kick rings down with a 39 ns time constant, the common mode settles within 2.3 mV of the replica level, and the CMFB margins are 54.8 and 52.9 degrees at tt (cmfb bench).

## Preamplifier gain split

S1 and S2 reached only about 12.8 dB each instead of 14 and 16 dB. With a 0.43 V load drop the stage gain is set by gm/Id, and the 0.13 um PMOS stops near 16. S3 was given the difference (11.5 dB). A fixed 0.2 V input level pushed the S1 pair to the edge of saturation at fast_hot (6 dB loss), so the input reference now sits one replica VSG below an rsil-based 0.7 V level.

## Low-range gain above 22 dB in the chain

With the first biquad at +4.9 dB of peak gain the chain gave 23.5 dB in low range (ac bench, tt), and S2's degeneration resistor went from 1.5 to 2.6 kOhm. The new biquad gives about +9.9 dB, so the resistor went to 3.9 and then 4.4 kOhm (rsil, so it tracks the loads). Low range is 21.6 dB and high range 44.7 dB at tt (ac bench).

## Trim span and step (trim_step, attempt 1)

The first chain sweep gave 161.6 to 231.9 MHz with a largest step of 2.38 MHz. Gu was reduced and G0 re-centred, which gave 169.3 to 228.5 MHz. The steps then fell from 2.06 to 1.86 MHz along the code, because f0 grows as about G^0.88 (the biquad's devices are in moderate inversion and core T's output device was at IC 3 to 6).

- Core T's devices were narrowed to 0.6 of their width (higher IC), which straightened the law to steps of 1.98 falling to 1.81 MHz.
- Narrowing to 0.5 and to 0.33 of the width was tried as well. Both compressed the top codes (steps from 2.26 down to 1.82 MHz, and from 2.34 down to 0.90 MHz), so the 0.6 sizing was kept.
- With Gu and G0 re-centred the span is 168.9 to 230.3 MHz and the largest step 2.05 MHz (trim bench, tt). The span and the step cannot both be met while the steps vary by 8 % along the code, so trim_step stays open as attempt 1.

## Start-up settling held back by the buffer re-bias

The start-up bench first never settled: the buffer's gates were re-biased through 200 kOhm from 2.35 pF, and the output common mode was still 0.1 V low at 1 us. The coupling then became 1.2 pF with 100 kOhm, which gave 404 ns at tt and 524 ns at slow_cold, still over 500 ns. There rhigh measures 147 kOhm in series with the shared reference's 19 kOhm output resistance (256 ns).

- Anti-parallel diode-connected PMOS across each re-bias resistor gave 525 ns. The gate error never exceeds 0.3 V, where such a diode carries 12 nA at slow_cold, and one wide enough to matter would leak about a thousand times more at fast_hot and damp node 1.
- A vref replica five times stiffer gave 432 ns.

Fix: a start-up boost in matis_buffer. A PMOS comparator compares the output common mode with a replica follower. While the outputs sit more than about 20 mV low, up to 20 uA are pushed into each gate. At the operating point the injectors carry 0.55 nA at tt and 13 nA at fast_hot and stay off over 25 mismatch samples at each corner. settle_ns became 87.9 ns at tt and 132.4 ns at slow_cold with the first-cut biquad (startup bench).

## Corners outside the trim's reach

At slow_cold the top code peaks near 185 MHz and at fast_hot the bottom code peaks near 215 MHz, so every row that needs the peak at 200 MHz fails at those corners (gain_high 23.9 and 28.2 dB). This is the reach problem of DR-1, made wider by core T's current spread (I_BQ at code 16 is 71 uA at slow_cold and 148 uA at fast_hot against 100 uA at tt). The three recorded attempts of DR-1 belong to stage 2.

## Biquad Q not a ratio (first cut)

The first cut set its damping as the difference between cross-coupled negative conductance and the nodes' output conductance. In CI its chain Q was 23.3 at tt, 32.9 at slow_cold and 12.4 at fast_hot, and 16.6 to 29.6 over ten mismatch samples. The redesign below keeps the damping as a ratio of like devices and brings the uncontrolled conductance down, but the rows biquad_q, q_window and q_mismatch stay open after three attempts. Q figures are of the biquad alone (biquad_ac, or the same deck before it was committed) at tt, slow_cold and fast_hot and at 0.75, 1 and 1.35 times I_U.

- Attempt 1, pseudo-differential pairs with NMOS cascodes, common-mode devices of 8 units a side with their gates on an RC-averaged sense point, and a diode for damping. Q was 27.1, 26.7, 24.4 (tt), 27.5, 24.4, 16.5 (slow_cold) and 20.9, 20.3, 18.8 (fast_hot). The node sits at the unit's V_GS, which leaves only V_T (0.24 V at fast_hot) for the pair's and the cascode's saturation voltages, and the common-mode devices doubled the branch current, its output conductance and the load noise (the review's BQ-2 and BQ-5). The cascode also adds 1.3 to 1.5 degrees of excess phase per integrator, so 2 phi is larger than 1/Q (BQ-3). PMOS load fingers of 30 um had 0.13 V more threshold than 10 um fingers, which ate the slow_cold headroom until the fingers were cut to 10 um.
- Attempt 2, tailed pairs (no common-mode devices) with the CMFB trimming only an eighth of each load. The operating point at tt latched with node 1 at 1.18 V and node 2 at 0.14 V: a pair whose gates sit low carries no current, and a CMFB with limited authority cannot pull the other node down.
- Attempt 3, tailed pairs with one tail finger a unit finger and a CMFB on the whole load. biquad_q was met on the schematic (18.8 to 26.0 over all 90 values), but the tails sat in triode, the cross-wired loop kept its common-mode gain, and the start-up run showed the node common mode swinging rail to rail with an 80 ns period at every corner. The CMFB loop had two integrator-like poles (the node and the load gates) and read 343 degrees of margin.
- Present design: four tail fingers a unit finger at about 0.13 V, a one-finger common-mode conductance on each sense point, a degenerated CMFB pair and Q centred by C1/C2. The CMFB margins are 60 to 87 degrees and start-up is clean, but Q runs 17.7 to 26.5 nominal (slow_cold at 1.35 times I_U is the low end) and spreads by 1 to 3 units over the mismatch samples, so biquad_q misses at 22 of 90 values. Enlarging the bias replicas four times did not change that spread.

Cause: the five stacked devices (tail, pair, cascode and two PMOS) do not fit in 1.08 V at 1.35 times I_U with margin, and the two uncontrolled terms (cascode output conductance and excess phase) are each about 60 % of 1/Q. Q tracks their difference, which moves with headroom.

## Bench facts met on the way

- The bias cores leave their zero-current state on their own in simulation, because PSP's subthreshold current gives each core a loop gain of K at zero current. The bias start-up bench therefore puts 10 MOhm shunts on the core diode nodes, so that only the start-up branch can start a core on a 1 ms ramp.
- With SPICE_USERINIT_DIR set, ngspice looks up a relative `.include` from that folder first. Block benches are run from the project root, where both resolve to the same files.
- signoff requires a deck to instantiate each listed cell by name. The CMFB loop-gain bench instantiates the biquad's core so that a loop can be opened, so it runs as a command bench (bench/cmfb.tcl) that feeds bench/cmfb.spice the corner and the cells.
- The transient bench first refused slow_cold as a swapped pair, because far from the peak the phase at 200 MHz is far from zero. It now checks the polarity at the AC peak and holds the transient's phase to the AC phase at 200 MHz.
