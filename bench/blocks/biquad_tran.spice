MATIS biquad power-up and kick transient at tt
.include ../../build/sim/tt.spice
.include ../../design/matis_biquad.spice

* SUPPLY RAMP AND BIAS
VDD vdd 0 pwl(0 0 200n 1.2)
VSS vss 0 0
IBQ vdd ib pwl(0 0 200n 160u)

* PREAMPLIFIER STAND-IN WITH A 1 NS DIFFERENTIAL KICK AT 400 NS
VIP sp 0 pwl(0 0 200n 0.4 400n 0.4 400.1n 0.41 401n 0.41 401.1n 0.4)
VIN sn 0 pwl(0 0 200n 0.4 400n 0.4 400.1n 0.39 401n 0.39 401.1n 0.4)
RSP sp inp 200
RSN sn inn 200

XDUT vdd vss inp inn outp outn ib matis_biquad
CLP outp vss 0.15p
CLN outn vss 0.15p

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) v(xdut.xcore.lpp) v(xdut.xcore.lpn) v(ib) v(xdut.xcore.vrefcm) i(VDD)
tran 0.1n 1000n
let vd1 = v(outp) - v(outn)
let cm1 = (v(outp) + v(outn))/2
let cm2 = (v(xdut.xcore.lpp) + v(xdut.xcore.lpn))/2
let err1 = cm1 - v(xdut.xcore.vrefcm)
let err2 = cm2 - v(xdut.xcore.vrefcm)
meas tran kick_peak_mv max vd1 from=400n to=420n
meas tran ring_450_mvpp pp vd1 from=440n to=460n
meas tran ring_600_mvpp pp vd1 from=590n to=610n
meas tran idle_mvpp pp vd1 from=800n to=1000n
meas tran cm1_pp pp cm1 from=800n to=1000n
meas tran cm2_pp pp cm2 from=800n to=1000n
meas tran cm1_err avg err1 from=900n to=1000n
meas tran cm2_err avg err2 from=900n to=1000n
let ivdd = -i(VDD)
meas tran idd avg ivdd from=900n to=1000n
let idd_ma = 1000*idd
let idle = 1000*idle_mvpp
let r450 = 1000*ring_450_mvpp
let r600 = 1000*ring_600_mvpp
let k = 1000*kick_peak_mv
let e1 = 1000*cm1_err
let e2 = 1000*cm2_err
echo "kick_peak_mv = $&k"
echo "ring_450_mvpp = $&r450"
echo "ring_600_mvpp = $&r600"
echo "idle_mvpp = $&idle"
echo "cm1_err_mv = $&e1"
echo "cm2_err_mv = $&e2"
echo "idd_ma = $&idd_ma"
.endc
.end
