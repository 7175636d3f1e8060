* ONE TRIM UNIT
.subckt matis_bias_slice top gate vss
XR top d vss rppd w=0.6594u l=253.2u b=0                   ; with G0, codes 0 and 31 at 169.8 and 230.6 MHz, largest step 1.985 MHz (trim bench, tt, extracted biquad)
XS d gate vss vss sg13_lv_nmos w=6.72u l=0.13u            ; 0.1 % of the unit, so its move with vdd leaves G alone
.ends matis_bias_slice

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
* XT1 is made of the biquad's unit transconductor fingers at their density: its source sits
* I_U Rs and its drain I_U Ry above ground, both from rppd copies of Rs and Ry, as the pairs'
* do. Its gm then follows the DAC conductance the way the biquad's gm does, over the code as
* well as over temperature and supply, so the law needs no correction element.
* The core runs at 2 I_U with K = 16, because the threshold mismatch of XT1 against XT2
* sets f0's spread over samples. With two fingers at I_U and K = 4 core T spread f0 by 4.5 %
* (one sigma, slow_cold, code 31), and the whole chain now spreads by 1.8 %. Four times the
* area left the chain's operating point unconverged at some corners. K = 16 makes f0 fall
* faster with temperature than K = 4 did (about -230 ppm/K at tt and code 16).
XT1 d1 ngt s1 vss sg13_lv_nmos w=20u l=0.3u ng=4          ; four unit fingers at 2 I_U
XT1C dt1 vct d1 vss sg13_lv_nmos w=400u l=0.2u ng=80      ; at XTR1's density
XRS1a s1 vss vss rppd w=4u l=15.5u b=0                    ; carry XT1 and XTR1 (3 I_U) at I_U Rs, wide for matching
XRS1b s1 vss vss rppd w=4u l=15.5u b=0

* The gate is taken about a quarter of the way down from the cascode's drain to XT1's drain. At
* fast_hot and code 0 the unit's V_GS is only 0.15 V above its V_DS, too little for a cascode
* whose own drain is the gate. The divider current returns into d1, so XT1 still carries
* exactly the mirror current.
XRL dt1 ngt vss rppd w=1u l=75u b=0                       ; 19 kOhm
XRD ngt d1 vss rppd w=1u l=197u b=0                       ; 50 kOhm, about 5 uA at slow_cold

* XT2's cascode replica is referred to XT2's own source, so XT2 runs at a fixed share of XT1's
* V_DS whatever the code, supply and temperature, and DIBL does not move K. The share is 0.8:
* with K = 16 the DAC drop is about 70 mV larger than with K = 4, and at XT1's full V_DS the
* cascode XT2C and the feed XT7 sat deep in triode at 1.08 V, 70 C and code 31, where f0 rose
* 2.6 % from 1.2 to 1.08 V at ff. At 0.8 XT2C is still up to 60 mV under vdss there
* (bias_op), and f0 moves at most 0.22 % from 1.2 to 1.08 V (drift, fast_hot). A lower share
* makes f0 fall faster with temperature.
* XRS2 is one of XRS1's units and carries half of XRS1's current, so the two drops cancel
* in the loop and only the DAC sets the current.
XT2a d2 ngt s2 vss sg13_lv_nmos w=80u l=0.3u ng=16        ; 32 fingers at I_U, K = 16
XT2b d2 ngt s2 vss sg13_lv_nmos w=80u l=0.3u ng=16
XT2C pgt vct2 d2 vss sg13_lv_nmos w=400u l=1u ng=80      ; long, because its drain follows vdd
XRS2 s2 srt vss rppd w=4u l=15.5u b=0                     ; carries 1.5 I_U (XT2 and XTR2)

* cascode replicas
* XTR2's current flows through the DAC, so any drift of its feed against the mirror moves the
* current like a DAC error. The replicas therefore run at half of their branch current, and
* the feeds are uncascoded PMOS copies, because a cascode does not fit above vct at 1.08 V.
* At l = 0.75 um a feed holds its ratio to XT3 within 0.15 % from 0 to 70 C at its higher
* V_SD. Longer copies drifted 5 % (2 um) and 2 % (1 um) and set f0 rising with temperature.
* The feeds' length modulation also offsets XT2C's drain term over the supply.
XTR1 vct vct yt1 vss sg13_lv_nmos w=200u l=0.2u ng=40     ; I_U at XT1C's density, for a low vct
XRY1 yt1 s1 vss rppd w=2u l=22u b=0                       ; 2.9 kOhm at I_U, about Ry - Rs
XTR2 vct2 vct2 yt2 vss sg13_lv_nmos w=200u l=1u ng=40     ; I_U/2 at XT2C's density
XRY2a yt2 ym2 vss rppd w=2u l=17.6u b=0                   ; two of 0.8 XRY1 in series
XRY2b ym2 s2 vss rppd w=2u l=17.6u b=0
XT6 vct pgt vdd vdd sg13_lv_pmos w=384u l=0.75u ng=48     ; I_U
XT7 vct2 pgt vdd vdd sg13_lv_pmos w=192u l=0.75u ng=24    ; I_U/2

* PMOS mirror
* The diode and the copies into XT1 and ib_bq are cascoded at one density.
XT4 at4 pgt vdd vdd sg13_lv_pmos w=512u l=1u ng=64        ; diode at I_U, wide so XT2C fits at slow_cold
XT4C pgt pct at4 vdd sg13_lv_pmos w=384u l=0.5u ng=64
XT3 at3 pgt vdd vdd sg13_lv_pmos w=1024u l=1u ng=128      ; 2 I_U into XT1
XT3C dt1 pct at3 vdd sg13_lv_pmos w=768u l=0.5u ng=128
XTPC pct pct vdd vdd sg13_lv_pmos w=4u l=1u               ; with XTPN, sets the mirror devices' V_SD
XTPN pct ngt vss vss sg13_lv_nmos w=0.5u l=1u             ; about 9 uA

* core T start-up
* XT13 senses the replica, whose gate is low in every dead state. It is long, so that the
* start-up holds until vct is well up.
XT11 pgt sut vss vss sg13_lv_nmos w=2u l=0.5u             ; pulls the PMOS gates down while sut is high, doubled with the core
XT12 sut vss vdd vdd sg13_lv_pmos w=0.15u l=10u           ; weak pull-up, 0.6 uA residual
XT13 sut vct vss vss sg13_lv_nmos w=1u l=4u               ; sinks far more than the pull-up once the core runs
XT14 pct sut vss vss sg13_lv_nmos w=2u l=0.5u             ; cascodes fully on until the core runs

* ib_bq source, 1:1 with XT3
* Its drain sits on the biquad's tail reference, which takes 2 I_U.
XT5 at5 pgt vdd vdd sg13_lv_pmos w=1024u l=1u ng=128
XT5C ib_bq pct at5 vdd sg13_lv_pmos w=768u l=0.5u ng=128

* TRIM DAC
* Every bit is a whole number of identical rppd units, each with its own switch slice, so the
* weights stay binary whatever the switch resistance. Gu/G0 comes from a sweep of the whole chain.
* The DAC carries 1.5 I_U (XT2 and XTR2).
XR0 srt dg0 vss rppd w=3.254u l=14.98u b=0              ; G0, centres the span
XS0 dg0 vdd vss vss sg13_lv_nmos w=673u l=0.13u ng=182   ; always on, Ron/R as in the units

* trim4, 16 units
XU4_0 srt trim4 vss matis_bias_slice
XU4_1 srt trim4 vss matis_bias_slice
XU4_2 srt trim4 vss matis_bias_slice
XU4_3 srt trim4 vss matis_bias_slice
XU4_4 srt trim4 vss matis_bias_slice
XU4_5 srt trim4 vss matis_bias_slice
XU4_6 srt trim4 vss matis_bias_slice
XU4_7 srt trim4 vss matis_bias_slice
XU4_8 srt trim4 vss matis_bias_slice
XU4_9 srt trim4 vss matis_bias_slice
XU4_10 srt trim4 vss matis_bias_slice
XU4_11 srt trim4 vss matis_bias_slice
XU4_12 srt trim4 vss matis_bias_slice
XU4_13 srt trim4 vss matis_bias_slice
XU4_14 srt trim4 vss matis_bias_slice
XU4_15 srt trim4 vss matis_bias_slice

* trim3, 8 units
XU3_0 srt trim3 vss matis_bias_slice
XU3_1 srt trim3 vss matis_bias_slice
XU3_2 srt trim3 vss matis_bias_slice
XU3_3 srt trim3 vss matis_bias_slice
XU3_4 srt trim3 vss matis_bias_slice
XU3_5 srt trim3 vss matis_bias_slice
XU3_6 srt trim3 vss matis_bias_slice
XU3_7 srt trim3 vss matis_bias_slice

* trim2, 4 units
XU2_0 srt trim2 vss matis_bias_slice
XU2_1 srt trim2 vss matis_bias_slice
XU2_2 srt trim2 vss matis_bias_slice
XU2_3 srt trim2 vss matis_bias_slice

* trim1, 2 units
XU1_0 srt trim1 vss matis_bias_slice
XU1_1 srt trim1 vss matis_bias_slice

* trim0, 1 unit
XU0_0 srt trim0 vss matis_bias_slice

* WIRE LOADS
XCw1 srt vss cparasitic c=50f                             ; across the resistor array
XCw2 ib_pre vss cparasitic c=50f                          ; bias lines to the other blocks
XCw3 ib_buf vss cparasitic c=50f
XCw4 ib_bq vss cparasitic c=50f

.ends matis_bias
