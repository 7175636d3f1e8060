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

I_U is 80 uA, and the biquad's benches run it at ibias = 2 I_U = 160 uA; in the chain core T gives 182 uA at code 16 at tt (bench/blocks/bias_op.spice), 1.14 times that. Core T's ibias feeds the tail reference, sixteen tail fingers at the tails' own V_DS behind two unit devices on the common-mode reference. With eight fingers the reference's threshold mismatch against the tails spread f0 by 1.4 % (one sigma, slow_cold), now by about 1 %. Core T's reference device is four unit fingers at 2 I_U.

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

G_1 is node 1's whole differential conductance (the damping pair and what is left), G_2 node 2's, and phi the excess phase of each integrator at f0. Node 1 carries the 1.2 pF floating pair and three 1.30 pF units to ground a side, node 2 a 0.05 pF floating pair and two 0.81 pF units. Node 2's ground units are the Q trim.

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

The chain adds core T's own supply dependence; see "Trim law, supply and temperature in the chain".

## Q budget

With gm_f = gm_fb = gm, 1/Q is G_1/gm sqrt(C2/C1) + G_2/gm sqrt(C1/C2) less the integrators' excess phase. The damping pair's share of G_1/gm is 2/14. On the drawing before this one the excess phase (phi_f 0.053 rad, phi_fb 0.025 rad, folded extracted netlist with the nodes held by ideal sources, a scratch deck not committed) cancelled about half of the damping's 0.152, so Q rested on a difference of two terms. The excess phase grows with f0, which at a fixed current is highest at ff and 0 C, and there Q reached 31.8. Most of it is the NMOS cascodes' C_gs on the pairs' drains over their gm, so the cascodes went from four fingers a pair finger to three (two would raise vcn past its feed at 1.08 V, doc/failures.md), and C2/C1 and C1 were re-set for Q and f0. Node 2's ground units (30 by 17.95 um) are the Q trim, placed so that biquad_q's samples at tt and Q at ff and 0 C both stay inside the window.

| Q, nominal | 0.75 I_U | I_U | 1.35 I_U | I_U, 0 C | I_U, 70 C |
|---|---|---|---|---|---|
| tt | 21.8 | 22.5 | 21.7 | 24.3 | 19.5 |
| slow_cold | 22.7 | 22.2 | 19.8 | 22.2 | 19.0 |
| fast_hot | 18.0 | 19.5 | 18.2 | 26.9 | 19.5 |

| Q over ten mismatch samples at tt | 0.75 I_U | I_U | 1.35 I_U |
|---|---|---|---|
| tt | 18.5 to 24.5 | 19.3 to 24.8 | 18.7 to 22.8 |

Rows q_corners, q_temperature (each corner's process, passives and supply at 0 and 70 C) and biquad_q, from the clean-clone CI run (`.ci/run`) of commit 8fdb5f4, flat extracted netlist. The node-2 ground units are 17.95 um: with the sixteen-finger tail reference the mismatch draws fall on other devices, and at 18 um one sample at 0.75 I_U gave 18.48, while at 17.9 um q_temperature at ff and 0 C gave 27.01. q_temperature and biquad_q are met; q_corners misses at fast_hot with 0.75 and 1.35 times I_U (18.0 and 18.1) and stays in signoff/pending. In the chain fast_hot trims to code 0, near 0.75 I_U, and the chain's Q there is 19.2 (q_window).

Q over mismatch at the other corners was run with node-2 units 1.5 um shorter, that is Q about 1.5 higher (`signoff sim signoff/matis_biquad.toml biquad_ac --corner tt,slow_cold,fast_hot --samples 10`): over the three currents Q ran 21.6 to 27.7 at tt, which took biquad_q's samples over 27 and is why the units were lengthened, and 17.5 to 28.2 over all three corners. With the final units the spread at slow_cold and fast_hot was not run again; by the nominal shift it would be about 16 to 26.7 (an estimate, not simulated).

A series rppd with the floating integrating capacitors (a damping of w0 R C, proportional to f0 like the excess phase) held Q at 25.5 and 21.4 at 0 and 70 C on the schematic, but made Q fall with the current by 25 % over the span, which would have moved biquad_q out of its window, so it was dropped (doc/failures.md).

## Common mode

The tails remove most of the common-mode gain of the pairs. The CMFB senses each node's common mode through rhigh resistors with cap_cmim across them and drives all load gates through a degenerated pair; its PMOS mirror is built from load fingers at the load density, so the mirror's diode sits at the load gates' voltage and the CMFB has no systematic offset. The load gates are the dominant pole. Two unit fingers a side on each sense point give the node's common mode its conductance: with one, the shorter and wider loads raised the loop's crossover to about 25 MHz, where a lightly damped common-mode pole of the two coupled nodes left 6 degrees of margin at tt and 0.75 I_U.

In the chain with the extracted cell the CMFB margins are 72.4 / 84.2 degrees (node 1 / node 2) at tt, 72.1 / 65.7 at slow_cold and 71.8 / 89.5 at fast_hot (cmfb bench, clean-clone CI run of commit 8fdb5f4). Start-up settles in 365 / 387 / 260 ns (tt / slow_cold / fast_hot), against 165 / 228 / 106 ns on the drawing before the present cascode bias: after the supply ramp the nodes' common mode overshoots at slow_cold and takes a few hundred ns to come back. The common-mode swing over the last 200 ns is 1.16 mVpp there against the project row's 2 mVpp (0.14 at tt); with core T at I_U it was 2.14 mVpp, and why core T's current moved it was not traced. Doubling XTM3, which pulls the 13 pF of cascode gates down, cut the schematic's settling but not the swing, so it was not kept.

## Extracted netlist

signoff extracts the drawn biquad flat, with every gate finger a device: 1,906 MOS instances. The chain simulates it with the fingers of each device folded back into one instance with m=N (layout/merge_fingers.tcl, `make extracted`), which keeps every wiring capacitor and gives the same nominal figures; under mismatch a folded instance draws one w and l sample for all its fingers, so the chain's mismatch spread is wider than the flat netlist's.

signoff extracts capacitance only, so every drawing gets one RC run at tt (`parasitics = "rc"` under [library] in a scratch copy of signoff/matis_biquad.toml, with patience = 3, biquad_ac at I_U, about 20 minutes on one thread). The first redraw gave Q 1.8, because the nodes reached their capacitors through 25 to 40 Ohm of thin metal; since then they run on TopMetal1 and TopMetal2 straps.

The supply-flat drawing gave f0 169.8 MHz and Q 22.1 on the RC netlist against 186.3 MHz and 23.7 on the C-only one. Setting the wire resistors of one group of nets to 1 mOhm in that RC netlist (copies of the run folder rerun with ngspice, not committed) split the shift:

| wires shorted | f0, MHz | Q |
|---|---|---|
| none (RC as drawn) | 169.80 | 22.11 |
| vss of the tail rows c1 to c3 | 177.88 | 25.37 |
| all vss | 177.11 | 25.49 |
| all vdd | 170.02 | 22.03 |
| pair and tail sources sf, sfb, sin, sdm | 173.80 | 23.48 |
| nodes outp, outn, lpp, lpn | 169.86 | 20.11 |
| cascode sources x1p, x1n, x2p, x2n | 173.90 | 21.50 |
| every wire (the C-only figure) | 186.33 | 23.70 |

An operating point of the RC netlist showed three DC errors, each of which starves the gm devices. The tails reached the vss columns only along 0.5 um Metal3 tracks, so their sources sat 16.9 mV above the port against 13.2 mV for the tail reference XTD, and the gm_f tail carried 1032 uA against 1128 uA. The source nets sf and sfb reached the tails on one spine each, 11 mV of the tails' V_DS. And the load current runs from the cascodes down to the pairs along one spine each on x1 and x2, about 20 mV off the pairs' V_DS. The node wiring moves Q, not f0.

The mend: the vss tracks of rows c1 to c3 are shunted by Metal4 onto a Metal5 plane tied to both vss TopMetal1 columns, so the tails and XTD now sit 0.17 mV apart, and sf, sfb, sin and sdm have three more spines a side (4.3 and 4.6 mV left). Two more spines on each of x1 and x2 halved their drop but raised the C-only Q at 0 C to 27.1, so they were taken back. On the final drawing (ground plane and source spines, the sixteen-finger tail reference, node-2 units at 17.95 um) the RC run gives f0 175.77 MHz and Q 25.79 at tt and the design current against 184.35 MHz and 22.52 on the C-only netlist (biquad_ac, flat netlists): f0 is 4.7 % low and Q 3.3 high. Most of what is left is the x1 and x2 drop. That is open (signoff/pending, biquad_wiring): by that figure the whole law would sit about 4.7 % lower on silicon than the C-only netlist says, code 31 near 219.8 MHz at tt against trim_high's 230 MHz.

## Trim law, supply and temperature in the chain

Core T's reference XT1 is four unit fingers at 2 I_U, at the pairs' own V_DS and source potential (copies of Rs and Ry, doc/failures.md "Core T followed the supply"), so the law needs no correcting element, and the DAC's G0 and unit only set its centre and span. On the trim deck at tt (extracted biquad) code 0 peaks at 169.8 MHz and code 31 at 230.6 MHz, with a largest step of 1.985 MHz. Core T's density ratio K is 16, so that the threshold mismatch of XT1 against XT2 moves f0 less (doc/failures.md "Trim reach under mismatch and at the unpaired crossings"). XT2 runs at 0.8 of XT1's V_DS to keep its cascode and feed in saturation at 1.08 V and 70 C.

| peak, MHz (drift bench) | code 0 | code 16 | code 31 |
|---|---|---|---|
| tt, 1.08 / 1.2 / 1.32 V | 169.42 / 169.76 / 170.02 | 201.05 / 201.29 / 201.46 | 230.39 / 230.62 / 230.66 |
| slow_cold, 1.08 / 1.2 / 1.32 V | 145.77 / 146.09 / 146.32 | 172.63 / 172.83 / 172.97 | 197.47 / 197.63 / 197.68 |
| fast_hot, 1.08 / 1.2 / 1.32 V | 197.67 / 198.10 / 198.45 | 235.05 / 235.31 / 235.50 | 269.65 / 269.82 / 269.34 |
| tt, 0 / 27 / 70 C | 170.73 / 169.76 / 167.52 | 202.22 / 201.29 / 199.02 | 231.48 / 230.62 / 228.43 |
| slow_cold, 0 / 27 / 70 C | 145.77 / 144.90 / 142.82 | 172.63 / 171.77 / 169.57 | 197.47 / 196.52 / 193.21 |
| fast_hot, 0 / 27 / 70 C | 201.67 / 200.62 / 198.45 | 238.85 / 237.81 / 235.50 | 273.26 / 272.14 / 269.34 |

bench/drift.spice at each corner, the supply altered at the corner's temperature and the temperature at the corner's supply, inside one session (clean-clone CI run of commit 8fdb5f4). The supply moves f0 by 0.36, 0.37 and 0.39 % at most (project row f0_supply_chain, met), of which 1.2 to 1.08 V is 0.20, 0.22 and 0.22 %, inside the 0.3 % the reach budget asks at slow_cold. f0 falls with temperature at every code, -227, -255 and -201 ppm/K at code 16, faster than rppd's own share, because of K = 16. The spread is 1.89, 2.17 and 1.60 % (project row f0_temperature, open).

Reach at each corner's own supply: code 31 peaks at 197.5 MHz at slow_cold against the 198.8 MHz the passband needs (reach_high, open), and code 0 at 198.4 MHz at fast_hot against 201.2 MHz (reach_low, met). At the crossings the lock does not pair, code 0 peaks at 201.2 and 201.7 MHz at ff and 0 C (1.08 and 1.32 V, reach_low_cold, open), and code 31 at 197.7 and 195.2 MHz at ss and 1.32 V (0 and 70 C, reach_high_supply, open). Covering all of them needs about 65.5 MHz of span at tt, and 31 steps of at most 2 MHz give 62 MHz.

## Noise and gain

H0 is +8.5 dB at tt and I_U on the flat extracted netlist (+9.7 dB on the drawing before, whose Q was higher). In the chain (clean-clone CI run of commit fd31a9e, extracted biquad) the input-referred noise is 1.31, 1.33 and 1.34 nV/rtHz at tt, slow_cold and fast_hot, high range 45.3 / 42.9 / 45.0 dB and low range 19.6 / 17.3 / 19.7 dB, and HD3 at 100 mVpp in low range -49.0 / -48.4 / -51.2 dBc. Chain power is 20.7 mW at tt, 0.4 mW more than with core T at I_U. The gain compresses above the function rows' level, and at the 100 mVpp output of hd3_low the low-range gain is below 16 dB at tt and slow_cold.
