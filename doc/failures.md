# Design failures

Each entry gives what was seen, the cause and the fix. Figures are from block benches at tt or from `signoff sim signoff/matis.toml BENCH --corner CORNER`.

## Biquad common mode oscillated (first cut)

The first biquad used cascoded NMOS pairs, one shared PMOS head device per node, and a CMFB with a capacitive fast path onto the head gate. At tt the small-signal figures were met (201.9 MHz, Q 23.0), but after power-up the two nodes swung between two latched common-mode states with a period near 380 ns and never settled (bench/blocks/biquad_tran.spice). The head device sat near triode, so the fast path gave less common-mode conductance than the cross-wired loop needs (more than gm at each node, at every frequency the loop has gain).

Fix: each node now carries NMOS diode and cross-coupled loads. Their common-mode conductance (g_d + g_x, about 1.2 gm) acts at device speed, and their difference g_d - g_x is the node's damping, set by simulation for Q 23. The CMFB is a slow resistive-sense loop on the cascoded PMOS load gates. After the fix the kick rings down with a 39 ns time constant, the common mode settles within 2.3 mV of the replica level, and the CMFB margins are 54.8 and 52.9 degrees at tt (cmfb bench).

## Preamplifier gain split

S1 and S2 reached only about 12.8 dB each instead of 14 and 16 dB. With a 0.43 V load drop the stage gain is set by gm/Id, and the 0.13 um PMOS stops near 16. S3 was given the difference (11.5 dB). A fixed 0.2 V input level pushed the S1 pair to the edge of saturation at fast_hot (6 dB loss), so the input reference now sits one replica VSG below an rsil-based 0.7 V level.

## Low-range gain above 22 dB in the chain

With the biquad at +4.9 dB peak gain the chain gave 23.5 dB in low range (ac bench, tt). S2's degeneration resistor was raised from 1.5 to 2.6 kOhm. Low range is now 20.0 dB at tt, and high range (39.8 dB) is unchanged.

## Trim span and step (trim_step, attempt 1)

The first chain sweep gave 161.6 to 231.9 MHz with a largest step of 2.38 MHz. Gu was reduced and G0 re-centred, which gave 169.3 to 228.5 MHz. The steps then fell from 2.06 to 1.86 MHz along the code, because f0 grows as about G^0.88 (the biquad's devices are in moderate inversion and core T's output device was at IC 3 to 6).

- Core T's devices were narrowed to 0.6 of their width (higher IC), which straightened the law to steps of 1.98 falling to 1.81 MHz.
- Narrowing to 0.5 and to 0.33 of the width was tried as well. Both compressed the top codes (steps from 2.26 down to 1.82 MHz, and from 2.34 down to 0.90 MHz), so the 0.6 sizing was kept.
- With Gu and G0 re-centred the span is 168.9 to 230.3 MHz and the largest step 2.05 MHz (trim bench, tt). The span and the step cannot both be met while the steps vary by 8 % along the code, so trim_step stays open as attempt 1.

## Start-up settling held back by the buffer re-bias

The start-up bench first never settled: the buffer's gates were re-biased through 200 kOhm from 2.35 pF, a 0.47 us time constant, and the output common mode was still 0.1 V low at 1 us. The coupling is now 1.2 pF (21 times the gate side) with 100 kOhm, so settle_ns is 404 ns at tt. At slow_cold it is 524 ns, still over 500 ns, and the row is open.

## Corners outside the trim's reach

At slow_cold the top code peaks near 185 MHz and at fast_hot the bottom code peaks near 215 MHz, so every row that needs the peak at 200 MHz fails at those corners (gain_high 23.9 and 28.2 dB). This is the reach problem of DR-1, made wider by core T's current spread (I_BQ at code 16 is 71 uA at slow_cold and 148 uA at fast_hot against 100 uA at tt). The three recorded attempts of DR-1 belong to stage 2.

## Bench facts met on the way

- The bias cores leave their zero-current state on their own in simulation, because PSP's subthreshold current gives each core a loop gain of K at zero current. The bias start-up bench therefore puts 10 MOhm shunts on the core diode nodes, so that only the start-up branch can start a core on a 1 ms ramp.
- With SPICE_USERINIT_DIR set, ngspice looks up a relative `.include` from that folder first. Block benches are run from the project root, where both resolve to the same files.
- signoff requires a deck to instantiate each listed cell by name. The CMFB loop-gain bench instantiates the biquad's core so that a loop can be opened, so it runs as a command bench (bench/cmfb.tcl) that feeds bench/cmfb.spice the corner and the cells.
- The transient bench first refused slow_cold as a swapped pair, because far from the peak the phase at 200 MHz is far from zero. It now checks the polarity at the AC peak and holds the transient's phase to the AC phase at 200 MHz.
