# Biquad design notes

The biquad is a Gm-C Tow-Thomas bandpass built from tailed, cascoded NMOS pairs with cascoded PMOS loads. Its damping is one pair of unit fingers against fourteen, biased from the same tail reference, so the explicit damping is a ratio of like devices. What is left of 1/Q (the output conductance of the cascoded branches and the integrators' excess phase) is measured below. On the drawn biquad's extracted netlist it holds Q inside its window at tt over the bias span and the mismatch samples, but not at slow_cold with 1.35 times the design current, nor under mismatch at fast_hot.

## Unit and ratios

Every NMOS in the signal path is built from identical 5 um fingers, because the kit's threshold depends on finger width.

| finger | size | current | used in |
|---|---|---|---|
| unit | 5u/0.3u | 40 uA | pairs, replica, CMFB input |
| tail | 5u/0.5u | 10 uA | every tail and the tail reference |
| cascode | 5u/0.13u | 40 uA | NMOS cascodes and their replica |
| PMOS load | 10u/0.5u | 7 uA | loads and cascode replica |

I_U is 80 uA from core T at code 16 into the tail reference (eight tail fingers), which sits at the tails' own V_DS behind a unit device on the common-mode reference. Core T's reference device is a replica of two unit fingers at I_U, 8 uA/um.

| element | fingers a side | role |
|---|---|---|
| gm_f, gm_fb | 14 | integrators, gm near 6.5 mS |
| damping pair | 1 | G_D on node 1 |
| gm_in | 2 | input, sets H0 |
| common-mode conductance | 1 on each node | moves the node's common-mode pole above the CMFB crossover |
| NMOS cascodes | 17 (node 1), 14 (node 2) | one for every pair finger below |

With gm_f = gm_fb = gm and node capacitances C1 and C2:

    f0 = gm / (2 pi sqrt(C1 C2))
    1/Q = (G_D + G_u) / gm * sqrt(C2/C1) - 2 phi
    H0 = gm_in / (G_D + G_u)

G_u is the whole uncontrolled differential conductance of both nodes and phi the excess phase of each integrator at f0. C1/C2 is a ratio of cap_cmim arrays (3.71 against 4.60 pF a side, 0.81, in cap_cmim alone; the devices and the wiring add to both) and is the final Q trim of the design.

## Bias

The pairs' common sources sit at I_U Rs (about 0.13 V) above ground because the common-mode reference is one unit V_GS above that drop. A cascode replica at cascode density over I_U Ry sets the NMOS cascode gates, and a PMOS diode at five times the load density sets the PMOS cascode gates, so the main load devices sit one overdrive from the supply. The stack under each node is tail, pair and cascode, and above it the two PMOS devices. At slow_cold with 1.35 times I_U these five devices share 1.08 V, which is where the design runs out of headroom.

## Common mode

The tails remove most of the common-mode gain of the pairs, so the cross-wired loop cannot latch. The CMFB senses each node's common mode through rhigh resistors with cap_cmim across them and drives all load gates through a degenerated pair. The load gates are the dominant pole, and the one-finger common-mode conductance on the sense point puts the node pole well above the crossover.

| run | cmfb_pm_1 | cmfb_pm_2 | schematic core, cmfb_pm_1 / cmfb_pm_2 |
|---|---|---|---|
| tt | 84.16 | 83.97 | 83.79 / 83.38 |
| slow_cold | 84.58 | 67.98 | 83.93 / 83.26 |
| fast_hot | 84.42 | 85.09 | 83.79 / 83.72 |

Figures in degrees from `signoff sim signoff/matis.toml cmfb --corner CORNER`, one corner a run. The loop is opened inside the cell, which the drawn biquad does not bring out, so bench/cmfb.tcl writes a copy of the extracted cell in which the gates of each CMFB's input devices are moved from the sense net to a port of their own; the wiring capacitance of the sense net stays on the sense side. The last column is the schematic core, which the bench used before (commit b1b5f9e). Node 2 at slow_cold loses 15 degrees on the extracted cell; that loss was not traced to one capacitance. The closed loop of the extracted biquad is also checked by the start-up bench's cm_quiet row: 0.009, 0.042 and 0.002 mVpp of common-mode swing at tt, slow_cold and fast_hot.

## Q budget

The first table is from the schematic, before the layout; the second is the present design on its extracted netlist, where the wiring capacitance adds excess phase and C1/C2 was re-set (doc/failures.md, "Q rose by 40 % on the extracted biquad").

The shares below come from `signoff sim signoff/matis_biquad.toml biquad_ac` at ib_scale 1, and from the same bench on a scratch copy with the damping pair doubled, which gives G_D/gm directly. G_u and phi were not separated in a committed bench. A single-integrator test deck gave 1.3 to 1.5 degrees of excess phase per integrator with the cascode, about 0.05 of 2 phi, which makes G_u/gm near 0.025.

| term | tt | slow_cold | fast_hot | set by |
|---|---|---|---|---|
| G_D/gm, damping pair | 0.0634 | 0.0635 | 0.0637 | one finger against fourteen |
| G_u/gm - 2 phi, everything else | -0.0255 | -0.0230 | -0.0158 | cascode output conductance and excess phase |
| sense resistors | below 0.0001 | below 0.0001 | 0.0004 | rhigh, 300 kOhm |
| 1/Q | 0.0379 | 0.0405 | 0.0479 | |
| Q | 26.4 | 24.7 | 20.9 | |

The ratio term holds to 0.5 % over the corners. The remainder is two large terms of opposite sign, each about 60 % of 1/Q, and its spread (0.010 in 1/Q) is most of the window's (0.017).

| ib_scale | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.75 | 25.9 | 26.5 | 21.0 |
| 1 | 26.4 | 24.7 | 20.9 |
| 1.35 | 24.2 | 17.7 | 19.3 |

Q of the biquad alone from `signoff sim signoff/matis_biquad.toml biquad_ac --corner tt,slow_cold,fast_hot --samples 0 --at ib_scale=0.75,1,1.35` (schematic). Over the ten mismatch samples at each point the spread is 1 to 3 Q units (sigma), and the row biquad_q misses at 22 of 90 values. The worst is slow_cold at 1.35 times I_U, where the pairs leave saturation.

| ib_scale | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.75 | 23.8 | 24.0 | 19.3 |
| 1 | 24.4 | 22.1 | 20.0 |
| 1.35 | 23.2 | 16.6 | 18.9 |

Q of the drawn biquad's extracted netlist (flat, as Magic gives it) from `signoff sim signoff/matis_biquad.toml biquad_ac --corner CORNER --samples 0 --at ib_scale=0.75,1,1.35`, one corner a run, at commit b1b5f9e. Over the ten mismatch samples Q runs 21.1 to 25.8 at tt, 13.4 to 25.9 at slow_cold and 14.1 to 20.2 at fast_hot (the same bench with its samples at each corner). signoff judges biquad_q's samples at tt, where they hold; the project row q_corners holds the window nominally at every corner, and misses at slow_cold with 1.35 times I_U. f0 at ib_scale 1 is 195.6, 183.5 and 196.4 MHz, and H0 +10.3, +9.5 and +8.4 dB.

## Extracted netlist

signoff extracts the drawn biquad flat, with every gate finger a device: 1,158 MOS instances. The chain simulates it with the fingers of each device folded back into one instance with m=N (layout/merge_fingers.tcl, `make extracted`), which keeps every wiring capacitor and gives the same nominal figures (Q 24.436 and f0 195.63 MHz at tt both ways) about seven times faster. Under mismatch a folded instance draws one w and l sample for all its fingers, so the chain's mismatch rows see a wider Q spread than the flat netlist (22.0 to 26.4 against 22.7 to 25.8 at tt over the same ten seeds). biquad_q is judged on the flat netlist.

## Large signal

The pairs' gm compresses with the differential swing at their gates. At 75 mVpp at the chain's output the peak moves down by about 1 % and the gain at 200 MHz drops by 1.5 dB (transient bench at tt, before its drive was set back to 40 mVpp). HD3 at 100 mVpp in low range is -58.1 dBc at tt, -55.0 at slow_cold and -56.7 at fast_hot (hd3 bench, extracted biquad in the chain, S2's degeneration at 4.8 kOhm).

## Noise and gain

H0 is +10.3 dB at tt on the extracted netlist. With it the chain's input-referred noise is 1.384 nV/rtHz at tt, 1.425 at slow_cold and 1.402 at fast_hot (`signoff sim signoff/matis.toml noise --corner CORNER`, extracted biquad, commit b1b5f9e), so the biquad's share has fallen well below the preamplifier's. The biquad draws 4.0 mA at tt (idd_ma of bench/blocks/biquad_ac.spice, schematic, which has no buffer).
