# Design failures

Each entry gives what was seen, the cause and the fix. Figures are from block benches at tt or from `signoff sim signoff/matis.toml BENCH --corner CORNER`.

## Biquad common mode oscillated (first cut)

The first biquad used cascoded NMOS pairs, one shared PMOS head device per node, and a CMFB with a capacitive fast path onto the head gate. At tt the small-signal figures were met (201.9 MHz, Q 23.0), but after power-up the two nodes swung between two latched common-mode states with a period near 380 ns and never settled (bench/blocks/biquad_tran.spice). The head device sat near triode, so the fast path gave less common-mode conductance than the cross-wired loop needs (more than gm at each node, at every frequency the loop has gain).

Fix: each node now carries NMOS diode and cross-coupled loads. Their common-mode conductance (g_d + g_x, about 1.2 gm) acts at device speed, and their difference g_d - g_x is the node's damping, set by simulation for Q 23. The CMFB is a slow resistive-sense loop on the cascoded PMOS load gates. After the fix the kick rings down with a 39 ns time constant, the common mode settles within 2.3 mV of the replica level, and the CMFB margins are 54.8 and 52.9 degrees at tt (cmfb bench).

## Preamplifier gain split

S1 and S2 reached only about 12.8 dB each instead of 14 and 16 dB. With a 0.43 V load drop the stage gain is set by gm/Id, and the 0.13 um PMOS stops near 16. S3 was given the difference (11.5 dB). A fixed 0.2 V input level pushed the S1 pair to the edge of saturation at fast_hot (6 dB loss), so the input reference now sits one replica VSG below an rsil-based 0.7 V level.

## Low-range gain above 22 dB in the chain

With the first biquad at +4.9 dB of peak gain the chain gave 23.5 dB in low range (ac bench, tt), and S2's degeneration resistor went from 1.5 to 2.6 kOhm. The new biquad gives about +9.9 dB, so the resistor went to 3.9 and then 4.4 kOhm (rsil, so it tracks the loads). Low range is 21.6 dB and high range 44.7 dB at tt (ac bench). With the drawn biquad's extracted netlist (H0 +10.3 dB) the chain gave 22.0 dB at tt, and the crossing corners 22.27 dB (fast_hot_low_supply) and 22.2 dB (slow_cold_rc_low), over the row's 22. The resistor went to 4.8 kOhm (l = 360 um), which gives 21.49 dB at tt (`signoff sim signoff/matis.toml ac --corner tt --samples 0`).

## Trim span and step (trim_step)

The first chain sweep gave 161.6 to 231.9 MHz with a largest step of 2.38 MHz. The steps fall along the code because f0 grows slower than the DAC conductance.

- Attempt 1 (first cut): core T narrowed for a straighter law, Gu and G0 re-centred. 168.9 to 230.3 MHz, largest step 2.05 MHz.
- Attempt 2: core T's reference device became a replica of the biquad's unit, with XT2's drain held by a cascode from a ground-referenced level and every PMOS branch cascoded, so that core T's gm is linear in the code within 0.1 % (bias_op block bench). On the first-cut biquad the trim bench gave 169.8 to 230.3 MHz and 1.995 MHz, so the row was met. Variants tried on the way (plain cascode reference, K = 6, stronger drain drift, core P current into XT1) straightened the law by less than 1 %.
- Attempt 3: the same core re-centred on the new biquad (design current 80 uA, G0 2.1 kOhm, unit 192 kOhm). 169.8 to 230.3 MHz with a largest step of 2.045 MHz (trim bench, tt). The new biquad's f0/gm falls by about 3.5 % over the span (its MOS capacitance and the pairs' moderate inversion), so the steps run from 2.05 down to about 1.85 MHz, and the span the two end rows need cannot be had with every step under 2.0 MHz.

On the drawn biquad's extracted netlist, with the DAC's unit re-cut (XR l = 358 um) to re-centre the span, the trim bench gives 169.6 to 230.3 MHz with a largest step of 2.085 MHz at tt. With 801 points in place of the bench's 201 it gives 2.082 MHz, and the steps fall from 2.08 MHz (codes 0 to 1) to 1.75 MHz (codes 30 to 31), a stronger bend than the schematic's 2.05 to 1.85 MHz.

trim_step stayed open at 2.085 MHz on that drawing. On the redrawn biquad (supply-flat bias, low-resistance node straps), with G0 at 14.97 um and the unit at 358 um, the trim bench gives 169.9 to 230.3 MHz with a largest step of 1.989 MHz at tt, so the row is met; the law was not straightened on purpose, and why it bends less now was not traced.

## Core T did not start at slow_cold on a 200 ns ramp

With the cascoded mirror the old start-up branch lifted ngt to about 0.3 V during the ramp, the sensing device then turned the start-up off before the loop held itself, and ib_bq reached only 1.3 uA after 1 us at slow_cold. XT11 now pulls the PMOS gates to ground and XT14 the cascode gate while the start-up node is high. The start-up bench's dead-core floor for core T moved from 0.08 to 0.04 V, because the replica core sits at 0.077 V across its resistor at slow_cold and code 0, against a few millivolts when it is dead.

## Start-up settling held back by the buffer re-bias

The start-up bench first never settled: the buffer's gates were re-biased through 200 kOhm from 2.35 pF, and the output common mode was still 0.1 V low at 1 us. The coupling then became 1.2 pF with 100 kOhm, which gave 404 ns at tt and 524 ns at slow_cold, still over 500 ns. There rhigh measures 147 kOhm in series with the shared reference's 19 kOhm output resistance (256 ns).

- Anti-parallel diode-connected PMOS across each re-bias resistor gave 525 ns. The gate error never exceeds 0.3 V, where such a diode carries 12 nA at slow_cold, and one wide enough to matter would leak about a thousand times more at fast_hot and damp node 1.
- A vref replica five times stiffer gave 432 ns.

Fix: a start-up boost in matis_buffer. A PMOS comparator compares the output common mode with a replica follower. While the outputs sit more than about 20 mV low, up to 20 uA are pushed into each gate. At the operating point the injectors carry 0.55 nA at tt and 13 nA at fast_hot and stay off over 25 mismatch samples at each corner. settle_ns became 87.9 ns at tt and 132.4 ns at slow_cold with the first-cut biquad (startup bench). With the present biquad extracted in the chain it is 138.9 ns at tt, 190.4 ns at slow_cold and 123.5 ns at fast_hot (startup bench, one corner each, commit b1b5f9e).

## Corners outside the trim's reach (DR-1)

At slow_cold the top code could not reach 200 MHz, and at fast_hot the bottom code stayed above it. Peaks below are code 0 / code 31 in MHz from the trim deck at each corner, and row figures from the ac bench. Attempts 1 to 3 were made on the first-cut biquad with the replica core; the last rows are the present design, first on its schematic and then with the drawn biquad's extracted netlist in the chain (`signoff sim signoff/matis.toml trim` and `ac`, one corner each, at commit b1b5f9e).

| design | tt | slow_cold | fast_hot | largest step at tt |
|---|---|---|---|---|
| first cut | 168.9 / 230.3 | 130.5 / 178.4 | 218.3 / 291.2 | 2.051 |
| replica core | 169.8 / 230.3 | 141.3 / 191.1 | 203.3 / 274.3 | 1.995 |
| attempt 1, widest span the tt rows allow | 169.95 / 230.5 | 141.4 / 191.3 | 203.5 / 274.6 | 1.998 |
| attempt 2, K = 6 | 169.95 / 230.3 | 141.6 / 191.5 | 202.9 / 273.4 | 1.998 |
| attempt 3, G0 in 17 series segments | 169.8 / 230.2 | 143.5 / 193.0 | 200.6 / 271.7 | 1.992 |
| new biquad, tail reference at the tails' V_DS | 169.8 / 230.3 | 140.5 / 186.9 | 204.8 / 280.1 | 2.045 |
| drawn biquad, extracted, trim re-centred | 169.6 / 230.3 | 140.7 / 186.6 | 203.9 / 279.5 | 2.085 |
| supply-flat biquad, redrawn, extracted, trim re-centred | 169.9 / 230.3 | 144.3 / 195.2 | 199.4 / 264.1 | 1.989 |

| design | corner | gain_high | gain_low | drop 197.5 / 202.5 | rej 170 / 230 | Q |
|---|---|---|---|---|---|---|
| replica core | slow_cold | 31.36 | 11.81 | 6.10 / 10.24 | 15.78 / 20.18 | 26.3 |
| replica core | fast_hot | 35.05 | 15.38 | 1.79 / 0.04 | 13.00 / 10.29 | 12.4 |
| attempt 3 | slow_cold | 33.05 | 13.51 | 3.74 / 8.45 | 16.12 / 19.33 | 25.3 |
| attempt 3 | fast_hot | 35.69 | 16.01 | 0.58 / 0.24 | 12.34 / 11.13 | 12.3 |
| new biquad | slow_cold | 32.13 | 9.09 | 9.27 / 12.29 | 13.50 / 20.60 | 24.6 |
| new biquad | fast_hot | 41.11 | 18.21 | 5.25 / 0.90 | 17.86 / 14.16 | 21.2 |
| drawn biquad, extracted | slow_cold | 32.95 | 9.90 | 8.55 / 11.43 | 12.30 / 19.59 | 21.7 |
| drawn biquad, extracted | fast_hot | 42.60 | 19.70 | 4.12 / 0.30 | 17.13 / 13.99 | 19.9 |

- Attempt 1 gains 0.2 MHz: the step profile, not the centring, limits the span.
- Attempt 2 bent the law slightly more and moved the peaks by well under 1 MHz.
- Attempt 3 drew G0 as 17 segments, so that the end resistance, which the model holds at its nominal value in every res corner, carries a quarter of G0. It gains 1.9 MHz at slow_cold and improves both passive-against-transistor crossings, but it rests on that model property and gives G0 a temperature coefficient of about -110 ppm/K against +170 ppm/K for the units, so it was not kept.
- A variant that pushed XT2 towards triode reached 199.0 MHz at fast_hot only by compressing gm there. The crossings got worse, so it does not count as an attempt.
- The first cut of the new biquad reached only 128.9 / 176.4 MHz at slow_cold and 219.3 / 292.3 MHz at fast_hot, because its tail reference ran at V_DS = V_GS while the tails run near 0.13 V, and the ratio error moved with the corner. The reference now sits at the tails' own V_DS behind a unit device on the common-mode reference, which also raised the current 16 %, so the design current came down to 80 uA.

The arithmetic of DR-1 stands: with code 0 at or below 170 MHz and steps of at most 2 MHz the top code cannot exceed about 232 MHz at tt, which is about 192 MHz at slow_cold. gain_high, function and the 170 MHz rejection at slow_cold, the passband rows at slow_cold and the 197.5 MHz ones at fast_hot, and low range at slow_cold stay open. On the extracted biquad the 230 MHz rejection in high range at fast_hot also misses, by 0.01 dB (13.99 dB): code 0 peaks at 203.9 MHz there and Q is 19.9, the low end of the Q budget.

## Biquad Q not a ratio (first cut)

The first cut set its damping as the difference between cross-coupled negative conductance and the nodes' output conductance. In CI its chain Q was 23.3 at tt, 32.9 at slow_cold and 12.4 at fast_hot, and 16.6 to 29.6 over ten mismatch samples. The redesign below keeps the damping as a ratio of like devices and brings the uncontrolled conductance down, but the rows biquad_q, q_window and q_mismatch stayed open after the three attempts on the schematic; on the drawn biquad they are met, and the Q window at slow_cold with 1.35 times I_U stays open (last paragraph of this entry). Q figures are of the biquad alone (biquad_ac, or the same deck before it was committed) at tt, slow_cold and fast_hot and at 0.75, 1 and 1.35 times I_U.

- Attempt 1, pseudo-differential pairs with NMOS cascodes, common-mode devices of 8 units a side with their gates on an RC-averaged sense point, and a diode for damping. Q was 27.1, 26.7, 24.4 (tt), 27.5, 24.4, 16.5 (slow_cold) and 20.9, 20.3, 18.8 (fast_hot). The node sits at the unit's V_GS, which leaves only V_T (0.24 V at fast_hot) for the pair's and the cascode's saturation voltages, and the common-mode devices doubled the branch current, its output conductance and the load noise (the review's BQ-2 and BQ-5). The cascode also adds 1.3 to 1.5 degrees of excess phase per integrator, so 2 phi is larger than 1/Q (BQ-3). PMOS load fingers of 30 um had 0.13 V more threshold than 10 um fingers, which ate the slow_cold headroom until the fingers were cut to 10 um.
- Attempt 2, tailed pairs (no common-mode devices) with the CMFB trimming only an eighth of each load. The operating point at tt latched with node 1 at 1.18 V and node 2 at 0.14 V: a pair whose gates sit low carries no current, and a CMFB with limited authority cannot pull the other node down.
- Attempt 3, tailed pairs with one tail finger a unit finger and a CMFB on the whole load. biquad_q was met on the schematic (18.8 to 26.0 over all 90 values), but the tails sat in triode, the cross-wired loop kept its common-mode gain, and the start-up run showed the node common mode swinging rail to rail with an 80 ns period at every corner. The CMFB loop had two integrator-like poles (the node and the load gates) and read 343 degrees of margin.
- Present design: four tail fingers a unit finger at about 0.13 V, a one-finger common-mode conductance on each sense point, a degenerated CMFB pair and Q centred by C1/C2. The CMFB margins are 60 to 87 degrees and start-up is clean, but Q runs 17.7 to 26.5 nominal (slow_cold at 1.35 times I_U is the low end) and spreads by 1 to 3 units over the mismatch samples, so biquad_q misses at 22 of 90 values. Enlarging the bias replicas four times did not change that spread. On the drawn biquad's extracted netlist, with C1/C2 set there, Q holds at tt (23.2 to 24.4 nominal, 21.1 to 25.8 over the samples, which is where signoff judges biquad_q, so that row is met) and misses at slow_cold with 1.35 times I_U (16.6, the project row q_corners, open) and under mismatch at fast_hot (14.1 to 20.2 against 18.9 to 20.0 nominal; no row runs samples there). The chain's q_window (24.4 at tt, 21.7 at slow_cold, 19.9 at fast_hot) and q_mismatch (20.2 to 26.4 at tt) are met there.

Cause: the five stacked devices (tail, pair, cascode and two PMOS) do not fit in 1.08 V at 1.35 times I_U with margin, and the two uncontrolled terms (cascode output conductance and excess phase) are each about 60 % of 1/Q. Q tracks their difference, which moves with headroom.

## Biquad peak moves with the signal level

With the tailed pairs the chain's transient at tt gave 43.3 dB and a phase 32 degrees from the AC phase at 75 mVpp output, and the transient bench refused it. At 10 mVpp it agreed with AC within 0.2 dB. The pairs run near 10 uA/um, so a differential swing of 46 mV at their gates already compresses gm by a few percent and lowers f0 by about 1 %, which on the skirt of a Q of 26 costs gain at 200 MHz. HD3 stays low (-54 dBc at 100 mVpp in low range), because the effect is a shift of the peak, not clipping.

Fix: none in the circuit yet. The transient bench drives the EMF for about 40 mVpp again (12 uV high, 180 uV low), as its comment intends, and the HD3 bench takes a third secant step on the drive when the second lands more than 2 % off 100 mVpp. The large-signal shift is listed in the biquad notes.

## Q rose by 40 % on the extracted biquad

The first drawn biquad (DRC clean, LVS matched) gave Q 41.8 at tt on its extracted netlist against 29.5 on the schematic without wire loads (biquad_ac at ib_scale 1). Removing groups of extracted capacitors showed the cause: capacitance across the NMOS cascodes (drain to source) and on their source nodes adds excess phase to both integrators. With all wiring capacitance removed the extracted Q was 30.1. Drawing the source and drain stripes over only half of each finger halved the worst coupling (outp to the cascode source, 129 to 63 fF) and brought tt from 59 to 41.8.

Fix: C1/C2 re-sized on the extracted netlist. The first re-size (node-1 ground units 26 by 12.5 um, node-2 units 26 by 25.5 um) gave Q 17.6 to 26.7 over the three corners and 0.75 to 1.35 times I_U, and 21.9 to 28.6 over the mismatch samples at tt, 4 of 30 over 27. The present one (node 1: three units of 26 by 11 um a side, node 2: two of 26 by 28 um) lowers Q by about 6 %: 23.2 to 24.4 at tt, 16.6 to 24.0 at slow_cold and 18.9 to 20.0 at fast_hot over 0.75 to 1.35 times I_U, and 21.1 to 25.8 over the ten samples at tt (`signoff sim signoff/matis_biquad.toml biquad_ac`, one corner each, commit b1b5f9e). The wiring capacitance also lowered f0 by about 3 %, which the trim takes up.

## Biquad f0 moved with the supply (RV-1, RV-2)

The drawn biquad alone at a fixed current moved its f0 by 4.8 % (tt), 6.0 % (slow_cold) and 4.8 % (fast_hot) from 1.08 to 1.32 V at the design current, and by 14.7 % at slow_cold with 1.35 times I_U, where Q fell to 16.6 at 1.08 V (`signoff sim signoff/matis_biquad.toml biquad_ac --corner tt,slow_cold,fast_hot --samples 0 --at vdd=1.08,1.2,1.32`, extracted netlist, commit db08ec1). An operating point at slow_cold, 1.08 V and 1.35 times I_U (schematic) showed the causes:

- The PMOS copies feeding the common-mode reference and the cascode replica ran at other V_DS than the diode they copy. Their current moved with the supply (124 to 143 uA into vrefcm), and the one feeding vcn sat in triode at 1.08 V, so vcn ran from 0.96 to 1.13 V.
- The bias copies XTM1 and XTM2 ran 20 to 35 % above I_U, because their V_DS (0.38 to 0.6 V) was far from the tail reference's (0.17 V).
- At 1.08 V the pairs had 0.145 V of V_DS against a vds_sat of 0.169 V, the main PMOS loads 0.137 V against 0.149 V, while the NMOS cascodes kept 0.40 V.

Sensitivity runs on the schematic with the bias nodes held by ideal sources (scratch decks, not committed) put f0 at +0.75 % for 10 mV more on vcn and -0.43 % for 5 mV more on vrefcm at tt: the pair's V_DS, not the node's common mode, moves f0 (both nodes 10 mV up together moved f0 by -0.02 %).

The redesign re-shares the stack (tails at 0.3 um, NMOS cascodes at 0.2 um with four fingers a pair finger, PMOS loads at 0.3 um with 1.5 times the fingers, the CMFB's diode a replica of the loads) so that every stacked device keeps about 50 mV over vds_sat at slow_cold, 1.08 V and 1.35 times I_U (bench/blocks/biquad_headroom.spice: 48.7 mV at least, on the node-1 load cascode). The attempts at the supply row (project row f0_supply; schematic figures from a scratch copy of bench/biquad_supply.spice run outside signoff at the nine corner and current points):

- Attempt 1: the re-shared stack, bias copies at exactly I_U (XTM1 cascoded by a unit on vrefcm, like XTD), a long PMOS mirror at a low density. 1.6 to 2.8 %. The pairs sat only 11 mV over vds_sat at tt and I_U, because their V_DS is I_U Ry, which scales with the current while vds_sat hardly does, and there f0 follows the pair's V_DS steeply.
- Attempt 2: the PMOS cascode gate referred to a replica of vcn (a load-type diode below a second cascode replica) instead of the supply, so that the cascodes' V_DS does not follow the supply. 1.5 to 2.3 % at tt, because the load cascodes were left 13 to 35 mV over saturation and the second replica's feed drifts as vcn's does.
- Attempt 3: attempt 1 with Ry raised from 3.9 to 4.7 kOhm, which puts the pairs about 45 mV over vds_sat at tt and I_U and 0.11 V at slow_cold and 1.35 times I_U. 1.2 to 1.8 %, and 2.6 % at slow_cold with 1.35 times I_U, where XPM3 has only 0.15 V and leaves saturation at 1.08 V. Kept.

On the final drawing (flat extracted netlist, project row f0_supply) the shift is 1.14 to 1.36 % at 0.75 and 1 times I_U at the three corners, 1.75 % (tt), 2.89 % (slow_cold) and 1.32 % (fast_hot) at 1.35 times I_U.

Also tried and dropped: a PMOS source follower as vcn's driver (its V_SG is 0.5 V at slow_cold, so vcn came out 0.97 to 1.01 V), one feed for the whole bias string (3.7 %), a cascoded input for the PMOS mirror (the cascode sat in triode above 1.08 V), and mirror lengths of 2 and 4 um (the copy still moves 3 % between 0.15 and 0.39 V of V_SD, because it sits at the edge of saturation at the low end).

The remainder, measured at tt and I_U with ideal sources in place of the bias currents: 1.0 % with the real PMOS cascode gate, 0.41 % with that gate held to ground, 0.04 % with the cascodes' n-well also on their source. So about 0.6 % comes from the PMOS cascode gate that follows the supply, 0.3 % from the cascodes' drain junction to the supply-tied well, and the rest from the bias copies' length modulation. The row stays open (signoff/pending) with these figures.

Attempt 4 (SF-2, SF-3): the PMOS cascode gate from a diode of load fingers hung from vrefcm (XPR) through a follower and a second diode (XPW, XPX), the cascodes in an n-well of their own on the follower's output cascode_well, and XPRC removed. On the redrawn biquad's flat extracted netlist the row gives 0.48 to 0.64 % at every corner and current but one, 1.04 % at slow_cold and 1.35 times I_U (0.999 % on the schematic), where vcn's feed XPM3 still leaves saturation at 1.08 V (92 mV across it against a vdss of 125 mV). Lowering vcn there needs a smaller Ry or cascodes at a lower density: the first takes the pairs further under vdss at fast_hot and 0.75 times I_U, where they already sit below it (bench/blocks/biquad_headroom_fast.spice), and the second adds excess phase (see "Biquad Q over temperature at every process"). The row stays open with that one point.

## Biquad Q moved with temperature (RV-9)

At tt and the design current the drawn biquad gave Q 27.6 at 0 C and 20.0 at 70 C. Node admittances and transconductor phases, measured at each temperature's own f0 with the nodes held by ideal sources (a scratch deck, not committed), split the change: at a fixed current f0 falls by about 16 % from 0 to 70 C, the integrators' excess phase falls with it, and the cascoded branches' output conductance rises by about 40 %. Both raise 1/Q at 70 C, by about 0.012 in all, and the excess phase (0.025 rad an integrator on the old schematic, 0.038 with the 0.2 um cascodes of the new stack, 0.04 to 0.05 on the extracted netlist) is of the same order as the whole damping.

- Attempt 1: an rppd of 34 Ohm in series with each floating integrating capacitor, whose damping w0 R C follows f0 like the excess phase. On the schematic Q ran 25.5 and 21.4 at 0 and 70 C (was 48 and 36 without it), but on the extracted netlist Q fell with the current, 37.8 to 29.2 from 0.75 to 1.35 times I_U at 34 Ohm, and centring Q would have moved biquad_q's samples out of the window. Dropped.
- Attempt 2: 0.3 um cascodes to cut the output conductance. The excess phase rose to 0.048 rad and Q to 300. Dropped.
- Attempt 3, kept: twice the ratio damping (two fingers against fourteen, gm_in three fingers for the same H0) and C2/C1 lowered to 0.51 to bring Q back. The temperature spread of 1/Q is unchanged, but it is now a smaller share of 1/Q: Q is 26.1 at 0 C and 20.1 at 70 C on the extracted netlist (project row q_temperature, met), 23.7 at 27 C. The price is a larger fall of Q with current at slow_cold and fast_hot (project row q_corners, 16.1 at fast_hot and 1.35 times I_U).

## Biquad Q over temperature at every process (SF-5, SF-7)

With q_temperature run at every corner (each corner's process, passives and supply, at 0 and 70 C), the supply-flat drawing gave Q 31.8 at ff and 0 C and 18.4 at ss and 70 C (biquad alone at I_U). Q rests on a difference: the integrators' excess phase cancels about half of the damping, and it grows with f0, which at a fixed current is highest at ff and 0 C. The NMOS cascodes' C_gs on the pairs' drains, over their gm, is most of that excess phase, so the attempts cut the cascodes' finger count and re-set C2/C1 (and C1 with it, for f0) for Q near 23 each time. Figures at I_U on the schematic with the new cascode bias, Q at 0 and 70 C over tt, ss and ff (scratch decks outside signoff):

- Attempt 1: four cascode fingers a pair finger, as drawn before. Q 19.2 to 29.1.
- Attempt 2: three fingers. Q 19.6 to 28.6. Kept and drawn.
- Attempt 3: two fingers. Q 18.6 to 26.0, inside the window, but vcn rises with the cascodes' V_GS and takes XPM3 further out of saturation, so f0 moved 1.5 % over the supply at slow_cold and 1.35 times I_U. Dropped for the supply row.

On the redrawn biquad's flat extracted netlist (`signoff sim signoff/matis_biquad.toml biquad_ac --corner tt,slow_cold,fast_hot --samples 0`) Q is 26.1 / 20.6 at tt, 23.7 / 20.0 at slow_cold and 29.2 / 20.6 at fast_hot (0 / 70 C), so q_temperature missed at fast_hot and 0 C only and q_corners held at every corner (19.0 to 24.3). Over ten mismatch samples at tt, however, biquad_q then reached 27.5 and 27.7 (Q 24.1 nominal at I_U), a locked row that had been met. Node 2's ground units went from 16.5 to 18 um, which lowers Q by about 1.5: biquad_q 20.3 to 25.6 over its 30 values, q_temperature 24.2 / 19.4 at tt, 22.1 / 18.9 at slow_cold and 26.9 / 19.5 at fast_hot (met everywhere), and q_corners misses at fast_hot with 0.75 and 1.35 times I_U (18.0 and 18.1), so q_corners stays open instead. The excess phase left would have to come down further without raising vcn; no way to do that within this stack at 1.08 V was found.

## Core T followed the supply and added its own temperature drift (SF-1, SF-5)

Core T's reference device XT1 was a diode on vss while the biquad's pairs sit with their sources I_U Rs above ground and their drains I_U Ry above it, and XT2's drain was held by a weak-inversion reference that added about -300 ppm/K to f0 at a fixed code. ib_bq moved by 2.0 to 2.7 % from 1.08 to 1.32 V at a fixed code (bench/blocks/bias_op.spice at tt, slow_cold and fast_hot headers), and the chain's f0 at codes 0, 16 and 31 moved by 3.0 to 3.2 % over the supply and 3.6 to 5.2 % from 0 to 70 C (drift bench at the three corners, before the change).

Fix: XT1 and XT2 run at the pairs' V_DS and source potential. XT1 sits on two copies of Rs and under a cascode whose replica (XTR1 over Ry - Rs, referred to XT1's source) holds its drain at the pairs' level; XT2 sits on a copy of Rs and under a cascode referred to its own source, so DIBL no longer moves K; the DAC carries I_U, and its switches are four times wider, so their resistance no longer moves G with the supply. ib_bq now moves 0 to 0.52 % over the supply at codes 0 and 16, and the chain's f0 0.81 to 0.93 % (drift bench, `signoff sim signoff/matis.toml drift`, one corner each). Tried on the way and dropped:

- An NMOS diode on XT2 and a PMOS diode on XT1's branch to give the cascodes room: the loop gain is 1/K at zero current, so the design point was the unstable one and the core rested at 2 uA.
- XT1's replica resistor to ground with a single Rs under XT1: a second state at 1.08 and 1.32 V (XT1 in triode, about 300 uA), because XT1's source rises with the current while its drain reference saturates. Referring the replica to XT1's source removed it.
- Start-up sensing ngt: ngt coupled up during the ramp and the start-up never fired. It now senses the replica gate vct, which is low in every dead state, through a 4 um device that holds it on until vct is well up (start-up 214 ns at tt, was 404 ns with a 1 um device).
- XT2's cascode and its replica at 0.2 or 0.5 um: XT2's V_DS rose 19 to 24 mV over the supply and ib_bq moved 2 %. At 2 and 4 um XT2C lost its headroom at slow_cold.
- Replica feeds at 1 um (their current moved 2 % over the supply) and at 4 um (1.4 %, for about 8000 um2 of gate); a PMOS diode without its cascode (the mirror ratio moved about 15 %); XTPC at 2 um (the mirror left saturation at fast_hot).

What is left: the PMOS mirror diode and XT2's cascode are short of 50 mV at fast_hot, 1.32 V, code 0 (-1 to 48 mV) and at slow_cold, 1.08 V, code 31 (21 mV), because PSP's vdss is 0.13 to 0.14 V at 70 C even in weak inversion, and above about 115 uA at 1.08 V (code 31 at ss and 70 C, or ff at 1.08 V) the replica feed XT6 leaves saturation and the core settles above its law (bench/blocks/bias_op.spice, HEADROOM and SUPPLY sections).

## Core T overshot over temperature after its rebuild

With XT1 and XT2 at the pairs' V_DS, f0 at a fixed code rose with temperature instead of falling by rppd's share: +221, +175 and +256 ppm/K at code 16 (drift bench at tt, slow_cold and fast_hot; 1.61 / 1.25 / 1.95 % over 0 to 70 C), and code 0 peaked at 203.9 MHz at fast_hot, which took the 197.5 MHz drop there to 4.28 dB in both ranges (ac bench), a row that had been met. At tt and code 16 ib_bq rose 30.3 % from 0 to 70 C, where f0 following rppd alone needs about 25 % (the biquad alone loses 16.2 % of f0 at a fixed current over that range, and f0 goes as I^0.68 near I_U).

The cause was the replica feeds XT6 and XT7, not the beta multiplier. XT7's current runs through the DAC with XT2's, and the feeds (2 um long, uncascoded, at about 0.47 V of V_SD) lost 4.7 % of their ratio to the 1 um mirror from 0 to 70 C, so the DAC looked 2.4 % smaller when hot. With ideal copies of XT3's current in their place ib_bq rose 25.5 % and gm(XT1) R_DAC stayed within 0.4 % (scratch decks of the bias block alone, not committed).

Fix: both replicas at half their branch current (the same density on half the fingers), so the DAC carries 3/4 of I_U and a feed error weighs a third in the loop, and the feeds at 0.75 um, where their ratio to XT3 holds within 0.05 % over temperature (bench/blocks/bias_op.spice, TEMPERATURE section). f0 now falls by 0.56 to 1.37 % from 0 to 70 C over the codes and corners (-120, -156 and -87 ppm/K at code 16), and the supply shift is 0.68 to 0.74 % (drift bench, before the final re-centring). Tried and dropped: 1 um feeds at XT3's density (gm R still rose 0.7 %), 2 um feeds (2.2 %, their threshold drifts unlike the 1 um mirror's), quarter-current replicas on 1 um feeds (temperature right, supply 0.99 and 1.05 %), 0.9 um feeds (XTR2's share then drifts 1.4 % over temperature, a coefficient of its own), and a lower replica V_DS (no change to the supply term, XT1 off the pairs' V_DS).

## Reach at slow_cold after the supply and temperature work (SF-1)

The reach budget asks code 31 at 231.7 MHz or more at tt with no step above 2.0 MHz, and f0 within 0.3 % from 1.2 to 1.08 V at slow_cold. Trim deck and drift bench, extracted biquad, code 31 at slow_cold at its own supply:

- Attempt 1, the supply-flat drawing before this work: 195.2 MHz (1.9 % lost from 1.2 to 1.08 V, law 169.9 to 230.3 MHz).
- Attempt 2, the new cascode bias and core T at the pairs' V_DS, before its temperature fix: 194.7 MHz. The supply loss fell to 0.52 %, but f0 at a fixed code now rose with temperature (+175 ppm/K at slow_cold), so 0 C cost reach instead of adding it.
- Attempt 3, core T's feeds fixed so f0 falls by about rppd's share, and the law re-centred (169.86 to 230.80 MHz, steps 1.958 to 1.989 MHz): 196.3 MHz, 0.29 % lost from 1.2 to 1.08 V at code 31 (0.41 % at code 0). The corner's ratio to tt at 1.2 V is 0.853.

The terms that limit it: the law bends by 1.6 % over the span, so a largest step of 2.0 MHz holds code 31 to about 231 MHz at tt, and with f0 following rppd alone over temperature the slow_cold ratio is 0.853, which needs 233.1 MHz at tt. The passband rows at 202.5 MHz and low range (tran) at slow_cold stay open with these figures; gain_low in AC is now met there (16.12 dB), and reach_low at fast_hot is met (201.0 MHz).

## Trim reach under mismatch and at the unpaired crossings

gain_high_mismatch came to hold at every corner in the lock, and at slow_cold seven of 20 seeds gave 26.3 to 32.4 dB: those dies need more than code 31. Fast transistors at 0 C and slow ones at 1.32 V, which the crossing runs never held, missed the passband rows by up to 0.8 dB.

We first split the spread. Scratch decks outside the project ran the chain at slow_cold and code 31 over seeds 1 to 20, with the kit's mismatch switched off (mm_ok=0) on every device but one group. f0 spread by 4.6 % (one sigma) in all: XT1 3.0 %, XT2 2.5 %, the PMOS mirror diode XT4 0.8 %, XRS2 1.0 %, XRS1 0.6 %, XT3 0.5 %, the replicas 0.5 %, XT5 and G0 0.2 % each, the biquad's tail reference 1.4 % and its tails 0.4 %. The pairs, cascodes, loads and capacitors moved nothing at the decks' 0.5 MHz resolution. Core T's loop amplifies its threshold mismatch because the DAC drop is only about 50 mV at K = 4.

- Attempt 1, kept: core T at 2 I_U (XT1 four unit fingers) with K = 16, 4 um wide Rs copies, the start-up devices doubled, and the biquad's tail reference at sixteen fingers on 2 I_U. f0 spreads by 1.8 % over the same seeds, and gain_high_mismatch holds at every corner (36.0 dB worst, slow_cold sample 2, work-tree `signoff run`). With the tail reference left at eight fingers it gave 32.2 dB there. K = 16 raises the DAC drop by about 70 mV, which put XT2C and the feed XT7 into triode at 1.08 V, 70 C and code 31, and f0_supply_chain at fast_hot went to 3.1 %. XT2 now runs at 0.8 of XT1's V_DS, which gives 0.36 to 0.39 %. The new draw order put one biquad_q sample at 18.48, so the node-2 ground units went from 18 to 17.95 um (18.53 to 24.77, q_temperature 26.94 at ff and 0 C). Core T at 4 I_U spread f0 by 1.1 % (core T alone, K = 16), but the chain's operating point did not converge at 3 of 21 corner and code points, with gmin stepping, source stepping and the transient start all failing, so it was dropped.
- Attempt 2, temperature (drift and ac benches through `signoff sim` in scratch copies of the project): K = 16 makes f0 fall faster with temperature, -227, -255 and -201 ppm/K at code 16 (f0_temperature 1.89, 2.17 and 1.60 %, met at tt and fast_hot before). With K = 9 and XT2 at 1.0, 0.95 and 0.9 of XT1's V_DS the coefficient at tt was -138, -155 and -171 ppm/K, but f0_supply_chain at fast_hot was 5.18, 2.46 and 0.69 %. K = 7 at 0.9 held both (f0_temperature 1.48, 2.01 and 1.16 %, supply 0.50 to 0.52 %) and missed gain_high_mismatch (32.7 dB, slow_cold sample 3). The locked row was kept, and f0_temperature is open at all three corners.
- Attempt 3, reach: code 0 peaks at 201.6 MHz at ff, 0 C and 1.32 V, against 201.2. A law 0.2 % lower gives 201.0 MHz but takes code 31 at tt to 229.9 MHz, under trim_high. Code 31 peaks at 197.6 and 195.1 MHz at ss and 1.32 V (0 and 70 C), against 198.8. K = 16 moved slow_cold from 196.3 to 197.3 MHz and fast_hot from 201.0 to 198.3 MHz, because the corner ratio of f0 at a fixed code narrowed (0.856 and 1.169 against 0.850 and 1.183), but f0 now falls faster when hot.

The arithmetic limits the reach. Peaks at the unpaired crossings stand at 1.188 (code 0, ff and 0 C) and 0.846 (code 31, ss, 70 C and 1.32 V) of their tt values. Meeting both needs code 0 at 169.4 MHz or less and code 31 at 234.9 MHz or more at tt, a span of 65.5 MHz, where 31 steps of at most 2 MHz give 62 MHz. reach_low_cold, reach_high_supply, reach_high and the 202.5 MHz passband rows at slow_cold stay open.

## High-range gain under mismatch at slow_cold, twenty samples

The locked gain_high_mismatch judges ten samples a corner. Over twenty at slow_cold (project row gain_high_mismatch_20, folded netlist) two dies missed 34 dB after trim: sample 17 at 32.31 dB (code 31, peak 186.3 MHz, Q 27.3) and sample 15 at 33.87 dB. On the flat netlist seed 15 gave 33.55 dB (peak 188.8 MHz). At slow_cold the nominal die already needs the top code, so a die whose f0 falls by about 2.4 sigma cannot be brought back, and the gain at 200 MHz is what the peak gain leaves on the skirt. The fix raised the high range's gain; f0's spread (1.8 %, one sigma) was left.

Each preamplifier stage gives gm over its rsil load plus its own pair's gds, and at l = 0.13u the gds was 45 % of the load's conductance, so the stages were flat to 200 MHz and not pole-limited. Scratch copies of bench/blocks/preamp_block.spice (slow_cold unless named) gave:

- S2's pair longer (0.18 to 0.35 um) at the same width: 0.4 to 1.8 dB less, gm falls faster than gds. S2's tail current up 25 %: 0.36 dB less at tt, the drop takes the pair's V_DS. S2's loads 20 % higher: +0.4 dB at slow_cold, +0.05 at tt.
- S2's pair twice as wide: +0.67 dB; three and four times: no more, the larger gate and drain load takes it back. S3's pair twice as wide: +0.96 dB.
- Attempt 1, dropped: S2 and S3 pairs twice as wide, capacitors as they were: the chain (ac bench, twenty samples) gave 33.90 dB at sample 17, still short. The same with S1's loads 10 % higher and C12 and C23 in 13 and 8 units a side gave 34.37 dB at worst (sample 15), but the added capacitor instances had shifted the mismatch draws of every device after them, so that was a second set of twenty dies, not the same ones.
- Attempt 2, dropped: the same with all three stages' loads 10 % higher: 34.55 dB at sample 17, but the S2 and S3 pairs kept only 33 and 32 mV over vdss at ff, 70 C, 1.08 V (fast_hot_low_supply). A gate reference of its own for S2 at S2's density (a second replica diode from level) gave the pairs their V_DS back but took 40 mV from the low range's split tails, which share S2's gates.
- Attempt 3, kept: S2 and S3 twice as wide, S1's loads 10 % higher (159 Ohm), and C12 and C23 made of larger units (36 and 38 um) so each stays over 20 times the next stage's input (22 and 25 times) with the same instance count, which keeps the draws. The preamplifier gives 37.4 dB at slow_cold (35.3 before), 38.6 at tt and 39.7 at fast_hot, and every pair and tail but the low range's split tails keeps at least 59 mV over vdss at the CI and crossing corners; the low range's split tails were 14 mV under vdss at fast_hot_low_supply before this change and stayed so (38 mV over since the next entry; pending item preamp_headroom).

Results of attempt 3: gain_high_mismatch_20 holds (34.48 dB at sample 17, work-tree `signoff sim signoff/matis.toml ac --corner slow_cold --samples 20`, equal in the clean-clone CI run of fd31a9e); on the flat netlist, in the conditions of the fault report, the twenty seeds give 35.74 to 44.37 dB (seed 15 the lowest; seed 5 was rerun alone after the kernel stopped it for memory with eight flat runs side by side). The locked gain_high_mismatch gives 38.3 dB worst at slow_cold. The listed misses moved little: the 202.5 MHz drop at slow_cold 3.413 to 3.460 dB (high) and 3.422 to 3.484 dB (low), because the preamplifier's response now falls 1.1 dB from 170 to 230 MHz against 0.5; reach_high 197.5 to 197.4 MHz; f0_temperature 2.17 to 2.18 %. Noise fell from 1.39 to 1.31 nV/rtHz at tt; rejection at 170 MHz fell by about 0.2 dB. The input capacitance rose from 0.821 to 0.830 pF, and the tuning capacitor follows it. With twenty samples q_mismatch's figure would miss at slow_cold (17.58 at sample 19, 18.04 at sample 18, before and after this change); the row judges ten samples, where it holds.

The higher gain met the biquad's large-signal peak shift ("Biquad peak moves with the signal level") at ff and 0 C: the transient bench's 12 uV EMF put 64 mVpp out, and its phase came 41.9 degrees from the AC phase, which the bench refuses. It now drives 8 uV in the high range (22.0 degrees there, about 33 mVpp out at tt).

The crossing runs (`make crossings`, doc/crossings.md, at fd31a9e and the transient at d3cef38) show what the change costs in the low range, which now falls more when hot and rises when cold: ac gain_low 12.83 to 12.15 dB at slow_hot, 14.80 to 13.85 dB at fast_hot_rc_high, 16.01 to 15.40 dB at slow_hot_high_supply (met before) and 21.37 to 21.74 dB at fast_cold, where the transient's low range gives 22.14 dB (21.80 before, over the row's 22); the 170 MHz rejection at slow_hot_high_supply fell from 14.27 to 13.99 dB (met before). Over the crossings the low range now spans 6.3 dB (ac), more than the row's 6 dB, so XRS2 alone cannot centre it. Which part of the preamplifier moves the low range with temperature was not separated then; the next entry does. These misses are listed in signoff/pending; the high range gained at every crossing.

The preamplifier's 2.2 dB at slow_cold also bears on f0_temperature: core T at K = 7 held that row at tt and fast_hot and missed gain_high_mismatch by 1.3 dB (32.7 dB, "Trim reach under mismatch and at the unpaired crossings", attempt 2). With this preamplifier it might hold both; it was not run again.

## Low range and 170 MHz rejection at ss, 70 C, 1.32 V

After the wider S2 and S3 pairs (previous entry) the crossing of slow transistors with 1.32 V and 70 C (R, C and HBT wcs, code 31, peak 195.2 MHz) gave the low range 15.40 dB at 200 MHz (16.01 before) and the 170 MHz rejection 13.99 / 13.86 dB (high / low range; 14.27 / 14.22 before). Project rows gain_low_hot_high_supply, reject_170_high_hot_high_supply and reject_170_low_hot_high_supply now judge that crossing in CI. At ff, 0 C, 1.32 V, bcs the low range stood at 21.74 dB, so its 6.3 dB span over the CI and crossing corners (leaving out ss, 70 C, 1.08 V and ff, 70 C, 1.32 V, wcs, where it misses whatever the centre) did not fit the row's 6 dB.

Cause, from scratch copies of bench/blocks/preamp_block.spice with each corner's header (S2 alone, d2 over g2): in the low range S2 gave -10.69 and -10.13 dB at 10 MHz at those two corners but -13.53 and -11.60 dB at 200 MHz. The 200 MHz loss is the pole of d2: RL2 with about 1 pF, of which the main pair, off in the low range, and its neutralisation put 200 and 228 fF of gate overlap and 99 fF of drain junction on each side (ngspice operating point at tt), and S3's input most of the rest. The high range has the same capacitance, but its pair's gds (0.71 mS at tt) takes d2's resistance to about 470 Ohm, so its pole sits higher (S2's high-range loss from 10 to 200 MHz was 1.75 and 0.74 dB at the two corners). In the low range the pole follows RL2 alone, rsil's corner and its 3100 ppm/K, so it took 2.8 dB at ss, 70 C, wcs and 1.5 dB at ff, 0 C, bcs. Most of the 0.56 dB between the two at 10 MHz came from the split tails: their output resistance (8.1 kOhm at tt, 6.1 kOhm at ff, 0 C, 13.9 kOhm at ss, 70 C, 1.32 V) shunted XRS2/2 (2.4 kOhm). With the kept design the two give -10.31 and -10.24 dB at 10 MHz.

What bounds the mend: ss, 70 C, 1.32 V, wcs and ff, 70 C, 1.32 V, wcs differ only in their transistors, and the low range's fall across the band (its S2 pole) is set by rsil and capacitance, so it changes alike at both. Flattening it raises the 170 MHz rejection at the first and lowers the 230 MHz rejection at the second by about half a dB for each dB of fall removed from 170 to 230 MHz, and the second is a listed miss (10.96 dB low range, Q 11.2) that the fault report lets fall by 0.1 dB at most. Chain figures are from the ac bench (`signoff sim` of sim/crossings.toml or signoff/matis.toml in scratch copies of the project, extracted biquad):

- Attempt 1, left out: a capacitor across XRS2 for a zero of the same rsil against d2's pole, near full cancellation (130 fF with XRS2 432 um, or 100 fF with 400 um; tails as they were). The low range spans 3.7 or 4.4 dB over the same corners, 18.54 or 17.70 dB at ss, 70 C, 1.32 V, and the low range's 170 MHz rejection there is met (14.51 or 14.37 dB), but the 230 MHz rejection at ff, 70 C, 1.32 V, wcs falls to 10.27 or 10.40 dB in the low range.
- Scratch, block bench only (the block's change added to the chain's figures, not run in the chain): split tails at 1, 1.5 and 2 um with the same W/L raised r_o, but their drain capacitance acted as the same zero, and the tails would no longer be copies of the mirror unit at 0.5 um, so this was not taken further. Tails at half the current alone (0.3 mA) narrowed the span by 0.24 dB.
- Attempt 2, left out: tails 2x unit (0.2 mA a side), range pair 20 um, 45 fF across XRS2 (265 um): 16.20 dB at ss, 70 C, 1.32 V and 21.76 at ff, 0 C, 1.32 V; 170 MHz rejection 14.02 / 13.96 dB; the 230 MHz rejection at ff, 70 C, 1.32 V, wcs 10.83 dB in the low range, 0.13 dB under the listed figure.
- Attempt 3, kept: tails 2x unit, range pair 30 um, 38 fF (5 by 5 um) across XRS2 (270 um, 3.7 kOhm). The tails' output resistance is 7 to 23 times XRS2/2 over the corners, and the tails keep 38 mV over vdss at ff, 70 C, 1.08 V (14 mV under before). S2's low-range loss from 10 to 200 MHz is 2.5 dB at ss, 70 C, 1.32 V and 1.3 dB at ff, 0 C, 1.32 V. Low range 16.15 dB at ss, 70 C, 1.32 V (met) and 21.81 dB at ff, 0 C, 1.32 V; 170 MHz rejection 14.01 dB high range (met) and 13.93 dB low range (missed); at ff, 70 C, 1.32 V, wcs the rejection moves from 11.08 / 10.85 to 11.10 / 10.83 dB (high) and from 10.92 / 10.96 to 11.00 / 10.87 dB (low). The high range gains 0.12 dB at every corner from the smaller range pair. The clean-clone CI run of 4eeef49 gives the same figures for the three project rows, and doc/crossings.md (run at baab8d2) the same for the crossings.

The low range's 170 MHz rejection at ss, 70 C, 1.32 V stays listed (reject_170_low_hot_high_supply, 13.93 dB): three attempts and the argument above put 14 dB there out of reach without taking the 230 MHz rejection at ff, 70 C, 1.32 V, wcs down by more than 0.1 dB. The transient's low range at ss, 70 C, 1.32 V is 15.89 dB (15.17 before) and at ff, 0 C, 1.32 V 22.20 dB (22.14 before); both stay in the crossing rows of signoff/pending, as do the low range at ss, 70 C, 1.08 V and at ff, 70 C, 1.32 V, wcs, which rose (12.15 to 12.18 and 13.85 to 14.63 dB).

XCS2 is a new instance, so the mismatch draws of the devices after it moved: gain_high_mismatch_20 now gives 34.26 dB at worst (sample 18; 34.48 dB at sample 17 before), and the quality factor over twenty samples at slow_cold, which no row judges, 16.85 at sample 15 (q_mismatch judges ten samples at tt).

## Common mode slow to settle after the redraw

With the new cascode bias the start-up bench settles in 432 / 489 / 293 ns (tt / slow_cold / fast_hot, limit 500 ns), against 165 / 228 / 106 ns before, and the common-mode swing over the last 200 ns at slow_cold is 2.14 mVpp against the project row's 2 mVpp. After the supply ramp the nodes' common mode overshoots to about 1.02 V at 400 ns at slow_cold and comes back over several hundred ns, slightly under-damped. The cascode gate vcasp carries 13 pF and is pulled down by XTM3 at 3/8 of I_U. Doubling XTM3 on the schematic cut the settling from 388 to 275 ns at slow_cold, but the swing rose from 0.73 to 0.84 mVpp, so it was not kept and the slow part was not found. With core T at 2 I_U ("Trim reach under mismatch and at the unpaired crossings") the start-up bench gives 387 ns and 1.16 mVpp at slow_cold, so cm_quiet is met; why the swing fell was not traced.

## Wiring resistance moved f0 by 9 % (SF-6)

An RC extraction of the supply-flat drawing (`parasitics = "rc"` in a scratch copy of signoff/matis_biquad.toml) gave f0 169.8 MHz and Q 22.1 at tt and I_U against 186.3 MHz and 23.7 on the capacitance-only netlist that signoff simulates. Shorting the wire resistors of groups of nets in that netlist (doc/biquad.md, "Extracted netlist") put the f0 shift in three DC drops that starve the gm devices: the tails' vss tracks (the tails' sources 3.7 mV above the tail reference's, the gm_f tail 8.5 % low), the pair and tail source nets (11 mV of the tails' V_DS), and the cascode sources x1 and x2 (about 20 mV off the pairs' V_DS). vdd and the node wiring do not move f0; the node wiring moves Q.

- Fix 1: a Metal5 ground plane over the tail rows, fed by Metal4 shunts of every vss track and tied to both vss columns. RC: 176.5 MHz, Q 27.0.
- Fix 2: three more spines a side for sf and sfb and one for sin and sdm. RC: 178.2 MHz, Q 27.9 (C-only unchanged, 186.3 MHz, 23.7).
- Tried and taken back: two more spines on each of x1 and x2 halved their drop but raised the C-only Q at 0 C to 27.1.

On the final drawing, with the sixteen-finger tail reference and 17.95 um node-2 units, the RC run gives 175.8 MHz and Q 25.79 against 184.4 MHz and 22.52 C-only, 4.7 % low. The x1 and x2 drop is most of what is left; it needs lower resistance there without more capacitance on the cascode sources (for example the cascode rows next to the pair rows). It is listed in signoff/pending (biquad_wiring).

## Headroom at both ends of the current span (SF-3)

The headroom bench now runs at slow_cold, 1.08 V, 1.35 times I_U and at fast_hot, 1.32 V, 0.75 times I_U. At slow_cold the signal devices keep 45 mV or more and vcn's feed is 33 mV under vdss. At fast_hot the tails sit 45 to 49 mV and the pairs 3 to 11 mV under vdss while the loads have 0.5 V spare, because the NMOS levels I_U Rs and I_U Ry follow the current and PSP's vdss in moderate inversion does not (about 0.13 V at 70 C). Levels that follow vdss would need a different replica (for example a device biased at the edge of saturation) and were not tried. Listed in signoff/pending (biquad_headroom).

## Biquad common mode rang after the stack was re-shared

With the shorter, wider PMOS loads the chain's cmfb bench gave 25.8 and 17.4 degrees at tt (84.2 and 84.0 before), and the start-up bench left 61 mVpp of common-mode swing at tt. A loop-gain sweep of the biquad alone (a scratch deck with the loops opened as in bench/cmfb.spice, not committed) showed a lightly damped pole pair near 25 MHz, with 6 degrees of margin at tt and 0.75 times I_U. The loads' larger gm had moved the loop's crossover up to the node's common-mode pole, which the one-finger common-mode conductance sets. A larger CMFB degeneration (2 and 3 times) and decoupling the bias nodes did not help; a second common-mode finger on each side did: 78 to 86 degrees at the three corners, start-up in 68 to 182 ns with at most 0.2 mVpp of swing (schematic core). The extra 0.16 mA a side costs the loads about 3 mV of headroom.

## Chain operating point at slow_cold did not converge

With XTM1 cascoded by a unit on vrefcm (so that it copies I_U at the tails' V_DS), the chain's operating point at slow_cold failed in gmin and source stepping, and the cmfb and start-up benches stopped there. vrefcm is fed from XTM1's branch, which then waits for vrefcm, as does the tail reference's own cascode, so the branch also has a state with no current. A weak pull-up on vrefcm did not help the solver. Fix: XTMS, a 5u/10u device from pm to ground on vtail, gives the branch 4 uA of its own; the operating point then converges at every corner.

## Node wiring resistance hid in the capacitance-only extraction

signoff extracts capacitance only. A one-off RC extraction of the first redraw (`parasitics = "rc"` in a scratch copy of signoff/matis_biquad.toml, not committed) gave Q 1.8 at tt. The nodes reached their capacitors through 0.6 um Metal4 spines, Metal5 jogs and Metal4 columns, about 25 to 40 Ohm, and on the earlier netlist (a scratch copy with resistors added) 1, 5 and 30 Ohm in series with the node capacitors took Q from 24.4 to 20.2, 11.9 and 3.3. The drawn design before this one had the same wiring, so its silicon Q would have been far below the figures on record. Fix: the nodes run to the capacitor field on TopMetal1 and TopMetal2 straps with via arrays, estimated at 0.26 Ohm effective and 0.6 Ohm to the farthest plate. The RC extraction of the final drawing was not run (one biquad_ac run took 26 minutes on it), so the remaining resistance is an estimate.

## Crossing corners outside the Q window and the trim's reach

`make crossings` on the present design (doc/crossings.md) meets noise everywhere and most rows at fast_hot_low_supply, but misses at three of the four crossings. Nothing was changed for them yet; the rows are listed in signoff/pending.

- slow_hot (ss, 70 C, 1.08 V, R and C high): code 31 peaks at 165.9 MHz with Q 13.6, so gain (24.7 dB high, 1.5 dB low), passband and the 170 MHz rejection (1.6 dB) all miss. The biquad alone at a fixed 80 uA has f0 167.1 MHz there against 198.9 MHz at slow_cold (bench/blocks/biquad_ac.spice, schematic), while core T's code-31 current rises only from 83.1 to 102.9 uA (bench/blocks/bias_op.spice). These four figures come from ngspice runs of the block benches with their header swapped for build/sim/slow_cold.spice and build/sim/slow_hot.spice, as sim/crossings.tcl does for its own corners; slow_cold is no crossing corner, so doc/crossings.md does not hold them. At 70 C the biquad needs more current for the same f0 than core T gives. Its Q there is 13.6 in the chain and 16.6 alone at 80 uA; which of the Q budget's terms moves at 70 C was not separated.
- slow_cold_rc_low (ss, 0 C, 1.08 V, R and C low): code 3 peaks at 201.0 MHz with Q 29.3, and the 197.5 MHz drop is 3.12 dB.
- fast_hot_rc_high (ff, 70 C, 1.32 V, R and C high): code 30 peaks at 200.5 MHz with Q 14.4, and the rejection rows miss by up to 1.5 dB. The biquad alone at 80 uA gives Q 14.2 there.

The two passive-against-transistor crossings show that Q moves with the trim code (that is, with the bias current and f0 at which the biquad runs), which the Q budget's spread over 0.75 to 1.35 times I_U at the CI corners does not cover. The low-range gain had also passed 22 dB at fast_hot_low_supply and slow_cold_rc_low (22.27 and 22.2 dB); that one was mended with S2's degeneration ("Low-range gain above 22 dB in the chain") and is 21.98 and 21.74 dB now.

## CI over its time with the extracted biquad in the chain

Once the chain simulated the drawn biquad, the CI run on record took 3771 s and failed: the tran and hd3 benches had not finished after signoff's 30 minutes at tt, and the cmfb bench could not open its loop in the extracted cell. The cmfb bench first took the schematic core instead, and now opens the loop in a copy of the extracted cell (doc/biquad.md, "Common mode"). Magic extracts every gate finger as its own device, so the biquad's netlist held 1,158 MOS instances against about 100 in the schematic, and each chain run was eight to ten times slower.

- Shorter transients (tran 25 ps steps to 320 ns, hd3 20 ps to 320 ns, both measured after 240 ns), a coarser trim search (111 points from 110 to 330 MHz) and 201 points in the trim deck cut the runs by about half, not enough.
- A first merge script, written and dropped before the one below, changed Q by about 18 %. It was not kept, and how it merged the fingers is not recorded, so the cause was not found; the script below was checked against the flat netlist instead.
- Fix: layout/merge_fingers.tcl folds only exactly parallel fingers (same nets, sizes, areas and perimeters) into one instance with m=N, which is the same circuit for ngspice, and copies the wiring capacitors unchanged. `make extracted` runs signoff's extraction and the fold, and signoff/matis.toml gives the result as the biquad's `extracted` netlist; signoff/matis_biquad.toml keeps Magic's flat netlist for biquad_q. At tt both give Q 24.436 and f0 195.63 MHz nominal, and the 30 biquad_ac runs took 41 s folded against 298 s flat on one thread (runs build/bq_fold and build/bq_flat, commit b1b5f9e). At tt the chain's tran bench then took 172 s and hd3 295 s.
- Under mismatch a folded instance draws one w and l sample for its N fingers (the kit scales only the threshold and mobility terms by m), so the folded netlist spreads Q more than the flat one: 22.0 to 26.4 against 22.7 to 25.8 at tt and ib_scale 1 over the same ten seeds. The chain's q_mismatch is therefore judged on the wider spread.
- The folded netlist met a singular matrix inside gmin stepping at tt on a node of the CMFB's rppd string, which the benches refuse. The chain's decks now carry rshunt=1e12 (1 pS a node). Put in the configuration's [spice] options instead, it made the bias start-up bench stop with a time step too small at tt, so it stays in the decks that hold the biquad.

## Bench facts met on the way

- The bias cores leave their zero-current state on their own in simulation, because PSP's subthreshold current gives each core a loop gain of K at zero current. The bias start-up bench therefore puts 10 MOhm shunts on the core diode nodes, so that only the start-up branch can start a core on a 1 ms ramp.
- With SPICE_USERINIT_DIR set, ngspice looks up a relative `.include` from that folder first. Block benches are run from the project root, where both resolve to the same files.
- signoff requires a deck to instantiate each listed cell by name. The CMFB loop-gain bench needs the biquad with its loops brought out, so it runs as a command bench (bench/cmfb.tcl) that writes that copy of the cell (from the extracted netlist, or the schematic core under --schematic) and feeds bench/cmfb.spice the corner and the cells.
- The transient bench first refused slow_cold as a swapped pair, because far from the peak the phase at 200 MHz is far from zero. It now checks the polarity at the AC peak and holds the transient's phase to the AC phase at 200 MHz.
- iverilog refuses a -P value that is not a number (for example -Pmatis_tone.Q=abc or 0.0/0.0) with an error line, keeps the parameter's default and still exits 0. The model's default is its "missing" mark, so it then stops with "parameter Q is missing" rather than naming the bad value. The model build (tcl/matis/model.tcl) fails on any error line from iverilog, and the bench checks every parameter as a positive number before it builds.
- ngspice's `ac lin 1 200e6 200e6` gives a one-point plot, which the response package refuses (it interpolates between points). The model bench sweeps three points from 199 to 201 MHz and reads the middle one.
- The first clean-clone CI run with the datasheet generator (commit ca0b80e) failed in the tcltest suite: the generator wrote an en dash into empty cells, and under `env -i`, with no locale, Tcl wrote and read it in its default system encoding, so the test's pattern did not match. Empty cells now hold an ASCII "-", and the next run (1d0e149) passed.
