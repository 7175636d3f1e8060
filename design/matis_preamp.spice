.subckt matis_preamp vdd vss inp inn outp outn range ibias

* GAIN
* A stage gives gm over its load's conductance plus its pair's gds, which at l = 0.13u is
* 50 to 55 % of the load's at tt, and the coupling to the next stage takes 0.3 to 0.4 dB at
* 200 MHz. S2 and S3 run their pairs wide, at 1.2 and 2.7 uA/um, for gm/Id, and S1's loads
* drop 0.48 V at tt: 38.7 dB at tt and 37.5 dB at slow_cold (bench/blocks/preamp_block.spice
* with each corner's header). The high range needs that much to keep 34 dB at 200 MHz over
* mismatch at slow_cold, where the top code cannot bring a slow die's peak back to 200 MHz.
* In the low range S2 is the degenerated pair, set by the ratio of its loads to XRS2 with a zero
* against d2's pole (S2 below), while S1 and S3 are shared; the low range misses at ss, 70 C,
* 1.08 V and at ff, 70 C, 1.32 V with R and C high, where the biquad's Q falls (signoff/pending).

* BIAS

XMB ibias ibias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4       ; unit of every mirror, 100 uA, long for matching

* Gate reference
* ref sits one replica VSG below level, so each pair's common source lands near
* 0.7 V at tt. That leaves about 0.25 V across the input devices above their rsil
* loads, and about 0.35 V across the tails at 1.08 V. Every pair and tail keeps at
* least 59 mV over its vdss at the CI and crossing corners (S1's pair at ff, 70 C,
* 1.08 V) but the low range's split tails, which keep 38 mV there (signoff/pending,
* preamp_headroom). These margins are vds less vdss as bench/blocks/preamp_block.spice
* prints them, at each header.
XMR1 level ibias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8      ; 2x unit, 200 uA
XRR level vss vss rsil w=0.5u l=285u b=0                     ; 3.8 kOhm, rsil to follow the loads
XMRS ref ref level level sg13_lv_pmos w=7u l=0.13u ng=1      ; 20 uA at the S1 current density
XMR2 sink_gate ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1   ; 0.2x unit, 20 uA
XMRD sink_gate sink_gate vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XMRN ref sink_gate vss vss sg13_lv_nmos w=4u l=0.5u ng=1     ; 1:1, replica current

* RANGE DECODE

* Inverters
XMI1N rangeb range vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; static level, minimum size
XMI1P rangeb range vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI2N rangeh rangeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMI2P rangeh rangeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* S2 main tail gate, passed in high range
XMSH1 ibias rangeh bias_main vss sg13_lv_nmos w=2u l=0.13u ng=1   ; gate load only, no DC current
XMSH2 ibias rangeb bias_main vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMSH3 bias_main rangeh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; pulls the tail off

* Range pair tail gates, passed in low range
XMSL1 ibias rangeb bias_range vss sg13_lv_nmos w=2u l=0.13u ng=1
XMSL2 ibias rangeh bias_range vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMSL3 bias_range rangeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* S1

* Input re-bias
XRB1P inp ref vss rhigh w=0.5u l=184u b=0                    ; 600 kOhm
XRB1N inn ref vss rhigh w=0.5u l=184u b=0

XMT1 s1 ibias vdd vdd sg13_lv_pmos w=1200u l=0.5u ng=240     ; 60x unit, 5.9 mA

* Input pair
XM1P d1n inp s1 s1 sg13_lv_pmos w=1000u l=0.13u ng=100       ; 44 mS at 2.95 mA, sets the noise
XM1N d1p inn s1 s1 sg13_lv_pmos w=1000u l=0.13u ng=100

* Miller neutralisation
* Source and drain are tied, so these give 0.8 of the pair's gate-drain overlap.
* Stopping short of full cancellation keeps the input conductance positive across the coil tank.
XMC1P d1p inp d1p d1p sg13_lv_pmos w=400u l=0.13u ng=80
XMC1N d1n inn d1n d1n sg13_lv_pmos w=400u l=0.13u ng=80

* Loads
XRL1P d1p vss vss rsil w=4u l=90u b=0                        ; 159 Ohm, 0.48 V drop at tt
XRL1N d1n vss vss rsil w=4u l=90u b=0
XCW1P d1p vss cparasitic c=20f                               ; wire load
XCW1N d1n vss cparasitic c=20f

* S1 TO S2 COUPLING

XC12P1 g2p d1p cap_cmim w=36u l=36u  ; 17.5 pF, 22x the S2 input (0.81 pF)
XC12P2 g2p d1p cap_cmim w=36u l=36u
XC12P3 g2p d1p cap_cmim w=36u l=36u
XC12P4 g2p d1p cap_cmim w=36u l=36u
XC12P5 g2p d1p cap_cmim w=36u l=36u
XC12P6 g2p d1p cap_cmim w=36u l=36u
XC12P7 g2p d1p cap_cmim w=36u l=36u
XC12P8 g2p d1p cap_cmim w=36u l=36u
XC12P9 g2p d1p cap_cmim w=36u l=36u
XC12N1 g2n d1n cap_cmim w=36u l=36u  ; 17.5 pF
XC12N2 g2n d1n cap_cmim w=36u l=36u
XC12N3 g2n d1n cap_cmim w=36u l=36u
XC12N4 g2n d1n cap_cmim w=36u l=36u
XC12N5 g2n d1n cap_cmim w=36u l=36u
XC12N6 g2n d1n cap_cmim w=36u l=36u
XC12N7 g2n d1n cap_cmim w=36u l=36u
XC12N8 g2n d1n cap_cmim w=36u l=36u
XC12N9 g2n d1n cap_cmim w=36u l=36u

XRB2P g2p ref vss rhigh w=0.5u l=184u b=0                    ; 600 kOhm
XRB2N g2n ref vss rhigh w=0.5u l=184u b=0

* S2

* Main pair, high range
XMT2 s2 bias_main vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48   ; 12x unit, 1.2 mA
XM2P d2n g2p s2 s2 sg13_lv_pmos w=500u l=0.13u ng=50         ; 11.6 mS at 0.60 mA, gm/Id near 19: wide for the high range's gain
XM2N d2p g2n s2 s2 sg13_lv_pmos w=500u l=0.13u ng=50

* Degenerated range pair, low range
* The low range's S2 gain is the loads over XRS2, less what the pole of d2 takes at 200 MHz:
* RL2 with about 1 pF on d2 (the main pair and its neutralisation, off but still there, and
* S3's input; device capacitances of the operating point at tt). That pole moves with rsil's
* corner and its 3100 ppm/K: from 10 to 200 MHz it cost 2.8 dB at ss, 70 C, 1.32 V, wcs against
* 1.5 dB at ff, 0 C, 1.32 V, bcs. XCS2 puts a zero of the same rsil into the degeneration,
* which takes back part of it at every corner: 2.5 and 1.3 dB now (S2 alone, 10 to 200 MHz,
* bench/blocks/preamp_block.spice with each corner's header). A full cancellation (100 fF, tried with the earlier 0.6 mA tails) flattened the low
* range across the band and cost 0.56 dB of the 230 MHz rejection at ff, 70 C, 1.32 V, wcs,
* which misses already (signoff/pending); this size costs it 0.09 dB (ac bench, crossings).
* The range pair's 1/gm (0.42 kOhm at tt against 1.85 kOhm of XRS2/2) follows rsil through
* core P's constant-gm bias: S2's low-range gain at 10 MHz spans -9.7 to -10.6 dB over the CI
* and crossing corners.
XMT2RP s2rp bias_range vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8    ; 2x unit, 0.2 mA a side: output resistance 7 to 23x XRS2/2 over the corners
XMT2RN s2rn bias_range vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XM2RP d2n g2p s2rp s2rp sg13_lv_pmos w=30u l=0.13u ng=3      ; 2.35 mS at 0.2 mA; narrow, a small load on g2 and d2 for the high range
XM2RN d2p g2n s2rn s2rn sg13_lv_pmos w=30u l=0.13u ng=3
XRS2 s2rp s2rn vss rsil w=0.5u l=270u b=0                    ; 3.7 kOhm, sets the low range against the loads: chain 19.8 dB at tt (ac bench)
XCS2 s2rp s2rn cap_cmim w=5u l=5u                            ; 38 fF, zero of XRS2 against d2's pole, as far as the 230 MHz rejection above allows

* Miller neutralisation
XMC2P d2p g2p d2p d2p sg13_lv_pmos w=250u l=0.13u ng=50      ; half width, matches the pair overlap
XMC2N d2n g2n d2n d2n sg13_lv_pmos w=250u l=0.13u ng=50

* Loads
XRL2P d2p vss vss rsil w=1u l=100u b=0                       ; 700 Ohm, 0.42 V drop at tt
XRL2N d2n vss vss rsil w=1u l=100u b=0
XCW2P d2p vss cparasitic c=20f
XCW2N d2n vss cparasitic c=20f

* S2 TO S3 COUPLING

XC23P1 g3p d2p cap_cmim w=38u l=38u  ; 10.9 pF, 25x the S3 input (0.44 pF)
XC23P2 g3p d2p cap_cmim w=38u l=38u
XC23P3 g3p d2p cap_cmim w=38u l=38u
XC23P4 g3p d2p cap_cmim w=38u l=38u
XC23P5 g3p d2p cap_cmim w=38u l=38u
XC23N1 g3n d2n cap_cmim w=38u l=38u  ; 10.9 pF
XC23N2 g3n d2n cap_cmim w=38u l=38u
XC23N3 g3n d2n cap_cmim w=38u l=38u
XC23N4 g3n d2n cap_cmim w=38u l=38u
XC23N5 g3n d2n cap_cmim w=38u l=38u

XRB3P g3p ref vss rhigh w=0.5u l=184u b=0
XRB3N g3n ref vss rhigh w=0.5u l=184u b=0

* S3

XMT3 s3 ibias vdd vdd sg13_lv_pmos w=340u l=0.5u ng=68       ; 17x unit, 1.7 mA
XM3P outn g3p s3 s3 sg13_lv_pmos w=320u l=0.13u ng=32        ; 13.1 mS at 0.85 mA, near S1's density
XM3N outp g3n s3 s3 sg13_lv_pmos w=320u l=0.13u ng=32

* Miller neutralisation
XMC3P outp g3p outp outp sg13_lv_pmos w=160u l=0.13u ng=32   ; half width, as in S2
XMC3N outn g3n outn outn sg13_lv_pmos w=160u l=0.13u ng=32

* Loads
XRL3P outp vss vss rsil w=1u l=76u b=0                       ; 540 Ohm, 0.45 V drop at tt, low enough for the 0.3 pF load
XRL3N outn vss vss rsil w=1u l=76u b=0
XCW3P outp vss cparasitic c=20f
XCW3N outn vss cparasitic c=20f

.ends matis_preamp
