.subckt matis_bias vdd vss trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq

* CORE P
XP1 pgp pgp vdd vdd sg13_lv_pmos w=16u l=1u ng=4          ; diode, 25 uA a branch
XP2 ngp pgp srp vdd sg13_lv_pmos w=64u l=1u ng=16         ; K = 4
XRP srp vdd vss rsil w=0.5u l=307u b=0                    ; 4.2 kOhm sets 25 uA
XP3 pgp ngp vss vss sg13_lv_nmos w=8u l=2u ng=2           ; long for mirror accuracy
XP4 ngp ngp vss vss sg13_lv_nmos w=8u l=2u ng=2

* core P start-up
XP11 pgp sup ngp vss sg13_lv_nmos w=1u l=0.5u             ; injects while sup is high
XP12 sup vss vdd vdd sg13_lv_pmos w=0.15u l=10u           ; weak pull-up, 0.6 uA residual
XP13 sup ngp vss vss sg13_lv_nmos w=1u l=1u               ; sinks far more than the pull-up

* ib_pre sink, 4x
* No cascode on this pin, because the preamplifier's diode leaves it near 0.3 V at slow_cold.
XP5 ib_pre ngp vss vss sg13_lv_nmos w=32u l=2u ng=8

* ib_buf source, 4x, cascoded
XP7 vcp ngp vss vss sg13_lv_nmos w=4u l=2u                ; 12.5 uA
XP8 vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=1u              ; 1/8 density puts dpp near 0.9 V
XP14 dpp pgp vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XP15 ib_buf vcp dpp vdd sg13_lv_pmos w=64u l=0.5u ng=16

* CORE T
XT1 ngt ngt vss vss sg13_lv_nmos w=3.6u l=2u ng=2         ; IC above 20, straightens f0 against the code
XT2 pgt ngt srt vss sg13_lv_nmos w=14.4u l=2u ng=8        ; K = 4
XT3 ngt pgt vdd vdd sg13_lv_pmos w=32u l=1u ng=8          ; wide, keeps XT2 out of triode at code 31
XT4 pgt pgt vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* core T start-up
XT11 pgt sut ngt vss sg13_lv_nmos w=1u l=0.5u
XT12 sut vss vdd vdd sg13_lv_pmos w=0.15u l=10u           ; weak pull-up, 0.6 uA residual
XT13 sut ngt vss vss sg13_lv_nmos w=1u l=1u

* ib_bq source, 1.47x, sets f0 of code 16 near 200 MHz
XT5 ib_bq pgt vdd vdd sg13_lv_pmos w=47u l=1u ng=10

* TRIM DAC
* Every bit is a whole number of identical rppd units, each with its own switch
* slice, so the weights stay binary whatever the switch resistance. Gu/G0 is 0.0124,
* from a sweep of the whole chain: f0 grows a little slower than G, so the span needs it.
XR0 srt dg0 vss rppd w=2u l=27.6u b=0                     ; G0, 3.6 kOhm with its switch, centres the span
XS0 dg0 vdd vss vss sg13_lv_nmos w=31u l=0.13u ng=8       ; always on, Ron/R close to the units
XR4 srt dg4 vss rppd w=0.5u l=568u b=0 m=16               ; 16 Gu
XS4 dg4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16
XR3 srt dg3 vss rppd w=0.5u l=568u b=0 m=8
XS3 dg3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8
XR2 srt dg2 vss rppd w=0.5u l=568u b=0 m=4
XS2 dg2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
XR1 srt dg1 vss rppd w=0.5u l=568u b=0 m=2
XS1 dg1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
XRU srt dgu vss rppd w=0.5u l=568u b=0                    ; unit, 290 kOhm with its switch
XSU dgu trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u         ; 1.5 kOhm, 0.6 % of the unit

* WIRE LOADS
XCw1 srt vss cparasitic c=50f                             ; across the resistor array
XCw2 ib_pre vss cparasitic c=50f                          ; bias lines to the other blocks
XCw3 ib_buf vss cparasitic c=50f
XCw4 ib_bq vss cparasitic c=50f

.ends matis_bias
