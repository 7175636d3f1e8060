* MATIS Gm-C Tow-Thomas bandpass biquad

* Every NMOS in the signal path is built from identical 5 um fingers, because the kit's
* threshold moves with finger width. At the design current (I_U = 80 uA from core T) a unit
* finger is 5u/0.3u at 40 uA, a tail finger 5u/0.5u at 10 uA and a cascode finger 5u/0.13u
* at 40 uA. gm, damping and H0 are finger counts.

* CASCODED PMOS LOADS, ONE SIDE
* Fingers stay at 10 um, because wider PMOS fingers fall into another model bin with
* 0.13 V more threshold. Both loads run near 7 uA a finger.
.subckt matis_biquad_load1 vdd out ctl vcasp
XMP x ctl vdd vdd sg13_lv_pmos w=960u l=0.5u ng=96       ; node 1, vsd_sat near 0.13 V
XMPC out vcasp x vdd sg13_lv_pmos w=960u l=0.5u ng=96
.ends matis_biquad_load1

.subckt matis_biquad_load2 vdd out ctl vcasp
XMP x ctl vdd vdd sg13_lv_pmos w=800u l=0.5u ng=80       ; node 2
XMPC out vcasp x vdd sg13_lv_pmos w=800u l=0.5u ng=80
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
XPA da da vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4            ; wide, keeps the input pair saturated at 1.08 V
XPB ctl da vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
.ends matis_biquad_cmfb

.subckt matis_biquad_core vdd vss inp inn outp outn vtail sense1 amp1 sense2 amp2

* TAIL REFERENCE
* ibias from core T. The reference fingers sit at the tails' own V_DS, held by a unit on the
* common-mode reference, so the tails copy I_U with no length-modulation error.
XTC vtail vrefcm td vss sg13_lv_nmos w=10u l=0.3u ng=2
XTD td vtail vss vss sg13_lv_nmos w=40u l=0.5u ng=8          ; eight tail fingers

* BIAS BRANCHES AT I_U
XTM1 pm vtail vss vss sg13_lv_nmos w=40u l=0.5u ng=8
XPM1 pm pm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XPM2 vrefcm pm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XPM3 vcn pm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XTM2 vcasp vtail vss vss sg13_lv_nmos w=40u l=0.5u ng=8

* Common-mode reference
* One unit's V_GS above I_U Rs, so every pair's common source (and its tail) sits near 0.13 V.
XMR vrefcm vrefcm sr vss sg13_lv_nmos w=10u l=0.3u ng=2
XRS sr vss vss rppd w=1u l=4.7u b=0                          ; 1.4 kOhm

* NMOS cascode gate
* A cascode replica at cascode density over I_U Ry puts every pair's drain near 0.35 V.
XMRC vcn vcn yr vss sg13_lv_nmos w=10u l=0.13u ng=2
XRY yr vss vss rppd w=1u l=14u b=0                           ; 3.9 kOhm

* PMOS cascode gate
* A load-type diode at five times the load density puts the main load devices about one
* overdrive from the supply at every corner and bias.
XPRC vcasp vcasp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2

* INPUT COUPLING
XCIP inp gip cap_cmim w=18u l=18u                            ; 0.49 pF, 20x the gm_in gates
XCIN inn gin cap_cmim w=18u l=18u
XRIP gip vrefcm vss rhigh w=0.5u l=73u b=0                   ; 200 kOhm
XRIN gin vrefcm vss rhigh w=0.5u l=73u b=0

* GM_IN, CROSSED FOR A NON-INVERTING PEAK
XMIP x1n gip sin vss sg13_lv_nmos w=10u l=0.3u ng=2          ; H0 = gm_in/(G_1 + G_2), about +10 dB
XMIN x1p gin sin vss sg13_lv_nmos w=10u l=0.3u ng=2
XTIN sin vtail vss vss sg13_lv_nmos w=80u l=0.5u ng=16

* GM_FB, NODE 2 TO NODE 1, CROSSED
XMBP x1n lpp sfb vss sg13_lv_nmos w=70u l=0.3u ng=14         ; 14 fingers, gm near 6.5 mS
XMBN x1p lpn sfb vss sg13_lv_nmos w=70u l=0.3u ng=14
XTFB sfb vtail vss vss sg13_lv_nmos w=560u l=0.5u ng=112

* DAMPING, NODE 1 ONTO ITSELF
* One finger against fourteen sets G_D, and with it Q and H0.
XMDP x1p outp sdm vss sg13_lv_nmos w=5u l=0.3u ng=1
XMDN x1n outn sdm vss sg13_lv_nmos w=5u l=0.3u ng=1
XTDM sdm vtail vss vss sg13_lv_nmos w=40u l=0.5u ng=8

* GM_F, NODE 1 TO NODE 2
XMFP x2p outp sf vss sg13_lv_nmos w=70u l=0.3u ng=14
XMFN x2n outn sf vss sg13_lv_nmos w=70u l=0.3u ng=14
XTF sf vtail vss vss sg13_lv_nmos w=560u l=0.5u ng=112

* NMOS CASCODES, ONE FINGER FOR EVERY PAIR FINGER BELOW
XK1P outp vcn x1p vss sg13_lv_nmos w=85u l=0.13u ng=17
XK1N outn vcn x1n vss sg13_lv_nmos w=85u l=0.13u ng=17
XK2P lpp vcn x2p vss sg13_lv_nmos w=70u l=0.13u ng=14
XK2N lpn vcn x2n vss sg13_lv_nmos w=70u l=0.13u ng=14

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
* One finger a side on the sense point puts the node's common-mode pole well above the
* CMFB crossover and draws no differential current.
XG1P x1p sense1 vss vss sg13_lv_nmos w=5u l=0.3u ng=1
XG1N x1n sense1 vss vss sg13_lv_nmos w=5u l=0.3u ng=1
XG2P x2p sense2 vss vss sg13_lv_nmos w=5u l=0.3u ng=1
XG2N x2n sense2 vss vss sg13_lv_nmos w=5u l=0.3u ng=1

* NODE 1 CAPACITORS
* cap_cmim is 1.5 fF/um2 and 40 aF/um of edge. The floating pair (1.21 pF) counts twice
* a side for the differential mode, 2.41 pF; the ground share gives the common mode its
* capacitance (the review's SR-1). C1 is 3.71 pF a side and C2 4.60 pF in cap_cmim (ratio 0.81), before the
* devices' and wiring capacitance; C1/C2 was set on the extracted netlist for Q 24.4 at tt
* (biquad_ac), and sqrt(C1 C2) with gm sets f0.
XC1A outp outn cap_cmim w=20u l=20u                          ; 0.60 pF, floating halves, plates swapped
XC1B outn outp cap_cmim w=20u l=20u
XC1GP1 outp vss cap_cmim w=26u l=11u                         ; 0.43 pF, three a side: ground share of C1
XC1GP2 outp vss cap_cmim w=26u l=11u
XC1GP3 outp vss cap_cmim w=26u l=11u
XC1GN1 outn vss cap_cmim w=26u l=11u
XC1GN2 outn vss cap_cmim w=26u l=11u
XC1GN3 outn vss cap_cmim w=26u l=11u

* NODE 2 CAPACITORS
XC2A lpp lpn cap_cmim w=20u l=20u                            ; 0.60 pF, floating halves, plates swapped
XC2B lpn lpp cap_cmim w=20u l=20u
XC2GP1 lpp vss cap_cmim w=26u l=28u                          ; 1.10 pF, two a side: ground share of C2, units at most 30 by 30 um
XC2GP2 lpp vss cap_cmim w=26u l=28u
XC2GN1 lpn vss cap_cmim w=26u l=28u
XC2GN2 lpn vss cap_cmim w=26u l=28u

.ends matis_biquad_core

.subckt matis_biquad vdd vss inp inn outp outn ibias
Xcore vdd vss inp inn outp outn ibias cm1 cm1 cm2 cm2 matis_biquad_core
.ends matis_biquad
