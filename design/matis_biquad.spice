* MATIS Gm-C Tow-Thomas bandpass biquad

* CASCODED PMOS LOAD, ONE SIDE
.subckt matis_biquad_load vdd out ctl vcasp
XMP x ctl vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24        ; 1.6 mA, long for low noise and g_o
XMPC out vcasp x vdd sg13_lv_pmos w=240u l=0.3u ng=24     ; cascode, gm r_o above 500
.ends matis_biquad_load

* COMMON-MODE FEEDBACK
* Resistive sense against the replica level, output on the load gates. The sense and the
* amplifier input are separate ports so that the loop can be opened at the amplifier gate.
.subckt matis_biquad_cmfb vdd vss outp outn ctl vref sense amp_in
XRSP outp sense vss rhigh w=0.5u l=110u b=0             ; 300 kOhm, adds 3 uS of damping
XRSN outn sense vss rhigh w=0.5u l=110u b=0
XMA da amp_in vss vss sg13_lv_nmos w=2.5u l=0.3u        ; half unit, 50 uA
XMB ctl vref vss vss sg13_lv_nmos w=2.5u l=0.3u
XPA da da vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1
XPB ctl da vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1
.ends matis_biquad_cmfb

* NODE: LOADS, CMFB AND COMMON-MODE CONDUCTANCE
* The diode and cross-coupled devices give a common-mode conductance of (g_d + g_x), about
* 1.2 gm, at device speed, so the cross-wired loop stays stable for common mode. Their
* differential conductance g_d - g_x is the damping of the node.
.subckt matis_biquad_node vdd vss outp outn vref vcasp ctl
Xlp vdd outp ctl vcasp matis_biquad_load
Xln vdd outn ctl vcasp matis_biquad_load
.ends matis_biquad_node

.subckt matis_biquad_core vdd vss inp inn outp outn ibias sense1 amp1 sense2 amp2

* REPLICA AND CASCODE BIAS
XMR ibias ibias vss vss sg13_lv_nmos w=5u l=0.3u          ; unit device, sets every gate level
XMCB vcasp ibias vss vss sg13_lv_nmos w=1.25u l=0.3u      ; quarter unit
XPCB vcasp vcasp vdd vdd sg13_lv_pmos w=1u l=1u           ; high VSG, leaves 0.3 V on the load

* INPUT COUPLING
XCIP inp gip cap_cmim w=18u l=18u                         ; 0.49 pF, 50x the gm_in gate
XCIN inn gin cap_cmim w=18u l=18u
XRIP gip ibias vss rhigh w=0.5u l=73u b=0                 ; 200 kOhm to the replica level
XRIN gin ibias vss rhigh w=0.5u l=73u b=0

* GM_IN, CROSSED FOR A NON-INVERTING PEAK
XMIP outn gip vss vss sg13_lv_nmos w=2.9u l=0.3u          ; H0 of +4 dB at Q 23
XMIN outp gin vss vss sg13_lv_nmos w=2.9u l=0.3u

* GM_F, NODE 1 TO NODE 2
XMFP lpp outp vss vss sg13_lv_nmos w=35u l=0.3u ng=7      ; 7 units, gm 6.1 mS
XMFN lpn outn vss vss sg13_lv_nmos w=35u l=0.3u ng=7

* GM_FB, NODE 2 TO NODE 1, CROSSED
XMBP outn lpp vss vss sg13_lv_nmos w=35u l=0.3u ng=7
XMBN outp lpn vss vss sg13_lv_nmos w=35u l=0.3u ng=7

* NODE 1 DIODE AND CROSS-COUPLED LOADS
XD1P outp outp vss vss sg13_lv_nmos w=23u l=0.3u ng=4     ; g_d
XD1N outn outn vss vss sg13_lv_nmos w=23u l=0.3u ng=4
XX1P outp outn vss vss sg13_lv_nmos w=24.1u l=0.3u ng=4   ; g_x, set by simulation for Q 23
XX1N outn outp vss vss sg13_lv_nmos w=24.1u l=0.3u ng=4

* NODE 2 DIODE AND CROSS-COUPLED LOADS
XD2P lpp lpp vss vss sg13_lv_nmos w=21u l=0.3u ng=4
XD2N lpn lpn vss vss sg13_lv_nmos w=21u l=0.3u ng=4
XX2P lpp lpn vss vss sg13_lv_nmos w=25.7u l=0.3u ng=4
XX2N lpn lpp vss vss sg13_lv_nmos w=25.7u l=0.3u ng=4

* LOADS AND CMFB
Xnode1 vdd vss outp outn ibias vcasp ctl1 matis_biquad_node
Xnode2 vdd vss lpp lpn ibias vcasp ctl2 matis_biquad_node
Xcmfb1 vdd vss outp outn ctl1 ibias sense1 amp1 matis_biquad_cmfb
Xcmfb2 vdd vss lpp lpn ctl2 ibias sense2 amp2 matis_biquad_cmfb

* NEUTRALISATION OF THE LOOP PAIRS
XCNF1 outp lpn cap_cmim w=2.6u l=2.6u                     ; C_gd of a 35 um pair device
XCNF2 outn lpp cap_cmim w=2.6u l=2.6u
XCNB1 lpp outp cap_cmim w=2.6u l=2.6u
XCNB2 lpn outn cap_cmim w=2.6u l=2.6u

* NODE 1 CAPACITORS
XC1A outp outn cap_cmim w=20u l=20u                       ; floating halves, plates swapped
XC1B outn outp cap_cmim w=20u l=20u
XC1GP1 outp vss cap_cmim w=26u l=25u                      ; ground share for common mode
XC1GP2 outp vss cap_cmim w=26u l=25u
XC1GN1 outn vss cap_cmim w=26u l=25u
XC1GN2 outn vss cap_cmim w=26u l=25u

* NODE 2 CAPACITORS
XC2A lpp lpn cap_cmim w=20u l=20u
XC2B lpn lpp cap_cmim w=20u l=20u
XC2GP1 lpp vss cap_cmim w=26u l=25u
XC2GP2 lpp vss cap_cmim w=26u l=25u
XC2GN1 lpn vss cap_cmim w=26u l=25u
XC2GN2 lpn vss cap_cmim w=26u l=25u

* WIRE LOADS
XW1P outp vss cparasitic c=30f
XW1N outn vss cparasitic c=30f
XW2P lpp vss cparasitic c=30f
XW2N lpn vss cparasitic c=30f
.ends matis_biquad_core

.subckt matis_biquad vdd vss inp inn outp outn ibias
Xcore vdd vss inp inn outp outn ibias cm1 cm1 cm2 cm2 matis_biquad_core
.ends matis_biquad
