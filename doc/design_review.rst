Design review
=============

The plan was reviewed before design work started, and the cases below were then carried into the circuits and benches. The last column names the run that covers each case; "stage 2" marks parts not built yet.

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
     - ac and tran rows at slow_cold and fast_hot (failing, listed in signoff/pending); attempts in stage 2
   * - DR-2
     - The gain plan had no losses. S1's pole, three coupling dividers, the trim residual and node-1 damping leave about 32.6 dB against 34.
     - serious
     - Loss line of 2 dB, H0 raised to +4 dB, coupling capacitors at least 20 times the next input.
     - gain_high and function_tt: 39.8 and 39.2 dB at tt
   * - DR-3
     - S3 at 0.4 V fed NMOS gates that need 0.7 V, and the biquad node fed the follower below threshold.
     - serious
     - AC coupling and rhigh re-bias at both interfaces.
     - function_tt, gain_low (20.0 dB at tt), common modes in startup
   * - DR-4
     - A tailed NMOS pair under cascoded loads has no common-mode window at 1.08 V.
     - serious
     - Pseudo-differential pairs with a replica reference. Each node's common-mode conductance (diode and cross-coupled loads) is about 1.2 gm, and a CMFB on the load gates.
     - cmfb_pm_1 and cmfb_pm_2 (52.9 to 62.8 degrees), startup at tt and slow_cold
   * - DR-5
     - A start-up row that a dead core or an undamped loop could pass.
     - serious
     - settle_ns against the operating-point currents of both cores and the common modes, with a floor that refuses a dead operating point; a 1 ns kick at 400 ns; codes 0 and 31.
     - startup and loop_stable
   * - DR-6
     - The biquad noise formula was low by 2.1 in power, and the PMOS 1.85 noise factor was missing.
     - serious
     - Formula corrected, S1 at 44 mS per device.
     - noise_high: 1.80 to 1.87 nV/rtHz over the three corners
   * - DR-7
     - Q had no budget; output conductance and C_gd move it in opposite directions.
     - serious
     - Damping set as g_d - g_x by simulation for Q 23, C_gd neutralised with cross-coupled capacitors, PMOS loads cascoded.
     - passband and reject rows (met at tt); Q spread over mismatch 16.6 to 29.6 is open
   * - DR-8
     - gm follows the DAC conductance only approximately, so the code does not span 170 to 230 MHz evenly.
     - serious
     - Gu and G0 from a sweep of the whole chain, core T narrowed for a straighter law.
     - trim_low and trim_high met; trim_step 2.05 MHz, open
   * - DR-9
     - The unity-gain range pair would need its source above the supply.
     - minor
     - Split tails with rsil degeneration between the sources.
     - gain_low
   * - DR-10
     - A compressive cubic lowers the fundamental, so a drive set from AC gain misses 100 mVpp.
     - minor
     - One secant step on the drive level.
     - hd3_level (99.1 to 99.9 mVpp) and hd3_low
   * - SR-1
     - The cross-wired loop can oscillate in common mode when each CMFB measured alone looks stable, if the common-mode capacitance is only parasitic and the CMFB is slower than gm/C.
     - serious
     - Half of each node's capacitance goes to ground, and the diode and cross-coupled loads give the common-mode conductance at device speed. Margins are measured with the cross-wired loop closed, and the common-mode swing is checked at the end of the start-up run.
     - cmfb (both loops, main loop closed) and the project row cm_quiet (at most 0.011 mVpp)
   * - SR-2
     - A 200 ns ramp can start a core whose start-up branch is missing, because parasitic coupling injects current.
     - serious
     - Each core has a DC start-up branch. The bias alone is ramped over 1 ms, with shunts that hold the zero state in simulation.
     - project row bias_startup_slow (100 % at every corner)
