# Biquad design notes

The biquad is a pseudo-differential Gm-C Tow-Thomas bandpass. Its Q and its peak gain H0 are set by ratios of like NMOS devices that share one reference, and every other conductance on the two nodes is kept small and written down with its share of 1/Q.

## Topology

Every transconductor is built from one unit device U, an sg13_lv_nmos of 5 um by 0.3 um carrying I_U (100 uA at tt from core T). Core T's reference device is a replica of U at the same length and current density, so gm_U follows core T's resistor conductance and f0 follows 1/(R C).

| element | size | role |
|---|---|---|
| gm_f | 7 U a side, node 1 to node 2 | forward integrator |
| gm_fb | 7 U a side, node 2 to node 1, crossed | feedback integrator |
| gm_in | 0.8 U a side, AC-coupled, gates re-biased to the replica | input, sets H0 |
| damping | NMOS diode on each side of node 1, 0.28 U at unit density | explicit damping G_D = 0.28 gm_U |
| common-mode device | 8 U a side on each node, gates on the node's sense point | common-mode conductance with no differential part |
| NMOS cascodes | L = 0.13 um, one a side on each node | raise the output resistance of the gm and common-mode devices |
| PMOS loads | cascoded, gates driven by the CMFB | node current |
| sense network | rhigh from each side to the sense point, with cap_cmim across | common mode at every frequency |
| node capacitors | cap_cmim, floating halves with swapped plates, plus a ground share | C_side |

With gm_f = gm_fb = gm and equal C_side on both nodes:

    f0 = gm / (2 pi C_side)
    1/Q = (G_1 + G_2) / gm - 2 phi
    H0 = gm_in / (G_1 + G_2)

G_1 and G_2 are the whole differential conductances of node 1 and node 2 (per side), and phi is the excess phase of each integrator at f0. G_1 = G_D + G_u1 and G_2 = G_u2, where G_u is the uncontrolled part.

## Common mode

The cross-wired loop is positive feedback for common mode, so each node needs a common-mode conductance above gm at every frequency where the loop has gain. The common-mode devices give it. Their gates sit on the sense point, which carries (v_p + v_n)/2 at every frequency because the resistors and the capacitors of both sides are equal. A differential signal therefore draws no current from them, and a mismatch between the two common-mode devices only converts common mode into a differential current. The diode-and-cross-coupled loads of the first cut needed their two conductances to cancel, and their mismatch moved 1/Q by about 15 % per sigma. The slow CMFB compares the sense point with the replica level and drives the PMOS load gates. Half of each node's capacitance stays to ground.

## Headroom

The node sits at the replica's V_GS (0.52 V at tt, 0.59 V at slow_cold). A bias branch of a triode unit-type device under a diode-connected cascode-type device sets the cascode gates, so the gm devices' drains sit at V_GS of the cascode below that, about 0.26 V at tt, which tracks V_T and the overdrive over corners. The PMOS loads are wide and cascoded. At slow_cold and 1.35 times I_U, the node plus both PMOS saturation voltages must stay 50 mV under 1.08 V.

## Q budget

1/Q is aimed at 0.040 (Q 25). The budget terms, per side, as shares of gm:

| term | source | share of 1/Q at tt | spread |
|---|---|---|---|
| G_D | damping diodes, ratio 0.28 U / 7 U | set for Q 25 | mismatch of a 1.4 um device |
| G_u, NMOS | cascoded gm and common-mode devices | to be measured | V_DS and corners |
| G_u, PMOS | cascoded loads | to be measured | corners |
| resistors | sense rhigh, buffer re-bias, gm_in re-bias through its gate | a few percent | rhigh corners |
| -2 phi | cascode pole, C_gd, gate resistance | to be measured | ratio of MOS to cap_cmim capacitance |

The budget is filled from biquad_ac runs of the biquad alone at the three corners and 0.75, 1 and 1.35 times I_U, with each term found by removing it in turn.
