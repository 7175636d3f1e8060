# Biquad design notes

The biquad is a Gm-C Tow-Thomas bandpass built from tailed, cascoded NMOS pairs with cascoded PMOS loads. Its damping is two unit fingers against fourteen, biased from the same tail reference, and C2/C1 is a ratio of cap_cmim arrays, so Q and H0 are ratios of like elements. Every bias that sets a V_DS in the stack comes from a replica fed with a copy of the design current I_U, not from the supply, and the stack is sized so that every device keeps about 50 mV over saturation at slow_cold, 1.08 V and 1.35 times I_U. What is left of 1/Q (output conductance and the integrators' excess phase) and of f0's supply shift is measured below.

## Unit and ratios

Every NMOS in the signal path is built from identical 5 um fingers, because the kit's threshold depends on finger width.

| finger | size | current at I_U | used in |
|---|---|---|---|
| unit | 5u/0.3u | 40 uA | pairs, replicas, CMFB input |
| tail | 5u/0.3u | 10 uA | every tail and the tail reference |
| cascode | 5u/0.2u | 10 uA | NMOS cascodes (four a pair finger) and their replica |
| PMOS load | 10u/0.3u | 6 to 7 uA | loads |

I_U is 80 uA from core T at code 16 into the tail reference (eight tail fingers), which sits at the tails' own V_DS behind a unit device on the common-mode reference. Core T's reference device is a replica of two unit fingers at I_U.

| element | fingers a side | role |
|---|---|---|
| gm_f, gm_fb | 14 | integrators, gm near 6.9 mS at tt |
| damping pair | 2 | G_D on node 1 |
| gm_in | 3 | input, sets H0 with the damping |
| common-mode conductance | 2 on each node | node's common-mode pole above the CMFB crossover |
| NMOS cascodes | 76 (node 1), 56 (node 2) | four for every pair finger below |

With gm_f = gm_fb = gm and node capacitances C1 and C2:

    f0 = gm / (2 pi sqrt(C1 C2))
    1/Q = G_1/gm sqrt(C2/C1) + G_2/gm sqrt(C1/C2) - (phi_f + phi_fb)
    H0 = gm_in / G_1 at the peak, about +10 dB

G_1 is node 1's whole differential conductance (the damping pair and what is left), G_2 node 2's, and phi the excess phase of each integrator at f0. Node 1 carries the 1.2 pF floating pair and three 1.09 pF units to ground a side, node 2 a 0.05 pF floating pair and two 1.03 pF units, so C2/C1 is 0.51 with the devices' and wiring capacitance. Node 2's ground units are the Q trim.

## Bias and headroom

The stack under each node is tail, pair and cascode, and above it the two PMOS loads. The node's common mode is the pairs' V_GS above the tails' V_DS, so at 1.08 V the loads get what is left, 0.36 V at slow_cold and 1.35 times I_U. The sizes were chosen for that point:

- the tails at 0.3 um, whose vds_sat is 8 mV below that of 0.5 um fingers,
- the PMOS loads at 0.3 um with 1.7 (node 1) and 1.5 (node 2) times the old finger count, vsd_sat 0.127 V,
- the NMOS cascodes at 0.2 um with four fingers a pair finger, whose V_GS is 0.51 V against 0.63 V for the old 0.13 um cascode, so that vcn stays within reach of its PMOS feed,
- Rs (the common-mode reference's resistor) for the tails' V_DS, Ry for the pairs' drains, and the PMOS cascode diode XPRC for the split between the two loads.

| device (p side) | tail | pair | NMOS cascode | main load | load cascode |
|---|---|---|---|---|---|
| margin over vds_sat, node 2, mV | 53 | 113 | 134 | 47 | 54 |
| margin over vds_sat, node 1, mV | 51 | 121 | 132 | 54 | 49 |

Operating point at slow_cold, 1.08 V and 108 uA (bench/blocks/biquad_headroom.spice, schematic, `make blocks`); the input and damping tails read 51 and 53 mV. The node-2 main load keeps 47 mV, 3 mV short of the 50 mV rule; widening the loads to recover it did not fit between the node straps and the bias groups of the drawing. The pairs keep 0.11 V because Ry is set for the pairs' margin at tt and I_U (about 45 mV there), and the drain voltage I_U Ry grows with the current while vds_sat hardly does. XPM3, which feeds vcn, is at the edge of saturation at this one point (0.15 V across it), so vcn sags there.

The bias copies: XTM1 copies I_U at the tails' V_DS behind a unit on vrefcm, like the tail reference itself, and feeds a long PMOS mirror (1 um, 32 fingers) at a low density into vrefcm, vcn and the pm diode. XTMS, a 5u/10u device parallel to XTM1, carries about 4 uA: without it the chain's operating point at slow_cold did not converge, because vrefcm is fed from the branch that its own cascode gates.

## Supply

| f0 shift from 1.08 to 1.32 V, % | 0.75 I_U | I_U | 1.35 I_U |
|---|---|---|---|
| tt | 1.14 | 1.22 | 1.75 |
| slow_cold | 1.14 | 1.36 | 2.89 |
| fast_hot | 1.20 | 1.19 | 1.32 |

Project row f0_supply, from bench/biquad_supply.spice (the biquad alone at a fixed current, driven and loaded as in biquad_ac, the supply altered inside one session), `signoff sim signoff/matis_biquad.toml biquad_supply --corner tt,slow_cold,fast_hot`, flat extracted netlist. The drawn design before this one gave 4.8, 6.0 and 4.8 % at I_U and 14.7 % at slow_cold and 1.35 times I_U on the same bench conditions (biquad_ac with `--at vdd=1.08,1.2,1.32`, commit db08ec1). The row's limit is 1 %, so it is open.

The chain's trim deck, which adds core T's own supply dependence, puts the end codes at:

| code 0 / code 31 peak, MHz | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt | 167.5 / 225.8 | 169.9 / 230.3 | 171.8 / 233.2 |
| slow_cold | 144.3 / 195.2 | 146.5 / 198.9 | 148.3 / 201.6 |
| fast_hot | 194.6 / 256.2 | 197.2 / 262.4 | 199.4 / 264.1 |

`signoff sim signoff/matis.toml trim --corner tt,slow_cold,fast_hot --at vdd=1.08,1.2,1.32`, extracted biquad. Before this redesign code 31 moved from 215.0 to 237.8 MHz at tt and from 186.6 to 202.8 MHz at slow_cold, and code 0 from 191.9 to 203.9 MHz at fast_hot. At each corner's own supply the reach now stands at 195.2 MHz for code 31 at slow_cold and 199.4 MHz for code 0 at fast_hot.

What is left, measured on the schematic at tt and I_U with ideal sources in place of the bias currents (scratch decks, not committed): 1.0 % with the PMOS cascode gate as drawn, 0.41 % with that gate held at a fixed voltage, 0.04 % with the cascodes' n-well on their source as well. The PMOS cascode gate follows the supply through XPRC, so the cascodes' V_SD and gate-drain voltage follow it too (about 0.6 %), their drain junction to the supply-tied well adds about 0.3 %, and the copies' length modulation in the PMOS mirror moves vcn by about 10 mV over the supply (+0.75 % of f0 for 10 mV on vcn at tt). At slow_cold and 1.35 times I_U, XPM3 leaves saturation at 1.08 V, which is the 2.9 %. doc/failures.md lists the three attempts.

## Q budget

| term at tt, I_U | 0 C | 27 C | 70 C |
|---|---|---|---|
| G_1/gm | 0.151 | 0.152 | 0.155 |
| G_2/gm | 0.0066 | 0.0075 | 0.0098 |
| phi_f + phi_fb, rad | 0.079 | 0.077 | 0.075 |
| 1/Q, from the terms | 0.038 | 0.042 | 0.050 |
| Q, biquad_ac | 26.1 | 23.7 | 20.1 |

Node admittances and transconductor phases at each temperature's own f0 (198, 186 and 168 MHz), from the folded extracted netlist with the nodes held by ideal sources (a scratch deck, not committed); the damping pair's share of G_1/gm is 2/14. The excess phase is large (phi_f 0.053 rad, phi_fb 0.025 rad) and is 0.077 of the 0.152 that the damping gives, so Q rests on a difference of two terms, which is what makes it move. From 0 to 70 C at a fixed current f0 falls by 15 %, the excess phase falls with it and the output conductance rises, and 1/Q rises by 0.012. The earlier design had the same spread (Q 27.6 to 20.0); with twice the damping ratio and C2/C1 at 0.51 the window now holds it at both ends.

| Q, nominal | 0.75 I_U | I_U | 1.35 I_U |
|---|---|---|---|
| tt | 23.7 | 23.7 | 21.6 |
| slow_cold | 23.1 | 21.9 | 18.3 |
| fast_hot | 20.7 | 20.9 | 16.1 |

| Q over ten mismatch samples | 0.75 I_U | I_U | 1.35 I_U |
|---|---|---|---|
| tt | 20.0 to 25.3 | 20.7 to 25.1 | 19.6 to 22.8 |
| slow_cold | 19.8 to 24.3 | 18.7 to 23.1 | 13.8 to 19.7 |
| fast_hot | 17.5 to 22.1 | 18.4 to 21.9 | 11.9 to 18.3 |

`signoff sim signoff/matis_biquad.toml biquad_ac --corner tt,slow_cold,fast_hot`, flat extracted netlist, fixed seeds. signoff judges biquad_q at tt, where all 30 values hold. q_corners misses at slow_cold and fast_hot with 1.35 times I_U. Under mismatch, Q falls below 18.5 at both corners at the top of the current span, worse at fast_hot than the drawn design before (14.1 to 20.2 there); in the chain fast_hot trims to code 0, near 0.75 I_U, where the samples run 17.5 to 22.1.

A series rppd with the floating integrating capacitors (a damping of w0 R C, proportional to f0 like the excess phase) held Q at 25.5 and 21.4 at 0 and 70 C on the schematic, but made Q fall with the current by 25 % over the span, which would have moved biquad_q out of its window, so it was dropped (doc/failures.md).

## Common mode

The tails remove most of the common-mode gain of the pairs. The CMFB senses each node's common mode through rhigh resistors with cap_cmim across them and drives all load gates through a degenerated pair; its PMOS mirror is built from load fingers at the load density, so the mirror's diode sits at the load gates' voltage and the CMFB has no systematic offset. The load gates are the dominant pole. Two unit fingers a side on each sense point give the node's common mode its conductance: with one, the shorter and wider loads raised the loop's crossover to about 25 MHz, where a lightly damped common-mode pole of the two coupled nodes left 6 degrees of margin at tt and 0.75 I_U.

In the chain with the extracted cell the CMFB margins are 77.1 / 77.8 degrees (node 1 / node 2) at tt, 74.3 / 62.6 at slow_cold and 78.6 / 86.9 at fast_hot, start-up settles in 106 to 228 ns, and the common-mode swing after the kick is at most 0.25 mVpp (clean-clone CI run of commit 3a04339). On the schematic core the margins were 78 to 86 degrees.

## Extracted netlist

signoff extracts the drawn biquad flat, with every gate finger a device: 1,904 MOS instances. The chain simulates it with the fingers of each device folded back into one instance with m=N (layout/merge_fingers.tcl, `make extracted`), which keeps every wiring capacitor and gives the same nominal figures; under mismatch a folded instance draws one w and l sample for all its fingers, so the chain's mismatch spread is wider than the flat netlist's.

signoff extracts capacitance only. An RC extraction of the first redraw (`parasitics = "rc"` in a scratch copy of the configuration, 34,104 resistors, 26 minutes for one biquad_ac run on the flat netlist) gave Q 1.8 at tt: the nodes reached their capacitors through 0.6 um Metal4 spines, about 25 to 40 Ohm, and resistance in series with a node's capacitance is damping of w0 R C. On the earlier netlist 1, 5 and 30 Ohm in series with the node capacitors took Q from 24.4 to 20.2, 11.9 and 3.3. The layout now brings each node to its capacitors on TopMetal1 and TopMetal2 straps with via arrays, estimated at 0.26 Ohm effective and 0.6 Ohm to the farthest plate from the kit's sheet and via resistances. By the series-resistance runs above that lowers Q at tt by about 1, which the simulated figures do not include. The RC extraction of the final drawing was not run.

## Noise and gain

H0 is +9.7 dB at tt on the extracted netlist (+10.3 dB before). In the chain the input-referred noise is 1.37, 1.41 and 1.38 nV/rtHz at tt, slow_cold and fast_hot, high range 44.4 dB and low range 20.7 dB at tt, and HD3 at 100 mVpp in low range -51.4 dBc at tt and -50.6 dBc at slow_cold (clean-clone CI run of commit 3a04339). The biquad draws more than before (chain power 20.2 mW at tt against 18.9 mW), mostly in the doubled common-mode fingers and the wider loads.
