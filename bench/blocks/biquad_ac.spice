MATIS biquad block AC, operating point and noise at tt
.include ../../build/sim/tt.spice
.include ../../design/matis_biquad.spice

.param ibq=160u

* SUPPLY AND BIAS
VDD vdd 0 1.2
VSS vss 0 0
IBQ vdd ib {ibq}

* PREAMPLIFIER STAND-IN
VIP sp 0 dc 0.44 ac 0.5
VIN sn 0 dc 0.44 ac -0.5
RSP sp inp 540
RSN sn inn 540

XDUT vdd vss inp inn outp outn ib matis_biquad

* BUFFER INPUT LOAD
CLP outp vss 0.07p
CLN outn vss 0.07p
RLP outp vss 200k
RLN outn vss 200k

.control
save v(outp) v(outn) v(xdut.xcore.lpp) v(xdut.xcore.lpn) v(ib) i(VDD) v(xdut.xcore.ctl1) v(xdut.xcore.ctl2) v(xdut.xcore.vcasp) v(xdut.xcore.cascode_well) v(xdut.xcore.vcn) v(xdut.xcore.vrefcm)

* OPERATING POINT
* cm1_err_mv and cm2_err_mv: each node's common mode against the CMFB's reference vrefcm
op
let cm1_err_mv = 1000*((v(outp) + v(outn))/2 - v(xdut.xcore.vrefcm))
let cm2_err_mv = 1000*((v(xdut.xcore.lpp) + v(xdut.xcore.lpn))/2 - v(xdut.xcore.vrefcm))
let idd_ma = -1000*i(VDD)
echo "vref_v = $&v(ib)"
echo "cm1_err_mv = $&cm1_err_mv"
echo "cm2_err_mv = $&cm2_err_mv"
echo "ctl1_v = $&v(xdut.xcore.ctl1)"
echo "vcasp_v = $&v(xdut.xcore.vcasp)"
echo "cascode_well_v = $&v(xdut.xcore.cascode_well)"
echo "vcn_v = $&v(xdut.xcore.vcn)"
echo "idd_ma = $&idd_ma"

* RESPONSE AND F0 VERSUS IBQ (design current 160 uA, 2 I_U)
foreach scale 1.0 0.75 1.35
  let ib_now = $scale*160e-6
  alterparam ibq = $&ib_now
  reset
  ac lin 1001 100e6 350e6
  let gain = vdb(outp, outn)
  meas ac peak_db max gain
  let edge = peak_db - 3.0103
  meas ac f_lo when gain=edge rise=1
  meas ac f_hi when gain=edge fall=1
  let f0 = sqrt(f_lo*f_hi)
  let q = f0/(f_hi - f_lo)
  let f0_mhz = f0/1e6
  let ph = 180/pi*cph(v(outp) - v(outn))
  meas ac phase_deg find ph at=$&f0
  echo "scale = $scale f0_mhz = $&f0_mhz q = $&q peak_db = $&peak_db phase_deg = $&phase_deg"
  destroy all
end

* NOISE AT 200 MHZ
alterparam ibq = 160e-6
reset
ac lin 1 200e6 200e6
let g200 = mag(v(outp) - v(outn))
noise v(outp, outn) VIP lin 1 200e6 200e6
setplot noise1
let onoise_nv = 1e9*onoise_spectrum
let irn_nv = onoise_nv/ac1.g200
let irn_pre_nv = irn_nv/66
echo "onoise_nv = $&onoise_nv"
echo "irn_nv = $&irn_nv"
echo "irn_pre_nv = $&irn_pre_nv"
.endc
.end
