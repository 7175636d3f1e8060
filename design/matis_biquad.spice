* MATIS Gm-C Tow-Thomas bandpass biquad

* Every NMOS in the signal path is built from identical 5 um fingers, because the kit's
* threshold moves with finger width. At the design current (I_U = 80 uA, ibias = 2 I_U from
* core T) a unit finger is 5u/0.3u at 40 uA, a tail finger 5u/0.3u at 10 uA and a cascode finger 5u/0.2u
* at about 13 uA, three for every pair finger. gm, damping and H0 are finger counts.

* The stack under each node (tail, pair, cascode) and above it (two PMOS) shares 1.08 V at
* slow_cold and 1.35 times I_U with 45 to 151 mV over saturation on every device
* (bench/blocks/biquad_headroom.spice, schematic). At fast_hot, 1.32 V and 0.75 times I_U the
* tails and pairs sit up to 49 mV under vdss, because I_U Rs and I_U Ry follow the current
* (bench/blocks/biquad_headroom_fast.spice). Every bias that sets a V_DS in the stack
* comes from a replica, referred to ground or to the common-mode reference, not to the supply.

* CASCODED PMOS LOADS, ONE SIDE
* Fingers stay at 10 um, because wider PMOS fingers fall into another model bin with
* 0.13 V more threshold. Short and wide for a low vsd_sat: the loads run near 6.9 (node 1)
* and 7.5 uA (node 2) a finger at I_U, the common-mode conductance's current included.
* The cascodes sit in an n-well of their own on cascode_well, a replica of their source
* potential. On vdd their drain junction moved f0 with the supply, and on their own source
* it put a negative conductance on the node.
.subckt matis_biquad_load1 vdd out ctl vcasp well
XMP x ctl vdd vdd sg13_lv_pmos w=1600u l=0.3u ng=160     ; node 1
XMPC out vcasp x well sg13_lv_pmos w=1600u l=0.3u ng=160
.ends matis_biquad_load1

.subckt matis_biquad_load2 vdd out ctl vcasp well
XMP x ctl vdd vdd sg13_lv_pmos w=1200u l=0.3u ng=120     ; node 2
XMPC out vcasp x well sg13_lv_pmos w=1200u l=0.3u ng=120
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
* ibias (2 I_U) from core T. The reference fingers sit at the tails' own V_DS, held by two
* units on the common-mode reference, so the tails copy I_U with no length-modulation error.
* Sixteen fingers, because the reference's threshold mismatch against the tails moves f0:
* with eight it spread f0 by 1.4 % (one sigma, slow_cold).
XTC vtail vrefcm td vss sg13_lv_nmos w=20u l=0.3u ng=4
XTD td vtail vss vss sg13_lv_nmos w=80u l=0.3u ng=16         ; sixteen tail fingers

* BIAS BRANCHES AT I_U
* XTM1 copies I_U at the tails' V_DS like XTD, behind a unit on vrefcm like XTC. vrefcm is fed
* from this same branch, so XTMS gives pm a small current of its own: without it the
* chain's operating point at slow_cold did not converge, and the branch could rest at zero.
* The PMOS mirror is long and at a low density. XPM3 is left 92 mV at slow_cold, 1.08 V and
* 1.35 times I_U, 33 mV below its vdss, so vcn sags at that one point.
XTM1 tm1 vtail vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XTMC1 pm vrefcm tm1 vss sg13_lv_nmos w=10u l=0.3u ng=2
XTMS pm vtail vss vss sg13_lv_nmos w=5u l=10u                ; 4 uA at slow_cold, start path for pm
XPM1 pm pm vdd vdd sg13_lv_pmos w=320u l=1u ng=32
XPM2 vrefcm pm vdd vdd sg13_lv_pmos w=330u l=1u ng=33          ; one finger more makes up what XPR draws from vrefcm
XPM3 vcn pm vdd vdd sg13_lv_pmos w=320u l=1u ng=32

* Common-mode reference
* One unit's V_GS above I_U Rs, so every pair's common source (and its tail) sits at the
* tails' vds_sat plus about 55 mV at slow_cold and 1.35 times I_U.
XMR vrefcm vrefcm sr vss sg13_lv_nmos w=10u l=0.3u ng=2
XRS sr vss vss rppd w=1u l=5.6u b=0                          ; 1.6 kOhm

* NMOS cascode gate
* A cascode replica at the cascodes' density over I_U Ry puts every pair's drain I_U Ry
* above ground. Ry shares the pair's V_GS between pair and cascode: a larger Ry starves the
* cascodes at fast_hot and 1.35 times I_U, a smaller one the pairs at 0.75 times I_U. The
* replica runs at the cascodes' density with the common-mode conductance's current included,
* four fingers for I_U.
XMRC vcn vcn yr vss sg13_lv_nmos w=20u l=0.2u ng=4
XRY yr vss vss rppd w=1u l=16.2u b=0                         ; 4.36 kOhm

* PMOS cascode gate
* A diode of load fingers hangs from the common-mode reference at about 1/85 of the loads'
* density, so the cascodes' V_SD is the V_SG difference of the two densities and follows
* neither the supply nor the current. The sink is a tail finger made about 50 times longer.
XPR vcasp_ref vcasp_ref vrefcm vrefcm sg13_lv_pmos w=240u l=0.3u ng=24   ; own n-well on vrefcm
XTM2 vcasp_ref vtail vss vss sg13_lv_nmos w=5u l=14u                    ; 1.9 uA at tt and I_U

* Cascode well and gate driver
* vcasp_ref carries 2 uA and cannot hold the 13 pF of cascode gates, which the supply ramp
* lifts to 0.8 V, so vcasp is driven through two load-finger stages: a follower from
* vcasp_ref puts cascode_well at the cascodes' source potential, and a diode down from it
* gives vcasp back. XPX runs below the follower's density, which sets the cascodes' V_SD
* a few mV higher. XTM3's current comes from the PMOS mirror, as XPM5's does, so the
* follower's share does not move with the supply.
XPM5 cascode_well pm vdd vdd sg13_lv_pmos w=240u l=1u ng=24           ; 3/4 I_U
XPW vss vcasp_ref cascode_well cascode_well sg13_lv_pmos w=40u l=0.3u ng=4   ; follower, 3/8 I_U
XPX vcasp vcasp cascode_well cascode_well sg13_lv_pmos w=70u l=0.3u ng=7   ; diode, 3/8 I_U
XPM6 vcasp_sink pm vdd vdd sg13_lv_pmos w=40u l=1u ng=4              ; I_U/8
XND vcasp_sink vcasp_sink vss vss sg13_lv_nmos w=5u l=0.3u ng=1   ; I_U/8
XTM3 vcasp vcasp_sink vss vss sg13_lv_nmos w=15u l=0.3u ng=3  ; 3/8 I_U, pulls the 13 pF of cascode gates down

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

* NMOS CASCODES, THREE FINGERS FOR EVERY PAIR FINGER BELOW
* Their C_gs on the pair's drain, over their gm, is most of each integrator's excess phase,
* which grows with f0 and so spreads Q over process and temperature. With Q re-centred each
* time, four fingers a pair finger gave Q 19.2 to 29.1 at 0 and 70 C over tt, ss and ff at
* I_U, three give 19.6 to 28.6, and two gave 18.6 to 26.0 but f0 moved 1.5 % over the supply
* at slow_cold and 1.35 times I_U, where the higher vcn takes XPM3 further out of saturation
* (schematic, scratch decks outside signoff).
XK1P outp vcn x1p vss sg13_lv_nmos w=285u l=0.2u ng=57
XK1N outn vcn x1n vss sg13_lv_nmos w=285u l=0.2u ng=57
XK2P lpp vcn x2p vss sg13_lv_nmos w=210u l=0.2u ng=42
XK2N lpn vcn x2n vss sg13_lv_nmos w=210u l=0.2u ng=42

* LOADS
Xl1p vdd outp ctl1 vcasp cascode_well matis_biquad_load1
Xl1n vdd outn ctl1 vcasp cascode_well matis_biquad_load1
Xl2p vdd lpp ctl2 vcasp cascode_well matis_biquad_load2
Xl2n vdd lpn ctl2 vcasp cascode_well matis_biquad_load2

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
* carries 2.41 pF of floating pair and 3 x 1.30 pF to ground a side, node 2 a small floating
* pair and 2 x 0.84 pF to ground. With two damping fingers C2/C1 sets Q, and sqrt(C1 C2) with
* gm sets f0. Less excess phase needed a lower C2/C1 for the same Q, and C1 grew with it to
* keep f0. Node 2's ground units are the Q trim: 2 um less of their length raises Q at tt by
* about 2.
XC1A outp outn cap_cmim w=20u l=20u                          ; 0.60 pF, floating halves, plates swapped
XC1B outn outp cap_cmim w=20u l=20u
XC1GP1 outp vss cap_cmim w=30u l=28u                         ; 1.30 pF, three a side: ground share of C1
XC1GP2 outp vss cap_cmim w=30u l=28u
XC1GP3 outp vss cap_cmim w=30u l=28u
XC1GN1 outn vss cap_cmim w=30u l=28u
XC1GN2 outn vss cap_cmim w=30u l=28u
XC1GN3 outn vss cap_cmim w=30u l=28u

* NODE 2 CAPACITORS
XC2A lpp lpn cap_cmim w=20u l=1.5u                           ; 0.05 pF, floating halves, plates swapped
XC2B lpn lpp cap_cmim w=20u l=1.5u
XC2GP1 lpp vss cap_cmim w=30u l=17.95u                         ; 0.81 pF, two a side: ground share of C2, the Q trim
XC2GP2 lpp vss cap_cmim w=30u l=17.95u
XC2GN1 lpn vss cap_cmim w=30u l=17.95u
XC2GN2 lpn vss cap_cmim w=30u l=17.95u

.ends matis_biquad_core

.subckt matis_biquad vdd vss inp inn outp outn ibias
Xcore vdd vss inp inn outp outn ibias cm1 cm1 cm2 cm2 matis_biquad_core
.ends matis_biquad
