* ONE TRIM UNIT
.subckt matis_bias_slice top gate vss
XR top d vss rppd w=0.5u l=358u b=0                       ; 183 kOhm, Gu/G0 = 0.011; with G0, puts codes 0 and 31 at 169.9 and 230.3 MHz at tt with the extracted biquad
XS d gate vss vss sg13_lv_nmos w=0.7u l=0.13u             ; 1.0 kOhm, 0.5 % of the unit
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
* XT1 replicates the biquad's unit transconductor at its current density, so the biquad's gm
* follows the DAC conductance and f0 follows rppd and cap_cmim alone.
XT1 ngt ngt vss vss sg13_lv_nmos w=10u l=0.3u ng=2        ; the unit, two fingers at 80 uA at code 16
XT2a dt2 ngt srt vss sg13_lv_nmos w=10u l=0.3u ng=2       ; two units at half the current, K = 4
XT2b dt2 ngt srt vss sg13_lv_nmos w=10u l=0.3u ng=2
XT6 pgt gct dt2 vss sg13_lv_nmos w=80u l=0.3u ng=16       ; weak inversion, saturated on 0.11 V at slow_cold

* drain reference for XT2
* XT2's drain is held 0.17 to 0.2 V below XT1's instead of one PMOS V_SG under the supply,
* because DIBL at 0.3 um would otherwise move K with vdd and the code. RXT does not switch with
* the code, so the drain rises slightly faster than XT1's over the code, which offsets part
* of the biquad's own f0/gm droop. Keep V_DS of XT2 above 0.24 V, where DIBL turns steep.
* The gap widens by 38 mV from 0 to 70 C (XT8 sits in weak inversion), which alone moves f0
* at a fixed code by about -300 ppm/K.
XT9 gct pgt vdd vdd sg13_lv_pmos w=64u l=1u ng=8          ; 25 uA, half of XT4
XT7 gct gct rft vss sg13_lv_nmos w=160u l=0.3u ng=32      ; a quarter of XT6's density
XT8 rft rft xrt vss sg13_lv_nmos w=40u l=0.3u ng=8        ; unit fingers at 1/16 of XT1's density
XRXT xrt vss vss rppd w=2u l=39.3u b=0                    ; 5.1 kOhm, sets the drift over the code

* PMOS mirror
* Every branch is cascoded at one density, so XT3, XT4 and XT5 keep equal source-drain
* voltages over the supply and the code.
XT4 at4 pgt vdd vdd sg13_lv_pmos w=128u l=1u ng=16        ; 50 uA, wide for a low V_SG at slow_cold
XT4C pgt pct at4 vdd sg13_lv_pmos w=96u l=0.5u ng=16
XT3 at3 pgt vdd vdd sg13_lv_pmos w=256u l=1u ng=32        ; 100 uA into XT1
XT3C ngt pct at3 vdd sg13_lv_pmos w=192u l=0.5u ng=32
XTPC pct pct vdd vdd sg13_lv_pmos w=1u l=1u               ; leaves 0.18 to 0.29 V on the mirror devices
XTPN pct ngt vss vss sg13_lv_nmos w=0.5u l=1u             ; a few uA

* core T start-up
XT11 pgt sut vss vss sg13_lv_nmos w=1u l=0.5u             ; pulls the PMOS gates down while sut is high
XT12 sut vss vdd vdd sg13_lv_pmos w=0.15u l=10u           ; weak pull-up, 0.6 uA residual
XT13 sut ngt vss vss sg13_lv_nmos w=1u l=1u               ; sinks far more than the pull-up
XT14 pct sut vss vss sg13_lv_nmos w=1u l=0.5u             ; cascodes fully on until the core runs

* ib_bq source, 1:1 with XT3
* Its drain sits on the biquad's tail reference, near the level of XT3's drain on XT1.
XT5 at5 pgt vdd vdd sg13_lv_pmos w=256u l=1u ng=32
XT5C ib_bq pct at5 vdd sg13_lv_pmos w=192u l=0.5u ng=32

* TRIM DAC
* Every bit is a whole number of identical rppd units, each with its own switch slice, so the
* weights stay binary whatever the switch resistance. Gu/G0 comes from a sweep of the whole chain.
XR0 srt dg0 vss rppd w=2u l=14.97u b=0                   ; G0, 1.9 kOhm with its switch, centres the span
XS0 dg0 vdd vss vss sg13_lv_nmos w=77u l=0.13u ng=21      ; always on, Ron/R as in the units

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
