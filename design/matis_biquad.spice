* MATIS Gm-C Tow-Thomas bandpass biquad

* Every NMOS in the signal path is built from identical 5 um fingers, because the kit's
* threshold moves with finger width. At the design current (I_U = 80 uA from core T) a unit
* finger is 5u/0.3u at 40 uA, a tail finger 5u/0.3u at 10 uA and a cascode finger 5u/0.2u
* at 10 uA, four for every pair finger. gm, damping and H0 are finger counts.

* The stack under each node (tail, pair, cascode) and above it (two PMOS) shares 1.08 V at
* slow_cold and 1.35 times I_U with 47 to 134 mV over saturation on every device
* (bench/blocks/biquad_headroom.spice). Every bias that sets a V_DS in the NMOS stack comes
* from a replica fed with a copy of I_U, not from the supply.

* CASCODED PMOS LOADS, ONE SIDE
* Fingers stay at 10 um, because wider PMOS fingers fall into another model bin with
* 0.13 V more threshold. Short and wide for a low vsd_sat: the loads run near 6.9 (node 1)
* and 7.5 uA (node 2) a finger at I_U, the common-mode conductance's current included.
.subckt matis_biquad_load1 vdd out ctl vcasp
XMP x ctl vdd vdd sg13_lv_pmos w=1600u l=0.3u ng=160     ; node 1
XMPC out vcasp x vdd sg13_lv_pmos w=1600u l=0.3u ng=160
.ends matis_biquad_load1

.subckt matis_biquad_load2 vdd out ctl vcasp
XMP x ctl vdd vdd sg13_lv_pmos w=1200u l=0.3u ng=120     ; node 2
XMPC out vcasp x vdd sg13_lv_pmos w=1200u l=0.3u ng=120
.ends matis_biquad_load2

* COMMON-MODE FEEDBACK
* Degenerated pair against the common-mode reference, mirror output on the load gates,
* which make the dominant pole. The sense and the amplifier input are separate ports so
* that the loop can be opened at the gate.
.subckt matis_biquad_cmfb vdd vss ctl vrefcm amp_in vtail
XMA da amp_in sa vss sg13_lv_nmos w=10u l=0.3u ng=2         ; one unit a side
XMB ctl vrefcm sb vss sg13_lv_nmos w=10u l=0.3u ng=2
XRD sa sb vss rppd w=1u l=280u b=0                         ; 76 kOhm, sets the loop gain
XTA sa vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4          ; 40 uA a side
XTB sb vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XPA da da vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6            ; load fingers at load density, so da sits at ctl
XPB ctl da vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6
.ends matis_biquad_cmfb

.subckt matis_biquad_core vdd vss inp inn outp outn vtail sense1 amp1 sense2 amp2

* TAIL REFERENCE
* ibias from core T. The reference fingers sit at the tails' own V_DS, held by a unit on the
* common-mode reference, so the tails copy I_U with no length-modulation error.
XTC vtail vrefcm td vss sg13_lv_nmos w=10u l=0.3u ng=2
XTD td vtail vss vss sg13_lv_nmos w=40u l=0.3u ng=8          ; eight tail fingers

* BIAS BRANCHES AT I_U
* XTM1 copies I_U at the tails' V_DS like XTD, behind a unit on vrefcm like XTC. vrefcm is fed
* from this same branch, so XTMS gives pm a small current of its own: without it the
* chain's operating point at slow_cold did not converge, and the branch could rest at zero.
* The PMOS mirror is long and at a low density. XPM3 keeps about 0.15 V at slow_cold, 1.08 V
* and 1.35 times I_U, where it is at the edge of saturation.
XTM1 tm1 vtail vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XTMC1 pm vrefcm tm1 vss sg13_lv_nmos w=10u l=0.3u ng=2
XTMS pm vtail vss vss sg13_lv_nmos w=5u l=10u                ; 4 uA at slow_cold, start path for pm
XPM1 pm pm vdd vdd sg13_lv_pmos w=320u l=1u ng=32
XPM2 vrefcm pm vdd vdd sg13_lv_pmos w=320u l=1u ng=32
XPM3 vcn pm vdd vdd sg13_lv_pmos w=320u l=1u ng=32
XTM2 vcasp vtail vss vss sg13_lv_nmos w=40u l=0.3u ng=8

* Common-mode reference
* One unit's V_GS above I_U Rs, so every pair's common source (and its tail) sits at the
* tails' vds_sat plus about 55 mV at slow_cold and 1.35 times I_U.
XMR vrefcm vrefcm sr vss sg13_lv_nmos w=10u l=0.3u ng=2
XRS sr vss vss rppd w=1u l=5.6u b=0                          ; 1.6 kOhm

* NMOS cascode gate
* A cascode replica at the cascodes' density over I_U Ry puts every pair's drain I_U Ry
* above ground, about 45 mV over the pairs' vds_sat at tt and I_U and 0.11 V at slow_cold and
* 1.35 times I_U, where XPM3 is left 0.15 V. The replica runs at the cascodes' density with
* the common-mode conductance's current included, five fingers for I_U.
XMRC vcn vcn yr vss sg13_lv_nmos w=25u l=0.2u ng=5
XRY yr vss vss rppd w=1u l=17.5u b=0                         ; 4.7 kOhm

* PMOS cascode gate
* A diode at a higher density than the loads splits the 0.36 V left above the node between
* the two load devices, 47 to 54 mV over vsd_sat at slow_cold, 1.08 V and 1.35 times I_U.
* The gate follows the supply, so the cascodes' V_SD does too, which is most of what is left
* of f0's supply shift.
XPRC vcasp vcasp vdd vdd sg13_lv_pmos w=20u l=0.6u ng=2

* INPUT COUPLING
XCIP inp gip cap_cmim w=22u l=22u                            ; 0.73 pF, 20x the gm_in gates
XCIN inn gin cap_cmim w=22u l=22u
XRIP gip vrefcm vss rhigh w=0.5u l=73u b=0                   ; 200 kOhm
XRIN gin vrefcm vss rhigh w=0.5u l=73u b=0

* GM_IN, CROSSED FOR A NON-INVERTING PEAK
XMIP x1n gip sin vss sg13_lv_nmos w=15u l=0.3u ng=3          ; three against the damping's two, H0 about +10 dB
XMIN x1p gin sin vss sg13_lv_nmos w=15u l=0.3u ng=3
XTIN sin vtail vss vss sg13_lv_nmos w=120u l=0.3u ng=24

* GM_FB, NODE 2 TO NODE 1, CROSSED
XMBP x1n lpp sfb vss sg13_lv_nmos w=70u l=0.3u ng=14         ; 14 fingers, gm near 6.9 mS
XMBN x1p lpn sfb vss sg13_lv_nmos w=70u l=0.3u ng=14
XTFB sfb vtail vss vss sg13_lv_nmos w=560u l=0.3u ng=112

* DAMPING, NODE 1 ONTO ITSELF
* Two fingers against fourteen set G_D. Twice the ratio damping of one finger makes the
* excess phase (about 0.04 rad an integrator on the extracted netlist) and its drift with
* temperature a smaller part of 1/Q; C1/C2 brings Q back to its window.
XMDP x1p outp sdm vss sg13_lv_nmos w=10u l=0.3u ng=2
XMDN x1n outn sdm vss sg13_lv_nmos w=10u l=0.3u ng=2
XTDM sdm vtail vss vss sg13_lv_nmos w=80u l=0.3u ng=16

* GM_F, NODE 1 TO NODE 2
XMFP x2p outp sf vss sg13_lv_nmos w=70u l=0.3u ng=14
XMFN x2n outn sf vss sg13_lv_nmos w=70u l=0.3u ng=14
XTF sf vtail vss vss sg13_lv_nmos w=560u l=0.3u ng=112

* NMOS CASCODES, FOUR FINGERS FOR EVERY PAIR FINGER BELOW
* At 0.2 um and a quarter of the pair's density the cascode's V_GS is about 0.1 V below that
* of a 0.13 um finger at the pair's density (0.51 against 0.63 V at slow_cold), which keeps
* vcn within reach of its feed at 1.08 V.
XK1P outp vcn x1p vss sg13_lv_nmos w=380u l=0.2u ng=76
XK1N outn vcn x1n vss sg13_lv_nmos w=380u l=0.2u ng=76
XK2P lpp vcn x2p vss sg13_lv_nmos w=280u l=0.2u ng=56
XK2N lpn vcn x2n vss sg13_lv_nmos w=280u l=0.2u ng=56

* LOADS
Xl1p vdd outp ctl1 vcasp matis_biquad_load1
Xl1n vdd outn ctl1 vcasp matis_biquad_load1
Xl2p vdd lpp ctl2 vcasp matis_biquad_load2
Xl2n vdd lpn ctl2 vcasp matis_biquad_load2

* COMMON-MODE SENSE AND FEEDBACK
* The capacitors make the sense point follow the common mode at every frequency.
XRS1P outp sense1 vss rhigh w=0.5u l=110u b=0                ; 300 kOhm, 3 uS of damping a side
XRS1N outn sense1 vss rhigh w=0.5u l=110u b=0
XCS1P outp sense1 cap_cmim w=10u l=10u
XCS1N outn sense1 cap_cmim w=10u l=10u
XRS2P lpp sense2 vss rhigh w=0.5u l=110u b=0
XRS2N lpn sense2 vss rhigh w=0.5u l=110u b=0
XCS2P lpp sense2 cap_cmim w=10u l=10u
XCS2N lpn sense2 cap_cmim w=10u l=10u
Xcmfb1 vdd vss ctl1 vrefcm amp1 vtail matis_biquad_cmfb
Xcmfb2 vdd vss ctl2 vrefcm amp2 vtail matis_biquad_cmfb

* COMMON-MODE CONDUCTANCE
* Two fingers a side on the sense point put the node's common-mode pole well above the
* CMFB crossover and draw no differential current. With one, the wider loads raised the
* crossover to a lightly damped common-mode pole near 25 MHz.
XG1P x1p sense1 vss vss sg13_lv_nmos w=10u l=0.3u ng=2
XG1N x1n sense1 vss vss sg13_lv_nmos w=10u l=0.3u ng=2
XG2P x2p sense2 vss vss sg13_lv_nmos w=10u l=0.3u ng=2
XG2N x2n sense2 vss vss sg13_lv_nmos w=10u l=0.3u ng=2

* NODE 1 CAPACITORS
* cap_cmim is 1.5 fF/um2 and 40 aF/um of edge. A floating pair counts twice a side for the
* differential mode; the ground share gives each node its common-mode capacitance. Node 1
* carries 2.41 pF of floating pair and 3 x 1.09 pF to ground a side, node 2 a small floating
* pair and 2 x 1.03 pF to ground, so C2/C1 is 0.51 with the devices' and wiring capacitance.
* With two damping fingers that ratio sets Q, and sqrt(C1 C2) with gm sets f0. Node 2's ground
* units are the Q trim: 4 um less of their length raises Q at tt by about 3.
XC1A outp outn cap_cmim w=20u l=20u                          ; 0.60 pF, floating halves, plates swapped
XC1B outn outp cap_cmim w=20u l=20u
XC1GP1 outp vss cap_cmim w=26u l=27u                         ; 1.09 pF, three a side: ground share of C1
XC1GP2 outp vss cap_cmim w=26u l=27u
XC1GP3 outp vss cap_cmim w=26u l=27u
XC1GN1 outn vss cap_cmim w=26u l=27u
XC1GN2 outn vss cap_cmim w=26u l=27u
XC1GN3 outn vss cap_cmim w=26u l=27u

* NODE 2 CAPACITORS
XC2A lpp lpn cap_cmim w=20u l=1.5u                           ; 0.05 pF, floating halves, plates swapped
XC2B lpn lpp cap_cmim w=20u l=1.5u
XC2GP1 lpp vss cap_cmim w=30u l=22u                          ; 1.03 pF, two a side: ground share of C2, the Q trim
XC2GP2 lpp vss cap_cmim w=30u l=22u
XC2GN1 lpn vss cap_cmim w=30u l=22u
XC2GN2 lpn vss cap_cmim w=30u l=22u

.ends matis_biquad_core

.subckt matis_biquad vdd vss inp inn outp outn ibias
Xcore vdd vss inp inn outp outn ibias cm1 cm1 cm2 cm2 matis_biquad_core
.ends matis_biquad
