# Biquad design notes

The biquad is a Gm-C Tow-Thomas bandpass built from tailed, cascoded NMOS pairs with cascoded PMOS loads. Its damping is two unit fingers against fourteen, biased from the same tail reference, and C2/C1 is a ratio of cap_cmim arrays, so Q and H0 are ratios of like elements. Every bias that sets a V_DS in the stack comes from a replica, referred to ground or to the common-mode reference and fed with a copy of the design current I_U, so nothing on a node sees the supply. The stack is sized so that every signal device keeps about 50 mV over saturation at slow_cold, 1.08 V and 1.35 times I_U. What is left of 1/Q (output conductance and the integrators' excess phase) and of f0's supply shift is measured below.

## Unit and ratios

Every NMOS in the signal path is built from identical 5 um fingers, because the kit's threshold depends on finger width.

| finger | size | current at I_U | used in |
|---|---|---|---|
| unit | 5u/0.3u | 40 uA | pairs, replicas, CMFB input |
| tail | 5u/0.3u | 10 uA | every tail and the tail reference |
| cascode | 5u/0.2u | 13 uA | NMOS cascodes (three a pair finger) and their replica |
| PMOS load | 10u/0.3u | 6 to 7 uA | loads |

I_U is 80 uA from core T at code 16 into the tail reference (eight tail fingers), which sits at the tails' own V_DS behind a unit device on the common-mode reference. Core T's reference device is a replica of two unit fingers at I_U.

| element | fingers a side | role |
|---|---|---|
| gm_f, gm_fb | 14 | integrators, gm near 6.9 mS at tt |
| damping pair | 2 | G_D on node 1 |
| gm_in | 3 | input, sets H0 with the damping |
| common-mode conductance | 2 on each node | node's common-mode pole above the CMFB crossover |
| NMOS cascodes | 57 (node 1), 42 (node 2) | three for every pair finger below |

With gm_f = gm_fb = gm and node capacitances C1 and C2:

    f0 = gm / (2 pi sqrt(C1 C2))
    1/Q = G_1/gm sqrt(C2/C1) + G_2/gm sqrt(C1/C2) - (phi_f + phi_fb)
    H0 = gm_in / G_1 at the peak, about +10 dB

G_1 is node 1's whole differential conductance (the damping pair and what is left), G_2 node 2's, and phi the excess phase of each integrator at f0. Node 1 carries the 1.2 pF floating pair and three 1.30 pF units to ground a side, node 2 a 0.05 pF floating pair and two 0.77 pF units. Node 2's ground units are the Q trim.

## Bias and headroom

The stack under each node is tail, pair and cascode, and above it the two PMOS loads. The node's common mode is the pairs' V_GS above the tails' V_DS, so at 1.08 V the loads get what is left, 0.36 V at slow_cold and 1.35 times I_U. The sizes were chosen for that point:

- the tails at 0.3 um, whose vds_sat is 8 mV below that of 0.5 um fingers,
- the PMOS loads at 0.3 um, vsd_sat 0.127 V,
- the NMOS cascodes at 0.2 um with three fingers a pair finger, a compromise between their V_GS, which vcn's feed must reach at 1.08 V, and their C_gs on the pairs' drains, which is most of the integrators' excess phase (see Q budget),
- Rs (the common-mode reference's resistor) for the tails' V_DS and Ry for the pairs' drains (4.36 kOhm).

The bias copies: XTM1 copies I_U at the tails' V_DS behind a unit on vrefcm, like the tail reference itself, and feeds a long PMOS mirror (1 um fingers at a low density) into vrefcm, vcn, the pm diode and the cascode-gate drivers. XTMS, a 5u/10u device parallel to XTM1, carries about 4 uA: without it the chain's operating point at slow_cold did not converge, because vrefcm is fed from the branch that its own cascode gates.

The PMOS cascode gate and well are referred to the common-mode reference, not to the supply:

- XPR, a diode of load fingers at about 1/85 of the loads' density, hangs from vrefcm on a 2 uA sink (XTM2, a tail finger 14 um long). Its gate vcasp_ref sits one V_SG below vrefcm, so the cascodes' V_SD is the V_SG difference of the two densities and follows neither the supply nor the current.
- vcasp_ref cannot drive 13 pF of cascode gates, so a follower of load fingers (XPW) from vcasp_ref gives cascode_well, a low-impedance level at the cascodes' source potential, and a diode of load fingers (XPX) down from it gives vcasp. Their currents are copies of I_U from the PMOS mirror (XPM5, XPM6 into XND and XTM3).
- The load cascodes sit in an n-well of their own on cascode_well. On vdd their drain junction moved f0 with the supply. On their own source the drain junction would sit across a cascode whose source carries pF of C_gs, which by hand estimate is a negative conductance of about -66 uS a side on node 1. cascode_well is quiet (a follower output), so the junction only adds capacitance to the node.

Margin over PSP's vdss, p side, from bench/blocks/biquad_headroom.spice (slow_cold, 1.08 V, 1.35 times I_U) and bench/blocks/biquad_headroom_fast.spice (fast_hot, 1.32 V, 0.75 times I_U), schematic, `make blocks`:

| margin, mV | tail | pair | NMOS cascode | main load | load cascode |
|---|---|---|---|---|---|
| node 2, slow_cold 1.35 I_U | 52 | 90 | 151 | 45 | 55 |
| node 1, slow_cold 1.35 I_U | 51 | 98 | 150 | 52 | 51 |
| node 2, fast_hot 0.75 I_U | -46 | -11 | 47 | 516 | 64 |
| node 1, fast_hot 0.75 I_U | -46 | -7 | 45 | 520 | 61 |

At slow_cold every signal device keeps 45 mV or more (the node-2 main load is the lowest), and of the bias devices only vcn's feed XPM3 is out of saturation (-33 mV, 92 mV across it), so vcn sags at that one point. At fast_hot the NMOS side is below vdss on tails and pairs, while the loads have 0.5 V to spare. The stack's levels are I_U Rs and I_U Ry, proportional to the current, while PSP's vdss in weak and moderate inversion hardly moves with the current and grows with temperature (about 0.13 V at 70 C). So 0.75 times I_U at 70 C leaves the tails about 0.1 V against 0.14 V, and 50 mV at both ends would need levels that follow vdss rather than the current. This is not met and is listed in signoff/pending. The tails still copy I_U there, because the tail reference XTD sits at the tails' own V_DS behind XTC; what is lost is the tails' output resistance and with it part of the common-mode rejection.

## Supply

| f0 shift from 1.08 to 1.32 V, % | 0.75 I_U | I_U | 1.35 I_U |
|---|---|---|---|
| tt | 0.57 | 0.48 | 0.57 |
| slow_cold | 0.51 | 0.48 | 1.04 |
| fast_hot | 0.64 | 0.54 | 0.51 |

Project row f0_supply, from bench/biquad_supply.spice (the biquad alone at a fixed current, driven and loaded as in biquad_ac, the supply altered inside one session), `signoff sim signoff/matis_biquad.toml biquad_supply --corner tt,slow_cold,fast_hot --samples 0`, flat extracted netlist of the redrawn biquad. The drawing before this one gave 1.14 to 1.36 % at 0.75 and 1 times I_U and 1.75 / 2.89 / 1.32 % at 1.35 times I_U. The one point over the 1 % limit is slow_cold at 1.35 times I_U, where vcn's feed XPM3 leaves saturation at 1.08 V (1.2 to 1.08 V alone moves f0 by 0.79 % there, 1.2 to 1.32 V by 0.25 %). On the schematic the same point reads 0.999 %.

The chain adds core T's own supply dependence. The drift bench (bench/drift.spice, project row f0_supply_chain) moves the supply inside one session at codes 0, 16 and 31; its figures are in the chain's notes below.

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
