MATIS biquad alone, f0 over the supply at a fixed current
.include design/matis_buffer.spice

.param ib_scale=1

* SUPPLY AND BIAS
* The bias currents are fixed sources, so only the biquad and its load see the supply.
Vdd vdd 0 {vdd}
Ibq vdd ib_bq {160u*ib_scale}
Ibuf vdd ib_buf 100u

* PREAMPLIFIER OUTPUT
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

* Three supplies in one session, f0 from the -3 dB points of each response. The shift is
* the spread of the three over f0 at 1.2 V. A missing -3 dB point fails its meas and voids
* the run.
.control
save v(bq_p) v(bq_n)
let f0_all = vector(3)
let index = 0
foreach supply 1.08 1.2 1.32
  alter vdd dc = $supply
  ac lin 881 100e6 320e6
  let gain = vdb(bq_p, bq_n)
  meas ac peak_db max gain
  let edge = peak_db - 3.0103
  meas ac f_lo when gain=edge rise=1
  meas ac f_hi when gain=edge fall=1
  let f0_now = sqrt(f_lo*f_hi)/1e6
  let f0_all[index] = f0_now
  let index = index + 1
  destroy all
end
let f0_1v08_mhz = f0_all[0]
let f0_1v2_mhz = f0_all[1]
let f0_1v32_mhz = f0_all[2]
let f0_shift_pct = 100*(vecmax(f0_all) - vecmin(f0_all))/f0_1v2_mhz
echo "f0_1v08_mhz = $&f0_1v08_mhz"
echo "f0_1v2_mhz = $&f0_1v2_mhz"
echo "f0_1v32_mhz = $&f0_1v32_mhz"
echo "f0_shift_pct = $&f0_shift_pct"
.endc
.end
