MATIS biquad alone, bandpass response and Q
.include design/matis_buffer.spice

.param ib_scale=1

* SUPPLY AND BIAS
* The biquad's design current is 160 uA (2 I_U), about 0.88 of core T's output at code 16 at tt,
* and the buffer's 100 uA from core P.
Vdd vdd 0 {vdd}
Ibq vdd ib_bq {160u*ib_scale}
Ibuf vdd ib_buf 100u

* PREAMPLIFIER OUTPUT
* S3's drains drive the biquad through their rsil loads, 540 Ohm a side at 0.44 V.
Vcm cm 0 0.44
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
XRP sp inp 0 rsil w=1u l=76u b=0
XRN sn inn 0 rsil w=1u l=76u b=0

Xbq vdd 0 inp inn bq_p bq_n ib_bq matis_biquad

* BUFFER AS LOAD
Xbuf vdd 0 bq_p bq_n outp outn ib_buf matis_buffer
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

.options method=gear reltol=1e-4

* A missing -3 dB point fails its meas, which voids the run with no figure.
.control
save v(bq_p) v(bq_n)
ac lin 881 100e6 320e6
let gain = vdb(bq_p, bq_n)
meas ac peak_db max gain
let edge = peak_db - 3.0103
meas ac f_lo when gain=edge rise=1
meas ac f_hi when gain=edge fall=1
let f0 = sqrt(f_lo*f_hi)
let q = f0/(f_hi - f_lo)
let f0_mhz = f0/1e6
echo "q = $&q"
echo "f0_mhz = $&f0_mhz"
echo "h0_db = $&peak_db"
.endc
.end
