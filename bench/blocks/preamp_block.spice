MATIS preamplifier block gain, noise, input capacitance and operating point
.include ../../build/sim/tt.spice
.include ../../design/matis_preamp.spice

* SUPPLY, BIAS AND RANGE
* Core P of the bias block feeds ibias, so the gain moves over the corners as it does in the chain.
* The other two bias outputs are loaded with the input devices of the buffer and the biquad.
.include ../../design/matis_bias.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 0 0 0 0 0 ib_pre ib_buf ib_bq matis_bias
Vib ib_pre ibias 0
Vpre vdd vdd_pre 0
XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=10u l=1u ng=2
XLQ ib_bq ib_bq 0 0 sg13_lv_nmos w=5u l=0.3u
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* DIFFERENTIAL DRIVE
* The 1 F capacitors leave the input common mode to the block's own bias network.
Vinp drive_p 0 dc 0 ac 0.5
Vinn drive_n 0 dc 0 ac 0.5 180
Cinp drive_p inp 1
Cinn drive_n inn 1

XDUT vdd_pre 0 inp inn outp outn range ibias matis_preamp

* BIQUAD INPUT LOAD
Coutp outp 0 0.3p
Coutn outn 0 0.3p

.control
set units=degrees
save outp outn inp inn vpre#branch vib#branch vinp#branch xdut.level xdut.s1 xdut.d1p xdut.d1n xdut.g2p xdut.g2n xdut.d2p xdut.d2n xdut.g3p xdut.g3n
save @n.xdut.xmt1.nsg13_lv_pmos[vds] @n.xdut.xmt1.nsg13_lv_pmos[vdss] @n.xdut.xmt1.nsg13_lv_pmos[ids] @n.xdut.xmt1.nsg13_lv_pmos[gm]
save @n.xdut.xm1p.nsg13_lv_pmos[vds] @n.xdut.xm1p.nsg13_lv_pmos[vdss] @n.xdut.xm1p.nsg13_lv_pmos[ids] @n.xdut.xm1p.nsg13_lv_pmos[gm]
save @n.xdut.xmt2.nsg13_lv_pmos[vds] @n.xdut.xmt2.nsg13_lv_pmos[vdss] @n.xdut.xmt2.nsg13_lv_pmos[ids] @n.xdut.xmt2.nsg13_lv_pmos[gm]
save @n.xdut.xm2p.nsg13_lv_pmos[vds] @n.xdut.xm2p.nsg13_lv_pmos[vdss] @n.xdut.xm2p.nsg13_lv_pmos[ids] @n.xdut.xm2p.nsg13_lv_pmos[gm]
save @n.xdut.xmt2rp.nsg13_lv_pmos[vds] @n.xdut.xmt2rp.nsg13_lv_pmos[vdss] @n.xdut.xmt2rp.nsg13_lv_pmos[ids] @n.xdut.xmt2rp.nsg13_lv_pmos[gm]
save @n.xdut.xm2rp.nsg13_lv_pmos[vds] @n.xdut.xm2rp.nsg13_lv_pmos[vdss] @n.xdut.xm2rp.nsg13_lv_pmos[ids] @n.xdut.xm2rp.nsg13_lv_pmos[gm]
save @n.xdut.xmt3.nsg13_lv_pmos[vds] @n.xdut.xmt3.nsg13_lv_pmos[vdss] @n.xdut.xmt3.nsg13_lv_pmos[ids] @n.xdut.xmt3.nsg13_lv_pmos[gm]
save @n.xdut.xm3p.nsg13_lv_pmos[vds] @n.xdut.xm3p.nsg13_lv_pmos[vdss] @n.xdut.xm3p.nsg13_lv_pmos[ids] @n.xdut.xm3p.nsg13_lv_pmos[gm]

* OPERATING POINT, HIGH RANGE
op
let supply_ma = 1e3*vpre#branch
let ibias_ua = -1e6*vib#branch
let v_in = v(inp)
let v_level = v(xdut.level)
let v_s1 = v(xdut.s1)
let v_d1 = v(xdut.d1p)
let v_d2 = v(xdut.d2p)
let v_out = v(outp)
echo "supply_ma = $&supply_ma"
echo "ibias_ua = $&ibias_ua"
echo "v_in = $&v_in, v_level = $&v_level, v_s1 = $&v_s1, v_d1 = $&v_d1, v_d2 = $&v_d2, v_out = $&v_out"
* vds and vdss of the PMOS devices are source-drain magnitudes.
print @n.xdut.xmt1.nsg13_lv_pmos[vds] @n.xdut.xmt1.nsg13_lv_pmos[vdss] @n.xdut.xmt1.nsg13_lv_pmos[ids] @n.xdut.xmt1.nsg13_lv_pmos[gm]
print @n.xdut.xm1p.nsg13_lv_pmos[vds] @n.xdut.xm1p.nsg13_lv_pmos[vdss] @n.xdut.xm1p.nsg13_lv_pmos[ids] @n.xdut.xm1p.nsg13_lv_pmos[gm]
print @n.xdut.xmt2.nsg13_lv_pmos[vds] @n.xdut.xmt2.nsg13_lv_pmos[vdss] @n.xdut.xmt2.nsg13_lv_pmos[ids] @n.xdut.xmt2.nsg13_lv_pmos[gm]
print @n.xdut.xm2p.nsg13_lv_pmos[vds] @n.xdut.xm2p.nsg13_lv_pmos[vdss] @n.xdut.xm2p.nsg13_lv_pmos[ids] @n.xdut.xm2p.nsg13_lv_pmos[gm]
print @n.xdut.xmt2rp.nsg13_lv_pmos[vds] @n.xdut.xmt2rp.nsg13_lv_pmos[vdss] @n.xdut.xmt2rp.nsg13_lv_pmos[ids] @n.xdut.xmt2rp.nsg13_lv_pmos[gm]
print @n.xdut.xm2rp.nsg13_lv_pmos[vds] @n.xdut.xm2rp.nsg13_lv_pmos[vdss] @n.xdut.xm2rp.nsg13_lv_pmos[ids] @n.xdut.xm2rp.nsg13_lv_pmos[gm]
print @n.xdut.xmt3.nsg13_lv_pmos[vds] @n.xdut.xmt3.nsg13_lv_pmos[vdss] @n.xdut.xmt3.nsg13_lv_pmos[ids] @n.xdut.xmt3.nsg13_lv_pmos[gm]
print @n.xdut.xm3p.nsg13_lv_pmos[vds] @n.xdut.xm3p.nsg13_lv_pmos[vdss] @n.xdut.xm3p.nsg13_lv_pmos[ids] @n.xdut.xm3p.nsg13_lv_pmos[gm]

* GAIN, HIGH RANGE
ac lin 61 170e6 230e6
let gain = db(v(outp)-v(outn))
let phase = cph(v(outp)-v(outn))
let cin = 1e12*imag(-vinp#branch)/(2*pi*frequency)
let rin = 1e-3/real(-vinp#branch)
let s1_db = db(v(xdut.d1p)-v(xdut.d1n))
let c12_db = db(v(xdut.g2p)-v(xdut.g2n)) - s1_db
let s2_db = db(v(xdut.d2p)-v(xdut.d2n)) - db(v(xdut.g2p)-v(xdut.g2n))
let c23_db = db(v(xdut.g3p)-v(xdut.g3n)) - db(v(xdut.d2p)-v(xdut.d2n))
let s3_db = gain - db(v(xdut.g3p)-v(xdut.g3n))
meas ac gain_high_db find gain at=200e6
meas ac phase_high_deg find phase at=200e6
meas ac gain_high_max_db max gain
meas ac gain_high_min_db min gain
meas ac cin_pf find cin at=200e6
meas ac rin_kohm find rin at=200e6
meas ac s1_db find s1_db at=200e6
meas ac c12_db find c12_db at=200e6
meas ac s2_high_db find s2_db at=200e6
meas ac c23_db find c23_db at=200e6
meas ac s3_db find s3_db at=200e6
let flat_high_db = gain_high_max_db - gain_high_min_db
echo "flat_high_db = $&flat_high_db"
set gain_high = "$&gain_high_db"

* CORNERS OF THE WHOLE CHAIN
ac dec 20 1e4 1e10
let gain = db(v(outp)-v(outn))
let target = $gain_high - 3
meas ac f_low_hz when gain=$&target cross=1
meas ac f_high_hz when gain=$&target cross=last

* NOISE, HIGH RANGE
* The spectral density plot is the current one after the analysis.
save onoise_spectrum
noise v(outp,outn) vinp lin 1 200e6 200e6
let irn_nv = 1e9*onoise_spectrum/10^($gain_high/20)
echo "irn_nv = $&irn_nv"

* OPERATING POINT, LOW RANGE
alter vrange dc=0
op
let supply_ma = 1e3*vpre#branch
let v_out = v(outp)
echo "supply_low_ma = $&supply_ma"
echo "v_out_low = $&v_out"
print @n.xdut.xmt2.nsg13_lv_pmos[vds] @n.xdut.xmt2.nsg13_lv_pmos[vdss] @n.xdut.xmt2.nsg13_lv_pmos[ids]
print @n.xdut.xmt2rp.nsg13_lv_pmos[vds] @n.xdut.xmt2rp.nsg13_lv_pmos[vdss] @n.xdut.xmt2rp.nsg13_lv_pmos[ids]
print @n.xdut.xm2rp.nsg13_lv_pmos[vds] @n.xdut.xm2rp.nsg13_lv_pmos[vdss] @n.xdut.xm2rp.nsg13_lv_pmos[ids]

* GAIN, LOW RANGE
ac lin 61 170e6 230e6
let gain = db(v(outp)-v(outn))
let phase = cph(v(outp)-v(outn))
let s2_db = db(v(xdut.d2p)-v(xdut.d2n)) - db(v(xdut.g2p)-v(xdut.g2n))
meas ac gain_low_db find gain at=200e6
meas ac phase_low_deg find phase at=200e6
meas ac s2_low_db find s2_db at=200e6
meas ac gain_low_max_db max gain
meas ac gain_low_min_db min gain
.endc
.end
