* MATIS receive channel
.subckt matis_top vdd vss inp inn outp outn range trim4 trim3 trim2 trim1 trim0

* BIAS
Xbias vdd vss trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq matis_bias

* SIGNAL PATH
Xpre vdd vss inp inn pre_p pre_n range ib_pre matis_preamp
Xbq vdd vss pre_p pre_n bq_p bq_n ib_bq matis_biquad
Xbuf vdd vss bq_p bq_n outp outn ib_buf matis_buffer

* WIRE LOADS
* Preamplifier to biquad and biquad to buffer run about 150 um each in Metal3
XCw1 pre_p vss cparasitic c=15f
XCw2 pre_n vss cparasitic c=15f
XCw3 bq_p vss cparasitic c=15f
XCw4 bq_n vss cparasitic c=15f
* Bias lines cross the channel
XCw5 ib_pre vss cparasitic c=30f
XCw6 ib_buf vss cparasitic c=30f
XCw7 ib_bq vss cparasitic c=30f
.ends matis_top
