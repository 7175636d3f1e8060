Design review
=============

The plan was reviewed before design work started, and the cases below were then carried into the circuits and benches. The first cut was reviewed again (FC), the changed plan once more (CR), the biquad plan of the redesign by one more reviewer who saw only the requirements and that plan (BQ), the crossing corners' runs were read as one more review (XC), and the drawn design was reviewed with the supply and temperature swept (RV). LY-1 was found at the redraw. The supply-flat redraw was reviewed with the supply and temperature swept and once extracted with wiring resistance (SF). The last column names the run that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - rppd and cap_cmim corners move R C by 0.82 to 1.20, while 32 codes of at most 2 MHz reach only 0.85 to 1.16 of 200 MHz. The peak cannot reach 200 MHz at slow_cold and fast_hot.
     - serious
     - None within the specification. Rows and corners stay, and three attempts are to be recorded before the rows there are declared out of reach.
     - ac and tran rows at slow_cold and fast_hot (failing, listed in signoff/pending): code 31 peaks at 186.6 MHz at slow_cold and code 0 at 203.9 MHz at fast_hot on the extracted biquad; three attempts in doc/failures.md
   * - DR-2
     - The gain plan had no losses. S1's pole, three coupling dividers, the trim residual and node-1 damping leave about 32.6 dB against 34.
     - serious
     - Loss line of 2 dB, H0 raised to +4 dB, coupling capacitors at least 20 times the next input.
     - gain_high and function_tt: 45.15 and 45.0 dB at tt (extracted biquad)
   * - DR-3
     - S3 at 0.4 V fed NMOS gates that need 0.7 V, and the biquad node fed the follower below threshold.
     - serious
     - AC coupling and rhigh re-bias at both interfaces.
     - function_tt, gain_low (21.49 dB at tt), common modes in startup
   * - DR-4
     - A tailed NMOS pair under cascoded loads has no common-mode window at 1.08 V.
     - serious
     - First cut: pseudo-differential pairs. The redesign went back to tailed pairs after measuring the window: tails at 0.13 V with four fingers a unit, and the load headroom that leaves is the limit at slow_cold and 1.35 times I_U (CR-4).
     - cmfb_pm_1 and cmfb_pm_2 (68.0 to 85.1 degrees, extracted), startup at every corner
   * - DR-5
     - A start-up row that a dead core or an undamped loop could pass.
     - serious
     - settle_ns against the operating-point currents of both cores and the common modes, with a floor that refuses a dead operating point; a 1 ns kick at 400 ns; codes 0 and 31.
     - startup and loop_stable
   * - DR-6
     - The biquad noise formula was low by 2.1 in power, and the PMOS 1.85 noise factor was missing.
     - serious
     - Formula corrected, S1 at 44 mS per device.
     - noise_high: 1.38 to 1.43 nV/rtHz over the three corners (extracted biquad)
   * - DR-7
     - Q had no budget; output conductance and C_gd move it in opposite directions.
     - serious
     - Replaced by the ratio damping of FC-1 and the measured Q budget of the biquad notes.
     - passband and reject rows (met at tt), biquad_q and q_window (met), q_corners (open at slow_cold, 1.35 times I_U)
   * - DR-8
     - gm follows the DAC conductance only approximately, so the code does not span 170 to 230 MHz evenly.
     - serious
     - Gu and G0 from a sweep of the whole chain, core T narrowed for a straighter law.
     - trim_low and trim_high met (169.6 and 230.3 MHz at tt); trim_step 2.085 MHz, open
   * - DR-9
     - The unity-gain range pair would need its source above the supply.
     - minor
     - Split tails with rsil degeneration between the sources.
     - gain_low
   * - DR-10
     - A compressive cubic lowers the fundamental, so a drive set from AC gain misses 100 mVpp.
     - minor
     - One secant step on the drive level.
     - hd3_level (99.4 to 99.7 mVpp) and hd3_low (-58.1 to -55.0 dBc)
   * - SR-1
     - The cross-wired loop can oscillate in common mode when each CMFB measured alone looks stable, if the common-mode capacitance is only parasitic and the CMFB is slower than gm/C.
     - serious
     - Half of each node's capacitance goes to ground and the pairs are tailed, so the cross-wired loop has little common-mode gain. A tailed design with tails in triode did oscillate in common mode (doc/failures.md, attempt 3). Margins are measured with the cross-wired loop closed, and the common-mode swing is checked at the end of the start-up run.
     - cmfb (both loops, main loop closed, extracted) and the project row cm_quiet on the extracted biquad (at most 0.042 mVpp)
   * - SR-2
     - A 200 ns ramp can start a core whose start-up branch is missing, because parasitic coupling injects current.
     - serious
     - Each core has a DC start-up branch. The bias alone is ramped over 1 ms, with shunts that hold the zero state in simulation.
     - project row bias_startup_slow (100 % at every corner)
   * - FC-1
     - Q was not a ratio: the first cut's damping was the difference of a cross-coupled negative conductance and the output conductances. Chain Q 12.4 to 32.9 over corners, 16.6 to 29.6 over mismatch.
     - serious
     - Damping as one unit-finger pair against fourteen from the same tail reference, tailed cascoded pairs. The remaining terms are measured in the biquad notes; on the extracted biquad Q moves 16.6 to 24.4 nominal over corners and bias, and by about 1 sigma over mismatch.
     - q_window (19.9 to 24.4), q_mismatch (20.2 to 26.4) and biquad_q (21.1 to 25.8, judged at tt over the samples) met; the project row q_corners open at slow_cold with 1.35 times I_U (16.6); three attempts in doc/failures.md
   * - FC-2
     - Pending reasons quoted figures that the benches did not print.
     - minor
     - Every reason quotes the last run's figure.
     - signoff/pending as printed by CI
   * - FC-3
     - The tcltest suite left raw files and folders behind.
     - minor
     - Each test file removes its scratch files, and the runner removes its folder.
     - tests/all.tcl output (no files reported)
   * - CR-1
     - The damping rule named node 1 only, while the other terms were five times the damping.
     - serious
     - 1/Q counts both nodes' conductance and the excess phase; the uncontrolled conductance came down by cascoding pairs and loads.
     - biquad_q, doc/biquad.md Q budget
   * - CR-2
     - Mismatch of small diode and cross-coupled loads moves 1/Q by 15 % per sigma.
     - serious
     - No load pairs whose conductances cancel; the common-mode path (tails, sense-point device) has no differential conductance. The mismatch spread that remains (sigma 1 to 3 in Q) comes from the operating point at the edge of saturation.
     - biquad_q (samples = 10), q_mismatch
   * - CR-3
     - The noise budget left out the loads and current sources.
     - serious
     - H0 raised to +10.3 dB (extracted, tt), so every noise conductance of the biquad counts less.
     - noise_high: 1.38, 1.43 and 1.40 nV/rtHz (extracted biquad)
   * - CR-4
     - At slow_cold the first cut left saturation between 1 and 1.3 times its bias.
     - serious
     - Headroom rule at 1.35 times I_U. It is not met: at slow_cold and 1.35 times the pairs leave saturation and Q falls to 16.6 (extracted).
     - q_corners at slow_cold, ib_scale 1.35
   * - CR-5
     - DR-1 gave up more than the arithmetic forces.
     - serious
     - Gain aimed at 43 and 21.5 dB at tt (45.15 and 21.49 reached with the extracted biquad), core T a replica of the unit finger.
     - gain_high, function, reject rows, gain_low at fast_hot
   * - BQ-1
     - The plan's uncontrolled conductance and excess phase are each about as large as the damping, so Q is not a ratio.
     - serious
     - Confirmed. Common-mode devices removed from the signal nodes (tails instead); the remainder still spans 0.010 of 1/Q.
     - biquad_q; attempts in doc/failures.md
   * - BQ-2
     - No NMOS headroom at fast_hot: the node at V_GS leaves only V_T for pair and cascode.
     - serious
     - Pair drains set by a cascode replica at cascode density; the margin stays thin at fast_hot, where Q is lowest.
     - q_corners at fast_hot (18.9 to 20.0)
   * - BQ-3
     - Cascode excess phase is 0.9 to 1.3 degrees per integrator, 80 to 115 % of 1/Q, and spreads.
     - serious
     - Confirmed (1.3 to 1.5 degrees measured). Counted in the Q budget with the output conductance.
     - doc/biquad.md Q budget
   * - BQ-4
     - A damping diode at V_DS = V_GS is not like the cascoded pairs.
     - minor
     - The damping is a tailed pair of unit fingers whose drains go through the node-1 cascodes, like the integrators.
     - G_D/gm 0.0634 to 0.0637 over corners
   * - BQ-5
     - Noise conductance of 9.9 gm a side, most of it common-mode devices and PMOS loads.
     - serious
     - Common-mode devices removed, loads at lower current, H0 raised.
     - noise_high
   * - BQ-6
     - The sense point does not follow the common mode at high frequency.
     - minor
     - cap_cmim across the sense resistors.
     - cmfb_pm_1, cmfb_pm_2 (68.0 to 85.1 degrees, extracted)
   * - XC-1
     - Crossing corners: slow transistors at 70 C with high R and C leave the peak at 165.9 MHz with Q 13.6, and the passive-against-transistor crossings give Q 29.3 (ss, R and C low) and 14.4 (ff, R and C high).
     - serious
     - None yet. Core T's current does not follow the biquad's gm over temperature at the slow corner, and Q moves with the trim code. Listed in signoff/pending.
     - doc/crossings.md (`make crossings`); pending rows crossings:slow_hot, crossings:slow_cold_rc_low, crossings:fast_hot_rc_high
   * - XC-2
     - Crossing corners: low range above 22 dB at fast_hot_low_supply (22.27 dB) and slow_cold_rc_low (22.2 dB), with 22.0 dB at tt.
     - minor
     - S2's degeneration from 4.4 to 4.8 kOhm, low range at 21.49 dB at tt.
     - gain_low and function_low; doc/crossings.md (21.98 and 21.74 dB)
   * - MD-1
     - The model's block benches carry the real neighbours of each block, so the model agrees with the chain almost by construction (0.01 dB) and a wiring slip between the blocks could pass unseen.
     - minor
     - The block benches wire matis_bias and the blocks themselves, not matis_top, and the model takes the chain's trimmed code, so a slip in matis_top's wiring moves the chain and not the model. The planted trim4/trim0 swap gives -16.4 dB at tt. Shapes away from 200 MHz stay unchecked, as doc/model.md says.
     - model_high, model_low; fault tests/faults/trim_msb_lsb_swapped.patch
   * - RV-1
     - f0 at a fixed code rose with the supply by 5 to 10 % from 1.08 to 1.32 V, and the CI corners stack 1.08 V on slow transistors and 1.32 V on fast ones.
     - serious
     - Every bias that sets a V_DS in the biquad's stack comes from a replica fed with a copy of I_U (common-mode reference, NMOS cascode gate, tail-reference copies at the tails' V_DS). The biquad alone now moves by 1.14 to 1.36 % at 0.75 and 1 I_U, still over the 1 % rule; what is left is the PMOS cascode gate, which follows the supply, the cascodes' drain junction to their well, and the bias mirror's length modulation (doc/biquad.md, Supply). Open after three attempts.
     - project row f0_supply (biquad_supply bench, every corner, 0.75 to 1.35 I_U), listed in signoff/pending; the chain's trim deck at slow_cold and fast_hot for the code-0 and code-31 peaks
   * - RV-2
     - At slow_cold, 1.08 V and 1.35 I_U the pairs had 0.145 V against a vds_sat of 0.169 V and the main loads 0.137 V against 0.149 V, while the cascodes kept 0.41 V; f0 there moved by 14.7 % over the supply and Q fell to 16.6.
     - serious
     - Stack re-shared (tails and loads at 0.3 um, loads 1.5 to 1.7 times wider, NMOS cascodes at 0.2 um with four fingers a pair finger, the CMFB's diode a load replica), every device 47 to 134 mV over vds_sat there, the node-2 main load the lowest. f0 at that point still moves 2.9 %, because vcn's PMOS feed has only 0.15 V at 1.08 V.
     - bench/blocks/biquad_headroom.spice (`make blocks`, printed margins); project rows f0_supply and q_corners at slow_cold and 1.35 I_U, listed in signoff/pending
   * - RV-8
     - The drawn biquad's Q under mismatch fell below 18.5 at fast_hot (14.1 to 20.2), where no row runs samples.
     - serious
     - Reported, not closed: over ten samples Q runs 19.6 to 25.3 at tt, 13.8 to 24.3 at slow_cold and 11.9 to 22.1 at fast_hot, the low ends at 1.35 I_U. In the chain fast_hot trims to code 0, near 0.75 I_U (17.5 to 22.1 there).
     - biquad_q at tt (locked, met); doc/biquad.md, Q budget, from `signoff sim signoff/matis_biquad.toml biquad_ac` at every corner
   * - RV-9
     - Q at tt and the design current was 27.6 at 0 C and 20.0 at 70 C, because f0 and with it the excess phase fall with temperature at a fixed current while the output conductance rises.
     - serious
     - Twice the ratio damping (two unit fingers against fourteen) and C2/C1 at 0.51 make the unchanged temperature term a smaller part of 1/Q: 26.1 at 0 C, 20.1 at 70 C. A series resistor with the integrating capacitors, which tracks f0, was tried and dropped because it made Q fall with the current.
     - project row q_temperature (biquad_ac at tt, 0 and 70 C), met
   * - LY-1
     - The capacitance-only extraction hid the node wiring: an RC extraction of the first redraw gave Q 1.8 at tt, with 25 to 40 Ohm between each node and its capacitors (the drawing before had the same wiring).
     - serious
     - Nodes brought to the capacitors on TopMetal1 and TopMetal2 straps with via arrays, estimated at 0.26 Ohm effective, about 1 of Q at tt. signoff's extraction of the biquad stays capacitance-only, because one RC biquad_ac run takes 26 minutes; the RC extraction of the final drawing was not run.
     - none in CI; estimate in doc/biquad.md, Extracted netlist
   * - SF-1
     - The reach budget did not close at slow_cold: code 31 peaked at 195.2 MHz at 1.08 V against 198.8 MHz, 1.9 % lost from 1.2 to 1.08 V and a law to only 230.3 MHz at tt.
     - serious
     - The biquad's bias off the supply and core T at the pairs' V_DS cut the loss from 1.2 to 1.08 V to 0.29 % at code 31 (0.41 % at code 0), and the law runs 169.86 to 230.80 MHz with steps of 1.958 to 1.989 MHz. With f0 now falling by rppd's share alone the slow_cold ratio is 0.853, so code 31 reaches 196.3 MHz. Open after three recorded attempts.
     - project rows reach_high (open, 196.3 MHz) and reach_low (met, 201.0 MHz at fast_hot) on the trim deck; f0_supply_chain (drift bench, met, 0.66 to 0.72 %); doc/failures.md "Reach at slow_cold after the supply and temperature work"
   * - SF-2
     - The PMOS cascodes' well on vdd moved f0 with the supply, and on their own source it would put a negative conductance on node 1.
     - serious
     - The cascodes sit in an n-well of their own on cascode_well, a follower output at their source potential fed from a replica hung from vrefcm; their gate comes from the same replica, not from vdd. Q at ff and 0 C is 26.9 (was 31.8), at tt and 0 C 24.2.
     - project rows f0_supply (0.48 to 0.64 %, 1.04 % at slow_cold and 1.35 I_U, open) and q_temperature (every corner, met)
   * - SF-3
     - Bias levels referred to ground lose headroom at the other end: the PMOS cascode at ff, 70 C and 0.75 I_U, the NMOS cascode at fast_hot and code 0; the headroom bench ran at slow_cold only.
     - serious
     - vcasp through load-density PMOS replicas, vcn's drop proportional to I_U through Ry, and a second headroom deck at fast_hot, 1.32 V and 0.75 I_U. The PMOS side keeps 61 mV or more there, but the NMOS tails and pairs sit up to 49 mV under vdss, and at slow_cold vcn's feed is 33 mV under it. Not closed.
     - bench/blocks/biquad_headroom.spice and biquad_headroom_fast.spice (`make blocks`); pending item biquad_headroom
   * - SF-4
     - Mismatch spends the reach: over 50 chain samples at tt the trimmed code ran from 7 to 31, core T's current spreading by 5 %.
     - serious
     - Core T at 2 I_U with K = 16 and a sixteen-finger tail reference cut f0's spread at slow_cold from 4.6 to 1.8 % (one sigma); f0 now falls faster with temperature.
     - gain_high_mismatch at every corner (38.1 dB worst); f0_temperature open
   * - SF-5
     - f0 at a fixed code fell about 470 ppm/K, 300 of it from core T's drain reference, and Q at ff and 0 C was 31.8.
     - serious
     - The drain reference is gone; core T's replica feeds at half weight on 0.75 um devices hold the DAC current's ratio over temperature, and f0 now falls by -201 to -255 ppm/K at code 16 with core T at K = 16. Fewer cascode fingers cut the excess phase and Q holds 18.9 to 26.9 at 0 and 70 C at every process.
     - project rows f0_temperature (drift bench, 1.60 to 2.17 % with core T at K = 16, open) and q_temperature (met at every corner)
   * - SF-6
     - The capacitance-only extraction hid a 9 % shift of f0: the RC netlist gave 169.8 MHz and Q 22.1 against 186.3 MHz and 23.7.
     - serious
     - Found by shorting groups of wire resistors: the tails' vss tracks, the pairs' source nets and the cascode sources x1 and x2 starve the gm devices. A ground plane over the tail rows and more source spines were drawn. The final drawing is 4.7 % low on its RC run (175.8 MHz, Q 25.79, against 184.4 MHz and 22.52); the x1 and x2 drop is left.
     - one RC run of biquad_ac at tt recorded in doc/biquad.md, "Extracted netlist"; pending item biquad_wiring
   * - SF-7
     - Q under mismatch at fast_hot fell to 16.6 over 30 samples at the design current.
     - minor
     - Q centred for biquad_q's samples at tt (20.3 to 25.6) and Q at ff and 0 C; at fast_hot the nominal is 18.0 to 19.5 over the current span, so samples there still fall under 18.5.
     - biquad_q (met at tt); q_corners at fast_hot (open, 18.0); doc/biquad.md, Q budget
   * - SF-8
     - Twenty mismatch samples at slow_cold left two dies under 34 dB at 200 MHz (32.3 dB worst).
     - minor
     - S2 and S3 pairs twice as wide, S1's loads 10 % higher.
     - gain_high_mismatch_20 (34.26 dB worst)
   * - SF-9
     - At ss, 70 C, 1.32 V the low range gave 15.40 dB and the 170 MHz rejection 13.99 / 13.86 dB; S2's low-range output pole follows rsil.
     - minor
     - 38 fF zero across XRS2; split tails at 0.2 mA.
     - gain_low_hot_high_supply 16.15 dB, reject_170_high_hot_high_supply 14.01 dB; reject_170_low_hot_high_supply open, 13.93 dB
