.subckt matis_buffer vdd vss inp inn outp outn ibias

* BIAS INPUT
XB0 ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2      ; 100 uA from the bias block

* GATE REFERENCE
* vref is a replica V_GS above 0.3 V, so the outputs sit near 0.3 V.
XB3 pgb ibias vss vss sg13_lv_nmos w=2u l=1u              ; 20 uA
XB4 pgb pgb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XB5 vref pgb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4       ; wide, vdd - vref is only 0.3 V
XB6 vref vref vrs vss sg13_lv_nmos w=1.2u l=0.13u         ; follower at 1/50, same density
XRB vrs vss vss rppd w=0.5u l=29u b=0                     ; 15 kOhm, 0.3 V at 20 uA
XCB vref vss cap_cmim w=10u l=10u                         ; quiets the shared reference

* INPUT COUPLING
* Top plates face the biquad, so the bottom-plate parasitic loads the gate side.
XCP1 inp gp cap_cmim w=28u l=28u                          ; 1.2 pF, 21x the gate side
XCN1 inn gn cap_cmim w=28u l=28u
XCbp gp vss cparasitic c=20f                              ; bottom plates to substrate, estimate
XCbn gn vss cparasitic c=20f
* 100 kOhm, so node 1 sees about 10 uS.
XRP gp vref vss rhigh w=0.5u l=34u b=0
XRN gn vref vss rhigh w=0.5u l=34u b=0

* FOLLOWERS
XF1 vdd gp outp vss sg13_lv_nmos w=60u l=0.13u ng=12      ; gm near 10 mS at 1 mA
XF2 vdd gn outn vss sg13_lv_nmos w=60u l=0.13u ng=12

* SINKS, 10x
XS1 outp ibias vss vss sg13_lv_nmos w=100u l=1u ng=20     ; long, its gds costs gain
XS2 outn ibias vss vss sg13_lv_nmos w=100u l=1u ng=20

* START-UP BOOST
* The gates re-bias through 100 kOhm from 1.2 pF, too slowly for start-up at slow_cold. While
* the output common mode sits more than about 20 mV under its operating point, XU12 and XU13 push
* up to 20 uA into the gates. At the operating point the injectors are off, so they add no
* conductance or noise. A diode clamp across the resistors would not help, because the gate
* error stays under 0.3 V, below a PMOS threshold at slow_cold.
XU1 vdd vref replica vss sg13_lv_nmos w=2.5u l=0.13u      ; same density as XF1
XU2 replica ibias vss vss sg13_lv_nmos w=4u l=1u          ; 40 uA
XU3 tail pgb vdd vdd sg13_lv_pmos w=5u l=0.5u             ; 5 uA
XU4 sense outp tail vdd sg13_lv_pmos w=4u l=1u            ; 4 um2 against offset
XU5 sense outn tail vdd sg13_lv_pmos w=4u l=1u
XU6 mirror replica tail vdd sg13_lv_pmos w=12u l=1u ng=3  ; 1.5x the sense pair, trips 13 mV below the replica
XU7 mirror mirror vss vss sg13_lv_nmos w=2u l=1u          ; 1:1 mirror
XU8 sense mirror vss vss sg13_lv_nmos w=2u l=1u
XU9 boost sense limit vss sg13_lv_nmos w=0.5u l=2u        ; long, little leakage at fast_hot
XU10 limit ibias vss vss sg13_lv_nmos w=2u l=1u           ; 20 uA ceiling
XU11 boost boost vdd vdd sg13_lv_pmos w=0.5u l=0.5u       ; 1:1 to each injector
XU12 gp boost vdd vdd sg13_lv_pmos w=0.5u l=0.5u         ; small, its drain loads the gate side
XU13 gn boost vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* WIRE LOADS
XCw1 inp vss cparasitic c=10f
XCw2 inn vss cparasitic c=10f

.ends matis_buffer
